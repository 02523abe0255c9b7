PFD reset pulse too short at the fast corner
============================================

What failed
-----------

With dlygate4sd1_1 in the reset path and XOR cells as output drivers,
the up and dn pulses at zero phase error were 136 ps wide at the fast
corner (225 ps at typical), measured at half the supply. That is too
short for the pump switches to reach full current, and it gives a dead
zone.

Cause
-----

The XOR drivers shorten the pulse, because their rising edge is slower
than their falling edge. dlygate4sd2_1 added only 9 ps.

Fix
---

dlygate4sd3_1 in the reset path. With the final drivers (see
"Pump charge at zero phase error") the pulses are 375, 548 and 605 ps wide at the
fast, typical and slow corners.
