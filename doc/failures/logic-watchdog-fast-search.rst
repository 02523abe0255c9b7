Calibration-failure case faster than the reference watchdog
===========================================================

What failed
-----------

The logic bench case ``cal_fail_too_fast`` never reached cal_fail. Its oscillator
is the typical fit scaled whole so that the lowest setting runs 10% above 1.0 GHz
(a factor of 2.58). The search restarted from step 1 every few microseconds, and
three checks of the case failed.

Cause
-----

The first band trial (band 8, mid trim) runs at 3.14 GHz in that case, so ck_div
runs at 157 MHz during the count. The reference watchdog fires after six ck_div
cycles without a flip of the reference toggle, and the toggle flips every 40 ns.
Above 3.0 GHz at ratio 20, six ck_div cycles can pass between two flips, so the
watchdog reports a stopped reference while the reference runs. The sequencer then
does what it must do after a real pause during the search, and starts again.

The logic cannot separate this from a real pause. The reference domain is frozen
while its clock is stopped, so only the ck_div side can see a pause, and it sees
one the same way in both cases. A quiet count that follows the ck_div rate would
break the six-cycle rule that the P1 case needs. The core itself never gets there,
since it reaches at most 2.63 GHz at any corner (fast), which leaves six cycles at
46 ns against the 40 ns toggle period.

Fix
---

The logic is unchanged. The case stays in as a listed miss of the logic bench
(``bench/logic/misses.toml``), where its three checks are printed with their
outcome on every run and do not count in logic_failures. A new case,
``cal_fail_too_fast_in_range``, maps the fit onto 1.1 to 2.7 GHz, so it misses 1.0
GHz from above with every setting below the watchdog's bound. It ends in cal_fail
at band 0, trim 0 with the hold kept on.

The fits were measured again on the oscillator with lower loads and the new pair tail
(``model/fits_table.toml`` at commit 7eaf000). The typical curve now rises less from band 0
to band 8, so the scaled case puts band 8 at mid trim at 2.77 GHz, under the watchdog's
bound, and ``cal_fail_too_fast`` passes. Its three checks were taken off the list of
misses. The hazard stays for any first trial above 3.0 GHz.
