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
    # cycle in the release state
    assert done.release_s == pytest.approx((100 + 4 * 40 + 5 * 72 + 1) * PERIOD)
    assert done.locked and done.cal_done and not done.cal_fail
    assert done.lock_s >= done.release_s + 64 * PERIOD - 1e-12
    assert done.lock_s < 20e-6
    assert done.vctrl_peak >= done.vctrl > fit.vhold_v


def test_search_ends_on_the_last_slow_code(fit):
    done = sequencer.Sequencer(fit).run()
    # at vhold the fit runs 1.6% below its 0.85 V point: band 7 is the last slow band
    assert done.band == 7
    slow = fit.frequency(7, done.trim, fit.vhold_v)
    fast = fit.frequency(7, done.trim + 1, fit.vhold_v)
    # one count of 64 is 1.56%: the last slow code lies below one count fast, the next above one count slow
    assert slow < 1e9 * 65 / 64 and fast > 1e9 * 63 / 64
    assert slow < fast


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
