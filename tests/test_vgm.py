from pathlib import Path

import numpy as np
import pytest

import bench_vgm
import measure
import spice

CASES = Path(__file__).resolve().parent / "cases"

STEP = 2.5e-3        # vgm per code
FAST_TAU = 30e-9
SLOW_TAU = 16e-6
INJECTION = 0.3e-3


def waveform(sign=+1, injection=INJECTION, fast_tau=FAST_TAU, slow_tau=SLOW_TAU):
    """vgm and vgmr over the bench schedule: first-order settling, a jump when fast falls."""
    t = np.concatenate([np.arange(0, 5e-6, 1e-9), np.linspace(5e-6, bench_vgm.STOP, 3901)])
    vgmr = np.full(t.size, 0.85 + sign * STEP * bench_vgm.SCHEDULE[0][1])
    vgm = vgmr.copy()
    for (start, code), (previous_start, previous) in zip(bench_vgm.SCHEDULE[1:], bench_vgm.SCHEDULE):
        after = t >= start
        target = 0.85 + sign * STEP * code
        origin = 0.85 + sign * STEP * previous
        vgmr[after] = target
        tau = fast_tau if start < bench_vgm.FAST_OFF else slow_tau
        vgm[after] = target + (origin - target) * np.exp(-(t[after] - start) / tau)
    jump = (t >= bench_vgm.FAST_OFF) & (t < bench_vgm.SLOW_AT)
    vgm[jump] += injection
    after = t >= bench_vgm.SLOW_AT
    vgm[after] += injection * np.exp(-(t[after] - bench_vgm.SLOW_AT) / slow_tau)
    return t, vgm, vgmr


def test_known_waveform_gives_its_figures():
    figures = bench_vgm.figures(*waveform())
    assert figures["vgm_settle_cycles"] == pytest.approx(FAST_TAU * np.log(40) / 20e-9, rel=0.03)
    assert figures["vgm_step_mv"] == pytest.approx(2.5, rel=0.01)
    assert figures["vgm_injection_mv"] == pytest.approx(0.3, rel=0.02)
    assert figures["vgm_injection_steps"] == pytest.approx(0.12, rel=0.02)
    assert figures["vgm_tau_us"] == pytest.approx(16, rel=0.03)
    assert figures["vgm_tau_fast_ns"] == pytest.approx(30, rel=0.03)


@pytest.mark.parametrize("fast, slow", [(60e-9, 16e-6), (30e-9, 8e-6)])
def test_time_constants_follow_the_filter(fast, slow):
    figures = bench_vgm.figures(*waveform(fast_tau=fast, slow_tau=slow))
    assert figures["vgm_tau_fast_ns"] == pytest.approx(1e9 * fast, rel=0.03)
    assert figures["vgm_tau_us"] == pytest.approx(1e6 * slow, rel=0.03)


def test_injection_keeps_its_sign():
    figures = bench_vgm.figures(*waveform(injection=-INJECTION))
    assert figures["vgm_injection_mv"] == pytest.approx(-0.3, rel=0.02)
    assert figures["vgm_injection_steps"] == pytest.approx(0.12, rel=0.02)


def test_vpair_jump_keeps_its_sign():
    t = np.arange(0, bench_vgm.STOP, 1e-9)
    vpair = np.where(t >= bench_vgm.FAST_OFF, 0.6502, 0.65)
    assert bench_vgm.vpair_jump(t, vpair) == pytest.approx(0.2e-3, rel=0.03)
    assert bench_vgm.vpair_jump(t, 1.3 - vpair) == pytest.approx(-0.2e-3, rel=0.03)


def test_vgm_falling_with_code_fails():
    with pytest.raises(measure.MeasureError):
        bench_vgm.figures(*waveform(sign=-1))


def test_settle_time_of_an_exponential():
    t = np.arange(0, 2e-6, 1e-10)
    v = 1 - np.exp(-np.clip(t - 1e-6, 0, None) / 40e-9)
    assert bench_vgm.settle_time(t, v, 1e-6, 1.9e-6, 0.025) == pytest.approx(40e-9 * np.log(40), rel=0.01)


def test_time_constant_rising_and_falling():
    t = np.arange(0, 50e-6, 5e-9)
    rise = 1 - np.exp(-np.clip(t - 4e-6, 0, None) / 16e-6)
    assert bench_vgm.time_constant(t, rise, 1.0, 4e-6) == pytest.approx(16e-6, rel=0.01)
    fall = 1 - rise
    assert bench_vgm.time_constant(t, fall, 0.0, 4e-6) == pytest.approx(16e-6, rel=0.01)


def test_filter_that_never_moves_fails():
    t = np.arange(0, 50e-6, 5e-9)
    with pytest.raises(measure.MeasureError):
        bench_vgm.time_constant(t, np.zeros(t.size), 1.0, 4e-6)


def test_ringing_that_never_settles_fails():
    t = np.arange(0, 2e-6, 1e-10)
    v = 1 + 0.1 * np.sin(2 * np.pi * 20e6 * t)
    with pytest.raises(measure.MeasureError):
        bench_vgm.settle_time(t, v, 1e-6, 1.9e-6, 0.01)


@pytest.mark.parametrize("name", ["vgm_garbled.dat", "vgm_short_row.dat", "vgm_missing.dat"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(measure.MeasureError):
        bench_vgm.read(CASES / name)


def test_main_outside_signoff_fails():
    with pytest.raises(spice.SpiceError):
        bench_vgm.main({})


def level(pwl, time):
    values = [float(x) for x in pwl.split()]
    return float(np.interp(time, values[0::2], values[1::2]))


@pytest.mark.parametrize("bit", range(5))
def test_trim_sources_spell_the_schedule_msb_first(bit):
    pwl = bench_vgm.code_source(bit, 1.8)
    for (start, code), (stop, _) in zip(bench_vgm.SCHEDULE, bench_vgm.SCHEDULE[1:] + [(bench_vgm.STOP, 0)]):
        middle = (start + stop) / 2
        assert level(pwl, middle) == (1.8 if code >> bit & 1 else 0.0)


def test_trim_source_edges_take_the_bench_edge():
    pwl = bench_vgm.code_source(4, 1.8)
    times = [float(x) for x in pwl.split()[0::2]]
    assert min(b - a for a, b in zip(times, times[1:]) if b - a > 0) == pytest.approx(bench_vgm.EDGE)
