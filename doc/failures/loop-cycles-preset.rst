Ten transistor cycles did not start in lock
===========================================

What failed
-----------

loop_count_max came to 21 at slow in the clean-clone run at a5b1de3 (limit 20): one
reference cycle of the ten-cycle run on transistors held 21 oscillator cycles. At typical
the same run, counting 20 in every cycle, drifted from -1.12 ns to +6.23 ns over its ten
cycles while the pump drove vctrl from 0.89 V to 1.22 V.

Cause
-----

The run preset vctrl at the lock voltage of the tuning bench's fit, but the whole loop's
oscillator ran 7 to 10% slower there, and its frequency crept up by a further 1.7% over the
first 90 ns. Two things in the deck caused it.

* The tank was started by an ``.ic`` of 0.6 and 0.4 of the supply on its two sides, a common
  mode of 0.9 V, while it rests at 1.35 V at typical. The varactor gates sit behind 31 kOhm
  and 0.5 pF, so they took the offset and gave it back over tens of ns.
* On that core the start-up of the tank pulled vgm down by about 4 mV at typical, and vgm's
  filter holds that once ``fast`` falls. Since a trim code is about 1.3 mV of vgm and 2% of
  frequency, the whole loop's oscillator ran some 3 to 4% below the tuning bench, whose DAC
  levels are ideal sources.

With the oscillator off its target the divider slid against the reference, the loop pulled
on vctrl, and the period changed while the count was taken. The count is taken between the
divider's edges, which follow the oscillator's by the divider's own delay, so as the period
changes an oscillator edge can cross from one count window to the next. We did not rerun
the failing case at a5b1de3 to see that edge.

Fix
---

The tank is now kicked apart about its resting level, which the operating-point deck takes
from the core on the DAC's levels and the chosen band. The run with the pump off (25 ns)
measures the whole loop's oscillator over its last 15 ns. The ten cycles start at the vctrl
where the tuning fit, scaled through that measured point, gives the target: a trim acts as
a factor on the frequency, so a vgm offset scales the whole curve. Both runs start from the
same DAC, bias and tank levels, so the second sees the first's start-up.

The reference and the pump's enable are no longer predicted from the first run. The ten-cycle
run pauses at the first rising divider edge after 6 ns, and ngspice's ``alter`` then places
the reference 1 ns after it and the pump's enable half a cycle before the next divider edge.
The PFD's flip-flops start cleared (an ``.ic`` on their outputs), so that edge sets dn and
the reference edge clears it again with the pump still off.

Figures of the ten cycles (``loop`` bench, schematic, at 6543fd5, with main merged at 7eaf000):

.. list-table::
   :header-rows: 1

   * - Corner
     - free-running (GHz)
     - preset vctrl (V)
     - first / last error (ns)
     - count
     - correction ratio
   * - typical
     - 0.9823 at 0.809 V
     - 0.968
     - -1.085 / -0.238
     - 20 to 20
     - 0.869
   * - slow
     - 0.9819 at 0.857 V
     - 1.008
     - -1.129 / -0.121
     - 20 to 20
     - 0.855
   * - fast
     - 0.9758 at 0.822 V
     - 1.060
     - -1.018 / -0.110
     - 20 to 20
     - 0.899

With main's tuning bench, whose points now start from a current kick, the whole loop runs
1.8% below the fit at typical and slow and 2.4% at fast, where it ran 3.6% below at
typical and 4.3% at slow before.
