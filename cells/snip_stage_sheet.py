#!/usr/bin/env python3
"""Writes the placed xschem sheet of one pump stage (snip_stage.sch) and its symbol from the device table in snip_stage_sch.py."""

import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from snip_stage_sch import BRANCH, BRANCHES, CAP_PINS, MOS_PINS, PORTS, STAGE, SYMBOLS, net, symbol  # noqa: E402

# rows of branch A (the channel line of each row), B is their mirror below y = 0
ROW_Z, ROW_G, ROW_MAIN, ROW_DIODE, ROW_WELL = -1160, -940, -720, -520, -320
ROW_C = ROW_G

# columns
X_IN = 0
X_LEFT = 110
X_NODE = 480
X_RIGHT = 680
X_X = 1060
X_K1 = 1170
X_K = 1430
X_K2 = 1530
X_C = 1880
X_MC = 2180
X_OUT = 2560
CF_Y = -120

# Orientations as (rot, flip). A transistor drawn "sd" has its source on the left, "ds" its drain on the
# left, both with the gate up. A capacitor drawn "up" has its plus pin at the bottom, and the kit symbol
# prints its capacitance formula on the side named.
ORIENTATIONS = {"sd": (3, 1), "ds": (1, 0), "up left": (2, 1), "down left": (0, 0), "down right": (0, 1)}

# Placement of branch A: origin of the symbol, orientation, and the corner of the reason text relative to the origin.
BRANCH_PLACES = {
    "Mzc": ((X_LEFT, ROW_Z - 20), "sd", (45, 25)),
    "Mzh": ((X_RIGHT, ROW_Z - 20), "ds", (45, 25)),
    "Cz": ((X_NODE + 80, ROW_Z - 30), "up left", (-20, -80)),
    "Mq": ((X_LEFT, ROW_G - 20), "sd", (45, 25)),
    "Mp": ((X_RIGHT, ROW_G - 20), "ds", (45, 25)),
    "Cg": ((X_NODE + 80, ROW_G - 30), "up left", (-20, -80)),
    "Mi": ((X_NODE, ROW_MAIN - 20), "sd", (45, 25)),
    "Mdi": ((X_NODE, ROW_DIODE - 20), "sd", (45, 25)),
    "Mwi1": ((X_LEFT, ROW_WELL - 20), "sd", (45, 25)),
    "Mwi2": ((X_RIGHT, ROW_WELL - 20), "ds", (45, 25)),
    "Cf": ((X_X, CF_Y), "down left", (90, -25)),
    "Mk1": ((X_K1, ROW_C - 20), "sd", (45, 25)),
    "Mk2": ((X_K2, ROW_C - 20), "sd", (45, 25)),
    "Cc": ((X_C + 100, ROW_C - 30), "up left", (-20, -80)),
    "Mc": ((X_MC, ROW_C - 20), "ds", (45, 25)),
    "Mo": ((X_C, ROW_MAIN - 20), "sd", (45, 25)),
    "Mdo": ((X_C, ROW_DIODE - 20), "sd", (45, 25)),
    "Mwo2": ((X_K1, ROW_WELL - 20), "sd", (45, 25)),
    "Mwo1": ((X_K2, ROW_WELL - 20), "ds", (45, 25)),
}

STAGE_PLACES = {
    "Cres": ((X_OUT + 160, 90), "down right", (-60, 60)),
}

# Wires of branch A as polylines, each point a coordinate or a device pin. A wire end on another wire joins them.
BRANCH_WIRES = [
    # input side
    ["Mzc.s", (X_IN, ROW_Z)],
    ["Mzc.d", "Mzh.d"],
    ["Mzc.g", (X_LEFT + 70, ROW_Z - 40), (X_LEFT + 70, ROW_Z)],
    ["Mzh.s", (X_X, ROW_Z)],
    ["Mq.g", (X_LEFT, ROW_G - 60), (X_NODE, ROW_G - 60), (X_NODE, ROW_Z)],
    ["Mq.s", (X_IN, ROW_G)],
    ["Mq.d", "Mp.d"],
    ["Mp.s", (X_X, ROW_G)],
    ["Mi.g", (X_NODE, ROW_G)],
    ["Mi.s", (X_IN, ROW_MAIN)],
    ["Mi.d", (X_X, ROW_MAIN)],
    ["Mdi.s", (X_IN, ROW_DIODE)],
    ["Mdi.d", (X_X, ROW_DIODE)],
    ["Mdi.g", (X_NODE + 70, ROW_DIODE - 40), (X_NODE + 70, ROW_DIODE)],
    ["Mwi1.s", (X_IN, ROW_WELL)],
    ["Mwi1.d", "Mwi2.d"],
    ["Mwi2.s", (X_X, ROW_WELL)],

    # flying node
    [(X_X, ROW_Z), "Cf.plus"],

    # output side
    [(X_X, ROW_C), "Mk1.s"],
    ["Mk1.d", "Mk2.s"],
    ["Mk1.g", (X_K1 + 70, ROW_C - 40), (X_K1 + 70, ROW_C)],
    ["Mk2.d", "Mc.d"],
    ["Mk2.g", (X_K2 + 70, ROW_C - 40), (X_K2 + 70, ROW_C)],
    ["Mc.s", (X_OUT, ROW_C)],
    ["Mo.g", (X_C, ROW_C)],
    [(X_X, ROW_MAIN), "Mo.s"],
    ["Mo.d", (X_OUT, ROW_MAIN)],
    [(X_X, ROW_DIODE), "Mdo.s"],
    ["Mdo.d", (X_OUT, ROW_DIODE)],
    ["Mdo.g", (X_C + 70, ROW_DIODE - 40), (X_C + 70, ROW_DIODE)],
    [(X_X, ROW_WELL), "Mwo2.s"],
    ["Mwo2.d", "Mwo1.d"],
    ["Mwo1.s", (X_OUT, ROW_WELL)],
]

# net names on the wires of branch A, by their name in the device table
BRANCH_NET_LABELS = {
    "x": (X_X - 120, ROW_MAIN),
    "z": (X_NODE - 120, ROW_Z),
    "g": (X_NODE - 120, ROW_G),
    "wi": (X_NODE - 120, ROW_WELL),
    "c": (X_C - 120, ROW_C),
    "k": (X_K - 60, ROW_C),
    "wo": (X_K - 60, ROW_WELL),
}

# stage-level wires, ports and labels
STAGE_WIRES = [
    [(X_IN, ROW_Z), (X_IN, -ROW_Z)],
    [(X_OUT, ROW_C), (X_OUT, -ROW_C)],
    [(X_IN - 200, 0), (X_IN, 0)],
    [(X_OUT, 0), (X_OUT + 160, 0), "Cres.plus"],
    [(X_OUT + 160, 0), (X_OUT + 320, 0)],
]
PORT_PLACES = {"in": ((X_IN - 200, 0), 1), "out": ((X_OUT + 320, 0), 0)}
for index, port in enumerate(p for p in PORTS if p not in PORT_PLACES):
    PORT_PLACES[port] = ((X_IN - 200, 160 + 50 * index), 1)

REASON_SIZE = 0.22
REASON_LINE = 14
REASON_WIDTH = 42
STUB = 20
BULK_STUB = 90


def transform(orientation, point):
    rot, flip = orientation
    x, y = point
    if flip:
        x = -x
    return [(x, y), (-y, x), (-x, -y), (y, -x)][rot]


def mirrored(orientation):
    """The (rot, flip) that draws a symbol mirrored about the x axis."""
    probes = [(1, 0), (0, 1)]
    want = [(x, -y) for x, y in (transform(orientation, p) for p in probes)]
    for candidate in [(r, f) for r in range(4) for f in range(2)]:
        if [transform(candidate, p) for p in probes] == want:
            return candidate
    raise AssertionError(orientation)


def pin_direction(pin, orientation):
    outward = {"d": (0, 1), "s": (0, -1), "g": (-1, 0), "b": (1, 0), "plus": (0, -1), "minus": (0, 1)}[pin]
    return transform(orientation, outward)


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.wires = []
        self.pins = {}      # (device, pin) -> point, net, outward direction
        self.names = []     # (point, net) of labels and ports
        self.label_count = 0

    def text(self, string, x, y, size):
        string = string.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
        self.lines.append(f"T {{{string}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, point, name, direction=None, mirror=False):
        """A net label at point, with its text pointing along direction, or a wire label when there is none."""
        self.label_count += 1
        x, y = point
        if direction is None:
            rot, flip = mirrored((0, 0)) if mirror else (0, 0)
            self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} {rot} {flip} {{name=l{self.label_count} lab={name}}}")
        else:
            rot, flip = {(-1, 0): (0, 0), (1, 0): (0, 1), (0, -1): (0, 1), (0, 1): (0, 1)}[direction]
            self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.label_count} lab={name}}}")
        self.names.append((point, name))

    def device(self, name, model, pins, values, reason, origin, orientation, text_at, mirror, nets):
        symbol_pins = MOS_PINS if model.startswith("sg13") else CAP_PINS
        if model.startswith("sg13"):
            attributes = (f"name={name} l={values['l']} w={values['w']} ng={values['ng']} m=1 "
                          f"model={model} spiceprefix=X")
        elif model == "cap_cmim":
            attributes = f"name={name} model=cap_cmim w={values['w']} l={values['l']} m=1 spiceprefix=X"
        else:
            raise SystemExit(f"snip_stage_sheet: no symbol for {name} of model {model}")
        x, y = origin
        if mirror:
            y, orientation = -y, mirrored(orientation)
        self.lines.append(f"C {{{SYMBOLS[model]}}} {x} {y} {orientation[0]} {orientation[1]} {{{attributes}}}")
        for pin, node in pins.items():
            dx, dy = transform(orientation, symbol_pins[pin])
            self.pins[name, pin] = ((x + dx, y + dy), nets(node), pin_direction(pin, orientation))

        lines = textwrap.wrap(reason, REASON_WIDTH)
        tx, ty = x + text_at[0], y + (-text_at[1] - len(lines) * REASON_LINE if mirror else text_at[1])
        self.text("\n".join(lines), tx, ty, REASON_SIZE)

    def point(self, item, prefix):
        if isinstance(item, str):
            device, pin = item.split(".")
            key = (device + prefix, pin)
            if key not in self.pins:
                raise SystemExit(f"snip_stage_sheet: a wire ends on {device}.{pin}, which the device table does not have")
            return self.pins[key][0]
        return item

    def wire(self, polyline, prefix="", mirror=False):
        points = [self.point(item, prefix) for item in polyline]
        if mirror:
            points = [(x, -y) if not isinstance(item, str) else (x, y) for (x, y), item in zip(points, polyline)]
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise SystemExit(f"snip_stage_sheet: wire {start} to {end} is not straight")
            self.wires.append((start, end))

    def label_open_pins(self):
        """Pins that no wire touches get a short stub and a label with their net."""
        for (device, pin), (point, node, direction) in sorted(self.pins.items()):
            if any(on_segment(point, wire) for wire in self.wires):
                continue
            length = BULK_STUB if pin == "b" else STUB
            end = (point[0] + length * direction[0], point[1] + length * direction[1])
            self.wires.append((point, end))
            self.label(end, node, direction)

    def finish(self):
        self.wires = split_at_junctions(self.wires, [p for p, _, _ in self.pins.values()] + [p for p, _ in self.names])
        check_connectivity(self.wires, self.pins, self.names)
        for (x1, y1), (x2, y2) in self.wires:
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")
        return "\n".join(self.lines) + "\n"


def on_segment(point, segment):
    (x, y), ((x1, y1), (x2, y2)) = point, segment
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2) and \
        (x - x1) * (y2 - y1) == (y - y1) * (x2 - x1)


def split_at_junctions(wires, points):
    """Breaks every wire at the wire ends and pins that lie on it, so each junction is a wire end."""
    points = set(points) | {p for wire in wires for p in wire}
    result = []
    for start, end in wires:
        inner = sorted((p for p in points if on_segment(p, (start, end)) and p not in (start, end)),
                       key=lambda p: abs(p[0] - start[0]) + abs(p[1] - start[1]))
        chain = [start] + inner + [end]
        result += [(a, b) for a, b in zip(chain, chain[1:]) if a != b]
    return sorted(set(result))


def check_connectivity(wires, pins, names):
    """Joins wires and pins the way xschem does and checks that every drawn net carries exactly its table net."""
    parent = {}

    def find(item):
        parent.setdefault(item, item)
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for start, end in wires:
        parent[find(start)] = find(end)
    for (device, pin), (point, node, _) in pins.items():
        parent[find((device, pin))] = find(point)
    for index, (point, name) in enumerate(names):
        parent[find(("label", index))] = find(point)

    carried = {}
    for (device, pin), (point, node, _) in pins.items():
        carried.setdefault(find((device, pin)), set()).add(node)
    for index, (point, name) in enumerate(names):
        carried.setdefault(find(("label", index)), set()).add(name)
    for (device, pin), (point, node, _) in pins.items():
        group = carried[find((device, pin))]
        if group != {node}:
            raise SystemExit(f"snip_stage_sheet: {device}.{pin} is on {node} in the table but drawn on "
                             f"{' and '.join(sorted(group))}; move its wires or labels")


def schematic():
    sheet = Sheet()
    sheet.text("Pump stage, written by cells/snip_stage_sheet.py from the device table in cells/snip_stage_sch.py; "
               "edit the table, not this sheet.", X_IN - 320, ROW_Z - 290, 0.5)
    left, top, right, bottom = X_IN - 360, ROW_Z - 320, X_OUT + 560, -ROW_Z + 220
    for x1, y1, x2, y2 in [(left, top, right, top), (right, top, right, bottom), (right, bottom, left, bottom),
                           (left, bottom, left, top)]:
        sheet.lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    sheet.text("branch A", X_IN + 40, ROW_Z - 160, 0.4)
    sheet.text("branch B", X_IN + 40, -ROW_Z + 130, 0.4)

    drawn = list(BRANCH)
    missing = [entry[0] for entry in drawn + STAGE if entry[0] not in BRANCH_PLACES and entry[0] not in STAGE_PLACES]
    if missing:
        raise SystemExit(f"snip_stage_sheet: no place on the sheet for {', '.join(missing)}; "
                         "add them to BRANCH_PLACES or STAGE_PLACES and draw their wires")

    for mirror, branch in enumerate(BRANCHES):
        for name, model, pins, values, reason in drawn:
            origin, orientation, text_at = BRANCH_PLACES[name]
            sheet.device(f"{name}_{branch}", model, pins, values, reason, origin, ORIENTATIONS[orientation],
                         text_at, bool(mirror), lambda node, branch=branch: net(node, branch))
        for polyline in BRANCH_WIRES:
            sheet.wire(polyline, f"_{branch}", bool(mirror))
        for local, (x, y) in BRANCH_NET_LABELS.items():
            sheet.label((x, -y if mirror else y), net(local, branch), mirror=bool(mirror))

    for name, model, pins, values, reason in STAGE:
        origin, orientation, text_at = STAGE_PLACES[name]
        sheet.device(name, model, pins, values, reason, origin, ORIENTATIONS[orientation], text_at, False,
                     lambda node: node)
    for polyline in STAGE_WIRES:
        sheet.wire(polyline)
    for index, port in enumerate(PORTS):
        (x, y), flip = PORT_PLACES[port]
        sheet.lines.append(f"C {{devices/iopin.sym}} {x} {y} 0 {flip} {{name=p{index + 1} lab={port}}}")
        sheet.names.append(((x, y), port))

    sheet.label_open_pins()
    return sheet.finish()


def main(folder):
    Path(folder, "snip_stage.sch").write_text(schematic())
    Path(folder, "snip_stage.sym").write_text(symbol())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
