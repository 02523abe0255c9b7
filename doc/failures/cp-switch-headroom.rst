Pump mismatch at the ends of the compliance range
=================================================

What failed
-----------

With 1 um pfet and 0.5 um nfet steering switches, up and dn differed by
12% at vctrl = 0.35 V and by 7.6% at 1.30 V at the slow corner (1.71 V,
125 C), against a limit of 5% over 0.35 to 1.35 V. At 0.85 V the
up switch dropped 0.5 V.

Cause
-----

The pfet_01v8 threshold is close to 1 V, so with its gate at 0 V and its
source near 1.4 V the up switch has little overdrive, and its drop eats
the headroom of the up current source. The narrow nfet switch did the
same at the low end.

Fix
---

Switches of 4 um (pfet) and 4 um (nfet). The worst mismatch at 0.35,
0.85 and 1.35 V is now -2.8% at typical, -3.0% at slow and -3.4% at
fast.
