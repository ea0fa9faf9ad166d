Design failures
===============

Short notes on what failed on the way, why, and what changed.

Input switch conducting back on the rising edge
-----------------------------------------------

With ``Mp`` at 0.5 um, the stage bench at tt showed ``Mi`` letting 140 fC a cycle flow back
from x to ``in`` at e = 0. On the rising edge of the phase, x climbs faster than ``Mp`` can
pull ``g`` (about 55 fF with its aux capacitor) after it, so ``Mi`` sees a gate one supply
below its source for about a nanosecond. ``Mp`` went to 2 um and ``Mzh`` to 1 um, which cut
the back charge to 97 fC at e = 0 and 7 fC at e = 0.3 V (stage bench, tt).

Charge lost with long time steps
--------------------------------

An open-loop run of the core at tt with the step limited to 0.2 ns put stage 1's output at
2.35 V instead of 2.44 V and showed the supply absorbing 215 uA. At 0.5 ns and 2 ns it was
worse, and with reltol=1e-3 or trapezoidal integration the stage nodes climbed past 3.5 V.
ngspice gets no truncation error from the OSDI transistor models, so nothing shortened the
step across the internal clock edges. The whole-circuit benches then capped the step at 0.1 ns,
where the figures agreed with runs at 50 ps and 25 ps within 1 mV (open loop, tt, 1 us).

That cause was wrong: ngspice does take truncation error from the OSDI models' charges (with
trtol=1 the open-loop run at tt took 28,000 time points against 23,000 at the default of 7), and
the loss on that earlier circuit was not explained. On today's circuit the caps compare as follows
(``signoff sim`` on the extracted stages, working tree of the change that moved the cap):

- Regulation bench at tt, against a 0.05 ns cap (mean 3.02269 V, ripple 62.44 mV, input power
  73.17 uW, worst pair 1.31505 V): at 0.1 ns the same within 0.03 mV, 0.03 mV, 0.05% and 0.9 mV;
  at 0.5 ns within 0.02 mV, 0.02 mV, 0.25% low and 0.7 mV; at 1 ns within 0.12 mV, 0.1 mV, 0.5%
  low and 0.7 mV. With reltol=1e-3 at 1 ns the mean read 25 mV high.
- Open loop at tt: 4.65436 V at 0.1 ns, 4.65435 V at 0.5 ns, 4.65439 V at 1 ns and 4.6548 V at
  5 ns, with the worst pair within 0.2 mV.
- Regulation at cold_high, start-up at cold_high, the disable bench and the clock generator at tt
  moved by less than 0.5 mV in every pair and excursion and by 3 ps in the dead times. Start-up at
  slow skipped first one cycle earlier (10.007 us against 10.057 us).

The start-up, open-loop and disable benches, the model's open-loop run and the clock-generator
bench now cap the step at 0.5 ns, where the truncation-error control sets the step on the clock
generator's edges; larger caps saved little more. The regulation bench ran at 0.5 ns in the
clean-clone run of 927e82d too, and its sixth mismatch sample at slow stopped there with 'timestep
too small' on ``vdd_pin`` at 0.728 us, as the run register parked the pump, which voided the
mean-with-mismatch row; the other 27 runs gave their figures. The regulation bench went back to
0.1 ns, where two whole runs before had given every sample. Run at the same time on this machine, one core each, the cap cut the user time of the
regulation bench from 146 to 116 s at tt and from 279 to 228 s at cold_high, of the disable bench
at tt from 206 to 152 s, of the clock generator at fast (two runs) from 605 to 487 s, of the open
loop at slow from 290 to 254 s and of start-up at tt from 329 to 304 s. The short block runs keep
0.1 ns: at 0.5 ns the stage bench's currents moved by 0.3% and the model's fitted switch resistance
by 21%.

Weak input switch at slow
-------------------------

At slow (ss, 1.08 V, -40 C) the stage bench gave 4.5 uA at a burst step of 0.3 V, against
26 uA at tt. The preset of ``g`` to ``in`` did not finish inside the 1.2 ns ``pz`` pulse:
``z`` fell only to in - 0.45 V through a 15 fF capacitor, and ``Mq`` (0.5 um) left ``g``
0.24 V above ``in``, so the push took ``Mi`` only 0.55 V past its source. ``Cz`` went to
30 fF with a longer clamp (L = 0.5 um) and ``Mq`` to 1 um, which gave 12.7 uA at 0.3 V.

Divider tap short of its share for a microsecond
------------------------------------------------

With four equal 1 pF speed-up capacitors (1 pF across the upper leg, 3 pF across the lower),
a 10 mV step on the divider's top left the tap 5.7% short of its share after 50 ns and 11.7%
short after 1 us (divider bench, tt). In start-up the comparator then saw 0.666 V with the
output at 3.0 V, and the output overshot to 3.36 V. The kit's rppd model puts about 24 fF at
each end of every 500 um unit, 0.58 pF on the upper leg, which takes charge from the tap
while the resistors settle. To first order the upper leg acts as -C/6 across itself and both
legs as +C/3 from the tap to ground, so the three lower capacitors were cut from 25.8 um to
22.6 um square. The tap is now 0.2% off at 1 us, with a 13% overshoot of the step at 50 ns.

Clock-chain nodes kicked past the rails
---------------------------------------

The regulation bench at tt put 1.545 V across the drain and source of ``XMA3N`` in the clock
generator. ``a3`` went from -0.34 V to vdd + 0.34 V because the long inverter that drives it
(L = 2.9 um) couples the fast ``a2`` edge through its own gate-drain capacitance into a node
of about 5 fF, and its weak channel restores the node slowly. The run flop's keeper node ``m3``
showed the same effect at 0.27 V, and several NMOS stack nodes sat below ground after their
top device turned off. Each delay stage is now a minimum-length inverter starved by long
always-on devices and loaded by MOS gate capacitors, so its own gate-drain capacitance is small
against its load. Stacks were reordered or given a minimum PMOS that holds the inner node high
while the path to ground is off, and the run flop's keepers went to minimum length. The clock
generator bench now prints the largest excursion of any internal net past a rail: 68, 81 and
76 mV at tt, slow and fast, against 344 mV before.

First start-up cycles past 1.5 V
--------------------------------

The start-up bench at tt put 1.64 V between the gate and the well of stage 1's ``Mo_b`` at
0.18 us. In the first cycles the burst step is over 1 V, the push took ``c`` far below x, and
the 0.5 um clamp ``Mk1``/``Mk2`` dropped 0.8 V a diode at that current. At 2 um the clamp holds
1.46 V, and the worst stage pair moved to stage 3: ``x`` went 0.85 V below an ``in`` that was
itself collapsing while ``z`` stayed a threshold above ``in`` (``Mzh`` drain to source, 1.59 V).
With the diode ``Mdi`` from ``in`` to x at 6 um instead of 2 um, the worst stage pair in
start-up is 1.455 V (``Mi_b`` of stage 2, gate to bulk), at a cost of 0.1% more parasitic on
x (stage bench, tt). All three runs are start-up benches at tt on the schematic.

SR latch stack node below ground
--------------------------------

The comparator's SR latch of NAND gates let its NMOS stack node float whenever the top device
was off. The falling gate of the bottom device then pushed the node to -0.19 V in the disable
bench and -0.23 V in the comparator bench (tt), 1.37 V from the output above it, which scales
past 1.5 V at fast. Swapping the stack order moved the kick to the other input. The latch is
now two cross-coupled inverters set and reset by NMOS pull-downs, with no stack.

No operating point at slow
--------------------------

The first whole run at slow (ss, 1.08 V, -40 C) stopped every warm-started bench (regulation,
open loop, disable) before its first step: gmin and source stepping failed, and ngspice then
reported a singular matrix at an rppd node and a time step too small. At -40 C the nodes that
only capacitors touch (gates pushed by aux capacitors, switched wells, ``z``) have next to no
leakage to fix them. The simulator option ``rshunt=1e12`` puts 1 TOhm from every node to
ground, 3 pA at the output, and the operating point then converges at every corner.

Later, one of the six mismatch samples at slow still found no operating point in the regulation
bench. The warm start had set only the output, the inner nodes and the flying and ``c`` nodes,
so each stage's input well, pushed gate, ``z`` and ``k`` were left to a femtoampere balance against
rshunt, which at -40 C pulled each input well 0.5 V below its p+ diffusions, and gmin stepping
failed on its last step. The warm starts now set those nodes too (wells, gates and ``z`` at the
stage input, ``k`` halfway to the output). Over 100 seeds at slow the operating point then
converged every time, against one failure before (operating point only, regulation bench, a
sweep of seeds 1 to 100 outside CI on the stage of commit a7db34d).

Regulation figures taken before the inner nodes settled
--------------------------------------------------------

With the 54 fF ``Cz`` and the fuller warm start, the whole run of 61c5d84 read a drift of -7.7 mV
at slow and failed ``regulation_settled``, and one cold_high mismatch sample gave no figure
because only two bursts fell in the window from 0.4 to 1.6 us. At slow the first burst lifts
``mid1`` by about 0.17 V and it relaxes over about a microsecond, so the first window still held
the pump running on the charge of the start. The regulation bench now runs 2.4 us and takes its
figures from 0.8 us, which leaves at least three bursts at every corner. The drift is then -3.4 to
2.7 mV at the four corners and every mismatch sample gives a figure (whole run of 42a6b98). The
efficiency at slow reads 39.6% instead of 46.6%, the earlier figure still holding charge from the
start.

Input gate pushed too far in start-up at fast
---------------------------------------------

The whole run puts 1.566 V from the gate of stage 3's ``Mi_b`` to its well at 0.16 us in
start-up at fast: the burst step of the first cycles adds to the full push of ``g``. Two
diode-connected PMOS from ``in`` to ``g`` (2 um) brought the start-up bench at fast to 1.49 V,
but in the next whole run the open-loop bench at slow climbed to 4.86 V with stage 1's output
at 3.17 V and put 1.96 V across stage 1's ``Mi_b``, and the stage bench at slow lost a third of
its current at a burst step of 0.3 V (9.0 against 12.7 uA). The clamp was taken out again, and
the start-up pair at fast stays open. The cause of the open-loop rise was not found.

Warm starts that were not settled
---------------------------------

The open-loop bench at slow started at 3.89 V with only ``vout``, ``mid1`` and ``mid2`` set, and
read 4.88 V with 2.01 V across stage 1's ``Mi_b``, above the ceiling of 4 x 1.08 V. The operating
point leaves each flying node wherever leakage puts it between its stage's ``in`` and ``out``, so
on the first rising phase a flying node that sat near ``out`` was lifted one supply above it and
emptied its 2.5 pF into a 0.5 pF inner node. ``mid1`` went from 2.05 V to 3.04 V in one cycle
and had no way down but leakage. This is also the open-loop rise noted above, whose cause had
not been found. The regulation bench had the same fault in a milder form: at slow its inner
nodes were still falling at the end of the window and it read 57.7% efficiency, because the
pump was partly running on the charge of the start. Every warm start now sets each flying node
to its stage input as well, the regulation and disable benches start the inner nodes where the
regulation bench left them at each corner, and both benches print the drift of their figure.
With that start the open-loop bench at slow reads 4.19 V with a drift of 4.2 mV over the last
0.5 us and 1.17 V as its worst pair, and the regulation bench at slow 48.1% with a drift of
2.5 mV (both on the schematic, this commit's benches at slow).

Inter-stage node lifted under a preset input gate
-------------------------------------------------

With the 10 uA sink and the run decision in the clock generator, the start-up bench put 1.566 V
between the gate and well of stage 3's ``Mi_b`` at fast (0.16 us) and 1.721 V between the gate
and well of stage 2's ``Mo_a`` at cold_high (0.26 us). At fast, ``g_b`` is preset to ``mid2`` in
the dead time, and the rising ``pa`` edge then lets stage 2's ``x_a`` dump its packet into
``mid2`` through ``Mdo`` and ``Mo`` before stage 3 draws from it. On a 0.5 pF reservoir ``mid2``
rose 0.66 V before the push. ``Cres`` went to 2.5 pF, the size of a flying capacitor, which gave
1.436 V at fast and 1.703 V at cold_high. With the reworked clock-generator drivers the same
stage gives 1.431 V at fast and 1.728 V at cold_high. A 5 pF reservoir made cold_high worse
(1.747 V, ``Mzh_a`` of stage 1), because ``mid1`` then charges more slowly in the first cycles.

At cold_high the remaining pairs come from the first start-up cycles, while a stage's output is
still below its input. ``x`` rises a whole step above ``out`` and the push of ``c`` adds to it,
which the two-diode clamp holds only to about 1.6 V at ss and -40 C. ``x`` also never rises above
``in``, so ``Mzh`` never lifts ``z``, and the ``pz`` edge leaves ``z`` 0.4 V above ``in`` until
``x`` falls. We tried letting these gates follow their sources. ``Mcf`` (1 um, ``x`` to ``c``,
gate on ``out``) holds ``c`` at ``x`` while ``x`` is a threshold above ``out``, and ``Mzf``
(0.3/1 um, ``z`` to ``in``, gate on ``x``) takes ``z`` back to ``in`` while ``x`` is a threshold
below ``in``. Together they gave 1.606 V at cold_high and 1.429 V at fast, but ``Mo`` then
carried no charge while the step was large, and start-up took 3.1 and 4.4 us instead of 1.8 and
1.7 us. ``Mzf`` alone gave 1.707 V at cold_high but 1.495 V at fast, because ``z`` held at
``in`` also stops the preset of ``g`` while the pump is parked. A weak ``Mcf`` (0.3/0.5 um) with
``Mzf`` gave 1.639 V at cold_high with a 2.16 us start-up. Both devices were taken out again.
Without the estimated wire and well loads the schematic read 1.559 V at fast instead of 1.431 V,
so the loads on these nodes matter. All of these are start-up benches on the schematic.

Drawn wiring on the pushed gates
--------------------------------

The first extracted stage could not start the pump at slow: the start-up bench never reached
2.85 V, and the stage bench gave 1 uA at a 0.3 V step against 25 uA on the schematic. The layout
put 7 to 8 fF of wiring on ``g``, ``c`` and ``z`` of each branch, where the schematic had
assumed 1 to 2 fF. ``z`` sits a threshold above ``in`` when ``Mzh`` lets go of it, so the ``pz``
edge must move it by two thresholds before ``Mq`` presets ``g``. With 30 fF on ``Cz`` the edge
moved it by 0.84 V instead of 1.03 V, ``z`` stopped 0.19 V below ``in``, ``g`` stayed 0.4 V
above ``in`` before its push, and ``Mi`` saw 0.43 V of drive (stage bench, slow, extracted).
``Cz`` at 45 fF and ``Mq`` at 3 um each changed little. A weak ``Mzf`` that takes ``z`` back to
``in`` as ``x`` falls did not move ``z`` in time, and a 1 um one brought the start-up at slow to
2.96 us but put 1.73 V across stage 2's ``Mi_b`` in start-up at fast. ``Cz`` went to 73 fF and
``Cg`` to 54 fF, and the flying capacitor to 3.2 pF to keep the parasitic share near 5%. The
extracted stage then gives 5.8 and 41 uA at steps of 0.3 and 0.6 V at slow, and the pump
regulates there.

Phase lines kicked past the rails by their own load
---------------------------------------------------

With the three real stages as load, ``pa`` and ``pb`` went 222 mV below ground at cold_high and
``pc`` and ``pd`` 167 mV above vdd (clock-generator bench). Before each rise of a main phase the
output NMOS turned off well before the PMOS turned on, and in that gap the stages pulled up to
0.28 mA out of the floating line. The aux lines carry the charge of the aux capacitors, whose
top plates rise with the flying nodes, back through their output PMOS. Each main line now has a
3 um NMOS keeper that lets go just after the output PMOS turns on, the ``pc`` and ``pd`` output
PMOS went from 4 to 12 um and the ``pz`` one from 4 to 6 um. The run-decision gate had its
inner net on the upper NMOS, where a falling ``en`` kicked it 99.7 mV above vdd, so the two
devices were swapped. Every phase line now stays within 84 mV of the rails (whole run of
4fa22a7, row ``clkgen_phase_excursion``).

Dead times past 5 ns at ss and 105 C
------------------------------------

``make crossings`` found T2 and T4 at 5.75 ns at ss, 1.08 V and 105 C, past the 5 ns budget.
The starved delay chains have their long NMOS gates at vdd, far above the zero-temperature
point, so mobility loss wins when hot and ss hot is slower than the signed-off slow corner.
Most of the dead time is the fall of tap 3, whose starving NMOS went from 2.8 to 1.25 um.
Shortening tap 5 as well let two kicks land on ``wa`` together (101.8 mV at slow), so it stays
long. The dead times are now 4.46 ns at ss hot and 2.2 ns at cold_high, and rows hold them at
ss hot and at ff with 1.08 V (whole run of 4fa22a7).

The pz edge lifting z above its well at cold_high
-------------------------------------------------

With the drawn stage, the stage bench at cold_high put ``z`` 554 mV above its well ``wi`` at a
burst step of 1 V, and the regulation bench put 1.576 V from ``z`` to ``g`` of stage 2's ``Mq_b``
while the pump was parked. Both come from the same swing. The ``pz`` pulse takes ``z`` down by
k x VDD, with k = Cz / (Cz + the wiring and device load on ``z``), and ``Mzc`` stops it about a
threshold below ``in``. The rising edge then brings it back k x VDD higher, so ``z`` rests about
k x VDD minus a threshold above ``in``. With a large step ``x`` never rises a threshold above
``in``, ``Mzh`` never takes ``z`` back down, and ``wi`` follows ``in``. While parked, ``g_b`` stays
pushed 1.43 V below ``in`` and ``z_b`` rests 0.15 V above it. k must be near 0.85 for the preset
of ``g`` at slow (1.08 V), which leaves about 1.1 V of swing at 1.32 V. These are the attempts.
Each was a variant of the stage built from commit a7db34d, drawn, extracted and run with
``signoff sim`` on the stage bench at the corners named and on the regulation bench at cold_high
(and at slow where named); the variants that were taken out were not committed.

- ``Cz`` from 73 to 54 fF, with the flying capacitor from 3.2 to 3.5 pF to keep the parasitic share:
  forward bias 496 mV at slow and 533 mV at cold_high, ``Mq_b`` 1.550 V, parasitic 4.47% at fast
  instead of 5.36%, start-up at slow unchanged at 4.51 us. This is kept.
- ``Mzh`` and ``Mzc`` moved into the output-side well ``wo``, which sits at ``out`` or above:
  485 mV at slow and 429 mV at cold_high, but the regulation bench put 1.898 V from drain to bulk of
  ``Mzc``, because ``wo`` minus ``z`` spans the stage step plus the push, and the efficiency fell
  to 33.9%. Taken out.
- ``Mzc`` weaker (0.3/1 um): 503 and 552 mV, no change. ``Mzc`` stronger (0.5/0.3 um): no operating
  point at slow or cold_high.
- ``Mzr``, a 0.3 um PMOS from ``z`` to ``in`` with its gate on ``g``, which returns ``z`` to ``in``
  while ``g`` is pushed: every regulated pair at or below 1.473 V at the four corners, but the
  routing to its gate put 2.5 fF more on ``g``, and at slow the stage gave 1.9 uA at a 0.3 V step
  instead of 5.5 uA. The regulation bench at slow then ran every cycle from 1.1 us on and its output
  still fell to 2.94 V. At 0.15 um it gave 2.0 uA, and with ``Cg`` at 63 fF 2.8 uA with 5.08%
  parasitic at fast. Taken out.

At slow ``Mi`` works in weak inversion (0.57 V of drive at a 0.3 V step), so every femtofarad on
``g`` costs current there, and the forward bias at cold_high and the parked ``Mq`` pair stay open.

Model bench: the open loop at slow's own supply does not settle
---------------------------------------------------------------

The first model bench ran the transistors open loop at 10 uA at every supply it was given. At
slow (ss, 1.08 V, -40 C) the output started at 3.67 V, fell through 3.01 V after 2.5 us and was
still falling by 15 mV in the last 0.5 us, so the bench lengthened the run to 5 us and would have
gone on to 10 us (``signoff sim`` of the model bench at slow on the extracted stages, before the
fix). The stage at slow
and 1.08 V has a stage resistance of 15.4 kOhm and an effective parasitic of 23% (its switches
are nearly off at small steps), so the chain settles over several microseconds. The
specification compares the model with the transistors at 1.2 V only, where slow settles within
2.5 us (drift 0.08 mV). The fix runs the transistors only at 1.2 V. At the corner's own supply
the bench gives the block parameters and the model alone.

Model bench: a negative switch resistance at cold_high
------------------------------------------------------

At cold_high (1.32 V, largest capacitors) the stage's fitted resistance came out 28 Ohm below
1/(2f(C + C_par)), and the model refused the negative switch resistance as a garbled parameter.
The switches there settle each packet fully, so the remainder of the fit is within its error.
The model now accepts a switch resistance down to -1 kOhm, which still catches a value read in
the wrong unit or with its sign flipped at the kilohm level of slow.

Clock-generator fault caught by a voided run
--------------------------------------------

The planted fault that leaves ``reg`` out of the run decision was reported caught in the whole
run of 758524a, but by the clock-generator bench giving no value at all: the pulse-width search
expects a pulse in every cycle that should run, its measures found no crossing in the skipped
cycles, and ngspice's failed measures voided the run. The deck already counts such a measure with
a sentinel and names the cycle in ``decision_errors``, so the four width measures are now listed
in the bench's ``may_fail``. With the fault applied, ``signoff sim`` of the clock-generator bench
at tt then gives 7 decision errors (cycles 3 to 8 and 19) and 14 measure failures, and the row
``clkgen_decisions`` fails on its figure. The fault now names the row ``clkgen_decisions_low``, the
same figure at ff, 1.08 V and 105 C, which shares its run with ``clkgen_dead_time_low``: the fault
then reruns one clock-generator run instead of four, and there it gives the same 7 decision errors
(``signoff sim`` of the clock-generator bench on the extracted stages, with the patch applied to
a copy of 415d869).

Model bench: the comparator's ramp assumed a ratio of 4
------------------------------------------------------

The comparator bench ramps the divider's top from 2.952 to 3.048 V, so that the tap crosses the
reference. Run inside the model bench on a divider tapped one unit too high (ratio 3.2, the planted
fault), the tap never came near 0.75 V, the bench found no toggling window and printed no offset,
and the model bench would have stopped with an error instead of giving the model's figure. The
ramp is now centred on a parameter, ``top_trip`` (3.0 V in the comparator bench), which the model
bench sets to the divider's measured ratio times the reference. The noise deck takes the same top.
With the fault applied the model bench gives 2.434 V at tt (a run on the tt netlist of the model
bench, extracted stages).

Start-up reported at the end of its run
---------------------------------------

The start-up figure at slow read 4.51 us in a 4.5 us run. The measure appended a made-up pulse one
period after the run and counted a gap of 1.5 periods as a skip, so a run that ended while the pump
still pulsed reported a skip at its end. The measure now counts a skip only where the whole skipped
cycle lies inside the run, and a run that ends pulsing gives no figure. The bench stops 150 ns after
the run register first parks the pump with the output above 2.85 V, and at 12 us at the latest. At
slow the output reaches 2.85 V at 3.76 us and the loop first skips at 10.06 us, because the input
switch works in weak inversion there (note on the weak input switch), so the row ``startup`` stays open (``signoff sim`` of
the start-up bench at the four corners on the extracted stages, commit of this change). Stopping
after the first skip took the run at tt from 4.5 us and 319 s of one core to 1.86 us and 172 s;
slow now runs 10.2 us and 960 s.

Regulation warm start and the divider's slow legs
-------------------------------------------------

The regulation bench started each stage's nodes at guesses (flying nodes at their stage input), and
the inner nodes relaxed for a microsecond after the first burst, so its figures were taken from
0.8 us of a 2.4 us run. The warm start is now a table of the levels between bursts at each corner,
``benches/warm_start.spice``, written by ``benches/warm_start.py`` from 8 us regulation runs
(``make warm-start``), with the run register and the comparator's latch set to the parked state
that those levels assume. The stage nodes then hold within a few millivolts from the first burst on.
The divider does not. Its tap settles with a time constant of about 3 us (the speed-up capacitors
against the 0.75 MOhm of the two legs in parallel), and its rppd units hold charge on nodes inside
the kit's model that no ``.ic`` reaches. Tried, each as the regulation bench at the four corners
with 1.3 to 1.6 us runs:

- The divider left to the operating point, with the output started at its level between bursts, at
  its mean over the last 2 us of the long runs, or with the latch set to run at once: the output's
  mean over the tap's crept by about 0.5% toward its settled value, and the drift read 5.0 to
  8.5 mV at tt or slow.
- The divider's nodes set to their levels in the long runs, read a nanosecond before the clock edge:
  the ratio started 0.4% high at tt and crept back, and the drift read 6.9 mV there.

The kept warm start sets the divider's nodes to their levels at the clock edge and leaves the first
burst period, which carries the release of the warm start, out of the figures, which are taken
from 0.15 us. The bench first ran 1.4 us, which holds two whole burst periods at tt, slow and fast,
and the drift read 0.8, 1.3 and -3.2 mV there; at cold_high the bursts come every 0.5 us, and a
second, 1.6 us run of the same bench read 1.7 mV. The bench now ends 100 ns after the third burst
start past 0.15 us (a ``stop when`` chain on the run register's output), so that every corner holds
its two whole periods in one run: 1.154 us at tt and 1.653 us at cold_high, with the same figures
at tt as the 1.4 us run and a drift of 1.66 mV at cold_high (``signoff sim`` of the regulation
bench at tt and cold_high on the extracted stages, 8e930bd). The mean lies 3 to 18 mV above the mean over the last 2 us of the 8 us runs, which is
the divider's creep (regulation bench at the four corners, the change that set the divider's nodes).

The first burst period would shorten every run by a third if it could be kept. In the runs of
927e82d it reads, against the next, 7 mV low with 14% more input power at tt and 8.3 mV low with 23%
more at fast (0.4 and 1.8 mV at slow and cold_high): the first burst starts 12 mV below the later
ones at tt, one cycle's droop under the table's level, which the 8 us runs left. Tried once more:
the levels read from the bench's own runs, one cycle before their third burst, in place of the 8 us
runs' (regulation bench at the four corners, working tree of 927e82d). At fast the first period
still read 8 mV low with 22% more input power, because the bursts that followed started 10 mV higher
than in the runs that gave the levels, and at tt the burst period alternated between 350 and 400 ns,
so that the periods' means went 3.024, 3.021 and 3.017 V. The kept table stays.

Regulation runs stopped by 'timestep too small' at longer steps
--------------------------------------------------------------

The sixth mismatch sample at slow that stopped at 0.5 ns in the clean-clone run of 927e82d stops in
the same way when its deck and cells from that run are run alone: at 0.7275 us, 2.3 ns after a
falling clock edge, while the comparator regenerates (both outputs near 0.6 V) and the clock
generator's delay chain (``wa``, ``a2``, ``a3``) switches. Newton failed at every step from 0.23 ns
down to 6e-22 s. With a cap of 0.25 ns the same sample stopped at 0.6777 us, again 2.5 ns after a
falling edge; with itl4=40 or 100 it stopped at the same instant as without. It ran through with a
cap of 0.2, 0.3 or 0.4 ns, with abstol=1e-11, vntol=1e-5 or gmin=1e-10, with the supply's 0.5 Ohm
taken out, and with trapezoidal integration, each changing where the steps fall. So no cap above
0.1 ns is safe by itself, and the failure is rare and depends on the step sequence, which may also
differ on another machine's floating point.

Trapezoidal integration at 0.5 ns gave the figures of Gear at 0.1 ns (regulation at tt: mean
3.02266 V in both, ripple 62.40 against 62.41 mV, input power 73.29 against 73.13 uW, worst pair
1.3126 against 1.3142 V; at cold_high the pair 1.51414 against 1.51448 V; start-up at cold_high
1.72005 against 1.7186 V; open loop at tt 4.65417 against 4.65435 V) with 39% fewer Newton
iterations in the regulation bench at tt (32,162 against 52,395) and 25% fewer in start-up at tt
(68,864 against 91,694). It then stopped with 'timestep too small' on the supply node in the
regulation bench's nominal run at slow (27.6 ns, 2.4 ns after a falling clock edge) and in the
clock-generator bench at tt and 105 C, so every bench keeps Gear. Damped with xmu=0.3 or 0.4,
trapezoidal integration ran through both of those runs, but the damping costs accuracy: against
the 0.05 ns Gear run at tt it read the input power 1.5, 0.80, 0.46 and 0.16% high and the worst
pair 2.2, 3.4, 3.4 and 2.5 mV low at xmu of 0.3, 0.4, 0.45 and 0.5 (33,446, 33,066, 32,202 and
32,162 iterations), and a pair read low is the wrong side of a 1.5 V limit. Gear's iterations in
the regulation bench at tt were 45,256, 44,172, 43,344 and 42,676 at caps of 0.2, 0.3, 0.4 and 0.5 ns
(``rusage``); maxord=3 and itl4=40 left the 52,395 of 0.1 ns unchanged and abstol=1e-11 gave 52,082.
(Each run here is the bench's deck with the extracted stages, taken from a signoff run folder of
the clean-clone runs of 927e82d or 20eb132 or of ``signoff sim`` on this change's working tree,
and run alone with ngspice.)

Kept from this round: the comparator bench caps its step at 0.5 ns instead of the 0.1 ns that
ngspice took from the print step (the deck gives the figures at each cap), which halves its runs and
the model bench's comparator run, and the model bench's open loop checks its own drift every
0.25 us from 1 us and ends once settled, instead of rerunning from the start 1.5 times longer. At
cold_high it now ends at 1.75 us with a drift of 1.46 mV and the same agreement (0.82% against
0.81%), where it ran 1.25 us and then 1.875 us before (model bench at cold_high, working tree of
this change, against the clean-clone run of 20eb132).

A longer pz low time at slow (probe)
-----------------------------------

A probe for the gate-drive redesign, not a kept change: with the starved NMOS of both tap-5
inverters of the clock generator at 5 um instead of 2.6 um, the ``pz`` low time at slow went from
1.24 to 1.68 ns. The extracted stage at slow then gave 7.5 uA at a 0.3 V burst step against
5.5 uA, with 0.508 V of drive on ``Mi`` at a step of 0 against 0.483 V, so 0.44 ns more of preset
bought 25 mV: time is not what mainly holds the preset back, and how far ``z`` falls below
``in``, which sets how hard ``Mq`` conducts, is the likelier limit. The dead time T2
at ss, 1.08 V and 105 C rose to 4.94 ns against the 5 ns limit, and an internal node of the clock
generator went 148 mV past a rail there against 100 mV (stage bench and clock-generator bench at
slow, working tree of 55daff3). On the stage's schematic at slow, ``Mq`` at 2 um instead of 1 um
gave 32.9 against 32.2 uA at 0.3 V. The gap between the schematic's 32 uA and the extracted
5.5 uA comes with the drawn wiring on ``g`` and ``z`` (7.1 and 7.9 fF a branch in the extracted
netlist), as the note on drawn wiring on the pushed gates found.

Whole run over the two-core budget
----------------------------------

The clean-clone ``.ci/run`` of 8e930bd on two cores failed on two items of the drawn stage's
configuration that ``signoff/pending`` did not list: ``stage_parasitic`` and the schematic item of
``stage_junction_forward``. Since the stage bench's own rows moved into that configuration, signoff
counts them as schematic while the clock generator that drives the stage is not drawn, as it does
``stage_pair``. Both stand in ``signoff/pending`` now, and every other item of that run gave the
figures in the README. The run took 106.6 minutes of wall time and 211 core-minutes, against 100
and 150. The machine is slow (the regulation bench at tt took 199 s on one of its cores where the
machine of the session before took 92 s), and the cuts of this change (the regulation bench ending
after its third burst start, the divider's 1 ns step cap, the clock-generator fault on one run) did
not make up for it. The clean-clone run of b510e50 on two cores, with both items listed, was green
and took 108.2 minutes and 213.9 core-minutes, so the budget is still not met. The regulation
bench's 28 runs (82 core-minutes) and start-up at slow (27) are the large shares; the first waits
for a warm start that also holds in the first burst period, the second for the gate drive of the
next issue.

The next change capped the step at 0.5 ns on every whole-circuit bench (note on charge lost with
long time steps) and drained the disable bench faster. Its clean-clone run (927e82d) voided the
mean-with-mismatch row on one regulation sample at slow ('timestep too small'), so the regulation
bench went back to 0.1 ns. The clean-clone run of 20eb132 on two cores was green in 92.3
minutes and 183.2 core-minutes: the wall time is within the budget, the core-minutes are not.
What is left is mostly the regulation bench (67.2 core-minutes at 0.1 ns, 57.7 at 0.5 ns) and
start-up at slow (23.1), which wait for a regulation bench that holds at 0.5 ns in every sample
and for the gate drive of the next issue.

With the comparator's 0.5 ns cap and the model's open loop that ends at its first settled check
(note on regulation runs stopped at longer steps), the clean-clone run of 27efef9 on two cores was
green in 80.7 minutes and 160.0 core-minutes, still over. Its shares: regulation 67.2, start-up
29.1 (19.6 at slow), model 21.5, open loop 11.6, clock generator 10.8, the drawn stage's bench 8.5,
disable 5.6 and comparator 1.6 core-minutes. The unchanged decks other than the regulation bench
ran 11 to 20% faster than in the run of 20eb132, so part of the drop is the machine. Without a
change to the circuit the floor is close to this run: the regulation bench needs its 0.1 ns cap
in all 28 runs until a longer step is shown to hold in every sample, and start-up at slow runs to
its first skip at 10 us until the gate drive is redesigned.
