Converter: the duty cycle's spread under mismatch
=================================================

What failed
-----------

Over the duty bench's mismatch samples, each at its own searched codes on the extracted core,
slow sample 6 gave a duty cycle of 46.84%, under the specification's 47. Its tank started with
443 mV of swing and its bias current was 1.058 of nominal. With the converter's devices alone
made free of mismatch, the same deck gave 49.11%. These are ``signoff sim`` runs of the duty
bench at 5cdd5e9. The other corners' worst samples were 47.67% at typical and 48.01% at fast.

Cause
-----

The first edge tap, the inverter on a3 (and on b3) that starts each side's pulse, was 1 um over
0.5 um. The cross-coupled pair holds a3 and b3 against the second stage, so their edges are
slow at 1.0 GHz, and the tap's trip point decides when each side's edge is taken. Its threshold
mismatch moved the two sides' edges apart.

We found it by widening one group of devices at a time, on 32 samples at slow. These were the
duty bench's eight, plus 24 more seeds on sample 1's codes, within 1.4% of 1.0 GHz. The runs
were outside signoff, on the decks that CI saved at 1090e71.

.. list-table::
   :header-rows: 1

   * - widened by
     - sigma of the duty cycle
     - worst sample
   * - none
     - 1.04%
     - 46.84%
   * - the first stage, 2 times
     - 0.97%
     - 46.96%
   * - the second stage, 2 times
     - 1.06%
     - 46.89%
   * - the output drivers, 2 times
     - 0.98%
     - 46.58% (the mean fell 0.5%)
   * - the first tap, 2 times
     - 0.67%
     - 47.61%
   * - the first tap, 3 times
     - 0.62%
     - 47.74%
   * - the first tap, 4 times
     - 0.61%
     - 47.78%
   * - the converter made free of mismatch
     - 0.30%
     - 48.60%

The last row is the core's own share.

A first estimate put 5 mV on each gate in turn and weighted the results by the kit's threshold
mismatch alone. It gave a sigma of 0.54%, against the 1.04% that the samples show, and it named
the first two self-biased stages. The widened runs show that those stages matter less.

Fix
---

The first taps are 3 um over 1.5 um. Past three times, the stages before the taps set the
spread. The set pulse's nfet stack is 1.35 um, up from 1.2 um. That moves the set edge earlier,
and the samples' mean moves from 49.3% at slow and 49.6% at typical to 50.0% at both.

The change adds almost no load to the tank. The sample decks give the same frequency to
0.1 MHz, and the model bench's fresh fits lie within 0.019% of the table at the five corners and
at fast and 125 C. In the gate bench the converter draws 1.384 mW at typical, up from
1.340 mW. clk_fb's duty cycle, which no row bounds, fell from 48.99 to 48.46% at typical.

Results
-------

These come from ``signoff sim`` of the duty bench on the fix's tree, with the extracted core
and each sample at its own codes. The clean-clone CI at 19b2927 gives the same figures.

- typical, 30 samples: 48.72 to 51.29%;
- slow, 8 samples: 48.50 to 50.97% (sample 6 is the worst);
- fast, 8 samples: 48.66 to 50.87%;
- hot, 8 samples: 49.48 to 51.77%;
- cold, 8 samples: 48.90 to 50.90%.

Without mismatch, the duty cycle is 50.26% at typical, 50.18% at slow and 50.35% at fast.

gate_pulse is 49.42% at typical, 49.60% at slow and 49.04% at fast. At slow and -40 C it is
49.12%, against 48.56% before the fix.

The fit table
-------------

The first clean-clone CI on the fix (at 5e01ef4) failed fit_drift_slow_n40c at 100%. At slow
and -40 C the search's point, band 8 at trim 16, had moved from 999.95 to 1000.21 MHz, 0.026%.
We did not trace which of the converter's loads moved it. The new point is on the other side of
1.0 GHz, so the model bench measured the bands and trims below it rather than above it, and the
fit's codes no longer matched the table's. The table's slow_n40c section was regenerated
(``model/make_fits.py slow_n40c``). The other sections moved by at most 0.019% and were kept. On
the new section, the logic bench's drift case from slow at -40 C calibrates at band 8, trim 16
and ends at trim 26. The logic bench finds no failure in 1,142,206 checks (clean-clone CI at
19b2927).

Not applied
-----------

Making the first and second stages twice as wide as well, with the taps three times as wide,
brought the sigma at slow to 0.52% and the worst sample to 48.03%. But the first stage's gate
loads the tank through the coupling capacitor. The tank lost 0.4 to 0.6% of its frequency, which
would have meant refitting the tables and the loop rows on a new tank.
