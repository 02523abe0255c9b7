Vgm DAC at the slow corner with low resistors
=============================================

What failed
-----------

At ss, 1.71 V, 125 C with the resistors and caps at their low corner, the
first ``vgm_dac`` was not monotonic: code 16 gave a lower vgm than code 15.
With wider bit switches it is monotonic over the bench's codes, but the step
from 15 to 16 is 9.7 mV against 1.5 to 3.7 mV for the other steps measured. This
case is still open.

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

Open. The signoff corners move resistors and transistors together, and there
the bias stays within 9.4 to 10.9 uA. A fix for this crossing belongs in the
bias, for example a resistor whose spread partly cancels the transistors', or
a trim of the bias current.
