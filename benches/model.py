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
from decks import block_deck, fill, printed, report, run_files, simulate  # noqa: E402
from measure import mean, settled_drift, window  # noqa: E402
from spice_files import MeasureError, read_netlist, read_raw  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
PERIOD = 50e-9
STAGES = 3
REFERENCE = 0.75
LOAD = 10e-6
LOAD_CAPACITANCE = 50e-12

# Stage run: the step of every stage in each window, as a share of vdd, then a parked window.
# At slow the last stage takes two cycles to settle after a step, so a window of 200 ns is read
# over its last two cycles. That gives the gain and resistance of the former windows of 300 ns,
# read over three, to 0.02% at tt and slow.
STEPS = (0.5, 0.7, 0.9)
WINDOW = 200e-9
WINDOW_CYCLES = 2
PARKED = 200e-9
CYCLES = 3

# Clock generator run. Its charge per cycle settles within a cycle, and 200 ns each way gives
# the charge of 300 ns each way to 0.03% (tt).
CLOCK_RUN = 200e-9
CLOCK_PARKED = 200e-9

# Transistor open loop, at the supply of the specification's agreement row only. Each stage
# starts OPEN_BELOW under the step that the model gives for 10 uA, so the output settles from
# below. One run checks its own drift at OPEN_FIRST and every OPEN_EVERY after, and ends at the
# first check where it has settled, or at OPEN_LIMIT, which is still longer than a start at 0.8 vdd
# a stage needs. It replaces reruns from the start that were lengthened by half: at cold_high the
# first, 1.25 us, still drifted by 4.1 mV, and the second ran 1.875 us from the start again (clean-
# clone run of 20eb132).
#
# The flying nodes start below their stage input by the loss of stage gain that the real
# parasitic does not explain, which we take as the refill that the input switches miss. The real
# parasitic is FLYING_PARASITIC, the lowest that the stage bench measures (3.5 to 4.5% over the
# corners). At slow this puts the flying nodes 70 mV down. Started at their input, they held more
# charge than in steady state there, and the output overshot by 60 mV and took 2 us to settle.
# At tt the loss is nil.
AGREEMENT_VDD = 1.2
OPEN_BELOW = 10e-3
FLYING_PARASITIC = 0.035
OPEN_FIRST = 1.0e-6
OPEN_EVERY = 0.25e-6
OPEN_LIMIT = 2.8e-6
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
    return mean(time, values, window(time, end - cycles * PERIOD, end))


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
        outputs = [cycle_mean(time, wave(f"i(vout{k})"), end, WINDOW_CYCLES) for k in range(1, STAGES + 1)]
        steps += [step * vdd] * STAGES
        currents += outputs
        delivered.append(sum(outputs) * PERIOD)
        supply.append(-cycle_mean(time, wave("i(vsupply)"), end, WINDOW_CYCLES) * PERIOD)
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


def divider_and_comparator(folder, header, netlist):
    """Ratio and current of the divider, then offset and current of the comparator behind it.

    The comparator bench ramps the divider's top across 3.0 V by default. We centre that ramp on
    this divider's own trip (its ratio times the reference), so a divider with the wrong ratio
    still gives the comparator a toggling window to read its offset from.
    """
    divider = block_run(folder, header, netlist, "divider", ["ratio", "idiv_ua"])
    ratio = snip_model.check("ratio", divider["ratio"])
    centre = ratio * REFERENCE
    comparator = block_run(folder, header, netlist, "comparator", ["offset_mv", "idd_ua"],
                           {".param top_trip=3.0": f".param top_trip={centre:.6g}"})
    return {"ratio": ratio, "divider_current": snip_model.check("divider_current", divider["idiv_ua"] * 1e-6),
            "offset": snip_model.check("offset", comparator["offset_mv"] * 1e-3),
            "comparator_current": snip_model.check("comparator_current", comparator["idd_ua"] * 1e-6),
            "ramp_centre": centre}


# transistors

def open_loop(folder, header, netlist, step, drop):
    """Open-loop output at 10 uA and its drift over the last 0.5 us, from a warm start with each
    stage step volts above its input and each flying node drop volts below it. The deck ends at
    the first of its checks where the drift is below SETTLED_MV; a run that reached OPEN_LIMIT
    still drifting fails."""
    places = {"HEADER": header, "NETLIST": netlist, "CELLS": CELLS, "STEP": f"{step:.6g}",
              "DROP": f"{drop:.6g}", "FIRST": ns(OPEN_FIRST), "EVERY": ns(OPEN_EVERY),
              "LIMIT": ns(OPEN_LIMIT), "SETTLED": f"{SETTLED_MV:g}", "SPAN": ns(SETTLE_SPAN),
              "AVERAGE": ns(AVERAGE)}
    simulate(fill(BENCHES / "model_openloop.sp", places, folder / "model_openloop.sp"))
    time, waves = read_raw(folder / "run.raw")
    if "vout" not in waves:
        raise MeasureError("the open-loop run has no vout")
    vout = mean(time, waves["vout"], window(time, time[-1] - AVERAGE))
    drift = 1e3 * settled_drift(time, waves["vout"], SETTLE_SPAN, AVERAGE)
    stop = float(time[-1])
    print(f"open loop, {stop * 1e6:g} us from {step:.4f} V a stage: vout {vout:.4f} V, "
          f"drift {drift:+.2f} mV over the last {SETTLE_SPAN * 1e6:g} us")
    if abs(drift) >= SETTLED_MV:
        raise MeasureError(f"the open-loop output had not settled by the end of its {stop * 1e6:g} us run "
                           f"(drift {drift:+.2f} mV)")
    return vout, drift, stop


# model

def gather(folder, header, netlist, vdd):
    stage = stage_run(folder, header, netlist, vdd)
    clock = clock_run(folder, header, netlist)
    blocks = divider_and_comparator(folder, header, netlist)
    noise = comparator_noise.estimate(folder, header, netlist, blocks["ramp_centre"])

    # The straight-line fit lumps everything that lowers the no-load step into the parasitic
    # ratio, and what is left of the fitted resistance into the switch resistance.
    frequency = 1 / PERIOD
    parasitic = stage["phase_swing"] / stage["stage_gain"] - 1
    switch = stage["stage_resistance"] - 1 / (2 * frequency * stage["flying"] * (1 + parasitic))

    values = {
        "vdd": vdd, "frequency": frequency, "stages": STAGES, "reference": REFERENCE, "load": LOAD,
        "load_capacitance": LOAD_CAPACITANCE, "phase_swing": stage["phase_swing"], "flying": stage["flying"],
        "effective_parasitic_ratio": parasitic, "effective_switch_resistance": switch,
        "driver_charge_slope": stage["charge_slope"], "reservoir": stage["reservoir"],
        "overhead_charge": stage["overhead_charge"], "leakage": stage["leakage"],
        "clock_run_charge": clock["clock_run_charge"], "clock_park_charge": clock["clock_park_charge"],
        "offset": blocks["offset"], "noise": noise["noise_uv"] * 1e-6,
        "comparator_current": blocks["comparator_current"], "ratio": blocks["ratio"],
        "divider_current": blocks["divider_current"],
    }
    checks = {"stage_fit_residual_mv": 1e3 * stage["fit_residual"],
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
            "flying_pf": 1e12 * parameters.flying,
            "effective_parasitic_pct": 100 * parameters.effective_parasitic_ratio,
            "effective_switch_kohm": 1e-3 * parameters.effective_switch_resistance,
            "driver_charge_slope": parameters.driver_charge_slope,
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
            step = (model_open - vdd) / STAGES - OPEN_BELOW
            missed = parameters.phase_swing / (1 + FLYING_PARASITIC) - snip_model.stage_gain(parameters)
            vout, drift, stop = open_loop(folder, header, netlist, step, max(missed, 0.0))
            error = 100 * (model_open - vout) / vout
            figures.update({"vout_open_v": vout, "vout_open_drift_mv": drift, "open_run_us": 1e6 * stop,
                            "open_error_signed_pct": error, "open_error_pct": abs(error)})
    except (MeasureError, snip_model.ModelError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    if report(figures):
        return 1
    print("comparator_noise_uv and vout_noise_mv are estimates from .noise of the comparator's input pair "
          "with the divider; ngspice's devices are silent in transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
