Oscillator layout: block grounds joined only through the substrate
==================================================================

What failed
-----------

The first whole-core LVS reported four devices (in OTA1, the band capacitors and both Rf
banks) that reached the rest of vss only through the substrate. Magic also found 176 met1
spacing errors along the sides of the ptap ring, and both decks found li1 and met1 spacing
errors at its corners.

Cause
-----

The met1 straps from the varactors' and banks' ptaps stopped at the ring's outline, but the
ring's met1 is drawn 0.03 um inside its tap. Each strap therefore ended 0.03 um short of the
ring. OTA1 and the pair reach vss through a varactor's ptap and the band capacitors and OTA2
through another, so each of these groups became a metal island of its own. The ring itself
was four tap strips that met at the corners, each with its li1 and met1 drawn inside its
own strip, which left narrow gaps there.

Fix
---

The straps now run 0.2 um into the ring, and the ring's li1 and met1 are continuous around
the corners. The core passes LVS and both DRC decks.
