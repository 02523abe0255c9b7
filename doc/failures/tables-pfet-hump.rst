gm/ID lookup stopped on the pfet tables
=======================================

What failed
-----------

The first run of ``model/gmid.py`` at the typical corner wrote every nfet table and
then stopped on ``pfet_01v8`` at L = 0.15 um with "gm/ID does not fall steadily
above its peak". The lookup at gm/ID = 5, 10, 15 and 20 took the branch from the
highest gm/ID of the sweep down to VGS = 1.8 V and expected it to fall all the way.

Cause
-----

The SKY130 pfet_01v8 model has a hump in deep subthreshold. At L = 0.15 um the
curve starts at gm/ID = 24 at VGS = 0, dips to 13.9 at 0.4 V (ID/W = 18 pA/um),
rises again to 15.1 at 0.6 V and only then falls with VGS. The longer pfets show
the same shape with a plateau near 16 to 17. The highest gm/ID of the sweep is
therefore at currents no design uses, and the curve between it and strong
inversion is not monotonic.

Fix
---

The lookup now walks down from the top of the sweep for as long as gm/ID keeps
rising and interpolates only on that branch. A target above the branch is
reported as not reached. In practice the pfet_01v8 gives no more than
gm/ID = 15 to 17 at useful currents at the typical corner, so pfet mirrors and
loads should be sized at gm/ID of 15 or less.
