
from pathlib import Path

import numpy as np
import pytest

import bench_loop
import core_deck
import measure

CASES = Path(__file__).resolve().parent / "cases"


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


# settling run

VDD = 1.8
PERIOD = 20e-9
EDGE = 100e-12
STEP = 20e-12


def clock(edges, stop):
    """A 50% clock with linear EDGE-long ramps whose rising edges cross VDD/2 at EDGES."""
    corners_t, corners_v = [0.0], [0.0]
    for edge in edges:
        for at, level in ((edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD),
                          (edge + PERIOD / 2 - EDGE / 2, VDD), (edge + PERIOD / 2 + EDGE / 2, 0.0)):
            corners_t.append(at)
            corners_v.append(level)
    corners_t.append(stop)
    corners_v.append(0.0)
    t = np.arange(0, stop, STEP)
    return t, np.interp(t, corners_t, corners_v)


def settling_waves(cycles=120, start_error=-1e-9):
    """Reference and divider whose error decays from START_ERROR by a tenth each cycle."""
    ref_edges = 5e-9 + PERIOD * np.arange(cycles)
    errors = start_error * 0.9 ** np.arange(cycles)
    div_edges = np.concatenate(([1e-9], ref_edges[1:] + errors[1:]))
    stop = ref_edges[-1] + PERIOD
    t, ref = clock(ref_edges, stop)
    _, div = clock(div_edges, stop)
    return t, ref, div, div_edges[1:], errors[1:]


def test_phase_error_samples_known_answer():
    t, ref, div, edges, errors = settling_waves()
    times, found = bench_loop.phase_error_samples(t, ref, div, VDD)
    assert found == pytest.approx(errors, abs=0.5e-12)
    assert times == pytest.approx(edges, abs=0.5e-12)
    assert found[0] < 0          # divider early


def test_phase_error_samples_late_divider_is_positive():
    t, ref, div, _, errors = settling_waves(start_error=0.8e-9)
    _, found = bench_loop.phase_error_samples(t, ref, div, VDD)
    assert found[0] == pytest.approx(0.8e-9 * 0.9, abs=0.5e-12)


def test_phase_error_samples_swapped_inputs_flip_the_sign():
    t, ref, div, _, errors = settling_waves()
    _, found = bench_loop.phase_error_samples(t, div, ref, VDD)
    assert found == pytest.approx(-errors, abs=0.5e-12)


def test_phase_error_samples_too_few_cycles_fail():
    t, ref, div, _, _ = settling_waves(cycles=50)
    with pytest.raises(measure.MeasureError, match="only"):
        bench_loop.phase_error_samples(t, ref, div, VDD, least=60)


def pulses(t, ref_edges, errors, reset):
    """up and dn of a PFD whose pulses both end RESET after the later of each edge pair."""
    up, dn = np.zeros_like(t), np.zeros_like(t)
    for ref_edge, error in zip(ref_edges, errors):
        div_edge = ref_edge + error
        end = max(ref_edge, div_edge) + reset
        up[(t >= ref_edge) & (t < end)] = VDD
        dn[(t >= div_edge) & (t < end)] = VDD
    return up, dn


def test_settling_reads_the_run(tmp_path):
    t, ref, div, edges, errors = settling_waves()
    vctrl = np.full_like(t, 0.9)
    up, dn = pulses(t, edges - errors, errors, 400e-12)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([t, ref, div, vctrl, -np.ones_like(t) * 4e-3, up, dn]))
    times, found, locked, reset = bench_loop.settling(tmp_path, VDD)
    assert found == pytest.approx(errors, abs=0.5e-12)
    assert locked == pytest.approx(0.9)
    assert reset == pytest.approx(400e-12, abs=2 * STEP)


def test_settling_reset_is_the_shorter_pulse_either_way(tmp_path):
    # divider early, so dn is the long pulse, and then late, so up is
    for sign in (-1, 1):
        t, ref, div, edges, errors = settling_waves(start_error=sign * 1e-9)
        up, dn = pulses(t, edges - errors, errors + sign * 300e-12, 250e-12)
        np.savetxt(tmp_path / "settle.txt", np.column_stack([t, ref, div, np.full_like(t, 0.9), -np.ones_like(t) * 4e-3,
                                                            up, dn]))
        assert bench_loop.settling(tmp_path, VDD)[3] == pytest.approx(250e-12, abs=2 * STEP)


def test_settling_without_pfd_pulses_fails(tmp_path):
    t, ref, div, _, _ = settling_waves()
    flat = np.zeros_like(t)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([t, ref, div, np.full_like(t, 0.9), flat, flat, flat]))
    with pytest.raises(measure.MeasureError, match="no complete pulse"):
        bench_loop.settling(tmp_path, VDD)


def test_settling_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        bench_loop.settling(tmp_path, VDD)


def test_settling_garbled_run_fails(tmp_path):
    (tmp_path / "settle.txt").write_text((CASES / "settle_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError, match="not a number"):
        bench_loop.settling(tmp_path, VDD)


def test_lock_phase_takes_the_worst_of_the_last_cycles():
    early = [-900e-12] * 5
    assert bench_loop.lock_phase(early + [10e-12] * 8 + [-50e-12, 40e-12], 10) == pytest.approx(50e-12)
    assert bench_loop.lock_phase(early + [10e-12] * 8 + [50e-12, -40e-12], 10) == pytest.approx(50e-12)
    assert bench_loop.lock_phase(early + [10e-12] * 8 + [-40e-12, 50e-12], 10) == pytest.approx(50e-12)


def test_lock_phase_needs_enough_samples():
    with pytest.raises(measure.MeasureError):
        bench_loop.lock_phase([1e-12] * 9, 10)
    with pytest.raises(measure.MeasureError):
        bench_loop.lock_phase([1e-12] * 9 + [np.nan], 10)


def test_settle_cycle_known_answers():
    errors = -1e-9 * 0.9 ** np.arange(60)
    # 0.9^22 = 0.098, the first within 100 ps
    assert bench_loop.settle_cycle(errors, 100e-12) == 22
    assert bench_loop.settle_cycle(-errors, 100e-12) == 22
    assert bench_loop.settle_cycle(np.append(errors, 200e-12), 100e-12) is None
    assert bench_loop.settle_cycle(np.zeros(5), 100e-12) == 0


# first correction

R, C1, C2 = 22.6e3, 26e-12, 2e-12


def admittance(hertz, r=R, c1=C1, c2=C2):
    w = 2 * np.pi * hertz
    return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


def filter_levels(**values):
    y_low, y_high = (admittance(f, **values) for f in bench_loop.FILTER_HZ)
    return {"y_re0": y_low.real, "y_im0": y_low.imag, "y_re1": y_high.real, "y_im1": y_high.imag}


def test_filter_values_known_answer():
    r, c1, c2 = bench_loop.filter_values(filter_levels())
    assert r == pytest.approx(R, rel=1e-3)
    assert c1 == pytest.approx(C1, rel=1e-3)
    assert c2 == pytest.approx(C2, rel=1e-3)
    r, c1, c2 = bench_loop.filter_values(filter_levels(r=2 * R, c1=C1 / 2, c2=2 * C2))
    assert (r, c1, c2) == pytest.approx((2 * R, C1 / 2, 2 * C2), rel=1e-3)


def test_filter_values_of_a_sign_swapped_probe_fail():
    swapped = {name: -value for name, value in filter_levels().items()}
    with pytest.raises(measure.MeasureError):
        bench_loop.filter_values(swapped)


def pulse_by_steps(current, width, after, step=1e-12):
    """vctrl fall after a current pulse, integrating the filter's two nodes."""
    vctrl = vzero = 0.0
    for k in range(int(round(after / step))):
        into = current if k * step < width else 0.0
        branch = (vctrl - vzero) / R
        vctrl += (into - branch) / C2 * step
        vzero += branch / C1 * step
    return vctrl


def test_predicted_fall_against_the_filter_integrated():
    expected = pulse_by_steps(50e-6, 1e-9, 10e-9)
    assert bench_loop.predicted_fall(50e-6, 1e-9, 10e-9, R, C1, C2) == pytest.approx(expected, rel=2e-3)
    # most of the charge is still on C2 after 10 ns: about 20 mV, not the 1.8 mV on C1 + C2
    assert 18e-3 < expected < 23e-3
    full = bench_loop.predicted_fall(50e-6, 1e-9, 10e-9, R, C1, C2)
    assert bench_loop.predicted_fall(25e-6, 1e-9, 10e-9, R, C1, C2) == pytest.approx(full / 2, rel=1e-9)


def test_predicted_fall_rejects_a_wrong_pulse():
    with pytest.raises(measure.MeasureError):
        bench_loop.predicted_fall(50e-6, -1e-9, 10e-9, R, C1, C2)
    with pytest.raises(measure.MeasureError):
        bench_loop.predicted_fall(-50e-6, 1e-9, 10e-9, R, C1, C2)
    with pytest.raises(measure.MeasureError):
        bench_loop.predicted_fall(50e-6, 1e-9, 0.5e-9, R, C1, C2)


# code search

def line(code):
    return 0.8e9 + 0.02e9 * code


def bent(code):
    return 0.8e9 * 1.03 ** code + 1e6 * code * code


@pytest.mark.parametrize("curve", [line, bent])
def test_nearest_code_matches_the_bit_search(curve):
    for target in np.linspace(0.85e9, 1.5e9, 40):
        assert bench_loop.nearest_code(curve, 5, target, 16) == core_deck.search(curve, 5, target)


def test_nearest_code_takes_the_nearer_neighbour_either_way():
    assert bench_loop.nearest_code(line, 5, 1.009e9, 16) == 10
    assert bench_loop.nearest_code(line, 5, 1.011e9, 16) == 11
    assert bench_loop.nearest_code(line, 5, 1.009e9, 2) == 10
    assert bench_loop.nearest_code(line, 5, 1.011e9, 30) == 11


def test_nearest_code_stops_at_the_end_codes():
    assert bench_loop.nearest_code(line, 5, 0.5e9, 16) == 0
    assert bench_loop.nearest_code(line, 5, 5.0e9, 16) == 31


def test_nearest_code_asks_few_codes():
    asked = []
    bench_loop.nearest_code(lambda code: asked.append(code) or bent(code), 5, 1.1e9, 16)
    assert len(set(asked)) <= 4


def test_nearest_code_of_a_falling_or_dead_curve_fails():
    with pytest.raises(measure.MeasureError):
        bench_loop.nearest_code(lambda code: 2e9 - 0.02e9 * code, 5, 1.5e9, 16)
    with pytest.raises(measure.MeasureError):
        bench_loop.nearest_code(lambda code: 0.0, 5, 1.0e9, 16)


# whole loop's lock voltage

def test_free_running_reads_the_end_of_the_run(tmp_path):
    t = np.arange(0, 25e-9, 10e-12)
    fast = np.where(np.sin(2 * np.pi * 0.964e9 * t) > 0, VDD, 0.0)
    fast[t < 10e-9] = np.where(np.sin(2 * np.pi * 0.5e9 * t[t < 10e-9]) > 0, VDD, 0.0)
    flat = np.zeros_like(t)
    np.savetxt(tmp_path / "free.txt", np.column_stack([t, flat, flat, flat, fast, -np.ones_like(t) * 4e-3]))
    assert bench_loop.free_running(tmp_path, VDD) == pytest.approx(0.964e9, rel=2e-3)


def test_free_running_without_a_clock_fails(tmp_path):
    t = np.arange(0, 25e-9, 10e-12)
    flat = np.zeros_like(t)
    np.savetxt(tmp_path / "free.txt", np.column_stack([t, flat, flat, flat, flat, flat]))
    with pytest.raises(measure.MeasureError):
        bench_loop.free_running(tmp_path, VDD)
    with pytest.raises(measure.MeasureError, match="no such file"):
        bench_loop.free_running(tmp_path / "missing", VDD)


def test_loop_lock_scales_the_fit():
    # the fit says 1.0 GHz at 0.85 V with 125 MHz/V; the loop ran 4% slow there
    fit = (1.0e9, 125e6, 0.0)
    vlock = bench_loop.loop_lock(fit, 0.85, 0.96e9, 1.0e9)
    assert vlock == pytest.approx(0.85 + (1.0e9 / 0.96 - 1.0e9) / 125e6, abs=1e-6)
    # and 4% fast pulls it the other way by as much, near enough
    assert bench_loop.loop_lock(fit, 0.85, 1.04e9, 1.0e9) < 0.85 - 0.3
    assert bench_loop.loop_lock(fit, 0.85, 1.0e9, 1.0e9) == pytest.approx(0.85, abs=1e-9)


def test_loop_lock_out_of_reach_or_dead_fails():
    with pytest.raises(measure.MeasureError):
        bench_loop.loop_lock((1.0e9, 125e6, 0.0), 0.85, 0.7e9, 1.0e9)
    with pytest.raises(measure.MeasureError):
        bench_loop.loop_lock((1.0e9, 125e6, 0.0), 0.85, 0.0, 1.0e9)


def test_code_presets_are_msb_first():
    text = bench_loop.code_presets(3, 19, 1.8)
    assert text.split() == ["v(band3)=0.000", "v(band2)=0.000", "v(band1)=1.800", "v(band0)=1.800",
                            "v(trim4)=1.800", "v(trim3)=0.000", "v(trim2)=0.000", "v(trim1)=1.800",
                            "v(trim0)=1.800"]


# ten transistor cycles against the loop model

import fits  # noqa: E402
import loop as loop_model  # noqa: E402

BLOCKS = {"r_ohm": 22.6e3, "c1_f": 26e-12, "c2_f": 2.0e-12, "pfd_reset_s": 500e-12,
          "icp_up_a": 52e-6, "icp_dn_a": 50e-6}
PRESET = 0.93


def model_cycles(gain, step=1.04e-9, first=37e-9, blocks=BLOCKS, cycles=11, preset_hz=1.0e9):
    """Divider edges and phase errors of the loop model, as the transistor run would give them."""
    fit = fits.from_curve("typical", (preset_hz, gain, 0.0), PRESET, blocks)
    times, errors = loop_model.step_response(fit, PRESET, step, cycles)
    return times - step + first + errors, errors


def test_cycles_agreement_of_the_model_itself_is_zero():
    edges, errors = model_cycles(125e6)
    assert errors[0] == pytest.approx(-1.04e-9, abs=1e-15)
    assert errors[-1] > -0.8e-9        # the loop has pulled in over the ten cycles
    assert bench_loop.cycles_agreement(edges, errors, PRESET, 1.0e9, 125e6, BLOCKS, "typical") == pytest.approx(0, abs=1e-6)


def test_cycles_agreement_takes_the_largest_difference_either_way():
    edges, errors = model_cycles(125e6)
    for first, second in ((0.05e-9, -0.12e-9), (0.12e-9, -0.05e-9)):
        moved = errors.copy()
        moved[3] += first
        moved[7] += second
        found = bench_loop.cycles_agreement(edges + moved - errors, moved, PRESET, 1.0e9, 125e6, BLOCKS, "typical")
        assert found == pytest.approx(12.0, abs=0.01)


def test_cycles_agreement_catches_a_doubled_gain_or_pump():
    edges, errors = model_cycles(250e6)
    assert bench_loop.cycles_agreement(edges, errors, PRESET, 1.0e9, 125e6, BLOCKS, "typical") > 20
    doubled = {**BLOCKS, "icp_up_a": 104e-6, "icp_dn_a": 100e-6}
    edges, errors = model_cycles(125e6, blocks=doubled)
    assert bench_loop.cycles_agreement(edges, errors, PRESET, 1.0e9, 125e6, BLOCKS, "typical") > 20


def test_cycles_agreement_catches_a_swapped_sign():
    # a loop that pushes the wrong way runs off from the step
    edges, errors = model_cycles(-125e6)
    assert bench_loop.cycles_agreement(edges, errors, PRESET, 1.0e9, 125e6, BLOCKS, "typical") > 20
    # errors taken as t_ref - t_div, and a gain of the wrong sign, do not run
    edges, errors = model_cycles(125e6)
    with pytest.raises(measure.MeasureError):
        bench_loop.cycles_agreement(edges, -errors, PRESET, 1.0e9, 125e6, BLOCKS, "typical")
    with pytest.raises(measure.MeasureError):
        bench_loop.cycles_agreement(edges, errors, PRESET, 1.0e9, -125e6, BLOCKS, "typical")


def test_cycles_agreement_with_missing_input_fails():
    edges, errors = model_cycles(125e6)
    with pytest.raises(measure.MeasureError):
        bench_loop.cycles_agreement(edges[:10], errors[:10], PRESET, 1.0e9, 125e6, BLOCKS, "typical")
    with pytest.raises(measure.MeasureError):
        bench_loop.cycles_agreement(edges, errors[:10], PRESET, 1.0e9, 125e6, BLOCKS, "typical")
    garbled = errors.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        bench_loop.cycles_agreement(edges, garbled, PRESET, 1.0e9, 125e6, BLOCKS, "typical")
    with pytest.raises(ValueError):
        bench_loop.cycles_agreement(edges, errors, PRESET, 1.0e9, 125e6, {k: BLOCKS[k] for k in BLOCKS if k != "r_ohm"},
                                    "typical")


def test_cycles_agreement_starts_the_model_at_the_preset_frequency():
    # an oscillator 0.1% fast at the preset slides 20 ps a cycle against the reference
    edges, errors = model_cycles(125e6, preset_hz=1.001e9)
    assert bench_loop.cycles_agreement(edges, errors, PRESET, 1.001e9, 125e6, BLOCKS, "typical") == \
        pytest.approx(0, abs=1e-6)
    assert bench_loop.cycles_agreement(edges, errors, PRESET, 1.0e9, 125e6, BLOCKS, "typical") > 10
    with pytest.raises(measure.MeasureError):
        bench_loop.cycles_agreement(edges, errors, PRESET, 0.0, 125e6, BLOCKS, "typical")


def uneven_clock(short, long, stop=40e-9, step=5e-12):
    """A clock whose periods alternate between SHORT and LONG, rising first at 0.3 ns."""
    edges = 0.3e-9 + np.cumsum([0.0] + [short if k % 2 else long for k in range(int(stop / short))])
    t = np.arange(0, stop, step)
    phase = np.interp(t, edges, np.arange(edges.size))
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


@pytest.mark.parametrize("short, long", [(0.996e-9, 1.0e-9), (1.0e-9, 0.996e-9)])
def test_preset_frequency_takes_whole_pairs_of_uneven_periods(short, long):
    t, clock = uneven_clock(short, long)
    for first in (30.2e-9, 31.1e-9, 31.9e-9):
        found = bench_loop.preset_frequency(t, clock, VDD / 2, first)
        assert found == pytest.approx(2 / (short + long), rel=2e-5)


def test_preset_frequency_sees_twice_the_rate_and_ignores_the_step():
    t, clock = uneven_clock(0.5e-9, 0.5e-9)
    assert bench_loop.preset_frequency(t, clock, VDD / 2, 30e-9) == pytest.approx(2.0e9, rel=1e-4)
    fast = t > 30e-9
    t2, later = uneven_clock(0.25e-9, 0.25e-9)
    clock = np.where(fast, later, clock)
    assert bench_loop.preset_frequency(t, clock, VDD / 2, 30e-9) == pytest.approx(2.0e9, rel=1e-3)


def test_preset_frequency_without_a_clock_fails():
    t = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        bench_loop.preset_frequency(t, np.zeros_like(t), VDD / 2, 30e-9)
    t, clock = uneven_clock(1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        bench_loop.preset_frequency(t, clock, VDD / 2, 3e-9)


# whole settling run

def decaying(cycles=60, start=-1e-9, ratio=0.8):
    return start * ratio ** np.arange(cycles)


def test_settle_rule_known_answer_either_sign():
    # the last twenty lie within 20 ps once 0.8^(n - 20) (1 - 0.8^19) ns < 20 ps: n = 38
    assert bench_loop.settle_rule(decaying()) == 38
    assert bench_loop.settle_rule(-decaying()) == 38
    assert bench_loop.settle_rule(decaying(cycles=37)) is None
    assert bench_loop.settle_rule(decaying(), window=10) == 27


def test_settle_rule_waits_past_the_overshoot():
    blocks = {**BLOCKS, "icp_up_a": 50e-6, "icp_dn_a": 50e-6, "pfd_reset_s": 400e-12}
    _, errors = loop_model.step_response(fits.from_curve("typical", (1.0e9, 90e6, 0.0), 0.86, blocks), 0.86,
                                         1.08e-9, 130)
    # ten cycles on the crest lie within 20 ps, 230 ps out
    crest = bench_loop.settle_rule(errors, window=10)
    assert crest < 40 and np.abs(errors[crest - 10:crest]).max() > 200e-12
    settled = bench_loop.settle_rule(errors)
    assert 90 < settled < 110 and np.abs(errors[settled - 10:settled]).max() < 20e-12


def test_settle_rule_takes_the_band_not_the_offset():
    offset = np.full(22, 80e-12)
    assert bench_loop.settle_rule(offset) == 20
    assert bench_loop.settle_rule(80e-12 + 6e-12 * np.array([1, -1] * 12)) == 20
    assert bench_loop.settle_rule(80e-12 + 11e-12 * np.array([1, -1] * 12)) is None
    # a late swing past the band starts the count again
    late = np.concatenate([decaying(cycles=20), [40e-12], np.zeros(19)])
    assert bench_loop.settle_rule(late) is None
    assert bench_loop.settle_rule(np.append(late, 0.0)) == 41


def test_settle_rule_of_garbled_errors_fails():
    errors = decaying()
    errors[30] = np.nan
    with pytest.raises(measure.MeasureError):
        bench_loop.settle_rule(errors)
    assert bench_loop.settle_rule(np.zeros(19)) is None


def settle_deck_of(errors, first=40e-9, period=20e-9):
    """A deck whose reference and divider clocks carry ERRORS, stopped by the settling rule."""
    def clock(edges):
        points = ["0 0"]
        for edge in edges:
            points += [f"{edge - EDGE / 2:.6e} 0", f"{edge + EDGE / 2:.6e} {VDD}",
                       f"{edge + period / 2:.6e} {VDD}", f"{edge + period / 2 + EDGE:.6e} 0"]
        return " ".join(points)
    references = first + bench_loop.SHIFT + period * np.arange(len(errors))
    return f"""* settling rule on two clocks
.subckt wrap in
Rbuffer in ref 1
Rload ref 0 1k
.ends
xip ref_source wrap
Vref ref_source 0 pwl({clock(references)})
Vdiv ck_div 0 pwl({clock(references + np.asarray(errors))})
Rdiv ck_div 0 1k
.control
set num_threads=1
stop when time = 10n
tran 1p {references[-1] + period:.6e} 0 50p
delete all
let first_edge = {first:.6e}
{bench_loop.settle_control(VDD, period)}
.endc
.end
"""


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_control_stops_ngspice_where_the_rule_does(tmp_path, sign):
    import spice
    errors = sign * decaying(cycles=50)
    log = spice.run(settle_deck_of(errors), tmp_path, "settle_rule")
    assert spice.measures(log, ["settle_count"])["settle_count"] == 38 == bench_loop.settle_rule(errors)


def test_settle_control_runs_to_the_cap_when_the_error_swings(tmp_path):
    import spice
    errors = 80e-12 + 15e-12 * np.array([1, -1] * 20)
    log = spice.run(settle_deck_of(errors).replace(f"vector({bench_loop.SETTLE_CAP})", "vector(30)")
                    .replace(f"< {bench_loop.SETTLE_CAP}", "< 30"), tmp_path, "settle_rule")
    assert spice.measures(log, ["settle_count"])["settle_count"] == 30
    assert bench_loop.settle_rule(errors[:30]) is None


def test_transient_table_rows(tmp_path):
    edges, errors = model_cycles(125e6)
    t = np.linspace(0, 300e-9, 301)
    vctrl = 0.9 + t * 1e5
    model_times = edges - errors
    bench_loop.transient_table(tmp_path / "lock_transient.csv", edges, errors, model_times, errors * 1.1, t, vctrl)
    lines = (tmp_path / "lock_transient.csv").read_text().splitlines()
    assert lines[0] == "time_s,run_error_s,model_error_s,vctrl_v"
    rows = np.loadtxt(tmp_path / "lock_transient.csv", delimiter=",", skiprows=1)
    assert rows[:, 0] == pytest.approx(edges - edges[0], abs=1e-15)
    assert rows[:, 1] == pytest.approx(errors, abs=1e-15)
    assert rows[:, 2] == pytest.approx(errors * 1.1, abs=1e-15)
    assert rows[:, 3] == pytest.approx(0.9 + edges * 1e5, abs=1e-6)


def test_transient_table_without_model_samples_fails(tmp_path):
    edges, errors = model_cycles(125e6)
    t = np.linspace(0, 300e-9, 301)
    with pytest.raises(measure.MeasureError):
        bench_loop.transient_table(tmp_path / "lock_transient.csv", edges, errors, edges[:3] - errors[:3],
                                   errors[:3], t, np.full_like(t, 0.9))
