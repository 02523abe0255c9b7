Bias bench rang at the fast corner
==================================

What failed
-----------

At the fast corner the bias bench printed ``start_en_us = 6``, the whole run,
although the output currents had reached their final value within 1 us.

Cause
-----

With ``method=trap`` and the 5 ns maximum step of this slow run, the pin
currents alternated between 9.9 uA and 8.9 uA from one time step to the next.
This is the trapezoidal rule ringing on a capacitive node whose current is
probed through a zero-volt source. The 5% band was never met, so the start time
ran to the end of the run.

Fix
---

The bias bench uses ``method=gear``, which damps this ringing. It has no
oscillator or clock to measure, so the trapezoidal rule buys nothing there. The
fast corner then reads 0.97 us.
