import tomllib
from pathlib import Path

import numpy as np
import pytest

import bench_loop_gain
import bench_pump
import measure

ROOT = Path(__file__).resolve().parent.parent

PLAN = (22.6e3, 26e-12, 2.0e-12)
VOLTS = np.round(np.arange(0.05, 1.76, 0.1), 2)


def flat(current):
    return np.full(VOLTS.size, current)


def ramp(start, stop):
    """Current from START at 0.45 V to STOP at 1.25 V, held outside."""
    return np.interp(VOLTS, [0.45, 1.25], [start, stop])


def span(up, dn, filter_values=PLAN):
    return bench_loop_gain.loop_span(VOLTS, up, dn, *filter_values)


def test_plan_loop_known_answer():
    found = span(flat(50e-6), flat(50e-6))
    assert found["phase_margin_deg"] == pytest.approx(58.44, abs=0.05)
    assert found["crossover_low_mhz"] == pytest.approx(0.704, abs=0.002)
    assert found["crossover_high_mhz"] == pytest.approx(1.292, abs=0.002)
    assert found["icp_low_ua"] == pytest.approx(50.0)


def test_twice_the_current_moves_the_crossover():
    found = span(flat(100e-6), flat(100e-6))
    assert found["crossover_low_mhz"] == pytest.approx(1.292, abs=0.002)
    assert found["crossover_high_mhz"] == pytest.approx(2.300, abs=0.002)
    assert found["phase_margin_deg"] == pytest.approx(52.04, abs=0.05)


def test_worst_of_a_sloped_pump_in_either_order():
    rising = span(ramp(25e-6, 100e-6), ramp(25e-6, 100e-6))
    falling = span(ramp(100e-6, 25e-6), ramp(100e-6, 25e-6))
    for found in (rising, falling):
        assert found["phase_margin_deg"] == pytest.approx(49.92, abs=0.05)
        assert found["crossover_low_mhz"] == pytest.approx(0.401, abs=0.002)
        assert found["crossover_high_mhz"] == pytest.approx(2.300, abs=0.002)


def test_weaker_side_of_a_mismatched_pump_in_either_order():
    weak_up = span(flat(25e-6), flat(100e-6))
    weak_dn = span(flat(100e-6), flat(25e-6))
    for found in (weak_up, weak_dn):
        assert found["crossover_low_mhz"] == pytest.approx(0.401, abs=0.002)
        assert found["crossover_high_mhz"] == pytest.approx(2.300, abs=0.002)


def test_only_the_window_counts():
    dip = flat(50e-6)
    dip[VOLTS == 0.85] = 25e-6
    assert span(dip, flat(50e-6))["crossover_low_mhz"] == pytest.approx(0.401, abs=0.002)
    outside = flat(50e-6)
    outside[VOLTS < 0.4] = 5e-6
    outside[VOLTS > 1.3] = 5e-6
    assert span(outside, outside)["crossover_low_mhz"] == pytest.approx(0.704, abs=0.002)


def test_a_tenth_of_the_resistor_loses_the_margin():
    found = span(flat(50e-6), flat(50e-6), (2.26e3, 26e-12, 2.0e-12))
    assert found["phase_margin_deg"] < 15


def test_garbled_sweeps_fail():
    good = flat(50e-6)
    with pytest.raises(measure.MeasureError):
        bench_loop_gain.loop_span(VOLTS[5:], good[5:], good[5:], *PLAN)
    with pytest.raises(measure.MeasureError):
        bench_loop_gain.loop_span(VOLTS[:-6], good[:-6], good[:-6], *PLAN)
    with pytest.raises(measure.MeasureError):
        bench_loop_gain.loop_span(VOLTS[::-1], good, good, *PLAN)
    with pytest.raises(measure.MeasureError):
        bench_loop_gain.loop_span(VOLTS, good[:-1], good, *PLAN)
    with pytest.raises(measure.MeasureError):
        span(np.where(VOLTS == 0.85, np.nan, good), good)
    with pytest.raises(measure.MeasureError):
        span(good, np.where(VOLTS > 1.2, 0.0, good))
    with pytest.raises(measure.MeasureError):
        span(good, good, (22.6e3, -26e-12, 2.0e-12))


def test_rows_hold_the_limits_that_the_pump_current_row_comes_from():
    config = tomllib.loads((ROOT / "signoff" / "sscg.toml").read_text())
    rows = {spec["name"]: spec for spec in config["spec"]}
    assert rows["loop_gain_margin"]["min"] == bench_pump.MARGIN_MIN
    assert rows["loop_gain_crossover_low"]["min"] * 1e6 == bench_pump.CROSSOVER_RANGE[0]
    assert rows["loop_gain_crossover_high"]["max"] * 1e6 == bench_pump.CROSSOVER_RANGE[1]
