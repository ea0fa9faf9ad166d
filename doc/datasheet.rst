SNIP datasheet
==============

SNIP is a regulated charge pump on IHP SG13G2. It lifts the 1.2 V core supply to a 3.0 V rail
that carries 10 uA into 50 pF for an image sensor's pixel reset and transfer gates. Only
sg13_lv devices are used, and no MOS sees more than 1.5 V across any two of its terminals.

Every figure on this page comes from the schematic: the stages are not drawn yet, so nothing
here is from an extracted layout. Each figure names the run that made it.

Operation
---------

Three stages of PMOS switches on cap_cmim flying capacitors each add about one supply to the
rail, so the open-loop output at no load is about 4.7 V. Each stage has two branches driven in
antiphase by the main phases ``pa`` and ``pb``. Inside each main phase an auxiliary pulse
(``pd`` or ``pc``) pushes the gate of the charge-transfer PMOS one aux capacitor's worth below
its quiet node, and the pulse ends before the phase does. The transfer switch is therefore off
again before its partner turns on, and no charge flows back at the clock edges. This is the
auxiliary PMOS and capacitor of Weng, Tsai and Ker ("Design to suppress return-back leakage
current of charge pump circuit in low-voltage CMOS process", section 3), adapted to a substrate
with no isolated p-well: each branch has two n-wells switched to the higher of their nodes.

The output is regulated by pulse skipping. The divider (ratio 4, rppd) feeds a StrongARM
comparator that compares the tap with the 0.75 V reference on every falling clock edge, after
the first half cycle's packet has landed. The controller registers the decision on the next
rising edge, and the clock generator takes ``run`` only in the dead time T4, so the pump always
runs whole cycles. A burst stops after one cycle once the output is above the trip point.

With ``en`` low the controller holds ``run`` at 0 and the clock generator parks the phases with
every transfer switch off. Diodes from ``in`` to each flying node and from each flying node to
``out`` let every node follow the output down when the pump is disabled under load.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V core supply
   * - ``vss``
     - supply
     - ground and substrate
   * - ``clk``
     - input
     - 20 MHz clock
   * - ``vref``
     - input
     - 0.75 V reference
   * - ``en``
     - input
     - high to run; low resets the controller and parks the pump
   * - ``reg``
     - input
     - high to regulate; low runs the pump every cycle (open loop, for test)
   * - ``vout``
     - output
     - 3.0 V rail, 10 uA with 50 pF

Operating conditions
--------------------

Supply 1.08 to 1.32 V, -40 to 105 C, load 10 uA with 50 pF. The corners are tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C, smallest capacitors, highest resistance) and fast (ff, 1.32 V, 105 C,
largest capacitors, lowest resistance).

Characteristics
---------------

Whole ``signoff run`` of commit d198885 on the schematic, ``signoff/snip.toml``. The mean
output row also runs six mismatch samples at each corner; its column shows the lowest and
highest sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - Mean output, nominal
     - 2.85 to 3.15 V
     - 3.003 V
     - 2.986 V
     - 3.018 V
   * - Mean output, six mismatch samples
     - 2.85 to 3.15 V
     - 2.982 to 3.013 V
     - 2.978 to 3.012 V
     - 3.001 to 3.022 V
   * - Ripple, peak to peak
     - 120 mV
     - 59 mV
     - 49 mV
     - 81 mV
   * - Start-up from zero
     - 6 us
     - 2.01 us
     - 3.06 us
     - 1.66 us
   * - Open-loop output, no load
     - 4.4 V at tt
     - 4.67 V
     - 4.47 V
     - 5.00 V
   * - Largest terminal pair, regulated
     - 1.5 V
     - 1.424 V
     - 1.333 V
     - 1.490 V
   * - Largest terminal pair, start-up
     - 1.5 V
     - 1.456 V
     - 1.460 V
     - 1.566 V
   * - Largest terminal pair, open loop
     - 1.5 V
     - 1.326 V
     - 1.309 V
     - 1.432 V
   * - Largest terminal pair, disabled under load (own row)
     - 1.5 V
     - 1.369 V
     - 1.513 V
     - 1.470 V
   * - Efficiency
     - 25 % (40 % stretch at tt)
     - 43.3 %
     - 52.7 %
     - 37.5 %
   * - Input power
     - 160 uW at tt
     - 69 uW
     - 57 uW
     - 81 uW
   * - Divider current
     - 1 uA
     - 0.74 uA
     - 0.67 uA
     - 0.81 uA
   * - Model against transistors
     - 3 %
     - no model yet
     - no model yet
     - no model yet

The clock generator, comparator and divider have benches and rows of their own in the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - slow
     - fast
   * - Dead time T2
     - 1.5 to 5 ns
     - 3.08 ns
     - 3.94 ns
     - 2.76 ns
   * - Aux pulse margin, worst end
     - 1.5 ns
     - 2.40 ns
     - 3.10 ns
     - 1.96 ns
   * - Clock-generator net past a rail
     - 100 mV
     - 68 mV
     - 81 mV
     - 75 mV
   * - Clock-generator current, pump running
     - 
     - 21.4 uA
     - 17.3 uA
     - 28.8 uA
   * - Comparator offset, no mismatch
     - 10 mV
     - -3.2 mV
     - -2.8 mV
     - -3.3 mV
   * - Comparator decision at 1 mV
     - 10 ns
     - 2.4 ns
     - 3.3 ns
     - 2.5 ns
   * - Divider ratio
     - 3.987 to 4.013
     - 4.0001
     - 4.0002
     - 4.0001
   * - Divider tap error 1 us after a step
     - 5 %
     - 0.2 %
     - -1.3 %
     - 1.5 %
   * - Stage parasitic on a flying node
     - 5 %
     - 4.48 %
     - 3.88 %
     - 4.63 %
   * - Stage junction forward bias
     - 500 mV
     - 433 mV
     - 429 mV
     - 448 mV

Plots
-----

Both plots are written by ``doc/plots.py`` from the raw files of the start-up and regulation
benches at tt of the run above (schematic). ``make plots`` reruns both benches at tt and draws
them again.

.. image:: startup.png

.. image:: regulation.png

Open items
----------

The rows and parts not met yet are listed, with their reasons, in ``signoff/pending``. The
stages are not drawn, the Python model is not built, and no planted fault exists yet. The
worst terminal pairs that remain sit in two places. One is the first start-up cycles at fast,
where the burst step adds to the push of the input gate. The other is the kit's
``sg13g2_dfrbpq_1`` flip-flop in the controller, whose inner stack node is kicked below ground
by its clock and reset edges in the pre-layout netlist.
