Oscillator: trim slope changed sign across the bands
====================================================

What failed
-----------

With the cross-coupled pair's tail mirrored from vgm like the OTA tails, raising the unit
current from 14 to 26 uA moved the core from 2.24 to 2.47 GHz at the shortest Rf but from
1.16 down to 1.00 GHz at an Rf of 1.2 kOhm. The trim search assumes that a higher code is
faster, so it would have run the wrong way in the low bands.

Cause
-----

Runs with the two tails trimmed apart showed the OTA current raising the frequency strongly
and the pair's current lowering it, with the pair winning once Rf is long.

Fix
---

Most of the pair's current now comes from res_high_po legs, with only 8 vgm units in its
tail, so the trim moves mainly the gyrator. The trim slope is positive in every band at the
typical and fast corners, about 1.3% a code near 1.0 GHz and 2.3% in band 0.
