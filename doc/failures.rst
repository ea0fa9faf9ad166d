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
step across the internal clock edges. The whole-circuit benches now cap the step at 0.1 ns,
where the figures agree with runs at 50 ps and 25 ps within 1 mV (open loop, tt, 1 us).

Weak input switch at slow
-------------------------

At slow (ss, 1.08 V, -40 C) the stage bench gave 4.5 uA at a burst step of 0.3 V, against
26 uA at tt. The preset of ``g`` to ``in`` did not finish inside the 1.2 ns ``pz`` pulse:
``z`` fell only to in - 0.45 V through a 15 fF capacitor, and ``Mq`` (0.5 um) left ``g``
0.24 V above ``in``, so the push took ``Mi`` only 0.55 V past its source. ``Cz`` went to
30 fF with a longer clamp (L = 0.5 um) and ``Mq`` to 1 um, which gave 12.7 uA at 0.3 V.
