#!/usr/bin/env python3
"""Figures of the whole-circuit benches, taken from the run's raw file and its simulated netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
TERMINALS = ("d", "g", "s", "b")
PAIRS = [(a, b) for i, a in enumerate(TERMINALS) for b in TERMINALS[i + 1:]]


class MeasureError(Exception):
    pass


# raw file

def read_raw(path):
    """Return (time, {lower-case name: values}) of a transient raw file, binary or ASCII."""
    blob = Path(path).read_bytes()
    marker = re.search(rb"^(Binary|Values):\s*\n", blob, re.M)
    if not marker:
        raise MeasureError(f"{path}: no Binary or Values section")
    header = blob[:marker.start()].decode(errors="replace")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.*)$", header, re.M))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the number of variables or points") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, not a transient")
    table = re.split(r"^Variables:", header, maxsplit=1, flags=re.M)[-1].strip().split("\n")
    names = [line.split()[1].lower() for line in table[:count] if len(line.split()) >= 3]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    body = blob[marker.end():]
    if marker.group(1) == b"Binary":
        data = np.frombuffer(body[:8 * count * points], dtype="<f8")
    else:
        words = body.decode(errors="replace").split()
        numbers = [word for index, word in enumerate(words) if index % (count + 1) != 0]
        data = np.array(numbers, dtype=float)
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values, {count * points} expected (cut short?)")
    data = data.reshape(points, count)
    if names[0] != "time":
        raise MeasureError(f"{path}: the first variable is {names[0]}, not time")
    waves = {}
    for index, name in enumerate(names):
        waves[re.sub(r"^v\((.*)\)$", r"\1", name)] = data[:, index]
    return waves.pop("time"), waves


# netlist

def _logical_lines(path, seen):
    text = Path(path).read_text(errors="replace")
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(re.sub(r"\s\$.*|;.*", "", line))
    inside_control = False
    for line in lines:
        first = line.split()[0].lower()
        if first == ".control":
            inside_control = True
        elif first == ".endc":
            inside_control = False
        elif inside_control:
            continue
        elif first.startswith(".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            other = Path(path).parent / name
            if other.exists() and other.resolve() not in seen:
                seen.add(other.resolve())
                yield from _logical_lines(other, seen)
        else:
            yield line


def _words(line):
    return [word for word in re.findall(r"(?:\{[^}]*\}|'[^']*'|\S)+", re.sub(r"\s*=\s*", "=", line))
            if "=" not in word and word.lower() != "params:"]


def _parameters(line):
    pairs = re.findall(r"([^\s=]+)=((?:\{[^}]*\}|'[^']*'|\S)+)", re.sub(r"\s*=\s*", "=", line))
    return {name.lower(): value for name, value in pairs}


def read_netlist(path, parameters=False):
    """Return (top-level instance lines, {subcircuit: (ports, instance lines)}) of a deck and its includes.
    With parameters, each instance is (words, {parameter: value as written})."""
    top, subcircuits, inside = [], {}, []
    for line in _logical_lines(path, {Path(path).resolve()}):
        words = _words(line)
        first = words[0].lower()
        if first == ".subckt":
            inside.append((words[1].lower(), [word.lower() for word in words[2:]], []))
        elif first == ".ends":
            if not inside:
                raise MeasureError(f"{path}: .ends without .subckt")
            name, ports, body = inside.pop()
            subcircuits.setdefault(name, (ports, body))
        elif first[0] == "x":
            instance = [word.lower() for word in words]
            if parameters:
                instance = (instance, _parameters(line))
            (inside[-1][2] if inside else top).append(instance)
    if inside:
        raise MeasureError(f"{path}: .subckt {inside[-1][0]} has no .ends")
    return top, subcircuits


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


def burst_starts(time, phase, high, period):
    """Instants of the first pulse of each burst (rising crossings of high/2 not preceded by a pulse within 1.5 periods)."""
    rises = pulse_rises(time, phase, high)
    return [t for k, t in enumerate(rises) if k == 0 or t - rises[k - 1] > 1.5 * period]


def whole_bursts(time, phase, high, period, mask):
    """The window cut to whole burst periods: from half a clock before the first burst in it to half a
    clock before the last. A window that holds fewer than two bursts is kept as it is."""
    starts = burst_starts(time[mask], phase[mask], high, period)
    if len(starts) < 2:
        return mask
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

    # a warm start must show that it settled: mean of the last whole burst period against the first
    starts = burst_starts(time[span], phase[span], float(vdd[span].mean()), args.period)
    if len(starts) < 3:
        raise MeasureError(f"the window holds {len(starts)} burst starts, fewer than the three that two whole periods need")
    first = (time >= starts[0]) & (time < starts[1])
    last = (time >= starts[-2]) & (time < starts[-1])
    figures["vout_drift_mv"] = 1e3 * (mean(time, vout, last) - mean(time, vout, first))

    # burst steps over the whole run after the first pulses
    pairs_from = window(time, args.pair_start)
    starts = burst_starts(time[pairs_from], phase[pairs_from], float(vdd[-1]), args.period)
    steps = burst_steps(time, waves, starts, args.flying, args.stage_out, args.step_span)
    for start, row in zip(starts, steps):
        print(f"burst at {start * 1e6:.4f} us: steps " + " ".join(f"{step:.3f}" for step in row) + " V")
    for stage, column in enumerate(zip(*steps), start=1):
        figures[f"burst_step_{stage}_max_v"] = max(column)
    return figures, pairs_from


def startup(time, waves, devices, args):
    vout = voltage(waves, "vout")
    crossed = np.nonzero(vout >= args.band_low)[0]
    if crossed.size == 0:
        raise MeasureError(f"vout never reaches {args.band_low} V")
    reached = time[crossed[0]]
    pa = voltage(waves, args.phase)
    high = float(voltage(waves, "vdd_pin")[-1])
    rises = pulse_rises(time, pa, high)
    # a run that ends more than a cycle after its last pulse has skipped too
    pulses = [t for t in rises if t >= reached] + [time[-1] + args.period]
    skipped = [t + args.period for t, later in zip(pulses, pulses[1:]) if later - t > 1.5 * args.period]
    if len(pulses) == 1:
        skipped = [reached]
    if not skipped:
        raise MeasureError("the loop never skips a cycle after the output reaches regulation")
    return {"t_reg_us": 1e6 * skipped[0]}, window(time, args.start, args.stop)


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
