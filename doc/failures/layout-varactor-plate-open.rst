Oscillator layout: lowest coupling capacitors off the tank
==========================================================

What failed
-----------

The first LVS of the whole core found 62 nets against 60. outp and outn each lacked one MIM
top plate, and two top plates were nets of their own.

Cause
-----

The met4 tank spine started at the pair's drain, but the strap of the lowest varactor on each
side lies 26 um lower, so it ended in the air.

Fix
---

The spine now starts at the lowest varactor's strap. The core matches its schematic.
