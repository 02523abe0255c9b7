phase_err blind to a leading divider under the logic's clear
============================================================

What failed
-----------

The PFD bench cleared phase_err with a 1 ns pulse at 14 ns into each
reference cycle. The control logic drives ``pfd_clear`` high over the whole
second half of the cycle instead, falling at the rising reference edge
(``clear_en & ~ref_clk``). With that clear on the bench, phase_err was never
set by a divider edge that led the reference, even by 4.5 ns, at the typical
corner. A lagging divider still set it at 3 ns.

Cause
-----

clear drove the ramp's discharge device and the flag's reset directly, so
the ramp was held empty until the reference edge. A leading divider starts
dn before that edge, and the ramp saw only the few hundred picoseconds of
the reset pulse after it.

Fix
---

The PFD makes its own clear pulse from the rising edge of clear, through
two dlygate4sd3_1 cells, an inverter and a NAND. The pulse lasts 0.80 ns at
typical, 0.65 ns at slow and 0.59 ns at fast, and empties the ramp to within
3 mV. The bench now drives clear as the logic does. The thresholds are as
before, and phase_err is set by either sign at 3.5 ns at every corner
(``pfd`` bench).

Widening the discharge device to 4 um and the detector's restore device to
1 um moved the lagging threshold at slow from 3.5 to 3.75 ns, so both kept
their sizes.
