SNIP datasheet
==============

SNIP is a regulated charge pump on IHP SG13G2. It lifts the 1.2 V core supply to a 3.0 V rail
that carries 10 uA into 50 pF for an image sensor's pixel reset and transfer gates. Only
sg13_lv devices are used, and no MOS sees more than 1.5 V across any two of its terminals.

The three pump stages are one drawn cell, placed three times, and every whole-circuit figure on
this page comes from their extracted netlist with the clock generator, comparator and divider as
schematic. Each figure names the run that made it.

Operation
---------

Three stages of PMOS switches on cap_cmim flying capacitors each add about one supply to the
rail, so the open-loop output at no load is about 4.6 V at tt. Each stage has two branches driven in
antiphase by the main phases ``pa`` and ``pb``. Inside each main phase an auxiliary pulse
(``pd`` or ``pc``) pushes the gate of the charge-transfer PMOS one aux capacitor's worth below
its quiet node, and the pulse ends before the phase does. The transfer switch is therefore off
again before its partner turns on, and no charge flows back at the clock edges. This is the
auxiliary PMOS and capacitor of Weng, Tsai and Ker ("Design to suppress return-back leakage
current of charge pump circuit in low-voltage CMOS process", section 3), adapted to a substrate
with no isolated p-well: each branch has two n-wells switched to the higher of their nodes.

The output is regulated by pulse skipping. The divider (ratio 4, rppd) feeds a StrongARM
comparator that compares the tap with the 0.75 V reference on every falling clock edge, after
the first half cycle's packet has landed. The clock generator takes the run decision into its
own register only in the dead time T4, so the pump always runs whole cycles, and a burst stops
after one cycle once the output is above the trip point. The decision is a gate with held stack
nodes in front of that register: the pump parks while ``en`` is low, runs every cycle while
``reg`` is low, and otherwise runs the next cycle only while ``above`` is low. SNIP holds no
standard cell, since every register of the kit's library puts more than 1.5 V across one of its
own devices at ss, 1.32 V and -40 C.

With ``en`` low the register is cleared within one cycle and the clock generator parks the
phases with every transfer switch off. Diodes from ``in`` to each flying node and from each flying node to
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
     - high to run; low parks the pump within one cycle
   * - ``reg``
     - input
     - high to regulate; low runs the pump every cycle (open loop, for test)
   * - ``vout``
     - output
     - 3.0 V rail, 10 uA with 50 pF

Operating conditions
--------------------

Supply 1.08 to 1.32 V, -40 to 105 C, load 10 uA with 50 pF. The corners are tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C, smallest capacitors, highest resistance), fast (ff, 1.32 V, 105 C,
largest capacitors, lowest resistance) and cold_high (ss, 1.32 V, -40 C, largest capacitors),
where the terminal pairs are worst. Each block's own bench was also run at five crossings of the
ranges (``doc/crossings.rst``).

Characteristics
---------------

The table below is generated from the whole ``signoff run`` of commit 42a6b98 in a clean clone,
with the three stages extracted from their layout and the other blocks as schematic. The
figures of the whole circuit are at 10 uA and 50 pF; the block rows come from each block's own
bench, driven and loaded by its real neighbours. Rows that are not met are listed with their
reasons in ``signoff/pending``: the terminal pairs in start-up at fast and cold_high and in
regulation at cold_high, the stage's junction bias at cold_high, and the model row.

.. include:: results.rst

Plots
-----

Both plots are written by ``doc/plots.py`` from the raw files of the start-up and regulation
benches at tt of the run above (extracted stages). ``make plots`` reruns both benches at tt and
draws them again.

.. image:: startup.png

.. image:: regulation.png

Layout
------

The stage is drawn by ``layout/snip_stage.py`` on the kit's PCells, with branch B mirrored
under branch A, the flying capacitors side by side over their phase lines, an n-well with its
own tie for each switched well, and a p-tap ring to ``vss``. It measures 108.8 by 101.4 um
(11,026 um2), is free of DRC markers in the kit's deck and matches its schematic in LVS.

.. image:: stage_layout.png

Open items
----------

The rows and parts not met yet are listed, with their reasons and best figures, in
``signoff/pending``. The terminal pairs pass 1.5 V in the first start-up cycles at fast and
cold_high and in regulation at cold_high, the junction of ``z`` is forward biased past the
stage's own budget at cold_high, the stage's pair row counts as schematic while the clock
generator that drives it is not drawn, and the Python model and two planted circuit faults are
not built yet.
