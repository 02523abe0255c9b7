from pathlib import Path

import numpy as np
import pytest

import bench_duty
import measure

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
START = 8e-9


def clock(freq, duty, stop, late_duty=None, late_from=None, step=1e-12):
    """A square clock of DUTY, switching to LATE_DUTY from LATE_FROM on."""
    t = np.arange(0, stop, step)
    share = np.full_like(t, duty)
    if late_duty is not None:
        share[t >= late_from] = late_duty
    return t, np.where((t * freq) % 1.0 < share, VDD, 0.0)


@pytest.mark.parametrize("freq, stop", [(1e9, 40e-9), (0.5e9, 60e-9)])
def test_known_duty_and_frequency(freq, stop):
    t, clk = clock(freq, 0.47, stop)
    duty, frequency = bench_duty.duty_over(t, clk, VDD / 2, START, 22)
    assert duty == pytest.approx(47.0, abs=0.05)
    assert frequency == pytest.approx(freq, rel=1e-4)


def test_inverted_clock_gives_the_other_share():
    t, clk = clock(1e9, 0.47, 40e-9)
    duty, _ = bench_duty.duty_over(t, VDD - clk, VDD / 2, START, 22)
    assert duty == pytest.approx(53.0, abs=0.05)


def test_only_the_counted_cycles():
    t, clk = clock(1e9, 0.47, 45e-9, late_duty=0.60, late_from=31e-9)
    duty, _ = bench_duty.duty_over(t, clk, VDD / 2, START, 22)
    assert duty == pytest.approx(47.0, abs=0.05)


def test_too_few_cycles_fail():
    t, clk = clock(1e9, 0.5, 25e-9)
    with pytest.raises(measure.MeasureError):
        bench_duty.duty_over(t, clk, VDD / 2, START, 22)


def test_stuck_output_fails():
    t, clk = clock(1e9, 0.5, 40e-9)
    with pytest.raises(measure.MeasureError):
        bench_duty.duty_over(t, np.zeros_like(clk), VDD / 2, START, 22)


def test_control_voltage_both_ways():
    assert bench_duty.control_voltage(0.98e9, 100e6) == pytest.approx(1.05)
    assert bench_duty.control_voltage(1.02e9, 100e6) == pytest.approx(0.65)
    assert bench_duty.control_voltage(1.01e9, 100e6, vctrl=1.0) == pytest.approx(0.9)


def test_control_voltage_outside_the_window_fails():
    with pytest.raises(measure.MeasureError):
        bench_duty.control_voltage(0.9e9, 100e6)
    with pytest.raises(measure.MeasureError):
        bench_duty.control_voltage(0.98e9, -100e6)


def test_garbled_and_missing_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / "duty_garbled.dat", 3)
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / "duty_missing.dat", 3)


def test_dac_current_ratio_both_ways():
    assert bench_duty.current_ratio(6.3e-6, 10.5e-6) == pytest.approx(0.6)
    assert bench_duty.current_ratio(10.5e-6, 6.3e-6) == pytest.approx(1.6667, rel=1e-4)


@pytest.mark.parametrize("sample, nominal", [(0.0, 10e-6), (10e-6, 0.0), (-1e-6, 10e-6), (float("nan"), 10e-6)])
def test_a_bias_that_does_not_run_fails(sample, nominal):
    with pytest.raises(measure.MeasureError):
        bench_duty.current_ratio(sample, nominal)
