Band capacitor bleeds: a longer bleed barely lowers the load
=============================================================

What failed
-----------

The band capacitors' 20 um bleeds loaded bp and bn with 153 uS at 1 GHz in band 15, 9.2% of
OTA1's 1.67 mS load. Lengthening them was expected to cut that as 1/R, to about 2% at 100 um.
An AC run of the kit's models on each switched capacitor with its bleed drawn as the
extraction sees it, in 5 um segments, gave 39.5 uS a plate at 20 um, 23.5 at 40, 22.6 at 50
and 24.7 at 100 (bit 3, typical, outside signoff). Beyond about 40 um the load no longer falls.

Cause
-----

A 0.35 um res_high_po segment has about 0.14 fF/um to the substrate, and its two heads add
as much again in 5 um segments, so a segmented bleed is an RC line. Once it is longer than
about 40 um it looks like an endless line at 1 GHz, whose input conductance stays near 20 uS
whatever its DC resistance. A single device in the schematic puts half of its capacitance at
each end and shows 1/R instead (8.6 uS at 100 um), which the extraction's segments do not.

Fix
---

The bleeds are 40 um (30 um in bit 0's narrow cell), with their segments 0.25 um apart so
that eight fit beside each switch. In band 15 they take 94 uS a side, 5.6% of OTA1's load,
and the largest plate settles with 18 ns at typical and 24 ns at slow. A lower load would
need a resistor with less capacitance per ohm than res_high_po.
