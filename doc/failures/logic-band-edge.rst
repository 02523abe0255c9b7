Band search: a band one count fast was dropped, and warming lost lock
=====================================================================

What failed
-----------

A part calibrated at the fast corner (ff, 1.89 V, -40 C, low R and C) could end its search in
band 0 at trim 31. The logic bench case ``dr8_fast_heating`` starts the oscillator late, so that
the divider's phase at the band windows is that of such a start, and then moves the plant from
the fast fit to the fast_125c fit (the same devices, supply and passives at 125 C) with the
spread on. On the fit table at 59e3558 a start 10 ns late ended in band 0 at trim 31 and locked
at vctrl 1.12 V; warmed, the trim ran out, vctrl reached 1.423 V and locked fell 364 us into the
run, and the part recalibrated. On the present table a start 5 ns late ends in band 0 at trim 31
with the count more than two short, so the search ends in ``cal_fail`` and the part never
locks. These are runs of the case on Icarus with the RTL before the fix.

The fast corner's bands lie far apart near 1.0 GHz: at mid trim band 1 runs about 20% above
band 0, against about 1.3% a trim code, and warming to 125 C takes 12% off band 1.

Cause
-----

The band search kept a trial only while its 32-cycle count was below 32, so a band up to one
count (3.1%) below 1.0 GHz could count 32 by the divider's phase and be dropped. The search
then took the band below, a whole band step slow, and the trim search had to climb to its top
to make up for it. The tracking only steps the trim, so nothing was left for the drift. The
search was biased low even where it did not fail: at typical it took band 3 at trim 21, 7.5%
below 1.0 GHz at mid trim, where band 4 lay 0.9% above.

Fix
---

The search still runs over the bands at mid trim before any trim. It then keeps whichever of
the last band that counted slow and the one above it, the last that counted fast, lies nearer
32, the slow one on a tie (the sum of the two counts against 64). Both were counted by the
search anyway. Only when the search ends in band 0, which it never counted, is band 0 counted
once more, 40 cycles. The trim search is unchanged, so its residual stays one-sided and vctrl
still climbs from vhold. The Python sequencer of the model does the same.

The trim now ends near mid code. In the logic bench on the present fits (``signoff sim``, the
fast case run alone after its start moved to 5 ns), the four cases that move a corner's fit to
the other end of its temperature range with the spread on all hold lock and keep the 1 us
average under the spread_up limit:

.. list-table::
   :header-rows: 1

   * - Case
     - Fits
     - Drift at the codes
     - Codes after calibration
     - Trim at the end
   * - dr8_fast_heating
     - fast to fast_125c, oscillator 5 ns late
     - -12.3%
     - band 1, trim 17
     - 26
   * - dr8_fast_cooling
     - fast_125c to fast
     - +12.7%
     - band 2, trim 15
     - 10
   * - dr8_slow_heating
     - slow_n40c to slow
     - -13.1%
     - band 9, trim 14
     - 22
   * - dr8_slow_cooling
     - slow to slow_n40c
     - +17.2%
     - band 13, trim 17
     - 6

The fits at the other end of the range come from the model bench at the fast and slow corners
with the temperature set by the row's ``at`` (rows fit_drift_fast_125c and fit_drift_slow_n40c),
so CI holds them to the extracted core as it does the others.
