Oscillator: top trim codes folded back at the slow corner
=========================================================

What failed
-----------

At the slow corner (ss, 1.71 V, 125 C, high R and C) trim 31 ran slower than trim 24 in bands 0
to 3 and 7 of the 3-bit core (band 2: 1.0670 against 1.0627 GHz), and the tuning bench still
counted the fold as overlap and took range_high from (7, 31) although (7, 24) was faster. With
the constant-gm bias the same fold came back in band 15 (1.251 GHz at trim 24, 1.209 GHz at
trim 31), with OTA2's tail at 0.16 V against a Vdsat of 0.27 V.

Cause
-----

The constant-gm bias holds gm times the load, but the load drop is that over gm/ID, and gm/ID
falls about 25% from 27 C to 125 C. At the top trim code the OTA1 load dropped 0.89 V from
1.71 V, which left the next tail in triode, so more current gave less gm.

Fix
---

The tail unit went from W=2 L=1 to W=5 L=0.5 (Vdsat 0.18 V at the slow corner), the loads from
762 to 610 ohm, and the trim from 0.69 to 1.29 of the mid current to 0.75 to 1.23 (48 fixed
units and 32 in the reference). The trim is narrower, not wider, and with the pair off the
trim it still moves the frequency by 1.3 to 1.9% a code. The bench now counts the codes that
do not raise the frequency (trim_folds), prints the tails' least Vds margin at trim 31 in every
band (tail_margin_mv), scores a fold as no overlap, and takes range_low and range_high as the
extremes of every simulated point.
