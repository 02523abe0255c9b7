from pathlib import Path

import numpy as np
import pytest

import bench_gate
import measure

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 1e-9
STEP = 2e-12
EN_HIGH = [(10.3e-9, 20.6e-9), (30.1e-9, 40.9e-9)]
STOP = 50e-9


def gated(glitches=(), ungated=False):
    """A clean clock gated by en, switched on and off on its falling edges.

    GLITCHES adds high pulses (start, width) to the output.
    """
    t = np.arange(0, STOP, STEP)
    clock = (t / PERIOD) % 1.0 < 0.5
    en = np.zeros_like(t, dtype=bool)
    gate = np.zeros_like(t, dtype=bool)
    for rise, fall in EN_HIGH:
        en |= (t >= rise) & (t < fall)
        gate |= (t >= np.ceil(rise / PERIOD + 1.5) * PERIOD - PERIOD / 2) & (t < np.ceil(fall / PERIOD) * PERIOD + PERIOD / 2)
    out = clock & (gate | ungated)
    for start, width in glitches:
        out |= (t >= start) & (t < start + width)
    return t, np.where(out, VDD, 0.0), np.where(en, VDD, 0.0)


def test_clean_gate_gives_half_periods():
    t, clk, en = gated()
    assert bench_gate.gate_pulses(t, clk, en, VDD / 2, PERIOD) == pytest.approx(50, abs=0.5)


def test_runt_after_disable_is_found():
    t, clk, en = gated(glitches=[(22.0e-9, 0.2e-9)])
    assert bench_gate.gate_pulses(t, clk, en, VDD / 2, PERIOD) == pytest.approx(20, abs=0.5)


def test_shortest_of_two_runts_in_either_order():
    early_short = gated(glitches=[(22.0e-9, 0.15e-9), (42.0e-9, 0.3e-9)])
    late_short = gated(glitches=[(22.0e-9, 0.3e-9), (42.0e-9, 0.15e-9)])
    for t, clk, en in (early_short, late_short):
        assert bench_gate.gate_pulses(t, clk, en, VDD / 2, PERIOD) == pytest.approx(15, abs=0.5)


def test_clock_running_while_disabled_fails():
    t, clk, en = gated(ungated=True)
    with pytest.raises(measure.MeasureError):
        bench_gate.gate_pulses(t, clk, en, VDD / 2, PERIOD)


def test_stuck_output_fails():
    t, clk, en = gated()
    with pytest.raises(measure.MeasureError):
        bench_gate.gate_pulses(t, np.zeros_like(t), en, VDD / 2, PERIOD)


def test_en_that_never_moves_fails():
    t, clk, en = gated()
    with pytest.raises(measure.MeasureError):
        bench_gate.gate_pulses(t, clk, np.full_like(t, VDD), VDD / 2, PERIOD)


def test_worst_duty_in_either_order():
    assert bench_gate.worst_duty([49.0, 52.5, 50.2]) == 52.5
    assert bench_gate.worst_duty([52.5, 49.0, 50.2]) == 52.5
    assert bench_gate.worst_duty([51.0, 47.0]) == 47.0
    assert bench_gate.worst_duty([47.0, 51.0]) == 47.0


def test_no_duty_fails():
    with pytest.raises(measure.MeasureError):
        bench_gate.worst_duty([])


def test_garbled_waveform_file_raises():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / "gate_garbled.dat", 3)
