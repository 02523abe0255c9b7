from pathlib import Path

import numpy as np
import pytest

import bench_bias
import measure
import spice

CASES = Path(__file__).resolve().parent / "cases"
ORIGIN = 2e-6


def charge(tau, final=1.0, stop=8e-6):
    """A first-order rise from zero at ORIGIN toward FINAL."""
    t = np.linspace(0, stop, 16001)
    v = final * (1 - np.exp(-np.clip(t - ORIGIN, 0, None) / tau))
    return t, v


def test_single_rise_settles_at_three_time_constants():
    t, v = charge(0.4e-6)
    expected = 0.4e-6 * np.log(20)
    assert bench_bias.start_time(t, {"i_cp": v}, ORIGIN) == pytest.approx(expected, rel=0.01)


def test_negative_signal_uses_its_magnitude():
    t, v = charge(0.4e-6, final=-10e-6)
    assert bench_bias.start_time(t, {"i_cp": v}, ORIGIN) == pytest.approx(0.4e-6 * np.log(20), rel=0.01)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_signal_wins_in_either_order(order):
    t, fast = charge(0.1e-6)
    _, slow = charge(0.5e-6)
    waves = {"fast": fast, "slow": slow}
    signals = {name: waves[name] for name in order}
    assert bench_bias.start_time(t, signals, ORIGIN) == pytest.approx(0.5e-6 * np.log(20), rel=0.01)


def test_overshoot_counts_until_it_decays():
    t = np.linspace(0, 8e-6, 16001)
    after = np.clip(t - ORIGIN, 0, None)
    v = 1.0 + 0.5 * np.exp(-after / 0.3e-6) * (t > ORIGIN)
    assert bench_bias.start_time(t, {"vvar": v}, ORIGIN) == pytest.approx(0.3e-6 * np.log(10), rel=0.01)


def test_settled_before_origin_is_zero():
    t = np.linspace(0, 8e-6, 1601)
    assert bench_bias.start_time(t, {"vhold": np.full(t.size, 0.72)}, ORIGIN) == 0.0


def test_signal_that_never_settles_fails():
    t = np.linspace(0, 8e-6, 1601)
    with pytest.raises(measure.MeasureError):
        bench_bias.start_time(t, {"i_cp": np.sin(2e6 * t)}, ORIGIN)


def test_signal_ending_at_zero_fails():
    t = np.linspace(0, 8e-6, 1601)
    with pytest.raises(measure.MeasureError):
        bench_bias.start_time(t, {"i_cp": np.zeros(t.size)}, ORIGIN)


def test_read_names_columns_and_flips_the_supply():
    t, signals = bench_bias.read(CASES / "bias_good.dat")
    assert t.size == 3
    assert signals["i_dac"][-1] == pytest.approx(9.9e-6)
    assert signals["vvar"][-1] == pytest.approx(1.5)
    assert signals["supply"][-1] == pytest.approx(84e-6)


@pytest.mark.parametrize("name", ["bias_garbled.dat", "bias_short_row.dat", "bias_missing.dat"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(measure.MeasureError):
        bench_bias.read(CASES / name)


def test_main_outside_signoff_fails():
    with pytest.raises(spice.SpiceError):
        bench_bias.main({})
