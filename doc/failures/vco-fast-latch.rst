Oscillator: band 0 latched at the fast corner
=============================================

What failed
-----------

At the fast corner (ff, 1.89 V, -40 C) the core latched in band 0 at trim 0, so the tuning
bench stopped with no oscillation. A weaker cross-coupled pair cured that, but then band 7
at trim 0 no longer started at typical.

Cause
-----

The pair had a fixed resistor tail. A long Rf (band 0) weakens the gyrator's restoring
current, so a strong pair holds a latched state, while a short Rf (band 7) loads the tank, so
a weak pair cannot start it. The fast corner adds to the pair's current through the low
resistor and threshold corners, while the bias keeps the OTAs' gm, and so their current,
lower.

Fix
---

The pair's tail grows with the band: a fixed res_high_po leg, three res_high_po legs switched
by band[2:0], and a small share of vgm units. The pair carries 0.40 mA in band 0 and 0.53 mA
in band 7 at typical.

Status: superseded by "Oscillator: the cross-coupled pair set the frequency at the crossings", where the pair's tail, band legs included, became units on vpair.
