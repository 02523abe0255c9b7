Whole transistor loop at slow stopped on a drift
================================================

What failed
-----------

The whole transistor settling run of ``make loop-transistors`` at commit bc3d2f1 (extracted
core, outside CI) stopped at slow after 52 cycles with lock_phase_ps at 105.50 ps, over the
100 ps of lock_corners. The phase error came down from the 1 ns step and its 319 ps
overshoot as the model does, then held near 105 ps from the 36th to the 45th cycle and fell
again by about 1 ps a cycle. The model, from the same preset and step, had come down to
49 ps there. The stop rule (the last 20 errors within 20 ps) took the slow fall for settled
lock. Typical (68.35 ps after 89 cycles) and fast (22.53 ps after 114) met the row.

Cause
-----

The run held ``fast`` high for 150 ns with the tank running before it let the DAC's filters
go, which is five of vgm's fast time constants but left the oscillator still drifting. A
slow ramp of the oscillator's own frequency gives a type-II loop a phase error that moves
with it, which is the fall of about 1 ps a cycle that the run showed. The tank's start moves
vgm and vpair by a few tenths of a mV to a few mV (design failure "Whole loop's oscillator
ran 2 to 3% below the tuning fit"), and once ``fast`` falls their filters, with poles at a
few kHz, pass what is left of that into the run. In the chip ``fast`` stays high through
the whole calibration, some 10 us.

Fix
---

The whole run now holds ``fast`` high for 600 ns (``FAST_HOLD`` in the loop bench). At slow
the phase error then stays within 92 to 93 ps from the 33rd cycle to the 51st, where the
run stops with lock_phase_ps at 93.40 ps, within the 100 ps of lock_corners. The loop has
settled there with a static offset of about 92 ps, where the model goes on to 49 ps and the
CI's settling run with its behavioural oscillator and divider ends at 54 ps. We have not yet
found what gives the whole loop the larger offset at slow. The MMD's output edge, which the
PFD and the measurement see at different thresholds, and the pump's mismatch at the locked
vctrl are the first suspects.

Attempts
--------

Both runs by ``make loop-transistors`` (``scripts/loop_transistors.py``), extracted core,
outside CI, on a machine with two of these runs side by side:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ``fast`` held
     - Commit
     - settle_cycles
     - lock_phase_ps
     - step_error_pct
     - CPU of run ``whole`` (min)
   * - 1
     - 150 ns
     - bc3d2f1
     - 52
     - 105.50
     - 12.48
     - 17.1
   * - 2
     - 600 ns
     - 5471353 with ``FAST_HOLD`` at 600 ns, the bench of the commit that applies it
     - 51
     - 93.40
     - 11.27
     - 24.2

Fast was not run again with the longer hold. Its run at bc3d2f1 took 71.1 CPU minutes and
settled at 22.53 ps.
