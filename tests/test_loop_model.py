import math

import pytest

from loop import LoopFilter, LoopParams, crossover, open_loop


def test_crossover_of_the_plan():
    # 50 uA and 120 MHz/V give the plan's 1 MHz crossover with about 60 degrees
    f, margin = crossover(LoopParams(icp=50e-6, kvco=120e6))
    assert 0.95e6 < f < 1.15e6
    assert 55 < margin < 65


def test_crossover_moves_with_gain():
    low, _ = crossover(LoopParams(icp=50e-6, kvco=80e6))
    high, _ = crossover(LoopParams(icp=50e-6, kvco=160e6))
    assert 0.6e6 < low < 0.8e6
    assert 1.2e6 < high < 1.4e6


def test_open_loop_falls_at_40_db_a_decade_below_the_zero():
    p = LoopParams(icp=50e-6, kvco=120e6)
    ratio = abs(open_loop(1e3, p)) / abs(open_loop(1e4, p))
    assert ratio == pytest.approx(100, rel=0.02)


def test_filter_charge_and_final_voltage():
    lpf = LoopFilter(22.6e3, 26e-12, 2e-12, 0.8)
    lpf.step(50e-6, 1e-9)
    # 50 fC lands on C2 first, so vctrl jumps by almost 25 mV
    assert 0.8 + 0.020 < lpf.vctrl < 0.8 + 0.025
    lpf.step(0.0, 1e-6)
    # then shares with C1: 50 fC over 28 pF
    assert lpf.vctrl == pytest.approx(0.8 + 50e-15 / 28e-12, rel=1e-6)


def test_filter_steps_add_up():
    one = LoopFilter(22.6e3, 26e-12, 2e-12, 0.5)
    many = LoopFilter(22.6e3, 26e-12, 2e-12, 0.5)
    one.step(-20e-6, 200e-9)
    for _ in range(200):
        many.step(-20e-6, 1e-9)
    assert one.vctrl == pytest.approx(many.vctrl, abs=1e-9)
    assert one.vctrl < 0.5


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        crossover(LoopParams(icp=50e-6, kvco=120e6), low=1e8, high=1e9)
    assert math.isfinite(abs(open_loop(1e6, LoopParams(icp=1e-6, kvco=1e6))))


# oscillator, closed loop and step response, on the hand-written fit of tests/cases

from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

import fits  # noqa: E402
from loop import Loop, Oscillator, agreement_pct, phase_errors, step_response  # noqa: E402

TABLE = Path(__file__).parent / "cases" / "fits_table.toml"


@pytest.fixture
def fit():
    return fits.load("typical", TABLE)


def test_oscillator_counts_cycles_at_a_fixed_vctrl(fit):
    osc = Oscillator(fit, band=7, trim=16)
    assert osc.cycles(20e-9, 0.85) == pytest.approx(0.99e9 * 20e-9, rel=1e-9)
    assert osc.cycles(40e-9, 0.85) == pytest.approx(2 * osc.cycles(20e-9, 0.85), rel=1e-9)


def test_oscillator_integrates_a_moving_vctrl(fit):
    # vctrl ramps 0.45 to 1.25 V over 100 ns on a straight 125 MHz/V curve: the mean is the 0.85 V point
    osc = Oscillator(fit, band=7, trim=16)
    ramp = lambda tau: 0.45 + 0.8 * np.asarray(tau) / 100e-9  # noqa: E731
    assert osc.cycles(100e-9, ramp) == pytest.approx(0.99e9 * 100e-9, rel=1e-9)
    late = osc.time_to(50.0, ramp, 200e-9)
    assert osc.cycles(late, ramp) == pytest.approx(50.0, abs=1e-6)
    assert osc.time_to(500.0, ramp, 100e-9) is None


def test_vgm_lag_follows_the_trim(fit):
    osc = Oscillator(fit, band=7, trim=16)
    osc.set_fast(False)
    assert osc.level == pytest.approx(16.12)
    osc.level = 16.0
    osc.trim = 20
    osc.advance(fit.vgm_tau_s, 0.85)
    assert osc.level == pytest.approx(16 + 4 * (1 - np.exp(-1)), rel=1e-9)
    fast = Oscillator(fit, band=7, trim=20)
    fast.level = 16.0
    fast.advance(fit.fast_tau_s, 0.85)
    assert fast.level == pytest.approx(16 + 4 * (1 - np.exp(-1)), rel=1e-9)


def test_core_is_silent_before_the_bias_starts(fit):
    osc = Oscillator(fit, band=7, trim=16, running=False)
    assert osc.cycles(1e-6, 0.85) == 0.0
    assert osc.time_to(1.0, 0.85, 1e-6) is None
    osc.start()
    assert osc.level == fit.vgm_zero_code
    assert osc.cycles(10e-9, 0.85) == 0.0


def test_loop_divides_by_twenty(fit):
    osc = Oscillator(fit, band=7, trim=16)
    loop = Loop(fit, osc, 0.85)
    loop.set_hold(True)
    for _ in range(11):
        loop.run_cycle()
    spacing = np.diff(loop.div_edges)
    assert spacing == pytest.approx(np.full(spacing.size, 20 / fit.frequency(7, 16, fit.vhold_v)), rel=1e-9)


def test_late_divider_pumps_vctrl_up(fit):
    # both start with a divider edge on the first reference edge
    slow = Oscillator(fit, band=7, trim=14)
    loop = Loop(fit, slow, 0.85, divider_phase=1.0)
    for _ in range(3):
        loop.run_cycle()
    assert loop.vctrl > 0.85 + 0.01
    fast = Oscillator(fit, band=7, trim=18)
    loop = Loop(fit, fast, 0.85, divider_phase=1.0)
    for _ in range(3):
        loop.run_cycle()
    assert loop.vctrl < 0.85 - 0.01


def counted_edges(ref, div, period, delay, margin):
    """Oscillator edges, on the divider's grid, from DELAY after the lone pulse starts to DELAY -
    MARGIN after it ends."""
    start, end = min(ref, div), max(ref, div)
    k = np.arange(-10, 11)
    edges = div + k * period
    return int(np.count_nonzero((edges >= start + delay) & (edges < end + delay - margin)))


@pytest.mark.parametrize("trim, sign", [(16, 1), (18, -1)])
def test_phase_err_is_set_by_three_counted_edges_only(fit, trim, sign):
    # at trim 16 (0.99 GHz) the divider falls about 200 ps further behind each cycle, at trim
    # 18 it runs ahead. The flag read at reference edge k + 1 is that of the pulse around edge k.
    osc = Oscillator(fit, band=7, trim=trim)
    loop = Loop(fit, osc, 0.85, divider_phase=1.0)
    loop.pump = False
    flags = []
    for _ in range(30):
        loop.run_cycle()
        flags.append(loop.read_phase_err())
    period = 1 / float(osc.frequency(0.85))
    ref = np.asarray(loop.ref_edges)
    div = np.asarray(loop.div_edges)
    errors = sign * phase_errors(ref, div, loop.period)
    first = np.nonzero(flags)[0][0]
    counts = [counted_edges(r, d, period, fit.phase_err_delay_s, fit.phase_err_margin_s)
              for r, d in zip(ref[:first], div[:first])]
    assert counts[first - 1] >= 3
    assert max(counts[:first - 1]) < 3
    assert 2 * period < errors[first - 1] < 3 * period + fit.phase_err_margin_s + 0.25e-9
    assert all(flags[first:first + 5])


@pytest.mark.parametrize("margin", [0.1e-9, 0.4e-9])
def test_phase_err_window_of_2_to_3p5_ns(fit, margin):
    # a reference held 2.0 ns early or late never sets the flag, and 3.5 ns always does
    fit.figures["phase_err_margin_s"] = margin
    for shift, flagged in ((2.0e-9, False), (-2.0e-9, False), (3.5e-9, True), (-3.5e-9, True)):
        osc = Oscillator(fit, band=7, trim=16)
        vctrl = 0.85 + (1e9 - float(osc.frequency(0.85))) / float(fit.kvco(7, 16, 0.85))
        loop = Loop(fit, Oscillator(fit, band=7, trim=16), vctrl, ref_delay=20e-9 + shift, divider_phase=0.0)
        loop.pump = False
        flags = []
        for _ in range(6):
            loop.run_cycle()
            flags.append(loop.read_phase_err())
        assert any(flags[2:]) == flagged, (shift, margin)


def test_step_response_settles_from_minus_the_step(fit):
    vlock = 0.85 + (1e9 - 0.99e9) / 125e6
    times, errors = step_response(fit, vlock, shift=1e-9, cycles=200, band=7)
    assert times[0] == pytest.approx(1e-9)
    assert errors[0] == pytest.approx(-1e-9, abs=2e-12)
    assert abs(errors[-1]) < 10e-12
    # type II loop near 60 degrees: one overshoot of the other sign, well under the step
    assert 0 < errors.max() < 0.4e-9


def test_agreement_known_answers():
    t = np.arange(10) * 20e-9
    e = np.linspace(-1e-9, 0, 10)
    assert agreement_pct(t, e, t, e, 1e-9) == 0.0
    assert agreement_pct(t, e + 0.1e-9, t, e, 1e-9) == pytest.approx(10.0)
    assert agreement_pct(t + 1e-9, e, t, e - 0.2e-9, 1e-9) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        agreement_pct(t + 8e-9, e, t, e, 1e-9)
    with pytest.raises(ValueError):
        agreement_pct(t[:1], e[:1], t, e, 1e-9)
    with pytest.raises(ValueError):
        agreement_pct(t, np.full(10, np.nan), t, e, 1e-9)


def test_step_response_follows_the_continuous_loop(fit):
    # with the crossover fifty times below the reference, the sampled loop stays within a few
    # percent of the continuous type II loop 1 / (1 + L) at every sample
    from scipy import signal

    vlock = 0.85 + (1e9 - 0.99e9) / 125e6
    times, errors = step_response(fit, vlock, shift=1e-9, cycles=150, band=7)
    p = fit.params
    gain = p.icp * p.kvco / (p.ratio * (p.c1 + p.c2))
    zero = p.r * p.c1
    pole = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    error_transfer = signal.lti([pole, 1, 0, 0], [pole, 1, gain * zero, gain])
    _, continuous = signal.step(error_transfer, T=times - times[0])
    assert np.max(np.abs(errors + 1e-9 * continuous)) < 0.08e-9
    # a loop with twice the gain is told apart
    doubled = fits.Fit("typical", {**fit.figures, "icp_up_a": 100e-6, "icp_dn_a": 100e-6})
    _, faster = step_response(doubled, vlock, shift=1e-9, cycles=150, band=7)
    assert np.max(np.abs(faster + 1e-9 * continuous)) > 0.1e-9


def test_pump_out_of_compliance_stops_vctrl(fit):
    # up current falls to nothing from 1.1 to 1.3 V; a core far too slow keeps pumping up
    curve = {"pump_v": [0.1, 1.1, 1.3, 1.7], "pump_up_a": [50e-6, 50e-6, 0.0, 0.0],
             "pump_dn_a": [0.0, 50e-6, 50e-6, 50e-6]}
    limited = fits.Fit("typical", {**fit.figures, **curve})
    loop = Loop(limited, Oscillator(limited, band=0, trim=0), 0.85)
    for _ in range(100):
        loop.run_cycle()
    assert 1.1 < loop.vctrl < 1.3
    ideal = Loop(fit, Oscillator(fit, band=0, trim=0), 0.85)
    for _ in range(100):
        ideal.run_cycle()
    assert ideal.vctrl > 1.5

