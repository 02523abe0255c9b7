from itertools import islice
from pathlib import Path

import pytest

import fits
import sequencer

TABLE = Path(__file__).parent / "cases" / "fits_table.toml"
PERIOD = 20e-9


@pytest.fixture
def fit():
    return fits.load("typical", TABLE)


def changed(fit, **figures):
    return fits.Fit(fit.corner, {**fit.figures, **figures})


def test_steps_take_their_cycle_counts(fit):
    done = sequencer.Sequencer(fit).run()
    # reset edge, 100-cycle start, 4 band trials of 8 + 32, 5 trim trials of 8 + 64, one
    # cycle in the release state (the band search ends above band 0, which needs no count of its own)
    assert done.release_s == pytest.approx((100 + 4 * 40 + 5 * 72 + 1) * PERIOD)
    assert done.locked and done.cal_done and not done.cal_fail
    assert done.lock_s >= done.release_s + 64 * PERIOD - 1e-12
    assert done.lock_s < 20e-6
    assert done.vctrl_peak >= done.vctrl > fit.vhold_v


def test_band_is_the_nearer_and_trim_the_last_slow_code(fit):
    done = sequencer.Sequencer(fit).run()
    # at vhold the fit runs 1.6% below its 0.85 V point: band 7 is the last slow band, and
    # band 8 above it lies nearer 1.0 GHz
    assert done.band == 8
    below, here = (fit.frequency(band, 16, fit.vhold_v) for band in (7, 8))
    assert below < 1e9 < here and here / 1e9 < 1e9 / below
    slow = fit.frequency(8, done.trim, fit.vhold_v)
    fast = fit.frequency(8, done.trim + 1, fit.vhold_v)
    # one count of 64 is 1.56%: the last slow code lies below one count fast, the next above one count slow
    assert slow < 1e9 * 65 / 64 and fast > 1e9 * 63 / 64
    assert slow < fast


class Counted(sequencer.Sequencer):
    """The band search on made-up counts, one for each band, with every trial recorded."""

    def __init__(self, fit, counts):
        super().__init__(fit)
        self.counts = counts
        self.asked = []

    def trial(self, setting, cycles):
        setting()
        self.asked.append(self.osc.band)
        return self.counts[self.osc.band]


def counts(slow_band, slow, fast):
    """Counts that rise with the band: SLOW at SLOW_BAND, FAST at the band above."""
    made = [slow - 4 * (slow_band - band) for band in range(slow_band + 1)]
    return made + [fast + 4 * (band - slow_band - 1) for band in range(slow_band + 1, 16)]


@pytest.mark.parametrize("slow, fast, band", [(30, 33, 6), (31, 33, 5), (31, 34, 5), (29, 32, 6)])
def test_band_search_keeps_the_band_whose_count_lies_nearer(fit, slow, fast, band):
    search = Counted(fit, counts(5, slow, fast))
    assert search.band_search() == band == search.osc.band
    assert search.asked == [8, 4, 6, 5]


def test_band_zero_is_counted_before_the_choice(fit):
    search = Counted(fit, counts(0, 31, 32))
    assert search.band_search() == 1
    assert search.asked == [8, 4, 2, 1, 0]
    search = Counted(fit, counts(0, 31, 33))
    assert search.band_search() == 0


def test_top_band_has_none_above(fit):
    search = Counted(fit, [10 + band for band in range(16)])
    assert search.band_search() == 15
    assert search.asked == [8, 12, 14, 15]


def test_a_band_just_fast_wins_over_one_a_band_step_below(fit):
    # band 1 at mid trim and vhold near 0.98 GHz counts 31 or 32 by the divider's phase, and
    # band 0 lies 17% below: every start must keep band 1, with trim left above it
    bands = [0.83e9, 1.0e9] + [1.13e9 * 1.07 ** k for k in range(14)]
    steep = changed(fit, band_hz=bands)
    for phase in (0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875):
        done = sequencer.Sequencer(steep, phase).run()
        assert done.locked and done.band == 1 and done.trim < 24


def test_every_start_phase_locks(fit):
    outcomes = sequencer.lock_from_reset(fit)
    assert len(outcomes) == len(sequencer.PHASES)
    assert all(o.locked for o in outcomes)


def test_too_fast_a_core_ends_in_cal_fail(fit):
    fast = changed(fit, band_hz=[f * 2.0 for f in fit.figures["band_hz"]])
    done = sequencer.Sequencer(fast).run()
    assert done.cal_fail and not done.locked and not done.cal_done
    assert (done.band, done.trim) == (0, 0)
    assert done.release_s != done.release_s       # the hold is never released


def test_a_dead_pump_times_out(fit):
    dead = changed(fit, icp_up_a=1e-12, icp_dn_a=1e-12)
    done = sequencer.Sequencer(dead).run()
    assert done.cal_fail and not done.locked and not done.cal_done
    assert done.lock_s == pytest.approx(done.release_s + 400 * PERIOD)


def test_search_on_a_slow_vgm_filter_fails(fit):
    # the fast switch missing: vgm is still rising from zero when the band search counts
    outcomes = sequencer.lock_from_reset(sequencer.without(fit, "fast"))
    assert not all(o.locked for o in outcomes)


def test_a_late_bias_moves_the_lock(fit):
    base = max(o.lock_s for o in sequencer.lock_from_reset(fit))
    # a core that starts after the first band count starts counts slow, and the band goes up
    late = sequencer.Sequencer(changed(fit, bias_start_s=2.5e-6)).run()
    assert late.band > sequencer.Sequencer(fit).run().band
    ideal = sequencer.lock_from_reset(sequencer.without(fit, "bias", "vgm"))
    assert all(o.locked for o in ideal)
    assert base < 20e-6


def test_without_rejects_an_unknown_piece(fit):
    with pytest.raises(ValueError):
        sequencer.without(fit, "pump")


def test_integer_mode_divides_by_twenty():
    assert list(islice(sequencer.divider_ratios(), 10)) == [20] * 10
