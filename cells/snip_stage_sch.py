"""Device table of one pump stage, and its symbol. cells/snip_stage_sheet.py draws the sheet from it."""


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
    ("Cf", "cap_cmim", {"plus": "x", "minus": "{p}"}, {"w": "48u", "l": "48u"},
     "3.5 pF: start-up resistance at slow against ripple at fast; up from 2.5 pF so that Cg, Cz and the drawn wiring stay within 5% of it at fast"),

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
    ("Cg", "cap_cmim", {"plus": "g", "minus": "{gpush}"}, {"w": "6u", "l": "6u"},
     "54 fF, pushes g down by about 0.7 VDD against the 7 fF of drawn wiring on g"),

    # per-branch z
    ("Mzh", "sg13_lv_pmos", {"d": "z", "g": "in", "s": "x", "b": "wi"}, {"w": "1u", "l": "0.13u", "ng": "1"},
     "holds z at x while x is high, so Mq stays off then"),
    ("Mzc", "sg13_lv_pmos", {"d": "z", "g": "z", "s": "in", "b": "wi"}, {"w": "0.3u", "l": "0.5u", "ng": "1"},
     "weak clamp one threshold below in; long so it does not undo the pz edge"),
    ("Cz", "cap_cmim", {"plus": "z", "minus": "pz"}, {"w": "6u", "l": "6u"},
     "54 fF, so the pz edge takes z a threshold below in even at slow; at 30 fF the 8 fF of drawn wiring on z left it 0.19 V below in and the extracted stage gave 1 uA at a 0.3 V step (slow); 73 fF pushed z further above in after the edge at cold_high"),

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
]

# once per stage
STAGE = [
    ("Cres", "cap_cmim", {"plus": "out", "minus": "vss"}, {"w": "41u", "l": "41u"},
     "2.5 pF, as large as a flying capacitor: at 0.5 pF the packet of the stage below lifted in by 0.66 V under a preset, floating g (1.57 V on Mi_b, start-up at fast); 5 pF was worse at cold_high"),
]

BRANCHES = {"a": {"p": "pa", "cpush": "pd", "gpush": "pc"},
            "b": {"p": "pb", "cpush": "pc", "gpush": "pd"}}
LOCAL = {"x", "c", "g", "z", "wi", "wo", "k"}
SYMBOLS = {"sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym", "cap_cmim": "sg13g2_pr/cap_cmim.sym"}


def net(name, branch):
    name = name.format(**BRANCHES[branch])
    return f"{name}_{branch}" if name in LOCAL else name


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
