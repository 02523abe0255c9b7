Oscillator layout: vctrl line too close to the low bias filter capacitor
========================================================================

What failed
-----------

The whole core failed capm.2b_a in KLayout (met3 1.2 um from a MIM's bottom plate) and
capm.11 in Magic (unrelated met3 1.34 um from the capm) at the low varactor bias divider.

Cause
-----

The vctrl line on met3 ran 0.8 um from the filter capacitor's bottom plate, which fills the
divider's cell to its left edge.

Fix
---

The side lines moved 1.5 um outward, and the ring with them. Both decks are clean.
