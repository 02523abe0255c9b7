from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"


def sine(freq, stop, steps_per_cycle=50, phase=0.0):
    t = np.arange(0, stop, 1 / (freq * steps_per_cycle))
    return t, 0.9 + 0.5 * np.sin(2 * np.pi * freq * t + phase)


def square(freq, duty, stop, step=1e-12, delay=0.0):
    t = np.arange(0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def test_rising_crossings_of_a_sine():
    t, v = sine(1e9, 10e-9)
    rises = measure.crossings(t, v, 0.9, "rise")
    assert np.allclose(rises[:3], [1e-9, 2e-9, 3e-9], atol=2e-13)


def test_falling_crossings_are_half_a_period_later():
    t, v = sine(1e9, 10e-9)
    falls = measure.crossings(t, v, 0.9, "fall")
    assert np.allclose(falls[:2], [0.5e-9, 1.5e-9], atol=2e-13)


def test_bad_edge_name_fails():
    t, v = sine(1e9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.9, "both")


def test_frequency_known_answer():
    t, v = sine(1.0e9, 20e-9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1.0e9, rel=1e-5)
    t, v = sine(0.5e9, 40e-9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(0.5e9, rel=1e-5)


def test_frequency_of_a_flat_line_fails():
    t = np.linspace(0, 10e-9, 500)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.full_like(t, 0.9), 0.9)


def test_duty_known_answer_and_edge_order():
    t, v = square(1e9, 0.30, 10e-9, delay=0.25e-9)
    assert measure.duty(t, v, 0.9) == pytest.approx(30.0, abs=0.2)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(70.0, abs=0.2)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 20e-9 + 5e-9
    assert np.allclose(measure.phase_errors(ref, ref[2:8] + 100e-12), 100e-12)
    assert np.allclose(measure.phase_errors(ref, ref[2:8] - 250e-12), -250e-12)


def test_phase_error_refuses_unpaired_edges():
    ref = np.arange(10) * 20e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [200e-9 + 15e-9])


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([1e-12, -3e-12, 2e-12]) == -3e-12
    assert measure.worst([-3e-12, 2e-12, 1e-12]) == -3e-12
    assert measure.worst([2e-12, -1e-12, 3e-12]) == 3e-12
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, np.nan])


def test_average_and_supply_power():
    t = np.linspace(0, 1e-6, 1001)
    i = np.where(t < 0.5e-6, -1e-3, -3e-3)
    assert measure.average(t, i, 0, 1e-6) == pytest.approx(-2e-3, rel=1e-3)
    assert measure.supply_power(t, i, 1.8, 0.6e-6, 1e-6) == pytest.approx(5.4e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.supply_power(t, -i, 1.8, 0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(t, i, 0, 2e-6)


def test_wrdata_reads_columns():
    t, (a, b) = measure.load_wrdata(CASES / "measure_good.txt", 2)
    assert list(t) == [0.0, 1e-9, 2e-9]
    assert list(b) == [1.0, 1.1, 1.2]
    assert list(a) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("name", ["measure_garbled.txt", "measure_short_row.txt", "no_such_file.txt"])
def test_wrdata_bad_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / name, 2)
