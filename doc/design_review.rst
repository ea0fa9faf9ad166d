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
     - ``openloop``, ``vout_v``; ``stage`` bench, ``mq_charge_fc`` (row ``stage_mq_return``):
       22 fC a cycle at tt, the preset of ``g`` alone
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
