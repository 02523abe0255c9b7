Bias off current at fast and hot
================================

What failed
-----------

With ``en`` low, ``bias`` drew 1.47 uA from vdd at ff, 1.71 V, 125 C, against
1 uA.

Cause
-----

The divider's top switch was a minimum-length pmos (W=16 L=0.15). Its
subthreshold leakage at 125 C was nearly all of the off current, because the
25-unit string below it holds its drain close to vss.

Fix
---

The switch is now W=20 L=0.35. The off current at the same point is 1.6 nA. Its
on-resistance moves vhold from 0.397 vdd to 0.395 vdd at typical.
