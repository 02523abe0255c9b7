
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


def pulses(width, delay=0.0):
    t = np.arange(0, 60e-9, STEP / 10)
    phase = t % 20e-9 - 2e-9 - delay
    return t, np.where((phase > 0) & (phase < width), VDD, 0.0)


@pytest.mark.parametrize("up_width, dn_width", [(400e-12, 150e-12), (150e-12, 400e-12)])
def test_reset_pulse_is_the_shorter_side(up_width, dn_width):
    t, up = pulses(up_width)
    _, dn = pulses(dn_width, delay=30e-12)
    width = bench_pfd.reset_pulse(t, up, dn, VDD / 2, 10e-9)
    assert width == pytest.approx(150e-12, abs=2e-12)
    assert width < 250e-12


def test_reset_pulse_of_equal_sides():
    t, up = pulses(370e-12)
    _, dn = pulses(370e-12)
    assert bench_pfd.reset_pulse(t, up, dn, VDD / 2, 10e-9) == pytest.approx(370e-12, abs=2e-12)


def test_reset_pulse_with_one_side_missing_fails():
    t, up = pulses(400e-12)
    with pytest.raises(measure.MeasureError):
        bench_pfd.reset_pulse(t, up, np.zeros_like(t), VDD / 2, 10e-9)
    with pytest.raises(measure.MeasureError):
        bench_pfd.reset_pulse(t, np.zeros_like(t), up, VDD / 2, 10e-9)


def sweep_flags(late_first, early_first, sweep=bench_pfd.SWEEP):
    """Flags of sweep_offsets(SWEEP) with the late and early sweeps setting from the given offsets on."""
    sweep = np.array(sweep)
    late = (sweep >= late_first - 1e-12).astype(int)
    early = (sweep >= early_first - 1e-12).astype(int)
    return np.concatenate([np.zeros(bench_pfd.ZERO_CYCLES, int), late, early])


def test_sweep_figures_of_known_thresholds():
    figures = bench_pfd.sweep_figures(sweep_flags(3.0e-9, 2.75e-9))
    assert figures["at_zero"] == 0
    assert figures["at_2ns"] == 0
    assert figures["at_3p5ns"] == 1
    assert figures["first"] == (pytest.approx(3.0e-9), pytest.approx(2.75e-9))


def test_sweep_figures_of_a_shorter_sweep():
    sweep = (2.0e-9, 2.5e-9, 3.0e-9, 3.5e-9)
    figures = bench_pfd.sweep_figures(sweep_flags(2.5e-9, 3.5e-9, sweep), sweep)
    assert figures["first"] == (pytest.approx(2.5e-9), pytest.approx(3.5e-9))
    assert figures["at_2ns"] == 0
    assert figures["at_3p5ns"] == 1


@pytest.mark.parametrize("late, early", [(np.inf, 2.0e-9), (2.0e-9, np.inf)])
def test_sweep_figures_take_the_worse_sign(late, early):
    figures = bench_pfd.sweep_figures(sweep_flags(late, early))
    assert figures["at_2ns"] == 1
    assert figures["at_3p5ns"] == 0
    assert sorted(figures["first"]) == [pytest.approx(2.0e-9), np.inf]


def test_sweep_figures_see_a_flag_at_zero():
    found = sweep_flags(3.0e-9, 3.0e-9)
    found[2] = 1
    assert bench_pfd.sweep_figures(found)["at_zero"] == 1


def test_sweep_figures_need_one_flag_a_cycle():
    found = sweep_flags(3.0e-9, 3.0e-9)
    with pytest.raises(measure.MeasureError):
        bench_pfd.sweep_figures(found[:-1])
    with pytest.raises(measure.MeasureError):
        bench_pfd.sweep_figures(sweep_flags(3.0e-9, 3.0e-9), bench_pfd.SWEEP[1:])


def run_figures(at_2ns=0, at_3p5ns=1, first=(2.5e-9, 3.0e-9), at_zero=0):
    return {"at_zero": at_zero, "at_2ns": at_2ns, "at_3p5ns": at_3p5ns, "first": first}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_phases_in_either_order(order):
    runs = [run_figures(first=(2.5e-9, 3.0e-9)), run_figures(first=(2.25e-9, 3.25e-9), at_2ns=1, at_3p5ns=0),
            run_figures(first=(2.75e-9, 2.625e-9), at_zero=1)][::order]
    figures = bench_pfd.worst(runs)
    assert figures["threshold_low"] == pytest.approx(2.25e-9)
    assert figures["threshold_high"] == pytest.approx(3.25e-9)
    assert figures["at_2ns"] == 1
    assert figures["at_3p5ns"] == 0
    assert figures["at_zero"] == 1


def test_worst_sees_a_phase_that_never_sets():
    figures = bench_pfd.worst([run_figures(), run_figures(first=(np.inf, 3.0e-9), at_3p5ns=0)])
    assert figures["threshold_high"] == np.inf
    assert figures["at_3p5ns"] == 0


def test_worst_of_no_run_fails():
    with pytest.raises(measure.MeasureError):
        bench_pfd.worst([])


def test_sweep_offsets_hold_both_signs():
    offsets = bench_pfd.sweep_offsets()
    count = len(bench_pfd.SWEEP)
    assert offsets[:bench_pfd.ZERO_CYCLES] == [0.0] * bench_pfd.ZERO_CYCLES
    assert offsets[bench_pfd.ZERO_CYCLES:bench_pfd.ZERO_CYCLES + count] == list(bench_pfd.SWEEP)
    assert offsets[-count:] == [-x for x in bench_pfd.SWEEP]


def test_sweep_and_phases_cover_the_rows():
    assert len(bench_pfd.PHASES) >= 8
    assert max(bench_pfd.PHASES) < bench_pfd.FEEDBACK_PERIOD
    assert min(bench_pfd.SWEEP) == pytest.approx(2.0e-9)
    assert max(bench_pfd.SWEEP) == pytest.approx(3.5e-9)
    assert np.all(np.diff(bench_pfd.SWEEP) > 0)
