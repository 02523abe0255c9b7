Temperature drift past the trim's end
=====================================

What failed
-----------

The logic bench case ``dr8_temperature_drift_down`` locks on the hot crossing's
fit, sets the spread, and then moves the oscillator to the cold crossing's fit
over 1.8 ms. Lock was lost about 1.2 ms into the move, and a recalibration found
new codes. The case in the other direction, ``dr8_temperature_drift`` (cold to
hot), holds lock, and both keep the 1 us average of the clock within spread_up
(peaks of 1.000017 and 1.000039 GHz). These are model runs of the logic bench.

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

The logic is unchanged. The check ``lock_held_through_drift`` of the case is a
listed miss of the logic bench (``bench/logic/misses.toml``). A drift case at
one process corner, with the temperature-only slope of the fits, would show
whether the trim's range covers a real die, and stepping the band at the trim's
end would cover the crossings.
