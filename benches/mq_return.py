#!/usr/bin/env python3
"""Charge through Mq_a of the stage under test, on the stage netlist that the run simulates."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from decks import fill, run_files, simulate  # noqa: E402
from spice_files import MOS_MODEL, MeasureError, read_netlist, spice_number  # noqa: E402

CELL = "snip_stage"
DRAIN, GATE, SOURCE = "g_a", "z_a", "in"
WIDTH = 1e-6
TEMPLATE = Path(__file__).with_suffix(".sp")
CELLS = Path(__file__).resolve().parents[1] / "cells"
def find_mq(netlist, cell=CELL):
    """Name of the one MOS of the cell with gate z_a, drain and source on g_a and in, and w=1u."""
    _, subcircuits = read_netlist(netlist, parameters=True)
    if cell not in subcircuits:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    found = []
    for words, parameters in subcircuits[cell][1]:
        name, nodes, model = words[0], words[1:-1], words[-1]
        if not MOS_MODEL.match(model) or len(nodes) != 4:
            continue
        # Magic writes either diffusion first, so drain and source may come swapped.
        drain, gate, source = nodes[:3]
        if gate != GATE or {drain, source} != {DRAIN, SOURCE}:
            continue
        if "w" in parameters and math.isclose(spice_number(parameters["w"]), WIDTH, rel_tol=1e-3):
            found.append(name)
    if len(found) != 1:
        listed = ", ".join(found) or "none"
        raise MeasureError(f"{netlist}: {len(found)} MOS in {cell} with gate {GATE}, drain and source on "
                           f"{DRAIN} and {SOURCE}, and w=1u; exactly one expected ({listed})")
    return found[0]


def write_deck(folder, header, netlist, device):
    places = {"HEADER": header, "NETLIST": netlist, "CELLS": CELLS, "MQ": device}
    return fill(TEMPLATE, places, Path(folder) / "mq_return.sp")


def charge_fc(text, start=150e-9, stop=200e-9):
    """The charge that the deck printed, once its measure is shown to have covered the window."""
    # A window outside the run gives a charge of zero and no error, with nan for its start.
    spans = re.findall(r"^mq_charge\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)", text, re.M)
    if len(spans) != 1:
        raise MeasureError(f"the log holds {len(spans)} results of the measure mq_charge, one expected")
    low, high = float(spans[0][1]), float(spans[0][2])
    if not (math.isclose(low, start, rel_tol=1e-3) and math.isclose(high, stop, rel_tol=1e-3)):
        raise MeasureError(f"mq_charge was taken from {spans[0][1]} to {spans[0][2]} s, not {start:g} to {stop:g} s")

    values = re.findall(r"^mq_charge_fc\s*=\s*(\S+)", text, re.M)
    if len(values) != 1:
        raise MeasureError(f"the log holds {len(values)} values of mq_charge_fc, one expected")
    value = float(values[0])
    # the deck sets the charge to -1 before its measure, and |ids| integrates to zero or more
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"mq_charge_fc = {values[0]}: the measure did not run")
    return value


def main():
    try:
        folder, header, netlist = run_files()
        device = find_mq(netlist)
        print(f"Mq_a of {CELL} is {device}")
        value = charge_fc(simulate(write_deck(folder, header, netlist, device)))
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    print(f"mq_charge_fc = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
