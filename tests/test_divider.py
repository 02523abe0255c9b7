from pathlib import Path

import numpy as np
import pytest

import bench_divider
import measure
import spice

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 0.5e-9
STEP = 10e-12
LATENCY = 1.3e-9        # input edge to output edge
P_DELAY = 1.0e-9        # output edge to new p


def waves(ratios, codes, lead=2):
    """Input clock, output clock and p3..p0 for cycles of the given RATIOS.

    CODES[n] is put on p right after output edge n, so a divider that is
    right has ratios[n] == 16 + codes[n].
    """
    counts = np.concatenate(([0], np.cumsum(ratios))) + lead
    stop = (counts[-1] + 4) * PERIOD + LATENCY
    t = np.arange(0, stop, STEP)
    fin = np.where((t / PERIOD) % 1.0 < 0.5, VDD, 0.0)
    ckdiv = np.zeros_like(t)
    for start in counts:
        high = (t >= start * PERIOD + LATENCY) & (t < (start + 8) * PERIOD + LATENCY)
        ckdiv[high] = VDD
    code = np.zeros_like(t, dtype=int)
    for edge, value in zip(counts, codes):
        code[t >= edge * PERIOD + LATENCY + P_DELAY] = value
    bits = [np.where((code >> b) & 1, VDD, 0.0) for b in (3, 2, 1, 0)]
    return t, fin, ckdiv, bits


def every_ratio():
    codes = list(range(16)) + [5, 9]
    return [16 + c for c in codes], codes


def test_every_ratio_on_time_passes():
    ratios, codes = every_ratio()
    t, fin, ckdiv, bits = waves(ratios, codes)
    measured, expected = bench_divider.ratio_check(t, fin, ckdiv, bits, VDD, skip=0)
    assert measured.tolist() == ratios
    assert expected.tolist() == ratios
    assert bench_divider.passes(measured, expected)


def test_ratio_taken_a_cycle_late_fails():
    ratios, codes = every_ratio()
    late = [16] + ratios[:-1]
    t, fin, ckdiv, bits = waves(late, codes)
    measured, expected = bench_divider.ratio_check(t, fin, ckdiv, bits, VDD, skip=0)
    assert not bench_divider.passes(measured, expected)


def test_double_ratio_fails():
    ratios, codes = every_ratio()
    t, fin, ckdiv, bits = waves([2 * r for r in ratios], codes)
    measured, expected = bench_divider.ratio_check(t, fin, ckdiv, bits, VDD, skip=0)
    assert measured[0] == 32
    assert not bench_divider.passes(measured, expected)


def test_swapped_bit_order_fails():
    ratios, codes = every_ratio()
    t, fin, ckdiv, bits = waves(ratios, codes)
    measured, expected = bench_divider.ratio_check(t, fin, ckdiv, bits[::-1], VDD, skip=0)
    assert not bench_divider.passes(measured, expected)


def test_one_wrong_cycle_fails_wherever_it_is():
    ratios, codes = every_ratio()
    for where in (1, len(ratios) - 2):
        wrong = list(ratios)
        wrong[where] += 1
        t, fin, ckdiv, bits = waves(wrong, codes)
        measured, expected = bench_divider.ratio_check(t, fin, ckdiv, bits, VDD, skip=0)
        assert np.count_nonzero(measured != expected) >= 1
        assert not bench_divider.passes(measured, expected)


def test_missing_ratio_fails():
    codes = list(range(15)) * 2
    ratios = [16 + c for c in codes]
    t, fin, ckdiv, bits = waves(ratios, codes)
    measured, expected = bench_divider.ratio_check(t, fin, ckdiv, bits, VDD, skip=0)
    assert np.all(measured == expected)
    assert not bench_divider.passes(measured, expected)


def test_stopped_output_raises():
    ratios, codes = every_ratio()
    t, fin, ckdiv, bits = waves(ratios, codes)
    with pytest.raises(measure.MeasureError):
        bench_divider.ratio_check(t, fin, np.zeros_like(t), bits, VDD)


def test_three_bits_raise():
    ratios, codes = every_ratio()
    t, fin, ckdiv, bits = waves(ratios, codes)
    with pytest.raises(measure.MeasureError):
        bench_divider.ratio_check(t, fin, ckdiv, bits[1:], VDD)


def test_bit_between_levels_raises():
    ratios, codes = every_ratio()
    t, fin, ckdiv, bits = waves(ratios, codes)
    bits[2] = np.full_like(t, VDD / 2)
    with pytest.raises(measure.MeasureError):
        bench_divider.ratio_check(t, fin, ckdiv, bits, VDD)


def test_empty_judgement_raises():
    with pytest.raises(measure.MeasureError):
        bench_divider.passes(np.array([]), np.array([]))


def test_garbled_waveform_file_raises():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / "divider_garbled.dat", 6)


# search grid

class Divider:
    """Trials of a divider that works below LIMIT, as shares of the oscillator maximum."""

    def __init__(self, limit):
        self.limit = limit
        self.calls = []

    def __call__(self, factors):
        self.calls.append(list(factors))
        return [f < self.limit for f in factors]


def test_search_bisects_between_the_grid_steps():
    divider = Divider(1.37)
    assert bench_divider.search(divider, grid=(1.1, 1.5), refine=1) == (pytest.approx(1.3), 1.5)
    assert divider.calls[0] == [1.1, 1.5]          # the grid at once, side by side
    assert bench_divider.search(Divider(1.37), grid=(1.1, 1.5), refine=3) == (pytest.approx(1.35),
                                                                           pytest.approx(1.4))


def test_search_every_step_passing_is_a_lower_bound():
    assert bench_divider.search(Divider(9.0), grid=(1.1, 1.5), refine=1) == (1.5, None)


def test_search_ignores_a_pass_past_the_first_failure():
    def odd(factors):
        return [f != 1.1 for f in factors]
    passed, failed = bench_divider.search(odd, grid=(1.1, 1.5), refine=1)
    assert (passed, failed) == (pytest.approx(0.8), 1.1)


def test_search_below_the_grid_falls_back_to_half():
    passed, failed = bench_divider.search(Divider(0.9), grid=(1.1, 1.5), refine=2)
    assert (passed, failed) == (pytest.approx(0.8), pytest.approx(0.95))


def test_search_fails_when_even_half_fails():
    with pytest.raises(spice.SpiceError):
        bench_divider.search(Divider(0.4), grid=(1.1, 1.5), refine=1)


def test_search_garbled_trials_fail():
    with pytest.raises(measure.MeasureError):
        bench_divider.search(lambda factors: [True], grid=(1.1, 1.5), refine=1)
