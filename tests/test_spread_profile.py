import copy

import numpy as np
import pytest

import mash
import spread_profile as spread

TOP = 20 << mash.WIDTH
TRIANGLE = 1600

# One VCO period. The MASH's first carries after 20 + 0 to 19 + (1 - 2^-24) overshoot it by
# 2^-23 of a period, so the bound carries 4 LSB above it, far below a step of 4 periods.
ONE_PERIOD = mash.MODULUS + 4


def running(model, cycles):
    """p and the ratio code asked for before each of the next edges."""
    p, codes = [], []
    for _ in range(cycles):
        codes.append(model.code)
        p.append(model.tick())
    return np.array(p), np.array(codes)


def stopped(model, limit=5000):
    """Ticks until the MASH stops, with run cleared."""
    model.run = False
    for cycle in range(limit):
        if not model.spreading:
            return cycle
        model.tick()
    pytest.fail(f"the spread did not stop within {limit} cycles")


# stepwise MASH and divider against the vectorised model

def test_modulator_steps_like_the_vectorised_model():
    codes = np.random.default_rng(7).integers(0, mash.MODULUS, 3000)
    modulator = mash.Modulator()
    out, phase = [], []
    for code in codes:
        modulator.step(int(code))
        out.append(modulator.out)
        phase.append(modulator.phase)
    assert np.array_equal(out, mash.mash111(codes))
    assert np.array_equal(phase, mash.phase_error(codes))


def test_modulator_refuses_a_fraction_out_of_range():
    with pytest.raises(ValueError):
        mash.Modulator().step(mash.MODULUS)


def test_divider_lines_up_integer_and_fraction():
    # 20 + 0 to 19 + (1 - 2^-24): p sees both on the same edge, so no lasting step
    divider = mash.Divider()
    codes = np.full(400, TOP)
    codes[100:300] = TOP - 1
    p = np.array([divider.tick(int(code) >> mash.WIDTH, int(code) % mash.MODULUS) for code in codes])
    error = mash.divider_error(p, codes)
    assert error[99] == 0 and np.abs(error).max() <= ONE_PERIOD
    assert np.all(error[-50:] == error[-1])


def test_divider_error_known_answers():
    codes = np.full(10, TOP)
    assert not mash.divider_error(np.full(10, 4), codes).any()
    high = mash.divider_error(np.full(10, 5), codes)
    assert high.tolist() == [mash.MODULUS * (k + 1) for k in range(10)]
    late = np.full(10, 4)
    late[6] = 5
    assert mash.divider_error(late, codes)[5:8].tolist() == [0, mash.MODULUS, mash.MODULUS]


def test_divider_error_refuses_unequal_runs():
    with pytest.raises(ValueError):
        mash.divider_error(np.full(4, 4), np.full(5, TOP))


# triangle

def test_triangle_starts_at_the_top_and_repeats():
    model = spread.SpreadDivider()
    model.run = True
    model.tick()
    _, codes = running(model, 2 * TRIANGLE)
    assert codes[0] == TOP and codes[1] == TOP - 2097
    assert codes.min() == codes[800] == TOP - 800 * 2097
    assert np.array_equal(codes[:TRIANGLE], codes[TRIANGLE:])
    assert np.array_equal(codes[1:800], codes[1599:800:-1])
    depth = (TOP - codes.min()) / TOP
    assert depth == pytest.approx(0.0049996, abs=1e-7)


def test_mean_ratio_and_phase_over_triangles():
    model = spread.SpreadDivider()
    model.run = True
    p, codes = running(model, 4 * TRIANGLE)
    assert (16 + p).mean() == pytest.approx(19.95, abs=2e-3)
    assert p.min() >= 0 and p.max() <= 15
    assert np.abs(mash.divider_error(p, codes)).max() <= 2 * mash.MODULUS


def test_settings_taken_at_the_top():
    model = spread.SpreadDivider()
    model.run = True
    running(model, 401)
    model.step, model.half, model.ratio = 1000, 500, 21
    _, codes = running(model, TRIANGLE - 401 + 3)
    assert codes[-3] == TOP - 2097 and codes[-2] == 21 << mash.WIDTH and codes[-1] == (21 << mash.WIDTH) - 1000
    _, codes = running(model, 1000)
    assert codes.min() == (21 << mash.WIDTH) - 500 * 1000


def test_turn_off_runs_to_the_top_then_waits_on_the_feed():
    model = spread.SpreadDivider()
    model.run = True
    running(model, 1200)
    model.run = False
    _, codes = running(model, 401)
    assert codes[-1] == TOP - 2097 and model.mode == spread.WAIT
    waiting = []
    while model.spreading:
        waiting.append(model.divider.mash.phase)
        assert model.code == TOP - (1 << 14)
        model.tick()
    # stopped on the first edge whose phase error was within 1/32
    assert all(abs(phase) > spread.STOP_WINDOW for phase in waiting[:-1])
    assert abs(waiting[-1]) <= spread.STOP_WINDOW
    assert model.stop_wait == len(waiting)


def test_stop_leaves_p_at_the_ratio_with_no_phase_step():
    model = spread.SpreadDivider()
    model.run = True
    p, codes = running(model, 2 * TRIANGLE + 700)
    model.run = False
    rest, rest_codes = running(model, TRIANGLE + 2000)
    assert not model.spreading
    error = mash.divider_error(np.concatenate([p, rest]), np.concatenate([codes, rest_codes]))
    # the stop edge discards four requests within 2^-10 of the ratio
    assert abs(error[-1]) <= spread.STOP_WINDOW + 4 * spread.STOP_FEED
    assert np.all(rest[-100:] == 4) and np.all(error[-100:] == error[-1])


def test_spread_waits_for_both_run_and_the_top_after_a_stop():
    model = spread.SpreadDivider()
    assert set(running(model, 50)[0].tolist()) == {4} and not model.spreading
    model.run = True
    model.tick()
    assert model.spreading and model.code == TOP
    model.run = False
    running(model, TRIANGLE - 1)
    assert model.mode == spread.RUN
    model.tick()
    assert model.mode == spread.WAIT


def test_ratios_follow_run():
    model = spread.SpreadDivider()
    ratios = model.ratios()
    assert [next(ratios) for _ in range(20)] == [20] * 20
    model.run = True
    seen = {next(ratios) for _ in range(TRIANGLE)}
    assert len(seen) >= 3 and min(seen) >= 16
    assert model.spreading


def test_phase_is_in_vco_periods():
    model = spread.SpreadDivider()
    model.run = True
    running(model, 900)
    assert model.phase == model.divider.mash.phase / 2 ** 24
    assert 0 < abs(model.phase) <= 2


# design-review case 12, model part: the wait after 86 triangles, and over 200 (P5)

def turn_off_waits(triangles):
    model = spread.SpreadDivider()
    model.run = True
    waits = []
    for _ in range(triangles):
        running(model, TRIANGLE)
        trial = copy.deepcopy(model)
        stopped(trial)
        waits.append(trial.stop_wait)
    return waits


def test_stop_wait_over_200_triangles():
    waits = turn_off_waits(200)
    print(f"\nstop wait after 86 triangles: {waits[85]} cycles; over 200 triangles: "
          f"mean {np.mean(waits):.1f}, most {max(waits)}")
    assert max(waits) <= 1024 + 8
    assert 200 <= np.mean(waits) <= 600
