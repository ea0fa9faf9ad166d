#!/usr/bin/env python3
"""Model bench: block runs give the parameters of model/snip_model.py at this corner, and a
transistor run of the open loop at 10 uA checks the model's output."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import comparator_noise  # noqa: E402
import snip_model  # noqa: E402
from decks import block_deck, fill, printed, run_files, simulate  # noqa: E402
from measure import MeasureError, read_netlist, read_raw, settled_drift, window  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
PERIOD = 50e-9
STAGES = 3
REFERENCE = 0.75
LOAD = 10e-6
LOAD_CAPACITANCE = 50e-12

# stage run: the step of every stage in each window, as a share of vdd, then a parked window
STEPS = (0.5, 0.7, 0.9)
WINDOW = 300e-9
PARKED = 200e-9
CYCLES = 3

# clock generator run
CLOCK_RUN = 300e-9
CLOCK_PARKED = 300e-9

# transistor open loop, at the supply of the specification's agreement row only: start below the
# step that 10 uA leaves, and lengthen the run until the output has settled, at most twice
AGREEMENT_VDD = 1.2
OPEN_START = 0.8
OPEN_STOP = 2.5e-6
OPEN_TRIES = 3
SETTLED_MV = 2.0
SETTLE_SPAN = 500e-9
AVERAGE = 100e-9


def ns(seconds):
    return f"{seconds * 1e9:.6g}"


def capacitor_sizes(netlist, plus, minus, cell="snip_stage"):
    """w and l of the one cap_cmim of the cell between the nets plus and minus."""
    _, subcircuits = read_netlist(netlist, parameters=True)
    if cell not in subcircuits:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    found = [parameters for words, parameters in subcircuits[cell][1]
             if words[-1].lower() == "cap_cmim" and words[1:3] == [plus, minus]]
    if len(found) != 1 or not {"w", "l"} <= set(found[0]):
        raise MeasureError(f"{netlist}: {len(found)} cap_cmim in {cell} from {plus} to {minus} with w and l, one expected")
    return found[0]["w"], found[0]["l"]


def cycle_mean(time, values, end, cycles=CYCLES):
    """Time-weighted mean over the whole cycles that end at end."""
    mask = window(time, end - cycles * PERIOD, end)
    return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def plateaus(time, values, high, mask):
    """Time-weighted means of the high and low plateaus of a phase over the mask."""
    levels = []
    for part in (mask & (values > 0.9 * high), mask & (values < 0.1 * high)):
        if part.sum() < 2:
            raise MeasureError("a phase plateau holds fewer than two points")
        weights = np.gradient(time)[part]
        levels.append(float(np.sum(values[part] * weights) / np.sum(weights)))
    return levels


def line(x, y):
    """Least-squares slope and intercept, and the largest residual."""
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), float(np.max(np.abs(np.polyval([slope, intercept], x) - y)))


# stage

def stage_sources():
    """Sources that hold each stage's input and output at the levels of the pump in every window."""
    def level(k, step):
        return f"{{vdd*(1+{k}*{step})}}"

    def pwl(k):
        points = []
        for index, step in enumerate(STEPS):
            start = index * WINDOW
            points += [f"{ns(start + (0.2e-9 if index else 0))}n", level(k, step), f"{ns(start + WINDOW)}n", level(k, step)]
        return "pwl(" + " ".join(points) + ")"

    lines, starts = [], []
    for k in range(1, STAGES + 1):
        lines += [f"vin{k} in{k}_src 0 {pwl(k - 1)}", f"rin{k} in{k}_src in{k} 1",
                  f"vout{k} out{k}_src 0 {pwl(k)}", f"rout{k} out{k}_src out{k} 1"]
        first = STEPS[0]
        starts.append(f".ic v(in{k})={level(k - 1, first)} v(out{k})={level(k, first)} "
                      f"v(xstage{k}.x_a)={level(k - 1, first)} v(xstage{k}.x_b)={level(k - 1, first)}")
    return "\n".join(lines), "\n".join(starts)


def stage_run(folder, header, netlist, vdd):
    flying_w, flying_l = capacitor_sizes(netlist, "x_a", "pa")
    reservoir_w, reservoir_l = capacitor_sizes(netlist, "out", "vss")
    sources, starts = stage_sources()
    park = len(STEPS) * WINDOW
    places = {"HEADER": header, "NETLIST": netlist, "CF_W": flying_w, "CF_L": flying_l,
              "CRES_W": reservoir_w, "CRES_L": reservoir_l, "PARK": ns(park), "PARKEND": ns(park + 0.2e-9),
              "STEPS": ", ".join(f"{step:g}" for step in STEPS), "SOURCES": sources, "IC": starts,
              "STOP": ns(park + PARKED)}
    simulate(fill(BENCHES / "model_stage.sp", places, folder / "model_stage.sp"))
    time, waves = read_raw(folder / "run.raw")
    # the run's raw file is renamed so that the open-loop run cannot be read in its place
    os.replace(folder / "run.raw", folder / "model_stage.raw")

    def wave(name):
        if name not in waves:
            raise MeasureError(f"the stage run has no {name}")
        return waves[name]

    # capacitors alone, from the charge of their 1 V ramps
    ramp = window(time, 5e-9, 25e-9)
    flying = -float(np.trapezoid(wave("i(vcf)")[ramp], time[ramp]))
    reservoir = -float(np.trapezoid(wave("i(vcres)")[ramp], time[ramp]))

    running = window(time, PERIOD, park)
    high, low = plateaus(time, wave("pa"), vdd, running)

    steps, currents, delivered, supply = [], [], [], []
    for index, step in enumerate(STEPS):
        end = (index + 1) * WINDOW
        outputs = [cycle_mean(time, wave(f"i(vout{k})"), end) for k in range(1, STAGES + 1)]
        steps += [step * vdd] * STAGES
        currents += outputs
        delivered.append(sum(outputs) * PERIOD)
        supply.append(-cycle_mean(time, wave("i(vsupply)"), end) * PERIOD)
    resistance, gain, residual = line(currents, steps)
    charge_slope, overhead, _ = line(delivered, supply)
    end = park + PARKED
    leakage = -cycle_mean(time, wave(f"i(vout{STAGES})"), end)
    return {"flying": flying, "reservoir": reservoir, "phase_swing": high - low, "stage_gain": gain,
            "stage_resistance": -resistance, "fit_residual": residual, "overhead_charge": overhead,
            "charge_slope": charge_slope, "leakage": leakage}


def clock_run(folder, header, netlist):
    places = {"HEADER": header, "NETLIST": netlist, "PARK": ns(CLOCK_RUN), "PARKEND": ns(CLOCK_RUN + 0.2e-9),
              "STOP": ns(CLOCK_RUN + CLOCK_PARKED)}
    simulate(fill(BENCHES / "model_clock.sp", places, folder / "model_clock.sp"))
    time, waves = read_raw(folder / "run.raw")
    os.replace(folder / "run.raw", folder / "model_clock.raw")
    if "i(vsupply)" not in waves:
        raise MeasureError("the clock run has no i(vsupply)")
    supply = -waves["i(vsupply)"]
    return {"clock_run_charge": cycle_mean(time, supply, CLOCK_RUN) * PERIOD,
            "clock_park_charge": cycle_mean(time, supply, CLOCK_RUN + CLOCK_PARKED) * PERIOD}


def block_run(folder, header, netlist, name, figures, replace=None):
    """One of the project's block benches, on this run's header and netlist."""
    deck = block_deck(BENCHES / f"{name}.sp", header, netlist, folder / f"model_{name}.sp", replace)
    return printed(simulate(deck), figures)


# transistors

def open_loop(folder, header, netlist):
    """Open-loop output at 10 uA and its drift over the last 0.5 us; the run is lengthened until
    the drift is below SETTLED_MV."""
    stop = OPEN_STOP
    for attempt in range(1, OPEN_TRIES + 1):
        places = {"HEADER": header, "NETLIST": netlist, "CELLS": CELLS, "START": OPEN_START, "STOP": ns(stop)}
        simulate(fill(BENCHES / "model_openloop.sp", places, folder / "model_openloop.sp"))
        time, waves = read_raw(folder / "run.raw")
        if "vout" not in waves:
            raise MeasureError("the open-loop run has no vout")
        last = window(time, time[-1] - AVERAGE)
        vout = float(np.trapezoid(waves["vout"][last], time[last]) / (time[last][-1] - time[last][0]))
        drift = 1e3 * settled_drift(time, waves["vout"], SETTLE_SPAN, AVERAGE)
        print(f"open loop, run {attempt} of {stop * 1e6:g} us: vout {vout:.4f} V, drift {drift:+.2f} mV over the last {SETTLE_SPAN * 1e6:g} us")
        if abs(drift) < SETTLED_MV:
            return vout, drift, stop
        stop *= 2
    raise MeasureError(f"the open-loop output had not settled after {OPEN_TRIES} runs (drift {drift:+.2f} mV)")


# model

def gather(folder, header, netlist, vdd):
    stage = stage_run(folder, header, netlist, vdd)
    clock = clock_run(folder, header, netlist)
    # the comparator decides where the divider's own ratio puts the tap at the reference
    divider = block_run(folder, header, netlist, "divider", ["ratio", "idiv_ua"])
    trip = divider["ratio"] * REFERENCE
    comparator = block_run(folder, header, netlist, "comparator", ["offset_mv", "idd_ua"],
                           {".param top_trip=3.0": f".param top_trip={trip:.6g}"})
    noise = comparator_noise.estimate(folder, header, netlist, trip)
    frequency = 1 / PERIOD
    parasitic = stage["phase_swing"] / stage["stage_gain"] - 1
    switch = stage["stage_resistance"] - 1 / (2 * frequency * stage["flying"] * (1 + parasitic))
    values = {
        "vdd": vdd, "frequency": frequency, "stages": STAGES, "reference": REFERENCE, "load": LOAD,
        "load_capacitance": LOAD_CAPACITANCE, "phase_swing": stage["phase_swing"], "flying": stage["flying"],
        "parasitic_ratio": parasitic, "switch_resistance": switch, "reservoir": stage["reservoir"],
        "overhead_charge": stage["overhead_charge"], "leakage": stage["leakage"],
        "clock_run_charge": clock["clock_run_charge"], "clock_park_charge": clock["clock_park_charge"],
        "offset": comparator["offset_mv"] * 1e-3, "noise": noise["noise_uv"] * 1e-6,
        "comparator_current": comparator["idd_ua"] * 1e-6, "ratio": divider["ratio"],
        "divider_current": divider["idiv_ua"] * 1e-6,
    }
    checks = {"stage_fit_residual_mv": 1e3 * stage["fit_residual"], "stage_charge_slope": stage["charge_slope"],
              "noise_density_nv": noise["noise_density_nv"], "noise_bandwidth_mhz": noise["bandwidth_mhz"]}
    return values, checks


def main():
    try:
        folder, header, netlist = run_files()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"Error: the run's environment is incomplete ({error})")
        return 1
    try:
        values, checks = gather(folder, header, netlist, vdd)
        (folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
        parameters = snip_model.parameters(values)
        regulated = snip_model.regulated(parameters)
        model_open = snip_model.open_loop_output(parameters, LOAD + parameters.leakage)
        figures = {
            "flying_pf": 1e12 * parameters.flying, "parasitic_pct": 100 * parameters.parasitic_ratio,
            "switch_kohm": 1e-3 * parameters.switch_resistance,
            "stage_kohm": 1e-3 * snip_model.stage_resistance(parameters),
            "phase_swing_v": parameters.phase_swing, "voc_v": snip_model.open_circuit_voltage(parameters),
            "overhead_pc": 1e12 * parameters.overhead_charge, "clock_run_pc": 1e12 * parameters.clock_run_charge,
            "clock_park_pc": 1e12 * parameters.clock_park_charge, "leakage_na": 1e9 * parameters.leakage,
            "offset_mv": 1e3 * parameters.offset, "comparator_noise_uv": 1e6 * parameters.noise,
            "ratio": parameters.ratio, "idiv_ua": 1e6 * parameters.divider_current, **checks,
            "vout_open_model_v": model_open,
            "vout_mean_v": regulated["vout_mean"], "ripple_mv": 1e3 * regulated["ripple"],
            "vout_noise_mv": 1e3 * regulated["noise"], "pin_uw": 1e6 * regulated["input_power"],
            "efficiency_pct": 100 * regulated["efficiency"], "duty_pct": 100 * regulated["duty"],
        }
        figures.update({f"pin_{name}_uw": 1e6 * value for name, value in regulated["shares"].items()})
        if not math.isclose(vdd, AGREEMENT_VDD, rel_tol=1e-6):
            print(f"no transistor run of the open loop at {vdd:g} V: the model and the transistors are "
                  f"compared at {AGREEMENT_VDD:g} V")
        else:
            vout, drift, stop = open_loop(folder, header, netlist)
            error = 100 * (model_open - vout) / vout
            figures.update({"vout_open_v": vout, "vout_open_drift_mv": drift, "open_run_us": 1e6 * stop,
                            "open_error_signed_pct": error, "open_error_pct": abs(error)})
    except (MeasureError, snip_model.ModelError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"Error: {name} = {value}")
            return 1
        print(f"{name} = {value:.6g}")
    print("comparator_noise_uv and vout_noise_mv are estimates from .noise of the comparator's input pair "
          "with the divider; ngspice's devices are silent in transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
