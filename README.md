# SNIP

SNIP is a regulated charge pump for an image sensor on IHP SG13G2. It lifts the 1.2 V core
supply to a 3.0 V rail that carries 10 uA into 50 pF for the pixel reset and transfer gates.
It uses sg13_lv devices only, and only the n-well-to-substrate junctions are meant to see the
full output. Every transistor stays within 1.5 V across any two of its terminals in regulation at
tt, slow and fast; while disabled, and in the open loop once it runs, at all four corners; and in
start-up at the tt and slow corners. Start-up passes 1.5 V at fast and cold_high (1.519 and
1.719 V in the run named under Results), and also at 1.32 V and -40 C with typical and fast
devices, at ss with 1.32 V and 105 C and at ss with 1.2 V and -40 C; the start-up bench runs at
the four corners only. Started from zero with `reg` low, the open loop passes 1.5 V as start-up
does, at slow and cold_high, at ss with 1.32 V and 105 C and at ff with 1.32 V and -40 C.
Regulation at cold_high passes it too (1.514 V in the same run). All of these stand in `signoff/pending`.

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

All figures come from the whole `signoff run` of both configurations in the clean-clone `.ci/run`
of commit 27efef9 on two cores (rc 0, SIGNOFF OPEN on both), with the three pump stages extracted
from their layout and the clock generator, comparator and divider as schematic. Signoff counts
every whole-circuit row as "met on the schematic" because the clock generator, comparator and
divider are not drawn. `doc/results.rst` lists every row at every corner and the model beside
the transistors; `doc/results.py` generates it. `make schematic`, which runs every bench with the
stage's schematic, was not rerun for this commit, so no schematic figures stand beside these.

| Row | Limit | tt | slow | fast | cold_high |
|---|---|---|---|---|---|
| Mean output, nominal | 2.85 to 3.15 V | 3.023 V | 2.994 V | 3.040 V | 3.036 V |
| Mean output, six mismatch samples | 2.85 to 3.15 V | 2.980 to 3.023 V | 2.964 to 2.998 V | 3.007 to 3.049 V | 3.008 to 3.045 V |
| Ripple, peak to peak | 120 mV | 62 mV | 23 mV | 82 mV | 94 mV |
| Start-up from zero, to the first skipped cycle | 6 us | 1.71 us | **10.01 us** | 1.55 us | 1.30 us |
| Open-loop output, no load | 4.4 V at tt | 4.65 V |  |  |  |
| Largest terminal pair, regulated | 1.5 V | 1.314 V | 1.221 V | 1.436 V | **1.514 V** |
| Largest terminal pair, start-up | 1.5 V | 1.459 V | 1.492 V | **1.519 V** | **1.719 V** |
| Largest terminal pair, open loop once running (bench starts near its settled levels) | 1.5 V | 1.309 V | 1.179 V | 1.419 V | 1.453 V |
| Largest terminal pair, disabled under load (own row) | 1.5 V | 1.314 V | 1.182 V | 1.437 V | 1.454 V |
| Largest terminal pair, stage bench (drawn stage's row) | 1.5 V | 1.233 V | 1.293 V | 1.355 V | 1.405 V |
| Efficiency | 25 % (40 % stretch at tt) | 41.3 % | 38.1 % | 35.9 % | 39.1 % |
| Input power | 160 uW at tt | 73 uW |  |  |  |
| Divider current | 1 uA | 0.75 uA | 0.68 uA | 0.81 uA | 0.69 uA |
| Model against transistors, open loop at 10 uA and 1.2 V | 3 % | 0.14 % | 0.10 % | 0.55 % | 0.82 % |

Figures in bold are not met and stand in `signoff/pending`. The start-up figure is the first
cycle slot with no pulse that lies whole inside the run, which ends 150 ns after it. The pairs are
searched on the simulator's own time points over each whole run after its first 100 ns. The
regulation bench starts warm from the levels between bursts at its corner, leaves the first burst
period out and ends 100 ns after its third burst start past 0.15 us; the mean's drift between its
two whole burst periods is -3.2 to 1.7 mV in the nominal runs and -4.6 to 2.8 mV in the mismatch
samples. In those samples the worst pair reads 1.314 to 1.319 V at tt, 1.223 to 1.243 V at slow,
1.435 to 1.443 V at fast and 1.518 to 1.524 V at cold_high, where the nominal run misses too.

The drawn stage is DRC clean in the kit's deck and matches its schematic in LVS (11,026 um2).
Its pair and parasitic rows (`stage_pair`, 1.233 to 1.405 V; `stage_parasitic`, 3.49 to 4.47 %)
were measured on the extracted stage, but the bench drives it with the clock generator, which is
not drawn, so signoff counts them as schematic and they stay listed.

### CI time

The clean-clone `.ci/run` of 27efef9 restricted to two cores (`taskset -c 0,1`, empty HOME,
`/usr/bin/time -v`) was green (rc 0) and took 80.7 minutes of wall time and 160.0 core-minutes
(user plus system time); for its first ten minutes four single-core ngspice runs of the step study
below shared the machine's other cores. The wall time is within CI's 100 minutes for a two-core
machine; the core-minutes are over its 150, so the budget is not met. The shares, in
core-minutes from the run folders of that run: regulation 67.2 (28 runs, the nominal run and six
mismatch samples at each of the four corners), start-up 29.1 (19.6 of them at slow, which runs
10.2 us to its first skip), model 21.5, open loop 11.6, clock generator 10.8 (six runs), the drawn
stage's bench 8.5, disable 5.6, comparator 1.6, and the planted faults, the stage's layout checks,
the tests and the builds the rest.

This change capped the comparator bench's step at 0.5 ns (ngspice had taken 0.1 ns from the print
step), which halved its runs and the model bench's comparator runs, and let the model bench's open
loop end at its first check with a drift under 2 mV instead of rerunning from the start 1.5 times
longer (at cold_high 1.75 us in place of 1.25 and 1.875 us). The clean-clone run of 20eb132 took
92.3 minutes and 183.2 core-minutes; between the two runs the unchanged decks other than the
regulation bench ran 11 to 20 % faster (start-up at slow 1174 s against 1389 s) and the regulation
bench took the same 67.2 core-minutes, so part of the difference is the machine's speed, which
moves between runs. The regulation bench keeps its 0.1 ns cap. Longer steps or trapezoidal
integration save 14 to 39 % of its Newton iterations, but Gear at 0.25 and 0.5 ns and plain
trapezoidal integration each stopped a run with 'timestep too small', damped trapezoidal
integration read the input power high and the worst pair low, and Gear at 0.2 to 0.4 ns ran the
stopped sample through but was not tried over the whole bench (design-failure notes). What is left over the budget waits on start-up at slow within 6 us, which the gate-drive
redesign is to give (about 8 core-minutes), and on a regulation bench that holds a longer step in
every sample.

## Model

`model/snip_model.py` writes the pump as the equations of A new charge pump with high voltage
gain for low supply environment (Yang et al., sections 5.1 to 5.3): the open-loop output
V_CC + N (V_phi C/(C + C_par) - R_out I) with R_out = 1/(2f(C + C_par)) + R_switch for the two
branches, the regulated mean as the trip point plus half a packet step, the ripple as a packet
step plus a cycle's droop, and the input power by its shares (pump, divider, parasitic, clock
generator, comparator, leakage). The model bench (`benches/model.py`) takes every parameter from
block runs at the same corner on the run's own netlist (the extracted stages between held nodes
driven by the clock generator, the clock generator alone, the comparator and divider benches,
and `.noise` of the comparator's input pair behind the divider for its noise, which is an
estimate, since ngspice has no periodic noise analysis and its devices are silent in transient).
It then runs the transistors open loop at 10 uA and 1.2 V until the output has settled and
prints the model's error, 0.10 to 0.82 % over the four corners in the run above.

| Figure at 1.2 V, run of 27efef9 | tt (model / transistors) | slow (model) | fast (model) | cold_high (model) |
|---|---|---|---|---|
| Mean output | 3.019 / 3.023 V | 3.013 V | 3.017 V | 3.022 V |
| Ripple | 73 / 62 mV | 61 mV | 70 mV | 75 mV |
| Efficiency | 42.6 / 41.3 % | 42.9 % | 38.9 % | 43.6 % |
| Input power | 70.9 / 73.1 uW | 70.2 uW | 77.6 uW | 69.4 uW |

The model bench runs at 1.2 V, where the specification compares the model with the
transistors, so only at tt does the regulation bench run at the same supply; at the other corners
the model's regulated figures stand alone. The pump's supply charge is 1 + N s units for each unit
at the output, where s is the drivers' supply charge per unit a stage delivers, measured in the
model bench's stage runs (0.961 to 0.965 over the four corners); an ideal pump has s = 1.
`make model-sweeps` draws the model against load, supply and temperature (`doc/model_sweeps.png`).

## Use

| Command | What it does |
|---|---|
| `make check` | the test command: prints the open items, builds the stage's netlist and layout, runs the tests, then `signoff run` on every configuration in `signoff/` |
| `signoff run signoff/snip.toml` | the sign-off of the whole circuit and its blocks alone (`signoff/snip_stage.toml` for the drawn stage) |
| `make sim` | the regulation bench at tt (`CORNER=slow` or `fast` for the others), printing its figures |
| `make layout` | draws the stage, `build/gds/snip_stage.gds`; `make doc/stage_layout.png` redraws its picture |
| `make crossings` | runs each block's own bench at the crossings of the specified ranges and writes `doc/crossings.rst` (outside CI) |
| `make plots` | reruns the start-up and regulation benches at tt and redraws the datasheet's plots (needs matplotlib) |
| `make model-sweeps` | reruns the model bench at tt over supply and temperature and draws `doc/model_sweeps.png` with the last whole run's corners as points (needs matplotlib, outside CI) |
| `make schematic` | every bench with the stage's schematic at the four corners, for the datasheet (outside CI) |
| `make results` | writes `doc/results.rst` from the last whole run and `make schematic` |
| `make warm-start` | reruns the regulation bench for 8 us at the four corners and writes the warm start `benches/warm_start.spice` from it (outside CI, after a change to the circuit) |

Drive `vref` with 0.75 V from a low impedance: every figure holds for the 100 Ohm source that
every bench uses. The comparator's input kicks the pin at each decision, so the trip point and the
output move with the source impedance, and a source of 10 kOhm with no capacitor at the pin leaves
the output below its band.

CI runs `.ci/run`, which installs the Python packages (numpy, scipy, pytest) and calls
`make check`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches
at the corners and holds each figure to the specification, and for the drawn stage it also runs
the kit's DRC and LVS decks and the extraction. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. The project's planted faults are `[[fault]]` entries of the configurations,
each a patch in `tests/faults/` applied to a copy, which must turn a passing item into a failing
one:

| Fault | Slip | Fails |
|---|---|---|
| `clkgen_reg_left_out.patch` | the run decision's first gate takes `above` where `reg` belongs | `clkgen_decisions_low`, the decisions at ff, 1.08 V and 105 C (7 decision errors with the patch applied, `signoff sim` of the clock-generator bench there) |
| `divider_tap_one_unit_high.patch` | the divider tapped with 11 units above and 5 below | `model_trip` (the model's trip point from the divider bench's ratio, 2.40 V at tt) |
| `divider_speedup_swapped.patch` | the speed-up capacitors fitted to the wrong legs | `divider_tap_settling` |
| `well_tie_net.patch` | the input-well ties of the drawn stage placed on the output well's net | `lvs` of the stage |

The other tools are ngspice, xschem, KLayout's Python module (in `$PYTHON_EXE` or `python3`),
Python 3 with numpy, scipy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run`
installs the Python packages; the other tools come with the machine and no Debian package is
needed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: the stage's device table `snip_stage_sch.py`, its sheet `snip_stage.sch` drawn by `snip_stage_sheet.py`, `snip_clkgen.spice`, `snip_comparator.spice`, `snip_divider.spice`, and the levels `snip_core.spice` and `snip_top.spice` |
| `layout/` | `snip_stage.py`, the KLayout script that draws the stage on the kit's PCells, and its make rules |
| `benches/` | ngspice decks, `measure.py` (mean, ripple, power, efficiency, burst steps, drift, the first skip of start-up and the terminal-pair search of the whole-circuit benches), `spice_files.py` (readers of raw files, netlists and numbers), the command benches `model.py` and `mq_return.py` with their deck templates, `divider_trip.py` (the model's trip point from the divider bench), `comparator_noise.py`, `crossings.py`, and the warm start `warm_start.spice` with its generator `warm_start.py` |
| `model/` | `snip_model.py`, the Python model |
| `signoff/` | `snip.toml` (every whole-circuit and block row), `snip_stage.toml` (the drawn stage: DRC, LVS, its pair row and the stage bench's own rows), the locked limits and `pending` |
| `tests/` | pytest for the measuring scripts and the model; `cases/` holds inputs written here, `faults/` the planted faults |
| `doc/` | datasheet, results table, design review, design-failure notes, crossings, plots |

## Open items

Everything that is not met yet is listed, with its reason, in `signoff/pending`, which CI
prints first. Start-up at slow takes 10.01 us against the specification's 6 us, because the input
switch works in weak inversion at ss, 1.08 V and -40 C. The terminal-pair rows at `cold_high`
(start-up and regulation) and at fast (start-up) are open, and start-up and the open loop
started from zero pass 1.5 V at the conditions named in the first paragraph, which the start-up
bench (four corners only) and the open-loop bench (started near its settled levels) do not show.
The stage's own budget for the forward bias of `z` into its well is open at `cold_high` and at
one crossing (ss with fast passives). All of these come from a gate drive that is a fixed share of the supply (design review, case 20),
whose change is still open. The stage's pair and parasitic rows are met on the extracted stage
but count as schematic while the clock generator that drives the stage bench is not drawn. The
whole `.ci/run` is over CI's two-core budget on this machine (CI time, above).
The own script that measures the kit rules LU.b and the wide-metal spacing is not built: both
rules are in the kit's KLayout deck, which signoff's DRC runs on the drawn stage, and the layout
script keeps substrate ties and wide-metal spacing by construction.
