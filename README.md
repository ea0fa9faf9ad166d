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
edge, and the four-phase clock generator takes that decision into its own register in the dead
time and runs the pump for whole cycles only while the output is low. SNIP holds no standard
cell: every register of the kit's library puts more than 1.5 V across one of its own devices at
ss, 1.32 V and -40 C.

```
 clk ──► clkgen ──pa pb pc pd pz──► stage1 ──► stage2 ──► stage3 ──► vout ──┬── load
  en, reg ──►▲                        (vdd)                                 │
             │                                                          divider
             └────── above ── comparator ◄── fb (vout/4) ◄──────────────────┘
                                 ▲ vref (0.75 V)
```

## Results

All figures come from the whole `signoff run` of commit 42a6b98 on both configurations in a
clean clone (`.ci/run`, 20 minutes on 8 cores), with the three pump stages extracted from their
layout and the clock generator, comparator and divider as schematic. `doc/results.rst` lists
every row at every corner, generated from that run's values by `doc/results.py`.

| Row | Limit | tt | slow | fast | cold_high |
|---|---|---|---|---|---|
| Mean output, nominal | 2.85 to 3.15 V | 3.012 V | 2.982 V | 3.023 V | 3.031 V |
| Mean output, six mismatch samples (own row at every corner) | 2.85 to 3.15 V | 2.971 to 3.016 V | 2.953 to 2.995 V | 2.971 to 3.020 V | 2.999 to 3.030 V |
| Ripple, peak to peak | 120 mV | 71 mV | 38 mV | 84 mV | 92 mV |
| Start-up from zero | 6 us | 1.71 us | 4.51 us | 1.55 us | 1.30 us |
| Open-loop output, no load | 4.4 V at tt | 4.65 V |  |  |  |
| Largest terminal pair, regulated | 1.5 V | 1.330 V | 1.291 V | 1.427 V | 1.582 V |
| Largest terminal pair, start-up | 1.5 V | 1.453 V | 1.481 V | 1.519 V | 1.696 V |
| Largest terminal pair, open loop | 1.5 V | 1.300 V | 1.169 V | 1.404 V | 1.441 V |
| Largest terminal pair, disabled under load (own row) | 1.5 V | 1.300 V | 1.173 V | 1.428 V | 1.438 V |
| Largest terminal pair, stage bench (drawn stage's row) | 1.5 V | 1.233 V | 1.293 V | 1.355 V | 1.405 V |
| Efficiency | 25 % (40 % stretch at tt) | 41.7 % | 39.6 % | 34.0 % | 38.9 % |
| Input power | 160 uW at tt | 72 uW |  |  |  |
| Divider current | 1 uA | 0.74 uA | 0.68 uA | 0.82 uA | 0.69 uA |

The mismatch samples of the locked row run at tt only, which is how signoff treats a row that
names no corners, so the own row `vout_mean_every_corner` runs the six fixed-seed samples at each
of the four corners.

The drawn stage is DRC clean in the kit's deck and matches its schematic in LVS (11,026 um2).
Its pair row (`stage_pair`) was measured on the extracted stage, but the bench drives it with the
clock generator, which is not drawn, so signoff counts it as schematic and the row stays listed.

## Use

| Command | What it does |
|---|---|
| `make check` | prints the open items, builds the stage's netlist and layout, runs the tests, then `signoff run` on every configuration in `signoff/` |
| `make sim` | the regulation bench at tt (`CORNER=slow` or `fast` for the others), printing its figures |
| `make layout` | draws the stage, `build/gds/snip_stage.gds`; `make doc/stage_layout.png` redraws its picture |
| `make crossings` | runs each block's own bench at the crossings of the specified ranges and writes `doc/crossings.rst` (outside CI) |
| `make plots` | reruns the start-up and regulation benches at tt and redraws the datasheet's plots (needs matplotlib) |

CI runs `.ci/run`, which installs the Python packages and calls `make check`.

The project needs these tools on the PATH: ngspice, xschem, KLayout's Python module (in
`$PYTHON_EXE` or `python3`), Python 3 with numpy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command, which runs the kit's DRC and LVS decks and the
extraction. `.ci/run` installs the Python packages; the other tools come with the machine and no
Debian package is needed. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: the stage's device table `snip_stage_sch.py`, its sheet `snip_stage.sch` drawn by `snip_stage_sheet.py`, `snip_clkgen.spice`, `snip_comparator.spice`, `snip_divider.spice`, and the levels `snip_core.spice` and `snip_top.spice` |
| `layout/` | `snip_stage.py`, the KLayout script that draws the stage on the kit's PCells, and its make rules |
| `benches/` | ngspice decks, `measure.py` (mean, ripple, power, efficiency, burst steps, drift and the terminal-pair search of the whole-circuit benches) and `crossings.py` |
| `signoff/` | `snip.toml` (every whole-circuit and block row), `snip_stage.toml` (the drawn stage: DRC, LVS and its pair row), the locked limits and `pending` |
| `tests/` | pytest for the measuring scripts; `cases/` holds inputs written here, `faults/` the planted faults |
| `doc/` | datasheet, results table, design review, design-failure notes, crossings, plots |

## Open items

Everything that is not met yet is listed, with its reason, in `signoff/pending`, which CI
prints first. The terminal-pair rows at `cold_high` (start-up and regulation) and at fast
(start-up) are open, as is the stage's own budget for the forward bias of `z` into its well
at `cold_high` and at one crossing (ss with fast passives). The stage's pair row is met on the
extracted stage but counts as schematic while the clock generator that drives it is not drawn. The Python model and the two planted circuit faults are not built. The own script that
measures the kit rules LU.b and the wide-metal spacing is not built either: both rules are in the
kit's KLayout deck, which signoff's DRC runs on the drawn stage, and the layout script keeps
substrate ties and wide-metal spacing by construction.
