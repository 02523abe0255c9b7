vgm filter time constant under the real load
============================================

What failed
-----------

With the wider OTA tails the vgm bench, now loaded with both tails as in the core, measured
a filter time constant of 26.5 us at typical and found no 63% crossing at all at the slow
corner within its run, against a limit of 16 us.

Cause
-----

The bench had loaded vgm with 20 tail units (about 0.35 pF), while the core hangs both OTA
tails on it, about 3 pF of gate with the W=5 L=0.5 units, more than the filter's own 2.5 pF.
The 5.6 MOhm resistor had been sized against the light load.

Fix
---

The bench loads vgm with both OTA tails and vpair with the pair's tail in band 15. The filter
resistor is 2.1 MOhm (three 700 um segments), which gives 9.8 us at typical, 13.0 us at slow
and 8.0 us at fast (vgm bench, schematic), with vgm settling in 3.0 to 4.5 reference cycles
while fast is high.

Status: superseded by "Noise on vpair", whose attempt 3 replaced the 2.1 MOhm filter with 1.05 MOhm into 8 pF.
