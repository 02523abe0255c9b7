
import numpy as np
import pytest

import bench_pfd
import measure

VDD = 1.8
STEP = 10e-12


def flag_wave(levels, stop=None):
    """phase_err holding LEVELS[k] over reference cycle k."""
    cycles = len(levels)
    stop = stop or cycles * bench_pfd.PERIOD
    t = np.arange(0, stop, STEP)
    cycle = np.minimum((t // bench_pfd.PERIOD).astype(int), cycles - 1)
    return t, VDD * np.asarray(levels, float)[cycle]


def test_flags_follow_each_cycle():
    t, v = flag_wave([0, 0, 1, 0, 1])
    assert list(bench_pfd.flags(t, v, VDD, 5)) == [0, 0, 1, 0, 1]


def test_flag_between_the_rails_fails():
    t, v = flag_wave([0, 0.5, 1])
    with pytest.raises(measure.MeasureError):
        bench_pfd.flags(t, v, VDD, 3)


def test_short_run_fails():
    t, v = flag_wave([0, 1, 1], stop=2.5 * bench_pfd.PERIOD)
    with pytest.raises(measure.MeasureError):
        bench_pfd.flags(t, v, VDD, 3)


def test_threshold_is_the_first_offset_that_sets():
    offsets = [2.0e-9, 2.5e-9, 3.0e-9, 3.5e-9]
    assert bench_pfd.threshold(offsets, [0, 0, 1, 1]) == pytest.approx(3.0e-9)
    assert bench_pfd.threshold([-x for x in offsets], [0, 1, 1, 1]) == pytest.approx(2.5e-9)
    assert bench_pfd.threshold(offsets, [0, 0, 0, 0]) == float("inf")


def test_threshold_rejects_a_flag_that_drops_again():
    with pytest.raises(measure.MeasureError):
        bench_pfd.threshold([2e-9, 3e-9, 4e-9], [0, 1, 0])
    with pytest.raises(measure.MeasureError):
        bench_pfd.threshold([3e-9, 2e-9], [0, 1])
    with pytest.raises(measure.MeasureError):
        bench_pfd.threshold([2e-9, 3e-9], [1])


def test_pulse_widths_of_known_pulses():
    t = np.arange(0, 60e-9, STEP)
    v = np.where((t % 20e-9 > 2e-9) & (t % 20e-9 < 2.4e-9), VDD, 0.0)
    widths = bench_pfd.pulse_widths(t, v, VDD / 2, 10e-9)
    assert np.allclose(widths, 0.4e-9, atol=2 * STEP)
    assert widths.size == 2


def test_no_pulse_fails():
    t = np.arange(0, 60e-9, STEP)
    with pytest.raises(measure.MeasureError):
        bench_pfd.pulse_widths(t, np.zeros_like(t), VDD / 2, 0.0)
