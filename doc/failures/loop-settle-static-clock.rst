Settling run lost its edge resolution without the 1 GHz clock
=============================================================

What failed
-----------

The settling run's behavioural oscillator drove the PFD counter's clk_fb at 1 GHz over the
whole 2 us run, although no row reads phase_err there, and those edges forced steps of tens
of ps. With clk_fb held low through a kit buffer from the tie cell, the run took 242 s of CPU
at typical in place of 636 s, but its phase-error samples moved by up to 12 ps against a run
with a 20 ps step limit, and lock_phase_ps went from 53.77 to 59.13 ps (``signoff sim loop``
at typical, schematic blocks with the extracted core).

Cause
-----

The 1 GHz clock had kept the step short as a side effect. The kit cells' gate charges are a
few fC, under ngspice's default charge tolerance of 10 fC, so without it the step control
hardly saw the divider's edge passing through the buffers.

Fix
---

The settling deck sets ``chgtol=1e-15`` and a 100 ps step limit. Over the first 300 ns at
typical its samples stay within 2.7 ps of the 20 ps run (41.5 s of CPU, against 91.5 s with
the clock and 4.4 ps), and a whole 2 us run at 20 ps with the same charge tolerance gives
60.69 ps, where the bench now gives 60.59 ps. So the earlier 53.77 ps carried the clock's
own error, and the figure that moved is the better one. At slow the bench gives 60.33 ps and
at fast 44.6 ps (step_error_pct 6.23, 6.21 and 10.38). The settling run took 201.5 s of CPU
at typical and 183.6 s at slow (single-bench runs on two cores at f9f3e90, load 3 to 5), and
the whole bench took 532 s of CPU and 5.2 minutes of wall at fast at 8a1765a.
