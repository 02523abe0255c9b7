Oscillator layout: band gates shorted to vpair in the pair's tail
=================================================================

What failed
-----------

The pair's tail block failed LVS with vpair shorted to band1 and band0.

Cause
-----

The two smaller band switches sit on the legs drawn with 20 um fingers, lower than the
others. Their gates' met2 risers to the top edge crossed the met2 bar that joins the legs'
gates (vpair).

Fix
---

The band risers are drawn on met3, so they cross the vpair bar. The block passes LVS.
