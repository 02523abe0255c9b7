Bias: a short gm-setting device in the beta multiplier
======================================================

What failed
-----------

The constant-gm bias takes its gm-setting device from the OTA input pairs (nfet_01v8_lvt,
L=0.15) so that the pairs' gm tracks 1/R. In the first cut, with the four-unit device's drain
on the pmos diode, the bias current moved 17.0 to 19.1 uA (gm by +-7%) from 1.71 to 1.89 V
at typical. The first cascoded version then ran at four times the current.

Cause
-----

The resistor drops only about 45 mV at the pairs' gm/ID, so the short devices' DIBL on the
0.3 V difference between their drains moved the current more than the resistor did. In the
cascoded version the cascode's source node was named d2, a name that the divider string of
the same subcircuit already used, so the divider fed the four-unit branch. A source follower
tried in place of the pmos diode, to lift the cascode's drain, left the diode-side pmos in
triode at every corner.

Fix
---

The four-unit device has an lvt cascode whose gate comes from a matching cascode diode stacked
on the one-unit diode, so both drains sit within the resistor's drop of each other; the pmos
mirror is lvt and wide enough for the stack at ss, 1.71 V, -40 C. The bias current now moves
by 2% from 1.71 to 1.89 V at typical, and gm times the resistor's corner factor stays within
6% over the three corners and the two CI crossings (operating points, schematic).
