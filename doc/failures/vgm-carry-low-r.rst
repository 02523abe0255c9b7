Vgm DAC at the slow corner with low resistors
=============================================

What failed
-----------

At ss, 1.71 V, 125 C with the resistors and caps at their low corner, the
first ``vgm_dac`` was not monotonic: code 16 gave a lower vgm than code 15.
With wider bit switches it is monotonic over the bench's codes, but the step
from 15 to 16 was 9.7 mV against 1.5 to 3.7 mV for the other steps measured.

Cause
-----

A beta multiplier sets its current by the resistor, as 1/R squared. With low
resistors on slow, hot transistors, ``bias`` gives 19.6 uA instead of 9.9 uA,
so ``vgm_dac`` runs its 93 mirror units and its reference device at twice their
design current. The MSB switch (then W=1) could no longer pass 12 uA with its
source at vgm, so bit4 lost most of its current. Its switch is now sized at
0.5 um for each unit, which made the code monotonic. The large step at the major
carry shows that the mirror still runs short of headroom there.

Fix
---

The bias is now a constant-gm beta multiplier whose gm-setting device matches the OTA input
pairs, so its current moves with gm/ID rather than with 1/R squared. Over the three corners,
the two CI crossings and ss, 1.71 V, 125 C with low R and C it stays within 7.1 to 15.6 uA
(schematic, operating point of the bias with its three loads). At ss, 1.71 V, 125 C with low R and C every code now raises
vgm, by 1.44 to 1.92 mV a code, and the major carry (15 to 16) by 1.63 mV (operating points
of the bias and the DAC at all 32 codes, explore runs outside signoff).
