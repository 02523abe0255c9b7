Oscillator: cross-coupled pair latched
======================================

What failed
-----------

With the cross-coupled pair built as a third copy of the OTA (70 tail units, 850 ohm loads,
W=80), a 0.3 V start kick on the tank left the core latched at a constant 0.33 V difference
for the whole 30 ns run.

Cause
-----

A small-signal check showed the gyrator's low impedance at DC keeps the pair from latching,
but a large kick saturates both OTAs, and a saturated gyrator restores nothing. The pair,
as strong as the OTAs, then holds its state.

Fix
---

The pair is weaker than the OTAs (W=40, about 0.45 mA) and has its own 1.5 kOhm loads, so
the tank keeps nearly the same common mode as the OTA outputs. At typical the core then
started from kicks of 20 mV to 1.5 V with the shortest and a long Rf. The fast corner later
needed a pair that grows with the band (see "Oscillator: band 0 latched at the fast corner").
