"""SNIP as equations: open-loop output, regulated mean, ripple and input power of the pump.

The pump part follows A new charge pump with high voltage gain for low supply environment
(Yang et al.), section 5.1 eqs. 4 to 7 for the output and output resistance, 5.2 eq. 8 for the
ripple and 5.3 eqs. 9 and 10 for the efficiency. We extend it by the second branch of each stage,
the pulse-skipping loop (trip point, comparator offset and noise, packet step) and the shares of
the input power that the paper lumps into P_CP.
"""

import json
import math
from dataclasses import dataclass, fields

from scipy.optimize import brentq


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner of SNIP, in SI units. Every value comes from a block run at that corner."""

    # conditions
    vdd: float              # supply, V
    frequency: float        # pump clock, Hz
    stages: int             # N
    reference: float        # comparator reference, V
    load: float             # load current, A
    load_capacitance: float  # F

    # stage, driven by the clock generator
    phase_swing: float      # swing of a flying capacitor's bottom plate, V
    flying: float           # C, one branch, F
    # The straight-line fit of the stage runs gives these two. They lump everything that lowers
    # the no-load step and raises the output resistance, not only C_par and the switches.
    effective_parasitic_ratio: float    # C_par / C on a flying node
    effective_switch_resistance: float  # R_switch of one stage, ohm
    driver_charge_slope: float  # supply charge of the bottom-plate drivers per unit a stage delivers
    reservoir: float        # stage 3's reservoir on the output, F
    overhead_charge: float  # charge from the supply per running cycle with no transfer, C
    leakage: float          # current lost at the output while parked, A

    # clock generator alone
    clock_run_charge: float   # per running cycle, C
    clock_park_charge: float  # per parked cycle, C

    # comparator with the divider
    offset: float           # input-referred, V
    noise: float            # input-referred rms, V (estimate from .noise)
    comparator_current: float  # A

    # divider
    ratio: float
    divider_current: float  # at 3.0 V, A

    @property
    def period(self):
        return 1.0 / self.frequency


# Bounds that catch a parameter read in the wrong unit or with the wrong sign. The effective switch
# resistance is what the stage's fitted resistance leaves over 1/(2 f (C + C_par)); where the
# switches settle a packet fully (cold_high) that remainder is a few tens of ohms either way.
LIMITS = {
    "vdd": (0.5, 2.0), "frequency": (1e6, 1e9), "stages": (1, 10), "reference": (0.1, 1.5),
    "load": (0.0, 1e-3), "load_capacitance": (0.0, 1e-9), "phase_swing": (0.3, 2.0),
    "flying": (1e-13, 1e-10), "effective_parasitic_ratio": (0.0, 1.0),
    "effective_switch_resistance": (-1e3, 1e6), "driver_charge_slope": (0.5, 2.0),
    "reservoir": (0.0, 1e-10), "overhead_charge": (0.0, 1e-10), "leakage": (-1e-6, 1e-5),
    "clock_run_charge": (0.0, 1e-10), "clock_park_charge": (0.0, 1e-10), "offset": (-0.1, 0.1),
    "noise": (0.0, 0.05), "comparator_current": (0.0, 1e-3), "ratio": (1.0, 10.0),
    "divider_current": (0.0, 1e-4),
}


def check(name, value):
    """value as a float, or an error if it is not a finite number within LIMITS[name]."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} = {value!r} is not a finite number")
    low, high = LIMITS[name]
    if not low <= value <= high:
        raise ModelError(f"parameter {name} = {value!r} lies outside {low:g} to {high:g}")
    return float(value)


def parameters(values):
    """Parameters from a mapping of name to number; a missing, extra, non-finite or out-of-range
    value is an error."""
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise ModelError(f"parameters missing: {missing or 'none'}, unknown: {extra or 'none'}")
    checked = {name: check(name, values[name]) for name in names}
    if checked["stages"] != int(checked["stages"]):
        raise ModelError(f"parameter stages = {values['stages']!r} is not a whole number")
    checked["stages"] = int(checked["stages"])
    return Parameters(**checked)


def read(path):
    try:
        values = json.loads(open(path).read())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: not a table of parameters")
    return parameters(values)


# pump (section 5.1)

def stage_gain(p):
    """V_g at no load (eq. 5): the bottom-plate swing shared between C and C_par."""
    return p.phase_swing / (1 + p.effective_parasitic_ratio)


def stage_resistance(p):
    """R_out of one stage (eq. 6). Both branches move a packet each cycle, so the flying capacitor
    is charged at 2f, and the packet leaves C and C_par together."""
    return 1 / (2 * p.frequency * p.flying * (1 + p.effective_parasitic_ratio)) + p.effective_switch_resistance


def open_circuit_voltage(p):
    """V_OUT at no load (eq. 4 with eq. 5): V_CC + N V_g."""
    return p.vdd + p.stages * stage_gain(p)


def output_resistance(p):
    return p.stages * stage_resistance(p)


def open_loop_output(p, current):
    """V_OUT at an output current (eq. 7)."""
    return open_circuit_voltage(p) - output_resistance(p) * current


# regulation

def trip_level(ratio, reference, offset):
    """Output at which the comparator turns: the reference plus its offset, times the ratio."""
    return ratio * (reference + offset)


def trip_point(p):
    return trip_level(p.ratio, p.reference, p.offset)


def divider_load(p, vout):
    """The divider's current at vout, from its current at 3.0 V."""
    return p.divider_current * vout / 3.0


def output_current(p, vout):
    """All that the pump must deliver at vout: the load, the divider and the leakage."""
    return p.load + divider_load(p, vout) + p.leakage


def output_capacitance(p):
    return p.load_capacitance + p.reservoir


def burst_current(p, vout):
    """Current of a running cycle at vout (eq. 7 solved for I)."""
    return (open_circuit_voltage(p) - vout) / output_resistance(p)


def packet_step(p, vout):
    """Net rise of the output in one running cycle: two packets per stage, less the load's share."""
    return (burst_current(p, vout) - output_current(p, vout)) * p.period / output_capacitance(p)


def droop(p, vout):
    """Fall of the output in one skipped cycle."""
    return output_current(p, vout) * p.period / output_capacitance(p)


def holds_trip_point(p):
    """Whether a running cycle at the trip point delivers more than the output takes."""
    trip = trip_point(p)
    return burst_current(p, trip) > output_current(p, trip)


def regulated_mean(p):
    """Mean output: the trip point plus half a packet step, since each burst starts just below the
    trip point and lifts the output by one step. The comparator's noise spreads the trip point
    (noise_at_output) and leaves the mean where it is. A pump too weak to reach the trip point
    runs every cycle and sits at its open-loop output for the output current."""
    trip = trip_point(p)
    if holds_trip_point(p):
        return brentq(lambda vout: vout - trip - packet_step(p, vout) / 2, trip, trip + 1.0)
    return brentq(lambda vout: vout - open_loop_output(p, output_current(p, vout)), 0.0, open_circuit_voltage(p))


def noise_at_output(p):
    """rms of the trip point at the output, from the comparator's input-referred estimate."""
    return p.ratio * p.noise


def ripple(p, vout):
    """Peak to peak (eq. 8): one running cycle's step plus the droop of the cycle that the
    decision takes to see the output below the trip point, which adds up to I_pump / (C_L f).
    A pump that runs every cycle ripples by the droop of one cycle."""
    if not holds_trip_point(p):
        return droop(p, vout)
    return packet_step(p, vout) + droop(p, vout)


def duty(p, vout):
    """Share of the cycles that run."""
    if not holds_trip_point(p):
        return 1.0
    return output_current(p, vout) / burst_current(p, vout)


# input power (section 5.3)

def supply_per_output_charge(p):
    """Charge drawn from the supply for each unit of charge at the output: the input of stage 1,
    and the bottom-plate drivers of every stage at the slope measured in the stage runs. Every
    stage passes the output charge on, so the drivers add N times that slope."""
    return 1 + p.stages * p.driver_charge_slope


def power_shares(p, vout):
    """Input power by where it goes, W."""
    k = supply_per_output_charge(p)
    running = duty(p, vout)
    return {
        "pump": p.vdd * k * p.load,
        "divider": p.vdd * k * divider_load(p, vout),
        "leakage": p.vdd * k * p.leakage,
        "parasitic": p.vdd * p.frequency * running * (p.overhead_charge - p.clock_run_charge),
        "clock": p.vdd * p.frequency * (running * p.clock_run_charge + (1 - running) * p.clock_park_charge),
        "comparator": p.vdd * p.comparator_current,
    }


def efficiency(p, vout):
    """Output power over input power (eq. 9)."""
    return vout * p.load / sum(power_shares(p, vout).values())


def regulated(p):
    """Mean, ripple, noise, input power and efficiency of the regulated pump."""
    vout = regulated_mean(p)
    shares = power_shares(p, vout)
    return {"vout_mean": vout, "ripple": ripple(p, vout), "noise": noise_at_output(p),
            "input_power": sum(shares.values()), "efficiency": efficiency(p, vout),
            "duty": duty(p, vout), "shares": shares}
