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
