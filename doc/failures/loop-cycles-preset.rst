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
* The start-up of the tank pulls vgm down by about 4 mV, and vgm's filter holds that once
  ``fast`` falls. Since a trim code is about 1.3 mV of vgm and 2% of frequency, the whole
  loop's oscillator runs some 3 to 4% below the tuning bench, whose DAC levels are ideal
  sources.

With the oscillator off its target the divider slid against the reference, the loop pulled
on vctrl, and the period changed while the count was taken. An oscillator edge that crosses
the divider's edge then moves from one count window to the next.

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

At typical the ten cycles now start at vctrl 1.175 V after a free-running 964 MHz at
0.889 V, and count 20 in every cycle with the first error at -1.09 ns and the last at
-0.35 ns (``loop`` bench, schematic).
