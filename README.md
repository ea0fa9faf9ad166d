# SNIP

SNIP is a regulated charge pump for an image sensor on IHP SG13G2. It lifts the 1.2 V core
supply to a 3.0 V rail that carries 10 uA into 50 pF for the pixel reset and transfer gates.
It uses sg13_lv devices only and keeps every transistor within 1.5 V across any two of its
terminals, so only the n-well-to-substrate junctions see the full output.

The pump has three two-branch stages of PMOS switches on cap_cmim flying capacitors. In each
branch a small auxiliary PMOS and an auxiliary capacitor turn a charge-transfer PMOS off
before its partner turns on, which stops the return-back charge at the clock edges (after
Weng, Tsai and Ker, "Design to suppress return-back leakage current of charge pump circuit
in low-voltage CMOS process", section 3). Regulation is by pulse skipping: a StrongARM
comparator checks a quarter of the output against a 0.75 V reference on every falling clock
edge, and the controller lets the four-phase clock generator run the pump for whole cycles
only while the output is low.

```
 clk ──► clkgen ──pa pb pc pd pz──► stage1 ──► stage2 ──► stage3 ──► vout ──┬── load
           ▲ run                      (vdd)                                 │
           │                                                            divider
         ctrl ◄── above ── comparator ◄── fb (vout/4) ◄─────────────────────┘
           ▲ en, reg          ▲ vref (0.75 V)
```

## Results

All figures come from the schematic (the stages are not drawn yet), in the whole `signoff run`
of commit d198885 on `signoff/snip.toml`. The mismatch row runs six fixed-seed samples a corner.
The datasheet, `doc/datasheet.rst`, has the block figures and plots.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Mean output, nominal | 2.85 to 3.15 V | 3.003 V | 2.986 V | 3.018 V |
| Mean output, six mismatch samples | 2.85 to 3.15 V | 2.982 to 3.013 V | 2.978 to 3.012 V | 3.001 to 3.022 V |
| Ripple, peak to peak | 120 mV | 59 mV | 49 mV | 81 mV |
| Start-up from zero | 6 us | 2.01 us | 3.06 us | 1.66 us |
| Open-loop output, no load | 4.4 V at tt | 4.67 V | 4.47 V | 5.00 V |
| Largest terminal pair, regulated | 1.5 V | 1.424 V | 1.333 V | 1.490 V |
| Largest terminal pair, start-up | 1.5 V | 1.456 V | 1.460 V | 1.566 V |
| Largest terminal pair, open loop | 1.5 V | 1.326 V | 1.309 V | 1.432 V |
| Largest terminal pair, disabled under load (own row) | 1.5 V | 1.369 V | 1.513 V | 1.470 V |
| Efficiency | 25 % (40 % stretch at tt) | 43.3 % | 52.7 % | 37.5 % |
| Input power | 160 uW at tt | 69 uW | 57 uW | 81 uW |
| Divider current | 1 uA | 0.74 uA | 0.67 uA | 0.81 uA |
| Model against transistors | 3 % | no model yet | no model yet | no model yet |


The start-up pair at fast, the disable pair at slow and the model row are open and stand in
`signoff/pending` with their reasons.

## Use

| Command | What it does |
|---|---|
| `make check` | builds the netlists and the controller, runs the tests, then `signoff run` on every configuration in `signoff/` |
| `make sim` | the regulation bench at tt (`CORNER=slow` or `fast` for the others), printing its figures |
| `make ctrl-logic`, `make ctrl-flow` | the controller's testbench and its OpenROAD flow on their own |
| `make plots` | reruns the start-up and regulation benches at tt and redraws the datasheet's plots (needs matplotlib) |

CI runs `.ci/run`, which installs the Python packages and calls `make check`.

The project needs these tools on the PATH: ngspice, xschem, Yosys (with read_slang), Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3 with numpy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `snip_stage.sch` (xschem, written by `snip_stage_sch.py` from its device table), `snip_clkgen.spice`, `snip_comparator.spice`, `snip_divider.spice`, and the levels `snip_core.spice` and `snip_top.spice` |
| `rtl/` | `snip_ctrl.sv` and its testbench |
| `flow/` | synthesis, the SPICE netlist writer of the controller, its OpenROAD flow |
| `benches/` | ngspice decks, `measure.py` (mean, ripple, power, efficiency, burst length and the terminal-pair check of the whole-circuit benches) and `logic.py` |
| `signoff/` | `snip.toml`, the locked `snip.limits.toml` and `pending` |
| `tests/` | pytest for the measuring scripts; `cases/` holds inputs written here |
| `doc/` | datasheet, design review, design-failure notes, plots |

## Open items

Everything that is not met yet is listed, with its reason, in `signoff/pending`, which CI
prints. The stage has no layout yet, so no figure comes from an extracted netlist, and the
Python model and the planted faults are not built. The own script that measures the kit rules
LU.b and the wide-metal spacing is not built either: both rules are in the kit's KLayout deck,
which signoff's DRC runs on every drawn cell, and the stage is not drawn yet.
