Oscillator: the cross-coupled pair set the frequency at the crossings
=====================================================================

What failed
-----------

With the constant-gm bias in place, band 0 at trim 0 (vctrl 0.45 V) still ran at 1.010 GHz at
the hot crossing (ff, 1.71 V, 125 C, low R and C) against 0.561 GHz at the fast corner, and the
upper bands did not start there. The OTA pairs had nearly the same gm in both cases (10.2 and
11.3 mS), so gm tracking alone did not hold the frequency.

Cause
-----

The gyrator is lossy: OTA1's load and Cb put a pole near 650 MHz, so the core oscillates where
the gyrator's loss falls to what the cross-coupled pair can cancel, and a weaker pair runs
faster. The pair's tail was mostly res_high_po, so its current followed the tank's common
mode, the supply and the pair's own threshold. Its gm was 2.9 mS at the hot crossing against
4.8 mS at the fast corner. Giving it 1.4 times its current at the hot crossing took band 0 from
1.010 to 0.612 GHz and the swing from 138 to 290 mV.

Fix
---

The pair's tail is now made of tail units on vpair, a new output of ``vgm_dac`` that carries
the mid-trim unit current of the constant-gm bias without the trim. The pair's gm then tracks
the OTAs' over the corners. It must not follow the trim, because the pair's strength lowers
the frequency as much as the OTAs' raises it: with the pair on vgm the trim moved band 0 by
under 1% from code 0 to 31. The band legs of the pair's tail are vpair units too.
