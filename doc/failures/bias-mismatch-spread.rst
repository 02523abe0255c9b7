Bias: the current's spread under mismatch stopped the oscillator
==================================================================

What failed
-----------

With the kit's mismatch models on, some parts had no clock at all. The duty bench, with each
sample searching its own band, trim and vctrl for 1.0 GHz on the extracted core, found two of
thirty samples at typical (24 and 28) whose tank died at the first codes of the search (band 4,
trim 16, vctrl 0.85 V, 73 mV of swing left), and two of eight at fast and two of eight at cold
that did the same. One sample at slow searched up to trim 31 and gave a duty cycle of 46.92%.
These are ``signoff sim`` runs of the duty bench at baa9fda.

Cause
-----

The bias current. Over the thirty samples at typical the DAC's reference current ran from 0.576
to 1.360 of its value with mismatch off, and from 0.640 to 1.452 at fast and 0.641 to 1.457 at
cold over eight. The failing samples sat at the low end. Every OTA tail, the pair's tail and the
pump follow that current, and the trim only spans 0.75 to 1.23 of its mid current.

The beta multiplier sets its current by the threshold difference between Mn1 and the K = 4
group Mn2 over the drop on Rs. Both were 2 um wide at L=0.15 (0.3 um2 a unit) and Rs dropped
only about 45 mV, so a few mV of threshold offset moved the current almost one for one. The
output mirrors hardly matter: an operating-point Monte Carlo of the bias alone (60 seeds at
typical, runs outside signoff) gave a sigma of 16.2% as drawn, and still 2.6% with Mn1 and Mn2
made 64 times wider, where the mirrors are all that is left.

Fix
---

Mn1 and Mn2 stay the OTA input device at the pairs' current density, so the constant-gm
tracking is kept. Mn1 is eight 2 um fingers at eight times the current (140 uA), and K is 16,
which doubles the drop on Rs to about 90 mV. Rs is eight res_high_po units in parallel, sized for
the same output current, and the pmos mirror and cascodes are eight times wider. In the bias bench the
outputs keep their current within 0.8% at the three corners and at cold, and run 2.3% low at hot.

In the same Monte Carlo the sigma fell to 3.7% at typical, 2.8% at slow and 4.6% at fast. The
bias draws 0.46 mW more at typical. Its off current at the hot crossing rose from 0.12 to
0.63 uA, and its start time did not move.

Over the duty bench's samples the DAC current now lies within 0.912 to 1.072 of nominal at
typical, and within 0.92 to 1.09 at the other four corners. Every sample starts (least swing
145 mV, at fast), and the duty cycle at each sample's own codes spans 47.45 to 51.50% at
typical and 48.06 to 51.35% at the other corners (``signoff sim`` at the fix's tree).

A wider Mn1 at K = 4 cost more current for less: eight times the current gave 5.9% at typical
and 8.5% at fast, sixteen times 4.6% and 6.5%.
