Oscillator: gyrator too lossy to oscillate
==========================================

What failed
-----------

The first core used OTAs with a W=10 L=0.15 input pair on 1.4 mA tails and 850 ohm loads.
It never started at any Rf length from 0.3 to 8 um. An AC run of the tank without the
cross-coupled pair showed an inductance of only 2 to 3 nH in series with about 570 ohm, a
quality factor near 0.2 at 1 GHz.

Cause
-----

At 70 uA/um the input pair sat deep in strong inversion, at a gm/ID near 3, so each OTA had
a voltage gain of only 1.8. The gyrator's series loss is set by the OTA output conductance
over the product of the two transconductances, so a low gain leaves a resistor with a little
inductance in it.

Fix
---

The input pair is W=80 L=0.15 (8.5 uA/um, gm/ID 14 from the tables), which gives a stage
gain of about 8 for the same 0.6 V load drop. The pair later became nfet_01v8_lvt for the
slow corner (see "Oscillator: trim stopped at the slow corner"). An explicit MIM capacitor across the OTA1
outputs then sets the inductance.
