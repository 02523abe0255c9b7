Flow bench failed under make test
=================================

What failed
-----------

The first clean-clone CI run with the flow bench (at 2a405d5) ended SIGNOFF FAIL. The flow
bench stopped within seconds of its start, after synthesis, with "No rule to make target
2_1_floorplan.sdc, needed by 2_floorplan.sdc", and printed no figure, so slack_slow,
slack_fast, route_violations, power_logic and flow_flops had no value and the goal
power_total_mw could not be formed. Run alone by ``signoff sim`` the same bench had passed.

Cause
-----

``make test`` runs ``$(MAKE) -j 2 unit signoff``. The jobs flag and the job server reach
every process below it through MAKEFLAGS, and ``flow/run.sh`` calls the stock flow's make,
which then ran with two jobs. Under more than one job the stock flow finds no rule for its
floorplan's SDC. ``MAKEFLAGS=" -j2" flow/run.sh`` alone shows the same stop.

Fix
---

``flow/run.sh`` unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, which then
runs one job at a time, as the bench's one core asks. With ``MAKEFLAGS=" -j2"`` set, the flow
now runs to the end.
