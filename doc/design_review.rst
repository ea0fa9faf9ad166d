Design review
=============

The plan was checked by reviewers who had no part in it, working concrete cases by hand
against the specification. Each case that held is listed below with its fix and the bench
that covers it. A case whose bench is not built yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In a skip burst each cycle moves a whole packet, so a flying node starts a transfer a
       burst step e away from the quiet node (0.37 V slow, 0.52 V typical, 0.67 V fast, near 1 V
       in start-up). Gates preset to a quiet node and pushed by 0.87 VDD saw 1.5 to 1.8 V.
     - breaks the terminal-pair rows
     - Each gate is preset to the quiet node on its conducting side (``c`` to ``out``, ``g`` to
       ``in``) and pushed by about 0.7 VDD. Forward-only diodes ``Mdi`` and ``Mdo`` clamp x
       toward the quiet nodes.
     - ``stage`` bench, ``vsg_mo_*`` and ``vsg_mi_*`` at e = 0, 0.3, 0.6 and 1.0 V;
       ``vpair_max_v`` of ``regulation`` and ``startup``
   * - 2
     - The comparator sampled on the edge that starts a cycle, before that cycle's charge
       landed, so bursts ran two or three cycles and the ripple reached 166 to 175 mV at fast.
     - breaks ripple at fast
     - The comparator decides on the falling clock edge after T1's packet, the controller
       registers ``above`` on the next rising edge, and the clock generator takes ``run`` in T4.
     - ``regulation``, ``ripple_mv`` and ``burst_cycles_max``
   * - 3
     - The input gate ``g`` follows x every cycle, so its aux capacitor and gate load x like a
       top-plate parasitic. The ratio reached 7 to 12% and the open-loop output fell below 4.4 V.
     - breaks the open-loop row
     - Aux capacitors sized for a push of about 0.7 VDD (about 2.3 times their node), every node
       that follows x counted, flying capacitor 2.5 pF.
     - ``stage`` bench, ``parasitic_pct`` and ``charge_per_edge_fc``; ``openloop``, ``vout_v``
   * - 4
     - A chain that took each stage's preset enable from the stage below left ``Mi`` conducting
       backwards in stages 2 and 3, and put VDD + Vt across stage 1's ``Mp``.
     - breaks start-up at slow and the open-loop pair row
     - No chain between stages. ``Mp`` is gated by the stage's own ``in``; the dead-time preset
       of ``g`` uses a ``z`` node of each branch, coupled from ``pz``.
     - ``stage`` bench, ``mi_reverse_e0_fc`` and ``mi_reverse_e03_fc``
   * - 5
     - A cross-gated pair joined the two flying nodes of a stage, which differ by VDD + e at the
       start of each half cycle.
     - breaks the regulated pair row
     - No device connects the two flying nodes of a stage.
     - ``regulation``, ``vpair_max_v``
   * - 6
     - At fast the burst step forward-biases a junction of ``Mi`` or ``Mo`` into a well tied to a
       fixed stage node.
     - minor (substrate injection)
     - Each branch has two wells switched by cross-coupled PMOS, ``wi`` to the higher of ``in``
       and x, ``wo`` to the higher of x and ``out``.
     - ``stage`` bench, ``junction_forward_mv`` at burst steps 0 to 1 V (row
       ``stage_junction_forward``). The cross-coupled switches leave up to about one threshold
       across a junction while x moves: 436, 446 and 449 mV at tt, slow and fast (stage bench,
       schematic).
   * - 7
     - The power budget summed to 84 uW against the 75 uW that 40% efficiency allows.
     - minor (stretch row)
     - The stretch row stays a stretch.
     - ``regulation``, ``efficiency_pct`` at tt
   * - 8
     - ``Mq`` and a shared ``z`` per stage short a high flying node back to ``in`` through
       ``Mp`` for a whole phase, about 160 mV per stage.
     - breaks the open-loop row
     - ``z`` is per branch and held at x by ``Mzh`` (gate ``in``) while x is high; only the
       clamp ``Mzc`` below ``in`` is kept.
     - ``openloop``, ``vout_v``; ``mq_return`` bench, ``mq_charge_fc`` (row ``stage_mq_return``),
       which finds ``Mq_a`` by its nets in the extracted stage: 31 fC a cycle at tt and 37 fC at
       cold_high, the preset of ``g`` alone (``signoff sim`` of ``mq_return`` at commit 357dd96)
   * - 9
     - No fixed stage node can serve as the well of ``Mi``, ``Mp`` and ``Mq``: on ``out`` the
       pushed gate sees 2.2 V to its bulk, on ``in`` or x a junction is forward biased.
     - breaks the pair rows
     - The switched well ``wi`` of case 6, its substrate capacitance counted as parasitic.
     - ``vpair_max_v`` of every whole-circuit bench (gate to bulk is one of the six pairs)
   * - 10
     - Disabling the pump under load leaves a stage-3 flying node at 2.4 V while the output
       drains to zero, about 2.4 to 2.8 V across ``Mo``.
     - breaks the pair rows outside the benches
     - Forward-only diodes ``Mdi`` (``in`` to x) and ``Mdo`` (x to ``out``) in each branch let
       every node follow the output down.
     - ``disable`` bench, rows ``disable_pair`` and ``disable_drained``. At tt the stage devices
       stay within 1.19 V while the output drains to zero (raw file of the disable bench at tt,
       schematic, with the pair search limited to the stages).

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed in the same way, by reading its cells, benches and
measuring scripts and the raw files of its whole run, and by running further whole-circuit
benches at corners that its run did not cover. These are the cases it found and what changed; its
cases 8 to 14 are numbered 11 to 17 here. Figures named "this run" come from the whole ``signoff run`` named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - ss at 1.32 V and -40 C lies inside the specified ranges but outside the three corners.
       There start-up put 1.656 V across stage 1's ``Mzh_a`` and 1.543 V across the ``pa`` output
       PMOS (``pa`` kicked 0.22 V below ground), and regulation put 1.594 V across a device
       inside the controller's flip-flop.
     - breaks the pair rows
     - A fourth corner, ``cold_high`` (ss, 1.32 V, -40 C, largest capacitors), in the locked
       limits. The phase-line drivers and the stage were reworked (cases 12, 13 and 14).
     - Every whole-circuit bench at ``cold_high``
   * - 12
     - Every register of the kit's library leaves an inner stack node floating, and a clock or
       reset edge kicks it past a rail: 1.567 to 1.598 V across a device of eight kit registers at
       ss, 1.32 V and -40 C, and 1.513 V when ``en`` fell at slow.
     - breaks the pair rows
     - No standard cell in SNIP. The run decision is a gate with held stack nodes in front of the
       clock generator's own register, which takes it in T4: ``runb = NAND(en, NAND(reg,
       above))``. The controller, its RTL and its flow left the project.
     - ``clkgen`` bench, ``decision_errors`` (rows ``clkgen_decisions`` and
       ``clkgen_decisions_low``) and the planted fault that leaves ``reg`` out of the gate;
       ``disable`` bench, ``cycles_after_disable`` (row ``disable_park``) and ``vpair_max_v``
   * - 13
     - Between bursts the inner stage nodes sag, so a burst starts with a larger step than the
       plan assumed (1.14, 1.13 and 0.75 V at fast). Stage 3's ``in`` then jumped 0.45 V under its
       pushed, floating ``g_b`` on a 0.5 pF reservoir, and start-up at fast put 1.566 V from gate to
       well of ``Mi_b``.
     - breaks the start-up pair row
     - ``Cres`` went to 2.5 pF, the size of a flying capacitor, so the input node stays stiff
       against the packet of the stage below. Gates that follow their sources (``Mcf``, ``Mzf``)
       were tried and taken out (design-failure notes). At cold_high the first start-up cycles
       still pass 1.5 V, and ``pair_startup`` stays open there.
     - ``regulation`` prints the step of each stage at every burst start; ``startup``,
       ``vpair_max_v`` at every corner
   * - 14
     - The open-loop bench started at 4.66 V and read before its output settled: at slow it read
       4.47 V, above the ceiling of 4 x 1.08 V. Its warm start left the flying nodes where the
       operating point put them, and the first cycle emptied them into the inner nodes.
     - untrue figures
     - Every warm start sets the flying nodes to their stage inputs and the output gates to their
       outputs. The open-loop bench starts below its output, has no load, and prints the drift of
       its figure over the last 0.5 us; the regulation bench prints the drift of its mean between
       the first and last whole burst period. The model bench's open loop at 10 uA starts below its
       output in the same way and runs until that drift is under 2 mV, checked every 0.25 us
       from 1 us.
     - rows ``openloop_settled`` (5 mV), ``regulation_settled`` (5 mV) and ``model_open_settled``
       (2 mV, at 1.2 V at every corner)
   * - 15
     - The block benches stood apart from their neighbours: the stage had ideal phases and stiff
       ``in`` and ``out``, the clock generator drove capacitors and 1 kOhm resistors, and
       ``clkgen_excursion`` did not see ``pc`` and ``pd`` 112 mV above vdd or ``pa`` and ``pb``
       110 mV below ground.
     - optimistic block figures
     - The stage bench is driven by ``snip_clkgen`` and sits between two real stages; the
       clock-generator bench drives the three stages from start-up through regulated cycles. A
       keeper on each main phase line and stronger aux and ``pz`` drivers hold every phase line
       within 90 mV of the rails.
     - rows ``stage_pair``, ``clkgen_phase_excursion`` (130 mV) and ``clkgen_excursion``
   * - 16
     - The stage schematic was a column of devices with net labels and no wires.
     - review and layout reference
     - A placed sheet in signal-flow order, branch B mirrored under branch A, drawn by
       ``cells/snip_stage_sheet.py`` from the device table.
     - read at review
   * - 17
     - The start-up bench loaded the output with 300 kOhm, which draws 10 uA only at 3.0 V.
     - minor
     - A 10 uA sink held off near 0 V.
     - ``startup``, ``t_reg_us``
   * - 18
     - The drawn stage put about 8 fF of wiring on each pushed gate and on ``z``, against the 1 to
       2 fF the schematic had assumed. The push of ``z`` no longer took ``Mq`` past its threshold
       at slow, the input switch lost its drive, and the extracted pump could not start at slow.
     - breaks start-up and regulation at slow
     - ``Cz`` to 73 fF and ``Cg`` to 54 fF, and the flying capacitor to 3.2 pF so that the
       parasitic ratio stays near 5%. The larger swing of ``z`` then forward biased its junctions
       at cold_high, so ``Cz`` came back to 54 fF with a 3.5 pF flying capacitor (design failure
       notes).
     - ``stage`` bench on the extracted stage at slow; ``startup`` and ``regulation`` at slow

Review of the drawn stage and the model
---------------------------------------

The design with the drawn stage, the run decision in the clock generator and the model was
reviewed by reading its cells, benches, measuring scripts and model, by reading the raw files of a
clean-clone run, and by running longer whole-circuit benches on the extracted stages: start-up for
7 us, enable toggles, a restart after a long disable, load steps after a long idle, a stopped clock
and supply steps. These are the cases it found; its cases 15 to 22 are numbered 19 to 26 here, after
the cases of the earlier reviews and of this project's own checks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Start-up at slow read 4.51 us in a 4.5 us run, which was the end of the run: the measure
       appended a pulse after the run and counted a gap of 1.5 periods as a skip. At slow the
       output reached 2.85 V at 3.76 us and still pulsed every cycle at 7 us.
     - breaks start-up at slow (reported met)
     - A skip counts only where the whole skipped cycle lies inside the run, and a run that ends
       pulsing gives no figure. The bench stops 150 ns after the first park in the band, at 12 us at
       the latest. Start-up at slow is 10.01 us (runs of 20eb132 and 27efef9) and stays open (case 20).
     - ``startup``, ``t_reg_us`` at every corner; tests of ``measure.py`` with pulses up to the end
       of a run at six phases of the cycle, and a skip in the last cycle of a run
   * - 20
     - Every gate drive is a fixed share of the supply. At slow the input switch sees 0.48 to
       0.57 V of source-gate drive and the stage gives 5.5 uA at a 0.3 V step (37 uA at tt), so
       start-up misses 6 us; at cold_high the same pushes put 1.51 to 1.58 V across ``Mq`` while
       parked and 1.70 V in start-up.
     - breaks start-up at slow and the pair rows at cold_high
     - Open. A gate drive that does not follow the supply is the next change of the stage.
     - ``startup`` at slow, ``pair_regulated`` and ``pair_startup`` at cold_high, all in
       ``signoff/pending``
   * - 21
     - The raw files were written on a 0.1 ns grid (``.options interp``), and the pair search
       missed the top of fast edges by about 10 mV.
     - optimistic pair figures
     - No bench whose pairs are searched interpolates its raw file. The start-up pair at cold_high
       reads 1.719 V on the simulator's own points, against 1.696 V on the grid.
     - every pair row
   * - 22
     - The model took its supply charge per unit of output charge from the fitted parasitic ratio
       (22.7% at slow and 1.08 V, where the stage bench measures 3.49%), so its pump share at slow
       was 37.2 uW where the measured slope gives about 42 uW.
     - model accuracy
     - The supply charge is 1 + N times the slope of supply charge over delivered charge that
       the model bench measures in its stage runs. The fitted values are named as effective ones.
     - ``tests/test_model.py``: an ideal pump gives exactly N + 1 units; ``model`` bench,
       ``driver_charge_slope``
   * - 23
     - During the start-up ramp at slow the divider's tap reads 1.2% low, so the comparator sees
       the output about 37 mV low while it rises.
     - delays the first skip at slow
     - Open, with case 20. The regulation bench meets the same slow legs of the divider as a creep
       of the mean over microseconds after its warm start (design-failure notes).
     - ``startup`` at slow
   * - 24
     - A clean-clone ``.ci/run`` took about 224 core-minutes, and two cores needed 117.5 minutes
       of CI's 120 before start-up at slow ran long enough.
     - no landing on a two-core machine
     - The regulation bench starts from the levels between bursts at each corner and ends 100 ns
       after its third burst start past 0.15 us (1.15 us at tt, 1.65 us at cold_high, in place of
       2.4 us and a second run for the drift at cold_high), start-up stops after its first skip,
       the disable and open-loop benches are shorter, the comparator ramps in 6 us instead of
       12 us, the divider's step response runs with a 1 ns step cap, the model bench runs only at
       1.2 V with shorter block runs, the planted divider fault is caught by the model's trip point
       on the divider bench, the planted clock-generator fault reruns one clock-generator run (row
       ``clkgen_decisions_low``), and the stage's own rows run once, in the drawn stage's
       configuration.
     - a clean-clone ``.ci/run`` on two cores, its wall time and core-minutes in the README. The
       run of b510e50 was green in 108.2 minutes and 213.9 core-minutes on a machine that ran the
       regulation bench at about half the speed of the one before. With a 0.5 ns step cap on
       every whole-circuit bench but the regulation bench, the run of 20eb132 was green in 92.3
       minutes and 183.2 core-minutes. With the comparator's step capped at 0.5 ns and the
       model's open loop ending at its first settled check, the run of 27efef9 was green in 80.7
       minutes and 160.0 core-minutes, so the core-minutes are still open (design-failure
       notes).
   * - 25
     - The README and datasheet said that no MOS sees more than 1.5 V across any two terminals,
       while ``signoff/pending`` held 1.70 V.
     - documents claim what is not met
     - Both now say where the limit holds, where it does not, and which run shows it.
     - read at review
   * - 26
     - The warm starts set the stage nodes but left the clock generator's register and the
       comparator's latch to the operating point, which put them in either state. In two of six
       fast samples ``pb`` fell under a stage-3 ``x_b`` set for ``pb`` low, and ``Mc_b`` read
       1.65 V from drain to gate for 280 ns.
     - unreal stress in warm-started benches
     - Every warm start sets the register parked and the latch to the state its node levels
       assume (``benches/warm_start.spice`` for the regulation and disable benches, the open-loop
       decks of their own).
     - the mismatch samples of ``regulation`` at every corner (row ``vout_mean``), each of
       which prints its worst pair, read in the clean-clone run named in the README
   * - 27
     - Documents gave start-up's pair miss at two corners, the open loop's pair as met from any
       start, and no ``vref`` source impedance.
     - documents claim what is not met
     - Now naming the failing conditions and the 100 Ohm source.
     - read at review
