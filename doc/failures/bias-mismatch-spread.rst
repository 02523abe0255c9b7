Bias: the current's spread under mismatch stopped the oscillator
==================================================================

What failed
-----------

With the kit's mismatch models on, some parts had no clock at all. The duty bench, with each
sample searching its own band, trim and vctrl for 1.0 GHz on the extracted core, found two of
thirty samples at typical (24 and 28) whose tank died at the first codes of the search (band 4,
trim 16, vctrl 0.85 V, 73 mV of swing left), and two of eight at fast and two of eight at cold
that did the same. These are ``signoff sim`` runs of the duty bench at baa9fda.

Cause
-----

The bias current. Over the thirty samples at typical the DAC's reference current ran from 0.576
to 1.360 of its value with mismatch off, and from 0.640 to 1.452 at fast and 0.641 to 1.457 at
cold over eight. The failing samples sat at the low end. Every OTA tail, the pair's tail and the
pump follow that current, and the trim only spans 0.75 to 1.23 of its mid current.

The beta multiplier sets its current by the threshold difference between Mn1 and the K = 4
group Mn2 over the drop on Rs. Both were 2 um wide at L=0.15 (0.3 um2 a unit) and Rs dropped
only about 45 mV, so a few mV of threshold offset moved the current almost one for one. An
operating-point Monte Carlo of the bias alone (60 seeds at typical, runs outside signoff) gave a
sigma of 16%, and 2.6% with Mn1 and Mn2 made 64 times wider, so the mirrors hardly matter.

Fix
---

Mn1 and Mn2 stay the OTA input device at the pairs' current density, so the constant-gm
tracking is kept. Mn1 is twelve 2 um fingers at 210 uA, Mn2 four devices of two such units each
(K = 8, about 70 mV on Rs), and the pmos mirror and cascodes are twelve times wider. Rs is one
wide res_high_po unit. In the same Monte Carlo the sigma is 4.4% at typical, 3.4% at slow and
5.4% at fast. The bias draws 0.72 mW more at typical, its off current at the hot crossing rose
from 0.12 to 0.93 uA, and its start time did not move.

Over the duty bench's samples (``signoff sim`` on the fix's tree, extracted core) every sample
starts, with at least 156 mV of tank swing (fast). The DAC current lies within 0.893 to 1.079 of
nominal at typical and 0.92 to 1.10 at the other four corners, and the duty cycle at each
sample's own codes spans 47.67 to 51.05% at typical, 48.01 to 51.94% at fast, hot and cold, and
46.84 to 51.19% at slow.

Slow sample 6 missed 47% with this bias as it did with the old one (46.92%, then at trim 31).
Its current is 1.058 of nominal, and the miss was the converter's: with the converter's devices
alone made free of mismatch the sample gave 49.11%. The design failure "Converter: the duty
cycle's spread under mismatch" records its cause and fix.

Attempts
--------

Each attempt ran the duty bench's samples at the five corners; the ones with narrow resistor
units also reshuffle the kit's random draws for every block after the bias, so their converters
are other dies.

1. Eight times the 2 um unit at K = 16, Rs eight narrow units: sigma 3.7%, every sample
   started and held 47%, but the current fell 2.3% at the hot crossing and Kvco at 0.85 V there
   fell from 82.06 to 78.74 MHz/V, under the project's 80 (clean-clone CI at b9a29ab).
2. Twelve and sixteen times the unit at K = 4 (narrow units): the output currents matched the
   old bias at every corner, but sample 6 reached 1.156 of nominal at fast and 1.158 at cold with
   twelve times the unit, and 1.151 and 1.155 with sixteen, past 1.15; with sixteen, typical
   sample 12 also gave 46.56%.
3. Twelve times the unit at K = 8 with narrow units: Kvco at hot 80.33 MHz/V and the jitter
   estimate at slow 10.5 ps, but typical sample 12 gave 46.76%, which fails the specification's
   duty row over twelve samples.
4. The fix. One wide Rs keeps the number of random draws in the bias, so every other block keeps
   the old bias's dies, and the bias spreads less over the passives' corners: its current is
   2.7% lower at slow and 3.0 to 3.5% higher at fast and cold. Kvco at hot is 84.4 MHz/V, and the
   jitter estimate at slow rose from 10.60 to 11.14 ps.
