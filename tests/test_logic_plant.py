import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "logic"))

import bench_logic  # noqa: E402
import logic_cases  # noqa: E402
import models  # noqa: E402
from harness import Checks  # noqa: E402
from loop import LoopParams  # noqa: E402
from plant import NEVER, Divider, LoopNode, Monitor, Pfd, Plant, Reference  # noqa: E402

RESET = 370
DELAY = 460
MARGIN = 200


class LinearFit:
    """1.0 GHz at vctrl 0.85 V in band 7, trim 16, 2% a trim code and 120 MHz/V."""

    params = LoopParams(icp=50e-6, kvco=120e6)
    vgm_tau_s = 16e-6
    fast_tau_s = 40e-9
    fast_injection_codes = 0.0
    vgm_zero_code = 16.0
    bias_start_s = 1e-6
    pfd_reset_s = RESET * 1e-12
    phase_err_delay_s = DELAY * 1e-12
    phase_err_margin_s = MARGIN * 1e-12
    vhold_v = 0.72

    def frequency(self, band, trim, vctrl):
        return 1e9 * (1 + 0.02 * (trim - 16)) * 1.1 ** (band - 7) + 120e6 * (vctrl - 0.85)

    def kvco(self, band, trim, vctrl):
        return 120e6


def clock(t):
    """1 GHz with its rising edges on whole nanoseconds."""
    return t / 1000, 1e9


def new_pfd():
    return Pfd(RESET, DELAY, MARGIN, clock)


def pulse(first, second, gap, start=1000):
    """PFD after FIRST's edge at START ps and SECOND's GAP ps later, until its reset."""
    pfd = new_pfd()
    getattr(pfd, f"{first}_edge")(start)
    rise = {first: start}
    getattr(pfd, f"{second}_edge")(start + gap)
    rise[second] = start + gap
    fall = pfd.reset_at
    pfd.reset(fall)
    return pfd, fall - rise["ref"], fall - rise["div"]


# PFD timing of up and dn
def test_late_divider_widens_up():
    pfd, up, dn = pulse("ref", "div", 1200)
    assert (up, dn) == (1200 + RESET, RESET)
    assert not pfd.flag


def test_early_divider_widens_dn():
    pfd, up, dn = pulse("div", "ref", 2700)
    assert (up, dn) == (RESET, 2700 + RESET)
    assert not pfd.flag


def test_both_outputs_fall_together_after_the_reset_delay():
    pfd = new_pfd()
    pfd.ref_edge(0)
    assert pfd.reset_at == NEVER
    pfd.div_edge(500)
    assert pfd.reset_at == 500 + RESET
    pfd.ref_edge(600)
    assert pfd.reset_at == 500 + RESET
    pfd.reset(pfd.reset_at)
    assert not pfd.up and not pfd.dn and pfd.reset_at == NEVER


# phase_err: three clk_fb edges counted from DELAY after the pulse starts to DELAY - MARGIN after it ends
@pytest.mark.parametrize("first,second", [("ref", "div"), ("div", "ref")])
def test_flag_clear_below_and_set_above_three_counted_edges(first, second):
    # from 1000 ps the edges at 2, 3 and 4 ns are counted once the pulse ends past 3740 ps
    below, _, _ = pulse(first, second, 2740 - 10)
    above, _, _ = pulse(first, second, 2740 + 10)
    assert not below.flag
    assert above.flag


def test_threshold_spans_a_period_over_the_clock_phase():
    thresholds = []
    for start in range(1000, 2000, 20):
        pfd = new_pfd()
        pfd.div_edge(start)
        thresholds.append(pfd.flag_time() - start)
    assert min(thresholds) == pytest.approx(2000 + MARGIN, abs=20)
    assert max(thresholds) == pytest.approx(3000 + MARGIN, abs=20)


def test_flag_set_time_is_where_the_third_edge_counts():
    pfd = new_pfd()
    pfd.div_edge(1500)
    assert pfd.flag_time() == 4000 - DELAY + MARGIN
    pfd.advance(pfd.flag_time() - 1)
    assert not pfd.flag
    pfd.advance(4000 - DELAY + MARGIN)
    assert pfd.flag


def test_stopped_clock_never_sets_the_flag():
    pfd = Pfd(RESET, DELAY, MARGIN, lambda t: (0.0, 0.0))
    pfd.ref_edge(1000)
    assert pfd.flag_time() == NEVER


def test_flag_holds_until_the_rising_edge_of_clear():
    pfd, _, _ = pulse("ref", "div", 4000)
    pfd.advance(20000)
    assert pfd.flag
    pfd.set_clear(0, 25000)
    assert pfd.flag
    pfd.set_clear(1, 30000)
    assert not pfd.flag
    assert pfd.clear_until == 30000 + Pfd.CLEAR_PS


def test_count_inside_the_clear_pulse_is_lost_and_a_high_level_does_not_blank():
    pfd = new_pfd()
    pfd.div_edge(7000)
    pfd.set_clear(1, 9600)
    pfd.advance(pfd.flag_time())
    assert not pfd.flag
    pfd.reset(12000)
    # clear still high: the next count sets the flag
    pfd.ref_edge(20000)
    pfd.advance(pfd.flag_time())
    assert pfd.flag


def test_pulses_do_not_add_up():
    pfd, _, _ = pulse("ref", "div", 2000)
    assert not pfd.flag
    pfd.ref_edge(20000)
    pfd.div_edge(22000)
    assert not pfd.flag


# monitor hysteresis
def test_monitor_high_threshold_and_hysteresis():
    monitor = Monitor()
    steps = [1.20, 1.249, 1.251, 1.22, 1.211, 1.209, 1.24]
    assert [monitor.update(v)[0] for v in steps] == [False, False, True, True, True, False, False]


def test_monitor_low_threshold_and_hysteresis():
    monitor = Monitor()
    steps = [0.50, 0.451, 0.449, 0.48, 0.489, 0.491, 0.46]
    assert [monitor.update(v)[1] for v in steps] == [False, False, True, True, True, False, False]


def test_monitor_outputs_are_independent():
    monitor = Monitor()
    assert monitor.update(1.3) == (True, False)
    assert monitor.update(0.4) == (False, True)


# pump, filter and hold
def test_pump_up_raises_and_dn_lowers_vctrl():
    node = LoopNode(LinearFit(), 0.72)
    node.advance(1e-9, True, False, True, False)
    assert 0.72 + 0.020 < node.vctrl < 0.72 + 0.025
    node = LoopNode(LinearFit(), 0.72)
    node.advance(2e-9, False, True, True, False)
    assert 0.72 - 0.050 < node.vctrl < 0.72 - 0.040


def test_pump_disabled_and_at_compliance_gives_no_current():
    node = LoopNode(LinearFit(), 0.72)
    assert node.current(True, False, False) == 0
    node.filter.v1 = node.filter.v2 = 1.36
    assert node.current(True, False, True) == 0
    assert node.current(False, True, True) == pytest.approx(-50e-6)


def test_hold_pulls_vctrl_to_vhold():
    node = LoopNode(LinearFit(), 0.72)
    node.filter.v1 = node.filter.v2 = 1.2
    node.advance(node.HOLD_TAU, True, False, True, True)
    assert node.vctrl == pytest.approx(0.72 + 0.48 / math.e)
    node.advance(10 * node.HOLD_TAU, True, False, True, True)
    assert node.vctrl == pytest.approx(0.72, abs=1e-4)


# divider
def test_divider_loads_the_ratio_late_for_the_next_period():
    divider = Divider(p=4)
    assert divider.next_event() == (10, "fall")
    divider.count = 10
    divider.fire("fall", 1)
    divider.p = 3
    assert divider.next_event() == (10, "rise")
    divider.count = 15.9
    divider.take_load(2)
    assert not divider.loads
    divider.count = 16.5
    divider.take_load(2)
    divider.p = 7
    divider.take_load(3)
    divider.count = 20.25
    divider.fire("rise", 3)
    assert divider.ratio == 19
    assert divider.count == pytest.approx(0.25)
    assert divider.loads == [(2, 3)]


def test_divider_adds_the_dither():
    divider = Divider(p=4)
    divider.dither = iter([2, -3])
    for expected in (22, 17):
        divider.count = divider.ratio
        divider.fire("rise", 0)
        assert divider.ratio == expected


# reference
def test_reference_pause_and_shift():
    ref = Reference(period_ps=20000, first_ps=5000)
    assert ref.edge_after(0) == 5000
    assert ref.edge_after(5000) == 25000
    ref.pause(25000, 85000)
    assert ref.edge_after(5000) == 85000
    ref.shift(300)
    assert ref.edge_after(85300) == 105300


# the plant on its own: the divider's edges and the closed loop
def run(plant, stop, inputs=None):
    if inputs:
        plant.set_inputs(plant.now, inputs)
    while plant.now < stop:
        plant.step(plant.next_time())


@pytest.mark.parametrize("p,period", [(4, 20000), (0, 16000), (11, 27000)])
def test_open_loop_divider_period_is_16_plus_p_cycles(p, period):
    fit = LinearFit()
    plant = Plant(fit, models.oscillator(fit))
    run(plant, 5_000_000, dict(bias_en=1, fast=0, hold=0, cp_en=0, band=7, trim=16, p=p))
    plant.node.filter.v1 = plant.node.filter.v2 = 0.85
    start = len(plant.div_rises)
    run(plant, 6_000_000)
    rises = plant.div_rises[start:]
    periods = [b - a for a, b in zip(rises, rises[1:])]
    assert len(periods) > 30 and all(abs(t - period) <= 1 for t in periods)


def test_no_divider_edges_before_the_bias_has_started():
    fit = LinearFit()
    plant = Plant(fit, models.oscillator(fit))
    run(plant, 900_000, dict(bias_en=1, hold=0, band=7, trim=16))
    assert plant.div_rises == []
    run(plant, 1_200_000)
    assert plant.div_rises


def test_divider_stops_with_the_bias_and_starts_again_after_the_start_time():
    fit = LinearFit()
    plant = Plant(fit, models.oscillator(fit))
    run(plant, 3_000_000, dict(bias_en=1, hold=0, band=7, trim=16))
    assert plant.div_rises[-1] > 2_900_000
    run(plant, 4_000_000, dict(bias_en=0))
    assert plant.div_rises[-1] <= 3_000_000
    run(plant, 6_500_000, dict(bias_en=1))
    later = [t for t in plant.div_rises if t > 3_000_000]
    assert later and 5_000_000 <= later[0] < 5_030_000


def test_reference_shift_moves_the_edge_already_due():
    fit = LinearFit()
    plant = Plant(fit, models.oscillator(fit))
    run(plant, 30_000)
    assert plant.now < 45_000 and plant.next_ref == 45_000
    plant.shift_reference(3_000)
    run(plant, 90_000)
    assert [t for t, _ in plant.ref_edges] == [5_000, 25_000, 48_000, 68_000, 88_000]


def test_closed_loop_settles_on_the_reference():
    fit = LinearFit()
    plant = Plant(fit, models.oscillator(fit))
    run(plant, 10_000_000, dict(bias_en=1, fast=0, hold=0, cp_en=1, band=7, trim=16, p=4))
    assert plant.vctrl == pytest.approx(0.85, abs=0.01)
    refs = [t for t, _ in plant.ref_edges[-20:]]
    last = plant.div_rises[-20:]
    errors = [min(abs(d - r) for r in refs) for d in last]
    assert max(errors) < 20


def test_phase_err_pin_follows_the_flag_and_the_clear():
    fit = LinearFit()
    plant = Plant(fit, models.oscillator(fit))
    run(plant, 5_000_000, dict(bias_en=1, fast=0, hold=0, cp_en=0, band=7, trim=20, p=4))
    assert plant.pins["phase_err"] == 1
    plant.set_inputs(plant.now, dict(pfd_clear=1))
    assert plant.pins["phase_err"] == 0
    run(plant, plant.now + 100_000)
    assert plant.pins["phase_err"] == 1


# measurements and bookkeeping of the cases
class Edges:
    def __init__(self, refs, divs, cycles=None):
        self.ref_edges = [(t, c) for t, c in zip(refs, cycles or [0] * len(refs))]
        self.div_rises = divs


def test_phase_errors_take_the_nearest_reference_edge_either_side():
    plant = Edges([0, 20000, 40000, 60000], [1500, 18800, 40000, 61900])
    assert logic_cases.phase_errors(plant, 0) == [1500, -1200, 0, 1900]
    assert logic_cases.phase_errors(plant, 30000) == [0, 1900]


def test_mean_frequency_over_the_last_cycles():
    plant = Edges([0, 20000, 40000, 60000], [], [0.0, 20.0, 40.5, 60.5])
    assert logic_cases.mean_frequency(plant, 1) == pytest.approx(1.0e9)
    assert logic_cases.mean_frequency(plant, 2) == pytest.approx(1.0125e9)


def test_checks_count_and_write_what_the_bench_reads(tmp_path):
    checks = Checks()
    for ok in (True, False, True):
        checks.check("case.one", ok, "second run failed")
    checks.check("case.two", True)
    checks.notes["case.figure"] = [1.5]
    path = tmp_path / "results.json"
    checks.finish_case("case", path)
    failures, count, table = bench_logic.read_results(path)
    assert (failures, count) == (1, 4)
    assert table["case.one"]["first"] == "second run failed"


# blend of two fits
def test_blend_moves_from_one_fit_to_the_other():
    slow, fast = models.Scaled(LinearFit(), scale=0.9), models.Scaled(LinearFit(), scale=1.2)
    blend = models.Blend(slow, fast)
    assert blend.frequency(7, 16, 0.85) == pytest.approx(0.9e9)
    blend.weight = 1.0
    assert blend.frequency(7, 16, 0.85) == pytest.approx(1.2e9)
    blend.weight = 0.5
    assert blend.frequency(7, 16, 0.85) == pytest.approx(math.sqrt(0.9 * 1.2) * 1e9)
    step = 1e-4
    slope = (blend.frequency(7, 16, 0.85 + step) - blend.frequency(7, 16, 0.85 - step)) / (2 * step)
    assert blend.kvco(7, 16, 0.85) == pytest.approx(slope, rel=1e-4)
    assert blend.params is slow.params


@pytest.mark.parametrize("late", [True, False])
def test_plant_flags_3p5_ns_and_not_2_ns_of_phase_error(late):
    flagged = {}
    for error in (2000, 3500):
        fit = LinearFit()
        plant = Plant(fit, models.oscillator(fit))
        run(plant, 2_000_000, dict(bias_en=1, fast=0, hold=0, cp_en=0, band=7, trim=16, p=4))
        plant.node.filter.v1 = plant.node.filter.v2 = 0.85
        run(plant, 2_100_000)
        # the reference first lands 500 ps ahead of the divider, so that the PFD pairs each
        # divider edge with the reference edge before it, and then moves on to ERROR
        divider = plant.div_rises[-1]
        plant.shift_reference((divider - plant.next_ref) % 20000 - 500)
        run(plant, plant.now + 60_000)
        plant.shift_reference(500 - error if late else 500 + error)
        run(plant, plant.now + 60_000)
        plant.pfd.flag = False
        run(plant, plant.now + 200_000)
        flagged[error] = plant.pfd.flag
    assert flagged == {2000: False, 3500: True}


def test_margined_fit_sets_the_plant_margin():
    fit = models.Margined(LinearFit(), 400e-12)
    plant = Plant(fit, models.oscillator(fit))
    assert plant.pfd.margin_ps == 400
    assert plant.pfd.delay_ps == DELAY
