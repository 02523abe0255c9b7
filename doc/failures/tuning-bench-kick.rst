Tuning bench read the oscillator before it had settled
======================================================

What failed
-----------

The clean-clone run at a5b1de3 gave Kvco at vctrl 0.45 V of 62.6 MHz/V at the fast corner
(band 1, trim 18) and Kvco at 1.25 V of 74.7 MHz/V at the slow corner (band 9, trim 17),
both under 80. The same tuning bench also took 16 to 23 CPU minutes a corner.

Cause
-----

Each point started from an ``.ic`` on the tank, 0.15 V either side of vdd/2 + 0.35 V (1.30 V
at the fast corner), while the tank sits near 1.55 V there. When the transient starts, the
tank jumps to its own common mode and the jump couples through each varactor's 0.49 pF
coupling capacitor onto its gate. The
gate then returns to its bias through 31 kOhm, with a time constant near 16 ns, and the low
group's bias filter is slower still. Over the count from 7 to 18 ns every varactor gate was
still some tens of mV high, as if vctrl were lower, so the frequency crept up through the
count and every point read low. The error depends on the slope of the C-V curves, so it
bent the Kvco figures as well.

Runs of 30 ns at the fast corner (schematic, ``signoff sim`` cells, outside CI) show the
size. The table gives the frequency counted from 7 to 18 ns as a deviation from the count
from 20 to 30 ns, for the old start and for the new one.

.. list-table::
   :header-rows: 1

   * - Point (band, trim, vctrl)
     - ``.ic`` on the tank
     - current kick
   * - 1, 18, 0.45 V
     - -0.14%
     - +0.002%
   * - 1, 18, 1.25 V
     - -0.74%
     - +0.003%
   * - 15, 31, 1.25 V
     - -0.17%
     - +0.002%
   * - 0, 0, 0.45 V
     - -2.3%
     - +0.019%

The steady-state values also differ from the old start's 20 to 30 ns count, by up to 1.5%
in band 0, because the old start had not settled even then.

Fix
---

A point now starts from its operating point, so every gate and filter sits at its bias, and
a 0.3 mA differential current pulse of 0.3 ns into the tank starts the oscillation. The bench
counts from 3 to 7 ns, and runs a point again for longer when that holds fewer than three
periods. At the lock codes at the fast corner, Kvco at 0.45, 0.85 and 1.25 V came out as
135.6, 111.0 and 134.7 MHz/V counted from 3 to 7 ns, and 135.7, 110.9 and 135.2 MHz/V from
20 to 30 ns, and no frequency in the 3 to 7 ns count was more than 0.017% from its 20 to
30 ns value.

The bench also simulates fewer points. The extremes of the range are the lowest band and
trim at vctrl 0.45 V and the highest band at trims 24 and 31 at 1.25 V, so the ends of the
other bands are no longer run. The search for 1.0 GHz is one of the coverage targets, and
the searched codes' curves, their neighbours and the Kvco points go to ngspice as one batch.
KLU gave the same frequencies to the last digit in 14% less CPU.

The same design then gave these figures (``signoff sim``, tuning bench, schematic). The old
bench's Kvco, range and overlap at typical and slow come from the clean-clone run at a5b1de3,
its points and CPU at typical from the run at d987f2a and at slow from the run at 8d67ffd,
whose coverage targets came every 10 MHz rather than 25. At fast all old figures come from a
run on this machine, which other runs loaded to about 7 of its 8 cores, as they did the new
runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, old
     - typical, new
     - slow, old
     - slow, new
     - fast, old
     - fast, new
   * - Kvco at 0.45, 0.85, 1.25 V (MHz/V)
     - 121, 134, 115
     - 140, 129, 107
     - 141, 137, 75
     - 135, 143, 95
     - 63, 125, 135
     - 136, 111, 135
   * - Codes nearest 1.0 GHz (band, trim)
     - 3, 19
     - 3, 19
     - 9, 17
     - 9, 17
     - 1, 18
     - 1, 18
   * - range_low, range_high (GHz)
     - 0.401, 1.911
     - 0.416, 1.910
     - 0.295, 1.360
     - 0.305, 1.349
     - 0.500, 2.485
     - 0.520, 2.491
   * - band_overlap (%)
     - 9.30
     - 9.17
     - 8.58
     - 9.52
     - 8.49
     - 8.46
   * - Points simulated
     - 152
     - 100
     - 206
     - 122
     - 137
     - 81
   * - CPU minutes of the bench
     - 16.1
     - 4.5
     - 23.3
     - 6.2
     - 18.4
     - 4.9

The figures moved by about the error of the old start shown above, and the search for 1.0 GHz
found the same codes at every corner. At the slow corner the count from 3 to 7 ns still runs
up to 0.06% below the count from 20 to 30 ns, and Kvco at 1.25 V read 94.6 MHz/V there
against 95.9 MHz/V from the long count.
