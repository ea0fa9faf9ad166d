#!/usr/bin/env python3
"""Layout of the pump stage snip_stage on the kit's PCells, sized from the schematic netlist."""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# layers
ACTIV, POLY, CONT, NWELL, PSD, MIM = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (36, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]  # Metal1 to Metal5, TopMetal1
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]            # Via1 to Via4, TopVia1
M1, M2, M3, M4, M5, TM1 = range(6)

# dimensions in um
GRID = 0.005
TRACK, PITCH = 0.3, 0.6       # 0.3 wide lines give a 0.19 via 0.055 of enclosure on every side
SPINE_PITCH = 0.8
DEVICE_GAP = 0.5              # Activ to Activ in a row
TAP_GAP = 0.8                 # ntap Activ to pmos Activ, 0.62 to the row's pSD
TAP_WELL = 1.3                # NWell beyond an ntap1's Activ
STRAP = 1.64                  # TopMetal1 minimum width
LANDING = 1.9                 # MIM edge to a TopVia1 landing: 0.6 of plate, 0.8 of space, half an island
ISLAND = 1.0
WIDE_SPACE = 1.2              # to a plate wider than 10 um, where M5.f asks 0.6
LANE_PITCH = 2.0
RING_MARGIN = 2.0

WELLS = ("wo", "wi")          # bulk nets of the rows, top to bottom
BRIDGED = ("out", "in")       # stage nets that cross between the branches on Metal4
PHASES = ("pc", "pd", "pz")   # buses at the bottom


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    scale = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "k": 1e9, "meg": 1e12}
    return float(match[1]) * scale[match[2]]


def local(net):
    return re.sub(r"_[ab]$", "", net)


# schematic

class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets, self.params = name, model, nets, params
        self.branch = name[-1] if re.search(r"_[ab]$", name) else None
        self.base = re.sub(r"_[ab]$", "", name)


def read_netlist(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        *nets, model = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if model == "cparasitic":
            continue  # estimated wire loads, replaced by the drawing
        if model not in ("sg13_lv_pmos", "cap_cmim"):
            raise SystemExit(f"{path}: {words[0]} is a {model}, which this script does not draw")
        if params.get("m", "1") != "1":
            raise SystemExit(f"{path}: {words[0]} has m={params['m']}; draw copies as devices of their own")
        devices[words[0][1:]] = Device(words[0][1:], model, nets, params)
    return devices


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vias(self, lower, x, y, count=1):
        """Vias from metal lower to the one above: one 0.19 via or count x count of them, or one TopVia1."""
        if lower == M5:
            self.square(VIAS[lower], x, y, 0.42)
            return
        for i in range(count):
            for j in range(count):
                self.square(VIAS[lower], x + (i - (count - 1) / 2) * 0.41, y + (j - (count - 1) / 2) * 0.41, 0.19)

    def stack(self, x, y, top, bottom, pad=ISLAND):
        for metal in range(bottom, top + 1):
            if metal != TM1:
                self.square(METALS[metal], x, y, pad)
        for metal in range(bottom, top):
            self.vias(metal, x, y, 2)

    def place(self, cell, trans):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def label(self, metal, text, x, y):
        number = METALS[metal][0]
        self.square((number, 2), x, y, 0.3)
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))


class Mirror:
    """One branch in its own frame: u runs from the centre line outwards and x = side * u."""

    def __init__(self, canvas, side):
        self.canvas, self.side = canvas, side

    def x(self, u):
        return self.side * u

    def box(self, layer, u1, y1, u2, y2):
        self.canvas.box(layer, self.x(u1), y1, self.x(u2), y2)

    def square(self, layer, u, y, size):
        self.canvas.square(layer, self.x(u), y, size)

    def vias(self, lower, u, y, count=1):
        self.canvas.vias(lower, self.x(u), y, count)

    def stack(self, u, y, top, bottom):
        self.canvas.stack(self.x(u), y, top, bottom)

    def place(self, cell, u, y):
        self.canvas.place(cell, pya.DTrans(u, y) if self.side > 0 else pya.DTrans(pya.DTrans.M90, pya.DVector(-u, y)))


def boxes(cell, layer):
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def outline(cell, layer):
    layout = cell.layout()
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)


class Kit:
    """The kit's PCells, drawn one at a time and kept once for each set of parameters."""

    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.made[key] is None:
                raise SystemExit(f"the kit's PCell {name} did not draw with {params}")
        return self.made[key]


def size(device, key):
    return f"{microns(device.params[key]):g}u"


class Transistor:
    """A pmos PCell, with its Activ from (0, 0) to (width, finger)."""

    def __init__(self, kit, device):
        self.device = device
        self.cell = kit.cell("pmos", w=size(device, "w"), l=size(device, "l"), ng=device.params.get("ng", "1"))
        activ = outline(self.cell, ACTIV)
        self.width, self.finger = activ.right, activ.top
        strips, self.gates = boxes(self.cell, METALS[M1]), boxes(self.cell, POLY)
        if len(strips) != len(self.gates) + 1:
            raise SystemExit(f"{device.name}: {len(strips)} contact strips for {len(self.gates)} gates")
        drain, self.gate, source, _ = device.nets
        # strips alternate source and drain from the left
        self.terminals = [((strip.left + strip.right) / 2, drain if index % 2 else source)
                          for index, strip in enumerate(strips)]
        self.gate_centre = (self.gates[0].left + self.gates[0].right) / 2


class Tap:
    def __init__(self, kit, net):
        # 1 um wide, or the ntap1's own nBuLay fails NBL.a
        self.cell = kit.cell("ntap1", w="1u", l="1u")
        activ = outline(self.cell, ACTIV)
        self.width, self.finger = activ.right, activ.top
        self.terminals = [(self.width / 2, net)]
        self.gate = None


class Capacitor:
    def __init__(self, kit, device):
        self.device = device
        self.cell = kit.cell("cmim", w=size(device, "w"), l=size(device, "l"))
        self.mim = outline(self.cell, MIM)
        self.margin = self.mim.left - outline(self.cell, METALS[M5]).left
        self.inset = outline(self.cell, METALS[TM1]).bottom - self.mim.bottom
        self.width, self.height = self.mim.width(), self.mim.height()
        self.top, self.bottom = device.nets  # top plate first, as in the schematic


def quiet(nets, last):
    """Channel order with x on the track next to its row and a free track beside it.

    Next to the row the Metal1 stubs of x are shortest, and the free track keeps the quiet nets off it.
    """
    flying = [net for net in nets if local(net) == "x"]
    rest = [net for net in nets if local(net) != "x"]
    if not flying or not rest:
        return nets
    return rest + [None] + flying if last else flying + [None] + rest


# stage

class Stage:
    def __init__(self, netlist, layout, cell):
        self.devices = read_netlist(netlist)
        self.kit = Kit(layout)
        self.canvas = Canvas(layout, cell)
        self.check_topology()

    def check_topology(self):
        """What the drawing assumes of the schematic, so that a change of topology stops here."""
        branches = {}
        for device in self.devices.values():
            branches.setdefault(device.branch, []).append(device)
        if set(branches) - {None} != {"a", "b"}:
            raise SystemExit("expected the branches a and b")
        if sorted(device.base for device in branches["a"]) != sorted(device.base for device in branches["b"]):
            raise SystemExit("the branches hold different devices")
        for branch in "ab":
            for device in branches[branch]:
                if device.model == "sg13_lv_pmos" and local(device.nets[3]) not in WELLS:
                    raise SystemExit(f"{device.name} has its bulk on {device.nets[3]}, not on a switched well")
            caps = [device for device in branches[branch] if device.model == "cap_cmim"]
            flying = [device for device in caps if device.nets[1] == f"p{branch}"]
            if len(flying) != 1 or local(flying[0].nets[0]) != "x":
                raise SystemExit(f"expected one flying capacitor from x_{branch} to p{branch}")
            for device in caps:
                if device not in flying and device.nets[1] not in PHASES:
                    raise SystemExit(f"{device.name}: a small capacitor must have its bottom plate on {PHASES}")
        if len(branches.get(None, [])) > 1:
            raise SystemExit("only one device, Cres, is drawn between the branches")
        for device in branches.get(None, []):
            if device.model != "cap_cmim" or device.nets[1] != "vss" or device.nets[0] not in BRIDGED:
                raise SystemExit(f"{device.name}: only a capacitor from {BRIDGED} to vss is drawn between the branches")
        self.order = [device.base for device in branches["a"]]

    def branch_devices(self, branch, model):
        found = [self.devices[f"{base}_{branch}"] for base in self.order]
        return [device for device in found if device.model == model]

    def draw(self):
        reservoirs = [Capacitor(self.kit, device) for device in self.devices.values() if device.branch is None]
        start = max([cap.width / 2 + cap.margin for cap in reservoirs] + [0]) + WIDE_SPACE
        plans = {branch: self.plan(branch, start) for branch in "ab"}
        heights = self.heights(plans["b"])
        for plan in plans.values():
            self.route(plan, heights)
        if {local(net): u for net, u in plans["a"]["columns"].items()} != \
                {local(net): u for net, u in plans["b"]["columns"].items()}:
            raise SystemExit("the branches are not wired alike")
        for branch, side in (("a", -1), ("b", 1)):
            self.draw_branch(Mirror(self.canvas, side), plans[branch], heights)
        self.draw_centre(plans, heights, reservoirs)
        self.draw_ring()

    # one branch across

    def plan(self, branch, start):
        rows = []
        for well in WELLS:
            net = f"{well}_{branch}"
            parts = [Transistor(self.kit, device) for device in self.branch_devices(branch, "sg13_lv_pmos")
                     if device.nets[3] == net]
            # A tie at each end keeps every P+ Activ within LU.a's 20 um of one.
            items = [Tap(self.kit, net)] + parts + [Tap(self.kit, net)]
            u, placed = start, []
            for index, item in enumerate(items):
                if index:
                    u += TAP_GAP if isinstance(item, Tap) or isinstance(items[index - 1], Tap) else DEVICE_GAP
                placed.append((u, item))
                u += item.width
            rows.append({"items": placed, "end": u, "finger": max(item.finger for item in parts)})

        # channels: sources and drains above a row, gates below it
        channels, taps = [], {}
        for index, row in enumerate(rows):
            above, below = [], []
            for u, item in row["items"]:
                for centre, net in item.terminals:
                    above += [net] if net not in above else []
                    taps.setdefault((2 * index, net), []).append(u + centre)
                if item.gate:
                    below += [item.gate] if item.gate not in below else []
                    taps.setdefault((2 * index + 1, item.gate), []).append(u + item.gate_centre)
            channels += [quiet(above, last=True), quiet(below, last=False)]

        caps = [Capacitor(self.kit, device) for device in self.branch_devices(branch, "cap_cmim")]
        flying = next(cap for cap in caps if cap.bottom == f"p{branch}")
        small = [cap for cap in caps if cap is not flying]
        first = {}
        for index, nets in enumerate(channels):
            for net in filter(None, nets):
                first.setdefault(net, index)
        small.sort(key=lambda cap: first.get(cap.top, len(channels)))
        return {"rows": rows, "channels": channels, "taps": taps, "flying": flying, "small": small}

    # every branch down, from the flying capacitor's MIM bottom at y = 0

    def heights(self, plan):
        heights = {"x": -LANDING, "out": -LANDING - ISLAND / 2 - 0.8}
        y = heights["out"] - 0.8
        tracks, tops = [], []
        for index, nets in enumerate(plan["channels"]):
            tracks.append({local(net): y - position * PITCH for position, net in enumerate(nets) if net})
            y -= (len(nets) - 1) * PITCH
            if index % 2 == 0:
                y -= PITCH
                tops.append(y)
                y -= plan["rows"][index // 2]["finger"] + 1.1  # gate contacts are 0.3 to 0.6 below the Activ
            else:
                if index == 1:
                    heights["in"] = y - PITCH
                y -= 2 * PITCH
        heights["tracks"], heights["tops"] = tracks, tops
        lowest = y + 2 * PITCH - 0.5

        # Small capacitors down a column beside the rows, each landing at or below its net's first channel.
        # A landing's Metal4 runs into the rows, so it keeps 0.8 from the bridges.
        landing, landings, lids = max(tracks[0].values()), {}, {}
        for cap in plan["small"]:
            landing = min(landing, max(tracks[index][local(cap.top)] for index in range(len(tracks))
                                       if local(cap.top) in tracks[index]))
            for bridge in BRIDGED:
                if abs(landing - heights[bridge]) < 0.8:
                    landing = heights[bridge] - 0.8
            landings[local(cap.top)], lids[local(cap.top)] = landing, landing - LANDING
            # The next strap ends 0.7 past its landing, and TM1.b asks 1.64 from there to this top plate.
            landing -= LANDING + cap.height + max(LANDING, 0.7 + STRAP - cap.inset)
            lowest = min(lowest, lids[local(cap.top)] - cap.height - cap.margin)
        heights["landings"], heights["lids"] = landings, lids
        heights["buses"] = {phase: lowest - WIDE_SPACE - 0.3 - index * 1.2 for index, phase in enumerate(PHASES)}
        return heights

    def route(self, plan, heights):
        """Metal3 spines and the capacitor column of one branch.

        A spine runs over one of its own net's stubs near the middle of its taps, so that the net's tracks end at
        its outermost taps. Spines at the row end made every track as long as the row, which put 16 fF of wiring
        on c, g and z against their 30 to 40 fF push capacitors.
        """
        ends, places, lands = {}, {}, {}
        for (channel, net), us in plan["taps"].items():
            ends.setdefault(net, set()).add(heights["tracks"][channel][local(net)])
            places.setdefault(net, []).extend(us)
        lands[plan["flying"].top] = {heights["x"]}
        for cap in plan["small"]:
            lands.setdefault(cap.top, set()).add(heights["landings"][local(cap.top)])
        for net in BRIDGED:
            if net in ends:
                lands.setdefault(net, set()).add(heights[net])
        for net, ys in lands.items():
            ends[net] |= ys
        spined = [net for net in ends if len(ends[net]) > 1]
        spined.sort(key=lambda net: (local(net) != "x", -len(places[net])))
        columns = {}
        for net in spined:
            low, high = min(ends[net]) - PITCH, max(ends[net]) + PITCH
            near = [other for other in columns if min(ends[other]) <= high and low <= max(ends[other])]
            spread = sorted(places[net])
            middle = spread[len(spread) // 2]
            choices = sorted(set(spread), key=lambda u: abs(u - middle))
            choices += [middle + sign * step * 0.05 for step in range(1, 2000) for sign in (1, -1)]

            def free(u):
                # x keeps a free column on either side
                return all(abs(u - columns[other]) >= SPINE_PITCH * (2 if "x" in (local(net), local(other)) else 1)
                           for other in near)
            columns[net] = next(u for u in choices if free(u))
        plan["columns"], plan["ends"], plan["lands"] = columns, ends, lands

        column = max([row["end"] for row in plan["rows"]] + [u + 1 for u in columns.values()]) + WIDE_SPACE
        plan["column"] = column
        widest = max([cap.width + 2 * cap.margin for cap in plan["small"]] + [0])
        count = len(plan["small"])
        # the upper capacitors take the outer lanes, so that no Metal5 stub crosses a lane
        plan["lanes"] = [column + widest + WIDE_SPACE + 0.5 + (count - 1 - index) * LANE_PITCH for index in range(count)]

    def draw_branch(self, mirror, plan, heights):
        tracks, columns = heights["tracks"], plan["columns"]

        # rows
        for index, row in enumerate(plan["rows"]):
            top = heights["tops"][index]
            above, below = tracks[2 * index], tracks[2 * index + 1]
            low = top - row["finger"]
            for u, item in row["items"]:
                y0 = top - item.finger
                mirror.place(item.cell, u, y0)
                for centre, net in item.terminals:
                    track = above[local(net)]
                    mirror.box(METALS[M1], u + centre - 0.08, top - 0.05, u + centre + 0.08, track)
                    mirror.square(METALS[M1], u + centre, track, TRACK)
                    mirror.vias(M1, u + centre, track)
                if item.gate:
                    self.gate_contact(mirror, u, y0, item, below[local(item.gate)])

            # One pSD and one NWell over the row, since the PCells' own leave gaps under the 0.31 rules. The
            # deck grows nBuLay 1 um inside NWell, and where an ntap1's own nBuLay pokes out of that it leaves
            # slivers under NBL.a, so the well reaches TAP_WELL beyond every tie.
            pmos = [(u, item) for u, item in row["items"] if isinstance(item, Transistor)]
            mirror.box(PSD, pmos[0][0] - 0.18, low - 0.3, pmos[-1][0] + pmos[-1][1].width + 0.18, top + 0.3)
            (left, _), (right, last) = row["items"][0], row["items"][-1]
            mirror.box(NWELL, left - TAP_WELL, min(low - 0.31, top - 1 - TAP_WELL), right + last.width + TAP_WELL,
                       top + TAP_WELL)

        # tracks
        for (channel, net), places in plan["taps"].items():
            y = tracks[channel][local(net)]
            ends = places + ([columns[net]] if net in columns else [])
            low, high = min(ends), max(ends)
            if high - low < TRACK:  # M2.d asks 0.144 um2
                low, high = (low + high - TRACK) / 2, (low + high + TRACK) / 2
            mirror.box(METALS[M2], low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)
            if net in columns:
                mirror.vias(M2, columns[net], y)

        # spines
        for net, u in columns.items():
            ends = plan["ends"][net]
            mirror.box(METALS[M3], u - TRACK / 2, min(ends) - TRACK / 2, u + TRACK / 2, max(ends) + TRACK / 2)
            for y in plan["lands"].get(net, ()):
                mirror.square(METALS[M4], u, y, 0.4)
                mirror.vias(M3, u, y)

        # flying capacitor, its top plate down onto the x spine
        flying = plan["flying"]
        spine = columns[flying.top]
        u0 = 2.5  # MIM edge; 5 um between the two top plates halves their coupling against 2 um
        if not u0 + 1.2 + STRAP / 2 < spine < u0 + flying.width - 1.2 - STRAP / 2:
            raise SystemExit("the x spine is not under the flying capacitor's top plate")
        mirror.place(flying.cell, u0, 0.0)
        self.top_plate(mirror, spine, 0.0, heights["x"])
        plan["flying_u"] = u0 + flying.width / 2

        # small capacitors, top plates onto their spines on Metal4, bottom plates down Metal5 lanes to the buses
        plan["straps"] = {}
        for cap, lane in zip(plan["small"], plan["lanes"]):
            lid = heights["lids"][local(cap.top)]
            landing = heights["landings"][local(cap.top)]
            u = plan["column"] + cap.margin
            mirror.place(cap.cell, u, lid - cap.height)
            centre, middle = u + cap.width / 2, lid - cap.height / 2
            self.top_plate(mirror, centre, lid, landing)
            mirror.box(METALS[M4], centre, landing - 0.2, columns[cap.top], landing + 0.2)
            bus = heights["buses"][cap.bottom]
            mirror.box(METALS[M5], u + cap.width, middle - 0.5, lane + 0.5, middle + 0.5)
            mirror.box(METALS[M5], lane - 0.5, bus - 0.5, lane + 0.5, middle + 0.5)
            mirror.stack(lane, bus, M5, M4)
            plan["straps"].setdefault(cap.bottom, []).append(mirror.x(lane))

    def gate_contact(self, mirror, u, y0, item, track):
        """Poly pad and contacts 0.3 to 0.6 below the Activ joining every finger, then Metal1 down to the track."""
        gates = item.gates
        reach = max(0.0, (0.3 - (gates[0].right - gates[0].left)) / 2)
        for gate in gates:
            mirror.box(POLY, u + gate.left, y0 - 0.3, u + gate.right, y0 + gate.bottom)
        mirror.box(POLY, u + gates[0].left - reach, y0 - 0.6, u + gates[-1].right + reach, y0 - 0.3)
        centres = [(gate.left + gate.right) / 2 for gate in gates]
        for centre in centres:
            mirror.square(CONT, u + centre, y0 - 0.45, 0.16)
        mirror.box(METALS[M1], u + centres[0] - 0.15, y0 - 0.6, u + centres[-1] + 0.15, y0 - 0.3)
        mirror.box(METALS[M1], u + centres[0] - 0.15, y0 - 0.45, u + centres[0] + 0.15, track - 0.15)
        mirror.square(METALS[M1], u + centres[0], track, TRACK)
        mirror.vias(M1, u + centres[0], track)

    def top_plate(self, mirror, u, edge, landing):
        """TopMetal1 out of a MIM edge to a TopVia1 at landing, and a stack down to Metal4."""
        sign = 1 if landing > edge else -1
        mirror.box(METALS[TM1], u - STRAP / 2, edge - sign * 1.0, u + STRAP / 2, landing + sign * 0.7)
        mirror.stack(u, landing, TM1, M4)

    # between the branches

    def draw_centre(self, plans, heights, reservoirs):
        canvas = self.canvas
        for net in BRIDGED:
            y = heights[net]
            canvas.box(METALS[M4], -plans["a"]["columns"][net] - 0.2, y - 0.2, plans["b"]["columns"][net] + 0.2, y + 0.2)
            canvas.label(M4, net, 0.0, y)

        self.vss_plate = None
        for cap in reservoirs:
            lid = heights[cap.top] - LANDING
            canvas.place(cap.cell, pya.DTrans(-cap.width / 2, lid - cap.height))
            self.top_plate(Mirror(canvas, 1), 0.0, lid, heights[cap.top])
            self.vss_plate = lid - cap.height - cap.margin + 0.1

        straps = {}
        for plan in plans.values():
            for phase, places in plan["straps"].items():
                straps.setdefault(phase, []).extend(places)
        for phase, places in straps.items():
            y = heights["buses"][phase]
            canvas.box(METALS[M4], min(places) - 0.5, y - 0.3, max(places) + 0.5, y + 0.3)
            canvas.label(M4, phase, 0.0, y)

        for branch, side in (("a", -1), ("b", 1)):
            canvas.label(M5, f"p{branch}", side * plans[branch]["flying_u"], -0.3)

    def draw_ring(self):
        """ptap1 strips round the cell under a Metal1 ring, which the vss plate of Cres comes down to.

        There is no N+ Activ outside the wells (ntap1 is the only N+, and it sits in its well), so LU.b has
        nothing to measure. The ring is the substrate tie.
        """
        canvas = self.canvas
        extent = canvas.cell.dbbox()
        left, right = snap(extent.left - RING_MARGIN - 1.0), snap(extent.right + RING_MARGIN + 1.0)
        bottom, top = snap(extent.bottom - RING_MARGIN - 1.0), snap(extent.top + RING_MARGIN + 1.0)
        across = self.kit.cell("ptap1", w=f"{right - left:g}u", l="1u")
        # 0.4 at the corners keeps the strips' contacts and pSD apart
        down = self.kit.cell("ptap1", w="1u", l=f"{top - bottom - 2.8:g}u")
        for y in (bottom, top - 1.0):
            canvas.place(across, pya.DTrans(left, y))
        for x in (left, right - 1.0):
            canvas.place(down, pya.DTrans(x, bottom + 1.4))
        for box in ((left, bottom, right, bottom + 1), (left, top - 1, right, top),
                    (left, bottom, left + 1, top), (right - 1, bottom, right, top)):
            canvas.box(METALS[M1], *box)
        if self.vss_plate is not None:
            canvas.box(METALS[M5], -1.0, bottom + 0.5, 1.0, self.vss_plate)
            canvas.stack(0.0, bottom + 0.5, M5, M1, pad=0.9)
        canvas.label(M1, "vss", left + 0.5, (bottom + top) / 2)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: snip_stage.py OUT.gds [NETLIST]")
    out = Path(sys.argv[1])
    netlist = sys.argv[2] if len(sys.argv) > 2 else "build/cells/snip_stage.spice"
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("snip_stage")
    Stage(netlist, layout, top).draw()

    # drop the PCell variants that the top cell does not use
    used = {top.cell_index(), *top.called_cells()}
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in used:
            layout.delete_cell(cell.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False  # the same netlist gives the same file
    layout.write(str(out), options)
    box = top.dbbox()
    print(f"snip_stage: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, in {out}")


main()
