#!/usr/bin/env python3
"""Input-referred noise of the comparator, an estimate from .noise of its input pair behind the divider."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from decks import fill, printed, run_files, simulate  # noqa: E402
from spice_files import MeasureError, line_parameters, line_words, logical_lines, read_netlist, spice_number  # noqa: E402

TEMPLATE = Path(__file__).with_suffix(".sp")
COMPARATOR, DIVIDER, COPY = "snip_comparator", "snip_divider", "noise_pair"
PAIR = ("xmt", "xm1", "xm2")
SIZES = ("w", "l", "as", "ad", "ps", "pd")
BOLTZMANN = 1.380649e-23
PRINTED = ("white_nv", "white_quiet_nv", "white_30mhz_nv", "white_300mhz_nv", "check_nv", "check_quiet_nv",
           "divider_uv", "divider_ohm", "tap_ratio", "integration_ns")


def pair_sizes(path, cell):
    """Model and sizes of the tail and input pair in a subcircuit, by device name."""
    _, subcircuits = read_netlist(path, parameters=True)
    if cell not in subcircuits:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    devices = {words[0]: (words[-1], parameters) for words, parameters in subcircuits[cell][1]}
    sizes = {}
    for name in PAIR:
        if name not in devices:
            raise MeasureError(f"{path}: {cell} has no {name}")
        model, parameters = devices[name]
        try:
            sizes[name] = (model, *(spice_number(parameters[key]) for key in SIZES))
        except KeyError as missing:
            raise MeasureError(f"{path}: {cell}.{name} has no {missing.args[0]}") from None
    return sizes


def check_copy(netlist, template=TEMPLATE):
    """The deck's copy of the pair and tail must match the comparator it stands for."""
    cell, copy = pair_sizes(netlist, COMPARATOR), pair_sizes(template, COPY)
    for name in PAIR:
        if cell[name][0] != copy[name][0] or not all(
                math.isclose(a, b, rel_tol=1e-6) for a, b in zip(cell[name][1:], copy[name][1:])):
            raise MeasureError(f"{template}: {name} of {COPY} is {copy[name]}, but {cell[name]} in {COMPARATOR} "
                               f"of {netlist}")


def quiet_divider(netlist):
    """snip_divider as snip_divider_quiet with each rppd unit a noiseless resistor of {runit}, and the
    number of units. Units of unequal size would need unequal values, so they are refused."""
    lines, inside, units = [], False, []
    for line in logical_lines(netlist, {Path(netlist).resolve()}):
        words = line_words(line)
        first = words[0].lower()
        if first == ".subckt" and words[1].lower() == DIVIDER:
            inside = True
            lines.append(f".subckt {DIVIDER}_quiet " + " ".join(words[2:]))
        elif inside and first == ".ends":
            lines.append(f".ends {DIVIDER}_quiet")
            break
        elif inside and first[0] == "x" and words[-1].lower() == "rppd":
            parameters = line_parameters(line)
            units.append(tuple(spice_number(parameters.get(key, "0")) for key in ("w", "l", "b")))
            lines.append(f"R{words[0]} {words[1]} {words[2]} {{runit}} noisy=0")
        elif inside:
            lines.append(line)
    if not inside or not lines[-1].startswith(".ends"):
        raise MeasureError(f"{netlist}: no complete subcircuit {DIVIDER}")
    if not units:
        raise MeasureError(f"{netlist}: {DIVIDER} has no rppd units")
    if len(set(units)) != 1:
        raise MeasureError(f"{netlist}: the rppd units of {DIVIDER} differ in size")
    return "\n".join(lines), len(units)


def temperature(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    return float(found[-1]) if found else 27.0


def figures(values, celsius):
    """The model's figures from those the deck printed."""
    if values["integration_ns"] <= 0 or values["white_nv"] <= 0 or values["check_quiet_nv"] <= 0:
        raise MeasureError(f"integration time or density not positive: {values}")
    low, high = sorted((values["white_30mhz_nv"], values["white_300mhz_nv"]))
    if not 0.95 * values["white_nv"] < low <= high < 1.05 * values["white_nv"]:
        raise MeasureError(f"the spectrum is not flat from 30 to 300 MHz ({low:.4g} to {high:.4g} nV/rtHz)")

    # Divider units in series, so its Thevenin resistance follows from the tap's share.
    share = values["tap_ratio"]
    thevenin = values["divider_ohm"] * share * (1 - share)
    thermal = 1e9 * math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * thevenin)
    excess = math.sqrt(max(values["check_nv"] ** 2 - values["check_quiet_nv"] ** 2, 0.0))
    if not 0.8 < excess / thermal < 1.25:
        raise MeasureError(f"the rppd units add {excess:.3g} nV/rtHz at the input, not the {thermal:.3g} nV/rtHz "
                           f"of their {thevenin / 1e6:.3g} MOhm: the kit's rppd is not noisy in .noise as expected")

    # The divider's capacitors short its noise well below the comparator's bandwidth, so its share
    # of the white part is nil. Its whole noise (divider_uv, near kT/C) is slow against a decision
    # and acts as an offset that wanders over microseconds. The ratio is taken at 2 kHz.
    density = values["white_nv"]
    bandwidth = 1e3 / (2 * values["integration_ns"])
    return {
        "noise_density_nv": density,
        "integration_ns": values["integration_ns"],
        "bandwidth_mhz": bandwidth,
        "noise_uv": density * math.sqrt(bandwidth),
        "divider_share_pct": 100 * max(1 - (values["white_quiet_nv"] / density) ** 2, 0.0),
        "rppd_noise_ratio": values["check_nv"] / values["check_quiet_nv"],
        "divider_excess_nv": excess,
        "divider_thermal_nv": thermal,
        "divider_uv": values["divider_uv"],
    }


def estimate(folder, header, netlist, top=3.0):
    """Write and run the deck in folder on the run's header and netlist, with the divider's top at
    top volts, and return the figures."""
    check_copy(netlist)
    quiet, units = quiet_divider(netlist)
    places = {"HEADER": header, "NETLIST": netlist, "QUIET": quiet, "UNITS": units, "TOP": f"{top:.6g}"}
    deck = fill(TEMPLATE, places, Path(folder) / "comparator_noise.sp")
    return figures(printed(simulate(deck), PRINTED), temperature(header))


def main():
    print("The comparator's noise is an estimate from .noise of its input pair at the start of a decision.")
    try:
        values = estimate(*run_files())
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
