Temperature drift past the trim's end
=====================================

What failed
-----------

The logic bench case ``dr8_temperature_drift_down`` locks on the hot crossing's
fit, sets the spread, and then moves the oscillator to the cold crossing's fit
over 1.8 ms. Lock was lost about 1.2 ms into the move, and a recalibration found
new codes. The case in the other direction, ``dr8_temperature_drift`` (cold to
hot), holds lock, and both keep the 1 us average of the clock within spread_up
(peaks of 1.000017 and 1.000039 GHz). The check that vctrl stays within the
pump's compliance (0.35 to 1.35 V) fails as well: vctrl passes 1.35 V again and
again from about 1.05 ms, while still locked, and reaches 1.44 V just before the
loss. These are model runs of the logic bench (signoff sim at 5d6faa7), on the fit
table as it stood before its refit at 8818d99.

Cause
-----

The hot fit locks in band 2 at trim 20. At the same codes the cold fit runs
about 20% slower, so the tracking must step the trim up. It steps only the
trim, never the band, and band 2 at trim 31 with vctrl at 1.25 V drops below
1.0 GHz at about 60% of the way from the hot fit to the cold one (0.89 GHz at
the end). The trim reached 31, vctrl went on up to the pump's limit, and three
windows failed. After the recalibration the steps came every 4016 to 4048
cycles, which is the hold-off, so at this rate the tracking is also at its limit
with the hot fit's low gain.

The two crossings differ in passives and supply as well as temperature, so no
single die sees this move. The drift that the design review gives for
temperature alone is 4 to 8.5%, about six trim codes.

Status
------

The logic is unchanged. The fit table was then refitted with the model bench's
codes taken from the tuning bench's search (design review M1), and on it the
hot fit locks in band 2 at trim 17 instead of 20. In the clean-clone CI run at
6c258c1 the case steps the trim from 17 to 30 and holds lock, with vctrl at
0.826 to 1.293 V and the 1 us average at most 1.000060 GHz, so both checks pass
and are no longer listed misses. The margin is one trim code: a part that
locks three codes higher in band 2 would run out again. Stepping the band at
the trim's end would remove that limit.

The plant stops the pump's current only at its next step, so a long up pulse
that starts below 1.35 V can carry vctrl past it. A real pump would sit at its
limit instead.

The cases ``dr8_heating_typical`` and ``dr8_cooling_typical`` move the typical
fit alone by the temperature-only figure, 8.5% slower after a cold calibration
and 9.3% faster after a hot one, with the spread on. In the same CI run both
lock in band 3 at trim 21 and hold lock, the trim stepping to 25 and to 16, so
at typical the trim's range covers the drift that temperature alone makes.

The band search now keeps the nearer of the last slow and fast bands, so the trim ends near
mid code, and cases that move the fast and slow corners' fits to the other end of their
temperature range hold lock (design failure "Band search: a band one count fast was dropped,
and warming lost lock").
