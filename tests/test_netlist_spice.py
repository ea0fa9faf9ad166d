import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import netlist_spice  # noqa: E402

# two kit-like cells, one with its pins in an unusual order and split over a continuation line
CELLS = """* test cells
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 VSS Q CLK
+ D RESET_B VDD
.ends
"""
PORTS = ["vdd", "vss", "clk", "en", "reg", "above", "run"]


def design(nand_a=3, flop_reset=2):
    ports = {name: {"direction": "input", "bits": [bit]}
             for name, bit in (("clk", 1), ("en", 2), ("regulate", 3), ("above", 4))}
    ports["run"] = {"direction": "output", "bits": [5]}
    cells = {
        "$abc$1": {"type": "sg13g2_nand2_1", "connections": {"A": [nand_a], "B": [4], "Y": [6]},
                   "port_directions": {"A": "input", "B": "input", "Y": "output"}},
        "$ff$2": {"type": "sg13g2_dfrbpq_1",
                  "connections": {"CLK": [1], "D": [6], "RESET_B": [flop_reset], "Q": [5]},
                  "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}},
    }
    return {"modules": {"snip_ctrl": {"ports": ports, "cells": cells, "netnames": {}}}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return netlist_spice.read_subckt_ports(path)


def test_pin_order_from_kit(kit):
    lines = netlist_spice.convert(design(), kit, "snip_ctrl", PORTS, {"regulate": "reg"})
    assert lines == [
        ".subckt snip_ctrl vdd vss clk en reg above run",
        "X1 n6 reg above vdd vss sg13g2_nand2_1",
        "X2 vss run clk n6 en vdd sg13g2_dfrbpq_1",
        ".ends snip_ctrl",
    ]


def test_constant_pin_fails(kit):
    with pytest.raises(netlist_spice.NetlistError, match="constant"):
        netlist_spice.convert(design(nand_a="1"), kit, "snip_ctrl", PORTS, {"regulate": "reg"})


def test_open_input_fails(kit):
    broken = design()
    del broken["modules"]["snip_ctrl"]["cells"]["$ff$2"]["connections"]["RESET_B"]
    with pytest.raises(netlist_spice.NetlistError, match="unconnected"):
        netlist_spice.convert(broken, kit, "snip_ctrl", PORTS, {"regulate": "reg"})


def test_port_mismatch_fails(kit):
    with pytest.raises(netlist_spice.NetlistError, match="differ"):
        netlist_spice.convert(design(), kit, "snip_ctrl", PORTS, {})


def test_unknown_cell_fails(kit):
    broken = design()
    broken["modules"]["snip_ctrl"]["cells"]["$abc$1"]["type"] = "sg13g2_nand2_9"
    with pytest.raises(netlist_spice.NetlistError, match="not a kit"):
        netlist_spice.convert(broken, kit, "snip_ctrl", PORTS, {"regulate": "reg"})
