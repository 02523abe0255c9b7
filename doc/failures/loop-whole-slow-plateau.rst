Whole transistor loop at slow stopped on a plateau
==================================================

What failed
-----------

The whole transistor settling run of ``make loop-transistors`` at commit bc3d2f1 (extracted
core, outside CI) stopped at slow after 52 cycles with lock_phase_ps at 105.50 ps, over the
100 ps of lock_corners. The phase error came down from the 1 ns step and its 319 ps
overshoot as the model does, then held near 105 ps from the 36th to the 45th cycle and fell
again by about 1 ps a cycle. The model, from the same preset and step, had come down to
49 ps there. The stop rule (the last 20 errors within 20 ps) took the plateau for settled
lock. Typical (68.35 ps after 89 cycles) and fast (22.53 ps after 114) met the row.

Cause
-----

A plateau in a type-II loop is what a slow ramp of the oscillator's own frequency gives.
The whole run holds ``fast`` high for 150 ns with the tank running, which is five of vgm's
fast time constants but not of vpair's. vpair's filter is shorted in fast mode by a 1 um
switch into 7 pF behind the pair diode, and the tank's start moves vpair by 0.4 mV at slow
(design failure "Whole loop's oscillator ran 2 to 3% below the tuning fit"). vpair moves
the frequency by -11.3 GHz/V at slow, so 0.4 mV is 0.45% of frequency, and once ``fast``
falls, the filter's pole at a few kHz lets it drift through the run. In the chip ``fast``
stays high through the whole calibration, some 10 us.

Attempts
--------
