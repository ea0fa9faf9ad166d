#!/usr/bin/env python3
"""Writes cells/snip_stage.sch and cells/snip_stage.sym, the xschem views of one pump stage, from the device table below."""

import sys
from pathlib import Path

PORTS = ["in", "out", "pa", "pb", "pc", "pd", "pz", "vss"]

# pin offsets of the kit symbols
MOS_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
CAP_PINS = {"plus": (0, -30), "minus": (0, 30)}

# One branch; {p} is its main phase, {cpush} and {gpush} the aux phases of its output and input gates.
# Every PMOS sits in a well switched to the higher of its two quiet-side nodes (wi or wo), so no junction
# inside the stage is forward biased by the burst step. Junction areas follow from w and ng by the kit's
# model, which computes as, ad, ps and pd whenever the instance leaves them at zero.
BRANCH = [
    # flying capacitor
    ("Cf", "cap_cmim", {"plus": "x", "minus": "{p}"}, {"w": "41u", "l": "41u"},
     "2.5 pF: start-up resistance at slow against ripple at fast"),

    # output switch
    ("Mo", "sg13_lv_pmos", {"d": "out", "g": "c", "s": "x", "b": "wo"}, {"w": "6u", "l": "0.13u", "ng": "2"},
     "settles a packet in about 3 ns at slow with 0.8 V of drive"),
    ("Mc", "sg13_lv_pmos", {"d": "c", "g": "x", "s": "out", "b": "wo"}, {"w": "0.5u", "l": "0.13u", "ng": "1"},
     "presets c to out while x is low; only charges 25 fF"),
    ("Mk1", "sg13_lv_pmos", {"d": "k", "g": "k", "s": "x", "b": "wo"}, {"w": "2u", "l": "0.13u", "ng": "1"},
     "with Mk2, holds c within two thresholds of x when a start-up burst step meets the push; at 2 um the start-up gate-bulk of Mo is 1.46 V, against 1.64 V at 0.5 um"),
    ("Mk2", "sg13_lv_pmos", {"d": "c", "g": "c", "s": "k", "b": "wo"}, {"w": "2u", "l": "0.13u", "ng": "1"},
     "second diode of the clamp"),
    ("Cc", "cap_cmim", {"plus": "c", "minus": "{cpush}"}, {"w": "4.8u", "l": "4.8u"},
     "35 fF, pushes c down by about 0.7 VDD"),

    # input switch
    ("Mi", "sg13_lv_pmos", {"d": "x", "g": "g", "s": "in", "b": "wi"}, {"w": "6u", "l": "0.13u", "ng": "2"},
     "same drive as Mo"),
    ("Mp", "sg13_lv_pmos", {"d": "g", "g": "in", "s": "x", "b": "wi"}, {"w": "2u", "l": "0.13u", "ng": "1"},
     "pulls g up with x on the rising edge; at 0.5 um Mi conducted back 140 fC a cycle"),
    ("Mq", "sg13_lv_pmos", {"d": "g", "g": "z", "s": "in", "b": "wi"}, {"w": "1u", "l": "0.13u", "ng": "1"},
     "presets g to in within the 1.2 ns pz pulse; at 0.5 um g stayed 0.24 V above in at slow"),
    ("Cg", "cap_cmim", {"plus": "g", "minus": "{gpush}"}, {"w": "5.2u", "l": "5.2u"},
     "40 fF, pushes g down by about 0.7 VDD"),

    # per-branch z
    ("Mzh", "sg13_lv_pmos", {"d": "z", "g": "in", "s": "x", "b": "wi"}, {"w": "1u", "l": "0.13u", "ng": "1"},
     "holds z at x while x is high, so Mq stays off then"),
    ("Mzc", "sg13_lv_pmos", {"d": "z", "g": "z", "s": "in", "b": "wi"}, {"w": "0.3u", "l": "0.5u", "ng": "1"},
     "weak clamp one threshold below in; long so it does not undo the pz edge"),
    ("Cz", "cap_cmim", {"plus": "z", "minus": "pz"}, {"w": "4.5u", "l": "4.5u"},
     "30 fF, so the pz edge takes z a threshold below in even at slow"),

    # well switches
    ("Mwi1", "sg13_lv_pmos", {"d": "wi", "g": "x", "s": "in", "b": "wi"}, {"w": "0.5u", "l": "0.13u", "ng": "1"},
     "well of the input side follows in"),
    ("Mwi2", "sg13_lv_pmos", {"d": "wi", "g": "in", "s": "x", "b": "wi"}, {"w": "0.5u", "l": "0.13u", "ng": "1"},
     "or x, whichever is higher"),
    ("Mwo1", "sg13_lv_pmos", {"d": "wo", "g": "x", "s": "out", "b": "wo"}, {"w": "0.5u", "l": "0.13u", "ng": "1"},
     "well of the output side follows out"),
    ("Mwo2", "sg13_lv_pmos", {"d": "wo", "g": "out", "s": "x", "b": "wo"}, {"w": "0.5u", "l": "0.13u", "ng": "1"},
     "or x, whichever is higher"),

    # forward-only diodes
    ("Mdi", "sg13_lv_pmos", {"d": "x", "g": "x", "s": "in", "b": "wi"}, {"w": "6u", "l": "0.13u", "ng": "1"},
     "keeps x within a threshold of in when the pump parks under load; 6 um holds x near in in the first start-up cycles (stage devices 1.46 V at tt, 1.59 V at 2 um)"),
    ("Mdo", "sg13_lv_pmos", {"d": "out", "g": "out", "s": "x", "b": "wo"}, {"w": "2u", "l": "0.13u", "ng": "1"},
     "keeps x within a threshold of out, and clamps the burst step"),

    # estimated wire and well loads
    ("Cwx", "cparasitic", {"plus": "x", "minus": "vss"}, {"C": "10f"}, "x wiring"),
    ("Cwi", "cparasitic", {"plus": "wi", "minus": "vss"}, {"C": "15f"}, "input-side well"),
    ("Cwo", "cparasitic", {"plus": "wo", "minus": "vss"}, {"C": "15f"}, "output-side well"),
    ("Cwg", "cparasitic", {"plus": "g", "minus": "vss"}, {"C": "2f"}, "g wiring"),
    ("Cwc", "cparasitic", {"plus": "c", "minus": "vss"}, {"C": "2f"}, "c wiring"),
    ("Cwz", "cparasitic", {"plus": "z", "minus": "vss"}, {"C": "1f"}, "z wiring"),
]

# once per stage
STAGE = [
    ("Cres", "cap_cmim", {"plus": "out", "minus": "vss"}, {"w": "18u", "l": "18u"},
     "0.5 pF reservoir: the next stage's edges kicked an unloaded inter-stage node by 0.65 V"),
]

BRANCHES = {"a": {"p": "pa", "cpush": "pd", "gpush": "pc"},
            "b": {"p": "pb", "cpush": "pc", "gpush": "pd"}}
LOCAL = {"x", "c", "g", "z", "wi", "wo", "k"}
SYMBOLS = {"sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym", "cap_cmim": "sg13g2_pr/cap_cmim.sym",
           "cparasitic": "sg13g2_pr/cap_cpara.sym"}


def net(name, branch):
    name = name.format(**BRANCHES[branch])
    return f"{name}_{branch}" if name in LOCAL else name


def schematic():
    lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Generated by cells/snip_stage_sch.py from its device table; edit the table, not this file.} 0 -140 0 0 0.4 0.4 {}"]
    for index, port in enumerate(PORTS):
        lines.append(f"C {{devices/iopin.sym}} {index * 80} -60 0 0 {{name=p{index + 1} lab={port}}}")
    for column, branch in enumerate(BRANCHES):
        for row, (name, model, pins, values, why) in enumerate(BRANCH):
            x, y = column * 900, row * 140 + 100
            offsets = MOS_PINS if model.startswith("sg13") else CAP_PINS
            if model.startswith("sg13"):
                attributes = f"name={name}_{branch} l={values['l']} w={values['w']} ng={values['ng']} m=1 model={model} spiceprefix=X"
            elif model == "cap_cmim":
                attributes = f"name={name}_{branch} model=cap_cmim w={values['w']} l={values['l']} m=1 spiceprefix=X"
            else:
                attributes = f"name={name}_{branch} model=cparasitic C={values['C']} spiceprefix=X"
            lines.append(f"C {{{SYMBOLS[model]}}} {x} {y} 0 0 {{{attributes}}}")
            for pin, node in pins.items():
                dx, dy = offsets[pin]
                lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l_{name}_{branch}_{pin} lab={net(node, branch)}}}")
            lines.append(f"T {{{why}}} {x + 80} {y - 10} 0 0 0.25 0.25 {{}}")
    for row, (name, model, pins, values, why) in enumerate(STAGE):
        x, y = 1800, row * 140 + 100
        lines.append(f"C {{{SYMBOLS[model]}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={values['w']} l={values['l']} m=1 spiceprefix=X}}")
        for pin, node in pins.items():
            dx, dy = CAP_PINS[pin]
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l_{name}_{pin} lab={node}}}")
        lines.append(f"T {{{why}}} {x + 80} {y - 10} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def symbol():
    lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"B 4 -80 -{20 * len(PORTS) // 2 + 10} 80 {20 * len(PORTS) // 2 + 10} {{}}",
             "T {@symname} -40 -10 0 0 0.3 0.3 {}", "T {@name} -40 -30 0 0 0.2 0.2 {}"]
    for index, port in enumerate(PORTS):
        y = index * 20 - 20 * len(PORTS) // 2 + 10
        lines += [f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}",
                  f"L 4 -100 {y} -80 {y} {{}}", f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def main(folder):
    Path(folder, "snip_stage.sch").write_text(schematic())
    Path(folder, "snip_stage.sym").write_text(symbol())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
