Oscillator layout: the bp and bn vias landed on the outer switched capacitors
=============================================================================

What failed
-----------

After the switched capacitors were doubled, ``make layout`` stopped at LVS. bp and bn each
held one switch drain and one bleed resistor end too many, and two MIMs were missing. With the
turn moved 0.4 um up, LVS passed and DRC failed capm.2b_a, capm.11 and m3.3cd at x = 24.5 um
on both sides.

Cause
-----

bp and bn leave the outer top plates on met4 and turn down to met3 at x = 24.5 um, just above
the block, on their way to OTA2's gates. The larger band 0 capacitors reached out under that
point, so the via's met3 pad sat on their bottom plates. Moved clear of the plate, the pad was
still closer than 1.2 um to the bottom plate and 1.34 um to the capm.

Fix
---

The turn moved up to 190.4 um, and the band 0 capacitors are drawn 5.6 by 3.65 um, which keeps
their area and lowers their top edge by about 1 um. The core passes DRC and LVS.
