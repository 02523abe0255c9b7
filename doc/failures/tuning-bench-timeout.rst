Tuning bench timed out in CI at the slow corner
===============================================

What failed
-----------

A CI run of ``make test`` ended SIGNOFF FAIL on the spec check. The figures of
the ``tuning`` bench (range, overlap and the three Kvco rows) were missing from
it, while the rows of every other bench were there. In the clean-clone run
before it, the same bench had taken 19.7 minutes of wall time at the slow
corner, against its 20-minute time-out.

Cause
-----

At slow, all eight bands reach the overlap window, so the bench simulates 528
points, each a 30 ns transient of the core and its converter, about 4 s of CPU
each. They ran as two ngspice runs side by side while signoff ran the other
benches beside them, so the wall time depended on the load of the machine and
went over the time-out.

Fix
---

A long list of points is now split into four ngspice runs side by side, each
with one thread, and the points are dealt out in turn so that the runs are of
equal length. Each point is its own transient from the same initial condition,
so the split alone does not change a figure: run alone, the slow corner
printed the same figures as before, in 10.0 minutes of wall time and 34
minutes of CPU. The four runs did, however, expose a race on the run folder's
``.spiceinit``, which changed figures; it has its own note, "Parallel ngspice
runs lost their settings".
The time-outs of the ``tuning`` and ``divider`` benches are now 45 minutes and
that of the ``loop`` bench 90 minutes. This leaves room for a loaded machine.
The CPU cost of the tuning bench is not reduced: each point would have to
be shorter, and the Kvco rows at fast sit within 0.3% of their limits.
