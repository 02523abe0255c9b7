import math
from pathlib import Path

import numpy as np
import pytest

import bench_pump
import measure

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 50e6


def vctrl(amplitude, cycles=10, drift=0.0, phase=0.3, steps_per_cycle=2000):
    """0.85 V with a 50 MHz ripple, a second harmonic and a slow drift."""
    t = np.arange(cycles * steps_per_cycle + 1) / (F_REF * steps_per_cycle)
    v = (0.85 + amplitude * np.sin(2 * np.pi * F_REF * t + phase)
         + 0.5 * amplitude * np.sin(4 * np.pi * F_REF * t) + drift * t)
    return t, v


def test_fundamental_of_a_known_ripple():
    t, v = vctrl(15e-3)
    amplitude = bench_pump.fundamental(t, v, F_REF, 1e-9, 8)
    assert amplitude == pytest.approx(15e-3, rel=1e-3)


def test_drift_does_not_leak_into_the_fundamental():
    t, v = vctrl(1e-3, drift=2e3)          # 2 mV/us, more than the open-loop bench sees
    amplitude = bench_pump.fundamental(t, v, F_REF, 1e-9, 8)
    assert amplitude == pytest.approx(1e-3, rel=1e-2)


def test_spur_of_15_mv_at_120_mhz_per_volt():
    assert bench_pump.spur_dbc(15e-3, 120e6, F_REF) == pytest.approx(-34.89, abs=0.01)
    assert bench_pump.spur_dbc(7.5e-3, 120e6, F_REF) == pytest.approx(-34.89 - 6.02, abs=0.01)


def test_spur_from_a_synthetic_waveform():
    t, v = vctrl(8e-3)
    amplitude = bench_pump.fundamental(t, v, F_REF, 0.0, 10)
    expected = 20 * math.log10(120e6 * 8e-3 / (2 * F_REF))
    assert bench_pump.spur_dbc(amplitude, 120e6, F_REF) == pytest.approx(expected, abs=0.01)


def test_window_outside_the_run_fails():
    t, v = vctrl(1e-3, cycles=4)
    with pytest.raises(measure.MeasureError):
        bench_pump.fundamental(t, v, F_REF, 0.0, 8)


def test_garbled_waveform_fails():
    t, v = vctrl(1e-3)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        bench_pump.fundamental(t, v, F_REF, 0.0, 8)
    t[50] = t[49]
    with pytest.raises(measure.MeasureError):
        bench_pump.fundamental(t, np.ones_like(t), F_REF, 0.0, 8)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / "pump_vctrl_garbled.dat", 1)
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / "pump_missing.dat", 1)


def test_no_ripple_has_no_spur():
    with pytest.raises(measure.MeasureError):
        bench_pump.spur_dbc(0.0, 120e6, F_REF)


def test_worst_mismatch_in_both_orders():
    up = [50e-6, 50e-6, 52e-6]
    dn = [50e-6, 49e-6, 50e-6]
    assert bench_pump.worst_mismatch(up, dn) == pytest.approx(200 * 2 / 102, rel=1e-6)
    assert bench_pump.worst_mismatch(up[::-1], dn[::-1]) == pytest.approx(200 * 2 / 102, rel=1e-6)
    assert bench_pump.worst_mismatch(dn, up) == pytest.approx(-200 * 2 / 102, rel=1e-6)
    assert bench_pump.worst_mismatch([47e-6, 51e-6], [50e-6, 50e-6]) == pytest.approx(-200 * 3 / 97, rel=1e-6)


def test_mismatch_rejects_a_dead_or_reversed_current():
    with pytest.raises(measure.MeasureError):
        bench_pump.worst_mismatch([50e-6, 0.0], [50e-6, 50e-6])
    with pytest.raises(measure.MeasureError):
        bench_pump.worst_mismatch([50e-6], [50e-6, 50e-6])


ENV = {"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
       "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8"}


def test_mismatch_deck_compares_one_pump():
    deck = bench_pump.mismatch_deck(ENV)
    pumps = [line for line in deck.splitlines() if line.split() and line.split()[-1] == "cp"]
    biases = [line for line in deck.splitlines() if line.split() and line.split()[-1] == "bias"]
    assert len(pumps) == 1 and len(biases) == 1
    assert deck.count("\ndc Vout ") == 2


def test_match_benches_outside_signoff_fail():
    import bench_pfd_match
    import bench_pump_match
    import spice
    for bench in (bench_pump_match, bench_pfd_match):
        with pytest.raises(spice.SpiceError):
            bench.main({})
