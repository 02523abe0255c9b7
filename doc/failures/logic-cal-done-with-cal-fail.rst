STATUS read cal_done and cal_fail together after a lock timeout
===============================================================

What failed
-----------

When the loop did not lock within 400 reference cycles of the hold release, STATUS
read 0x0016: cal_fail set, and cal_done still set from the release. Software could
not tell from STATUS whether calibration had succeeded. The sequencer also uses
cal_done to decide where to resume after a reference pause, so a pause in the
failed state sent it back to the hold release with cal_fail still set, and it could
then declare lock with cal_fail high.

Cause
-----

The sequencer set cal_done when it released the hold and cleared it only on a new
start. The lock timeout set cal_fail without clearing it. Calibration covers the
search and the lock that must follow it, and a timeout means the codes it found do
not lock, so the two bits must never be high together.

Fix
---

The lock timeout now clears cal_done as it sets cal_fail, which also makes a pause
after the timeout restart at step 1. The Python sequencer in the model reports
cal_done in the same way. The logic bench case ``dr3_lock_timeout`` checks STATUS
after the timeout (it read 0x0016 on the old RTL, in both of its runs), and
``cal_fail_too_slow`` and ``cal_fail_too_fast_in_range`` check that cal_done stays
low when the search ends in cal_fail.
