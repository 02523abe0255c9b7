Noise on vpair
==============

The redesigned core biases the cross-coupled pair's tail from ``vpair``, an untrimmed
output of the Vgm DAC, so that the pair's gm tracks the OTAs' over the corners. The jitter
estimate at slow (``model`` bench, schematic, model estimate) rose from 7.3 ps on the
first-cut core to 44.1 ps, against the specification's 10 ps.

Cause
-----

The frequency moves with vpair by -9.2 GHz/V at the locking codes, and vpair was filtered
by a single RC with its pole near 400 kHz. Below that pole the filter passed the full
thermal noise of its 215 kOhm resistor (XRp, 49.9% of the jitter power) and the noise of
the DAC's output device (XMpd, 29.4%). The loop removes oscillator-like noise only well
below its crossover of about 1.4 MHz, so the band from a few hundred kHz to a few MHz
reached the output. The vgm slope also rose, from 1.14 to 7.3 GHz/V, and the tail devices
of the pair, whose current noise moves the frequency directly, came next.

Fix
---

The vpair filter now has its pole at a few kHz (4.2 MOhm into 7.2 pF and the pair tails'
gates), where the loop removes what it passes, and ``fast`` shorts its resistor during the
search as it does vgm's, so that vpair still settles at the start. The pair tail units are
four times as long at the same W/L (W=32 L=2), for low flicker noise at the same Vds
margin. The DAC runs at twice the unit current into a two-unit vgm diode, which halves the
impedance that charges the vgm filter while ``fast`` is high, so the filter can take twice
the capacitance with half the resistor at the same time constant. The estimate at slow fell
to 11.02 ps. It still misses the 10 ps row, and the row stays pending. What is left comes
from the oscillator's own devices (45.6%, the OTA tails and the pair tail near the carrier
first), the tails' slow noise (34%) and the vgm filter (17%), as "Random jitter estimate",
section "Results at the slow corner", breaks down.

Attempts
--------

Every figure is the ``jitter`` row at the slow corner, a model estimate from schematic
sensitivities and device noise.

1. vpair filter moved from 215 kOhm and 2 pF to six 700 um res_high_po segments (4.2 MOhm)
   into a 60 um square MIM capacitor, with an lvt switch on ``fast`` across it. Run:
   ``signoff sim signoff/sscg.toml model --corner slow`` on the schematic. 14.81 ps, of
   which the vpair path gave 40.4% (pair tails 33.7%, DAC and filter 6.7%), the vgm path
   32.7% and the oscillator's devices 26.6%.
2. Pair tail units from W=8 L=0.5 to W=16 L=1, with the vpair diode to match. Run: the
   bias-path decks of the estimate (sensitivities, tail and DAC ``.noise``) at slow, with the
   oscillator and pump groups taken from attempt 1, so a partial estimate. 13.0 ps, with
   the pair tails' slow noise down from 73.8 to 36.5 ps^2 and the DAC and filter on vpair
   from 14.7 to 9.0 ps^2. The tails' Vds margin at trim 31 stayed at 51.6 mV (51.4 before).
3. On top of attempt 2, the DAC at twice the unit current (16 reference units instead of
   32, a two-unit vgm diode, switches twice as wide) and the vgm filter at 1.05 MOhm into a
   63 um square MIM capacitor. Run: ``model`` bench at slow, schematic. 11.85 ps: oscillator
   devices 40.8%, vpair path 32.2% (tails 25.9%), vgm path 26.5% (DAC and filter 15.7%,
   OTA tails 10.8%), pump 0.6%. The vgm rows hold at the three corners (settling 4.8 cycles,
   time constant 14.5 us and 27 ns at slow).
4. On top of attempt 3, pair tail units at W=32 L=2 (the vpair diode to match) and a 32 um
   square MIM capacitor from the pair's tail node to ground, to take the tails' noise near
   the carrier away from the pair. Run: ``model`` bench at slow, schematic. 11.39 ps. The
   pair tails' slow noise fell to 21.3% and the vpair filter to 2.4%, but the capacitor
   only moved noise near the carrier from the tail to the pair devices (XMxa and XMxb
   from 2.8% to 6.2% each), and the codes moved from band 9 to band 11.
5. Attempt 4 without the tail node capacitor. Run: ``model`` bench at slow, schematic.
   11.02 ps: oscillator devices 45.6%, vgm path 29.2% (DAC and filter 17.3%, OTA tails
   11.8%), vpair path 24.5% (pair tails 22.1%, DAC and filter 2.4%), pump 0.7%. The short
   tuning run at slow gives range 0.333 to 1.312 GHz and a tail margin of 67.6 mV. This is
   the design in place.
