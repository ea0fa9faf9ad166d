"""Generates build/ctrl/snip_ctrl.spice, the controller as kit standard-cell instances, from the Yosys JSON netlist."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_subckt_ports(path):
    """Port order of every .subckt in a SPICE file, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def bit_names(module, renames):
    """A readable net name for every bit number, ports first."""
    names = {}
    for source in (module["ports"], module["netnames"]):
        for name, entry in source.items():
            if entry.get("hide_name") and source is module["netnames"]:
                continue
            bits = entry["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, str) or bit in names:
                    continue
                base = renames.get(name, spice_name(name))
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"
    return names


def convert(design, kit_ports, top, port_order, renames):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    names = bit_names(module, renames)

    # ports of the subcircuit
    port_bits = {}
    for name, entry in module["ports"].items():
        for bit in entry["bits"]:
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit!r}, not to a cell")
            if bit in port_bits:
                raise NetlistError(f"ports {port_bits[bit]} and {name} share a net with no buffer between them")
            port_bits[bit] = name
    wanted = set(port_order) - set(SUPPLIES.values())
    found = {names[bit] for bit in port_bits}
    if wanted != found:
        raise NetlistError(f"netlist ports {sorted(found)} differ from the subcircuit ports {sorted(wanted)}")

    lines = [f".subckt {top} {' '.join(port_order)}"]
    spare = 0
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell_name} is {kind}, which is not a kit standard cell")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(kit_ports[kind])
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(unknown)} that the kit subcircuit lacks")
        nets = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin, [])
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of cell {cell_name} ({kind}) is unconnected")
                spare += 1
                nets.append(f"open_{spare}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of cell {cell_name} is tied to constant {bit!r}, not to a tie cell")
            nets.append(names.setdefault(bit, f"n{bit}"))
        lines.append(f"X{len(lines)} {' '.join(nets)} {kind}")
    if len(lines) == 1:
        raise NetlistError(f"module {top} has no cells")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="snip_ctrl")
    parser.add_argument("--ports", default="vdd vss clk en reg above run", help="subcircuit port order")
    parser.add_argument("--rename", action="append", default=["regulate=reg"], metavar="RTL=SPICE")
    parser.add_argument("--cells", help="kit standard-cell SPICE (default under $PDK_ROOT)")
    args = parser.parse_args()

    cells = args.cells
    if cells is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("netlist_spice: PDK_ROOT is not set")
        cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    for path in (args.netlist, cells):
        if not os.path.isfile(path):
            sys.exit(f"netlist_spice: file not found: {path}")
    renames = dict(item.split("=", 1) for item in args.rename)

    try:
        design = json.loads(Path(args.netlist).read_text())
        lines = convert(design, read_subckt_ports(cells), args.top, args.ports.split(), renames)
    except (NetlistError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"netlist_spice: {error}")

    header = f"* {args.top}: kit standard cells, written by flow/netlist_spice.py from {args.netlist}"
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([header, *lines]) + "\n")


if __name__ == "__main__":
    main()
