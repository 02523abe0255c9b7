Oscillator: trim stopped at the slow corner
===========================================

What failed
-----------

At the slow corner (ss, 1.71 V, 125 C) the tuning bench found the top trim code slower than
mid trim in every band, for example 0.968 against 1.010 GHz in band 3. The core current rose
only from 3.14 to 3.32 mA between the two codes instead of by 20%.

Cause
-----

The 854 ohm OTA loads dropped up to 0.9 V at the top code with the high resistor corner,
and the next OTA's tail, under an nfet_01v8 pair at 125 C, fell into triode.

Fix
---

The input pairs are nfet_01v8_lvt, whose threshold is about 0.1 V lower, and the loads are
762 ohm. The trim now raises the frequency up to code 31 at the slow corner.

Status: the lvt input pairs stand. The 762 ohm loads were superseded by 610 ohm in "Oscillator: top trim codes folded back at the slow corner" and by 600 ohm in "Oscillator: tails short of headroom at ss, 1.71 V, 125 C with low R and C".
