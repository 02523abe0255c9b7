
import numpy as np
import pytest

import bench_loop
import measure


def test_counts_twenty_cycles_a_period():
    fast = np.arange(0, 100e-9, 1e-9) + 0.3e-9
    div = np.arange(0, 100e-9, 20e-9) + 0.1e-9
    assert list(bench_loop.counts(fast, div)) == [20, 20, 20, 20]


def test_counts_sees_a_short_period():
    fast = np.arange(0, 100e-9, 1e-9) + 0.3e-9
    div = np.array([0.1e-9, 20.1e-9, 39.1e-9, 59.1e-9])
    assert list(bench_loop.counts(fast, div)) == [20, 19, 20]


def test_lock_voltage_of_a_known_curve():
    # 1.0 GHz at 0.85 V with 120 MHz/V: 1.012 GHz lies at 0.95 V
    assert bench_loop.lock_voltage((1.0e9, 120e6, 0.0), 1.012e9) == pytest.approx(0.95, abs=1e-6)
    # a parabola: f = 1e9 + 100e6 x + 50e6 x^2, x = v - 0.85; at x = 0.2, 1.022 GHz
    assert bench_loop.lock_voltage((1.0e9, 100e6, 50e6), 1.022e9) == pytest.approx(1.05, abs=1e-6)


def test_lock_voltage_sign_of_gain():
    assert bench_loop.lock_voltage((1.0e9, 120e6, 0.0), 0.988e9) == pytest.approx(0.75, abs=1e-6)
    assert bench_loop.lock_voltage((1.0e9, -120e6, 0.0), 0.988e9) == pytest.approx(0.95, abs=1e-6)


def test_lock_voltage_out_of_reach_fails():
    with pytest.raises(measure.MeasureError):
        bench_loop.lock_voltage((1.0e9, 120e6, 0.0), 1.2e9)
