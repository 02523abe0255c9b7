ISF kicks at one phase
======================

What failed
-----------

The first ISF run at the slow corner put its 32 kicks five cycles and 1/32 of a
cycle apart, using the frequency measured at vctrl 0.85 V. Every kick landed
between 4.78 and 5.06 rad of the cycle, so the fitted ISF said nothing about the
rest of the cycle, and the phase step looked the same for every kick. The charge
read for each kick also fell steadily, from 1.10 fC for the first kick to 0.08 fC
for the last.

Cause
-----

The core under the kicks ran 0.65% slower than the point the slip was computed
from (the kick capacitor on outp and the lock vctrl moved it). Over the 5.03
cycles between kicks that error is 0.033 of a cycle, which cancelled the 1/32
slip, so the kicks stayed at one phase.

The charge was the extra source current integrated over 0.3 ns around each kick.
The tank's own displacement current through the kick capacitor is about 17 uA
peak, and once the kicked run has drifted in phase from the reference run, that
current no longer cancels between the two runs over a window that is not a
whole cycle.

Fix
---

The kicks are now spaced by five cycles and a golden-ratio fraction of a cycle
(0.618), so a frequency error of up to a percent still spreads them over the cycle
(unit test ``test_kicks_cover_the_cycle_off_frequency``). The spacing is taken
from the predicted lock frequency rather than the one at 0.85 V. With the latter,
a 1.2% error once put the slip near 2/3 of a cycle and left the kicks in three
clusters with 1 rad gaps between them. The ISF fit now keeps only harmonics whose
half period is longer than the widest gap, and a gap that leaves fewer than three
fails the run. The outn side gets the same capacitor on a quiet 50 ohm, and the
lock vctrl comes from a run of the same fixture.

The charge is integrated over exactly one cycle around each kick, where the
tank's displacement current sums to nothing in both runs (unit test
``test_kick_charge_ignores_a_shifted_tank_current``). It now reads 1.12 to
1.14 fC for every kick.
