#!/usr/bin/env python3
"""Figures of the whole-circuit benches, taken from the run's raw file and its simulated netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from spice_files import MOS_MODEL, MeasureError, read_netlist, read_raw  # noqa: F401

TERMINALS = ("d", "g", "s", "b")
PAIRS = [(a, b) for i, a in enumerate(TERMINALS) for b in TERMINALS[i + 1:]]


def mos_devices(path):
    """Every MOS of the simulated circuit as (hierarchical name, {terminal: node as ngspice names it})."""
    top, subcircuits = read_netlist(path)
    found = []

    def walk(instances, prefix, mapping):
        for words in instances:
            name, nodes, model = words[0], words[1:-1], words[-1]

            def node(local):
                if local in ("0", "gnd"):
                    return "0"
                return mapping.get(local, prefix + local)

            if MOS_MODEL.match(model):
                if len(nodes) != 4:
                    raise MeasureError(f"{prefix}{name}: a MOS with {len(nodes)} nodes")
                found.append((prefix + name, dict(zip(TERMINALS, map(node, nodes)))))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{prefix}{name}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(body, f"{prefix}{name}.", dict(zip(ports, map(node, nodes))))

    walk(top, "", {})
    if not found:
        raise MeasureError(f"{path}: no MOS found")
    return found


# figures

def window(time, start, stop=None):
    mask = (time >= start) & (time <= (time[-1] if stop is None else stop))
    if mask.sum() < 2:
        raise MeasureError(f"the window from {start:g} s holds fewer than two points")
    return mask


def mean(time, values, mask):
    """Time-weighted mean over the window."""
    return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def peak_to_peak(values, mask):
    return float(values[mask].max() - values[mask].min())


def pair_max(devices, time, waves, mask):
    """Largest |v(a) - v(b)| over every pair of terminals of every MOS: (volts, device, pair, seconds)."""
    zero = np.zeros(int(mask.sum()))
    best = (-1.0, "", "", 0.0)
    missing = set()
    for name, nodes in devices:
        level = {}
        for terminal, node in nodes.items():
            if node == "0":
                level[terminal] = zero
            elif node in waves:
                level[terminal] = waves[node][mask]
            else:
                missing.add(node)
        if missing:
            continue
        for a, b in PAIRS:
            gap = np.abs(level[a] - level[b])
            index = int(gap.argmax())
            if gap[index] > best[0]:
                best = (float(gap[index]), name, a + b, float(time[mask][index]))
    if missing:
        raise MeasureError(f"the raw file lacks {len(missing)} MOS nodes, such as {sorted(missing)[0]}")
    return best


def pulse_rises(time, phase, high):
    """Instants at which the phase rises through high/2."""
    above = phase > high / 2
    return time[1:][above[1:] & ~above[:-1]]


def bursts(time, phase, high, period):
    """Lengths, in cycles, of the runs of consecutive phase pulses (rising crossings of high/2)."""
    rises = pulse_rises(time, phase, high)
    if rises.size == 0:
        return []
    lengths, count = [], 1
    for gap in np.diff(rises):
        if gap < 1.5 * period:
            count += 1
        else:
            lengths.append(count)
            count = 1
    return lengths + [count]


def burst_starts(time, phase, high, period, mask=None):
    """Instants of the first pulse of each burst: rising crossings of high/2 not preceded by a pulse
    within 1.5 periods. The pulses are read over the whole run, so that a burst already running
    where the mask begins does not count as a start; the starts inside the mask are returned."""
    rises = pulse_rises(time, phase, high)
    starts = [t for k, t in enumerate(rises) if k == 0 or t - rises[k - 1] > 1.5 * period]
    if mask is None:
        return starts
    inside = time[mask]
    if inside.size == 0:
        return []
    return [t for t in starts if inside[0] <= t <= inside[-1]]


def whole_bursts(time, phase, high, period, mask):
    """The window cut to whole burst periods: from half a clock before the first burst in it to half a
    clock before the last. A window that holds fewer than two bursts holds no whole period and fails."""
    starts = burst_starts(time, phase, high, period, mask)
    if len(starts) < 2:
        raise MeasureError(f"the window holds {len(starts)} burst starts, fewer than the two that a whole period needs")
    return mask & (time >= starts[0] - period / 2) & (time < starts[-1] - period / 2)


def burst_steps(time, waves, starts, flying, outputs, span):
    """Burst step of each stage at each burst start: the largest x - out over the first span seconds of
    the burst, before the output switch has carried the packet away."""
    steps = []
    for start in starts:
        inside = (time >= start) & (time <= start + span)
        if not inside.any():
            raise MeasureError(f"no points in the {span:g} s after the burst at {start:g} s")
        steps.append([float((voltage(waves, x)[inside] - voltage(waves, out)[inside]).max())
                      for x, out in zip(flying, outputs)])
    return steps


def settled_drift(time, values, length, span):
    """Mean over the last span seconds minus the mean over the span that ends length seconds earlier."""
    end = time[-1]
    late = window(time, end - span)
    early = window(time, end - length - span, end - length)
    return mean(time, values, late) - mean(time, values, early)


def current(waves, source):
    for name in (f"i({source})", f"{source}#branch", source):
        if name in waves:
            return waves[name]
    raise MeasureError(f"the raw file has no current of {source}")


def voltage(waves, node):
    if node not in waves:
        raise MeasureError(f"the raw file has no node {node}")
    return waves[node]


# benches

def regulation(time, waves, devices, args):
    vout = voltage(waves, "vout")
    vdd = voltage(waves, "vdd_pin")
    phase = voltage(waves, args.phase)
    span = window(time, args.start, args.stop)
    # power and mean over whole burst periods, so that where the window ends does not weigh a burst
    mask = whole_bursts(time, phase, float(vdd[span].mean()), args.period, span)
    supply = -current(waves, "vsupply") * voltage(waves, "vdd_src")
    pin = mean(time, supply, mask)
    pout = mean(time, vout, mask) * args.load
    figures = {
        "vout_mean_v": mean(time, vout, mask),
        "ripple_mv": 1e3 * peak_to_peak(vout, mask),
        "pin_uw": 1e6 * pin,
        "efficiency_pct": 100 * pout / pin,
        "idiv_ua": 1e6 * mean(time, current(waves, "vdivider"), mask),
    }
    lengths = bursts(time[mask], phase[mask], float(vdd[mask].mean()), args.period)
    figures["burst_cycles_max"] = max(lengths, default=0)
    figures["bursts"] = len(lengths)

    # A warm start must show that it settled: mean of the last whole burst period against the first.
    # A window with one whole period gives no drift, which fails the drift row of a nominal run; a
    # mismatch sample, whose bursts can come later, still gives its mean.
    starts = burst_starts(time, phase, float(vdd[span].mean()), args.period, span)
    if len(starts) >= 3:
        first = (time >= starts[0]) & (time < starts[1])
        last = (time >= starts[-2]) & (time < starts[-1])
        figures["vout_drift_mv"] = 1e3 * (mean(time, vout, last) - mean(time, vout, first))
    else:
        print(f"no drift: the window holds {len(starts)} burst starts, fewer than the three that two whole periods need")

    # burst steps over the whole run after the first pulses
    pairs_from = window(time, args.pair_start)
    starts = burst_starts(time, phase, float(vdd[-1]), args.period, pairs_from)
    steps = burst_steps(time, waves, starts, args.flying, args.stage_out, args.step_span)
    for start, row in zip(starts, steps):
        print(f"burst at {start * 1e6:.4f} us: steps " + " ".join(f"{step:.3f}" for step in row) + " V")
    for stage, column in enumerate(zip(*steps), start=1):
        figures[f"burst_step_{stage}_max_v"] = max(column)
    return figures, pairs_from


def first_skip(time, phase, high, period, after):
    """Start of the first cycle slot after the instant after in which the phase does not pulse. The
    cycle that follows a pulse at t is skipped when no pulse rises within 1.5 periods of t, and it
    counts only when the run goes on to t + 2 periods, so that the whole skipped cycle lies inside
    the run. None where the run holds no such cycle."""
    rises = pulse_rises(time, phase, high)
    earlier = rises[rises <= after]
    candidates = np.concatenate([earlier[-1:], rises[rises > after]])
    following = np.append(candidates[1:], np.inf)
    for rise, later in zip(candidates, following):
        slot = rise + period
        if later - rise > 1.5 * period and slot >= after and time[-1] >= rise + 2 * period * (1 - 1e-9):
            return float(slot)
    return None


def startup(time, waves, devices, args):
    vout = voltage(waves, "vout")
    crossed = np.nonzero(vout >= args.band_low)[0]
    if crossed.size == 0:
        raise MeasureError(f"vout never reaches {args.band_low} V")
    reached = time[crossed[0]]
    high = float(voltage(waves, "vdd_pin")[-1])
    skipped = first_skip(time, voltage(waves, args.phase), high, args.period, reached)
    if skipped is None:
        raise MeasureError(f"the loop skips no whole cycle between reaching {args.band_low} V at "
                           f"{reached * 1e6:.4f} us and the end of the run at {time[-1] * 1e6:.4f} us")
    return {"t_reg_us": 1e6 * skipped, "t_band_us": 1e6 * reached}, window(time, args.start, args.stop)


def openloop(time, waves, devices, args):
    """Output over the last cycles of a run started below it, and its drift over the last settle_span."""
    vout = voltage(waves, "vout")
    figures = {"vout_v": mean(time, vout, window(time, time[-1] - args.average)),
               "vout_drift_mv": 1e3 * settled_drift(time, vout, args.settle_span, args.average)}
    return figures, window(time, args.pair_start)


def disable(time, waves, devices, args):
    """Pump disabled under load: pairs from the fall of en to the end, where the output must be near zero."""
    mask = window(time, args.start, args.stop)
    end = window(time, time[-1] - args.period, None)
    enable = voltage(waves, args.enable)
    high = float(voltage(waves, "vdd_pin")[-1])
    # a fall of en is a rise of its complement
    falls = pulse_rises(time, high - enable, high)
    if falls.size == 0:
        raise MeasureError(f"{args.enable} never falls")
    fall = falls[-1]
    rises = pulse_rises(time, voltage(waves, args.phase), high)
    return {"vout_end_v": mean(time, voltage(waves, "vout"), end),
            "cycles_after_disable": int(np.sum(rises > fall))}, mask


def stage(time, waves, devices, args):
    """Stage bench: the deck prints its own figures; only the pair search is made here."""
    return {}, window(time, args.start, args.stop)


BENCHES = {"regulation": regulation, "startup": startup, "openloop": openloop, "disable": disable,
           "stage": stage}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", default="run.raw")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--dir", default=None, help="folder of the run (default $SIGNOFF_DIR or .)")
    parser.add_argument("--start", type=float, default=0.0, help="start of the measuring window, s")
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--pair-start", type=float, default=100e-9,
                        help="start of the pair window and the burst-step search, s")
    parser.add_argument("--average", type=float, default=100e-9, help="open loop: span of the final mean, s")
    parser.add_argument("--settle-span", type=float, default=500e-9,
                        help="open loop: the drift is taken over this span before the end, s")
    parser.add_argument("--flying", nargs="+", default=[f"xcore.xstage{k}.x_a" for k in (1, 2, 3)],
                        help="flying node of branch A of each stage, for the burst steps")
    parser.add_argument("--stage-out", nargs="+", default=["xcore.mid1", "xcore.mid2", "vout"],
                        help="output of each stage, in the order of --flying")
    parser.add_argument("--step-span", type=float, default=4e-9,
                        help="span after a burst start in which the burst step is taken, s")
    parser.add_argument("--enable", default="en", help="disable: node of the enable input")
    parser.add_argument("--load", type=float, default=10e-6, help="load current, A")
    parser.add_argument("--period", type=float, default=50e-9)
    parser.add_argument("--phase", default="xcore.pa", help="node of phase A, whose pulses count the pump's cycles")
    parser.add_argument("--devices", default=None,
                        help="regular expression on device paths: search the pairs of these MOS only")
    parser.add_argument("--band-low", type=float, default=2.85, help="lower edge of the regulation band, V")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read_raw(folder / args.raw)
        devices = mos_devices(folder / args.deck)
        if args.devices:
            devices = [device for device in devices if re.match(args.devices, device[0], re.I)]
            if not devices:
                raise MeasureError(f"no MOS matches {args.devices}")
        figures, pair_window = BENCHES[args.bench](time, waves, devices, args)
        volts, device, pair, instant = pair_max(devices, time, waves, pair_window)
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    figures["vpair_max_v"] = volts
    figures["vpair_at_us"] = instant * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"worst terminal pair: {pair[0]}-{pair[1]} of {device} at {instant * 1e6:.4f} us, among {len(devices)} MOS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
