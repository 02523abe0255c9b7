import tomllib
from pathlib import Path

import numpy as np
import pytest

import bench_pump
import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ICP = 50e-6
STEP = 1e-12


def pump_current(up_width, dn_width, cycles=6):
    """Current into vctrl: up and dn pulses from the same edge in every reference cycle."""
    t = np.arange(0, cycles * bench_pump.PERIOD, STEP)
    phase = t % bench_pump.PERIOD - 2e-9
    up = (phase > 0) & (phase < up_width)
    dn = (phase > 0) & (phase < dn_width)
    return t, ICP * (up.astype(float) - dn.astype(float))


def test_up_wider_than_dn_gives_a_positive_offset():
    t, current = pump_current(400e-12, 350e-12)
    offset = bench_pump.static_offset(t, current, ICP, 1e-9, 4)
    assert offset == pytest.approx(50e-12, rel=0.02)


def test_dn_wider_than_up_gives_a_negative_offset():
    t, current = pump_current(350e-12, 430e-12)
    offset = bench_pump.static_offset(t, current, ICP, 1e-9, 4)
    assert offset == pytest.approx(-80e-12, rel=0.02)


def test_offset_scales_with_the_pump_current():
    t, current = pump_current(400e-12, 350e-12)
    assert bench_pump.static_offset(t, current, 2 * ICP, 1e-9, 4) == pytest.approx(25e-12, rel=0.02)


def test_offset_needs_a_positive_current_and_a_window_in_the_run():
    t, current = pump_current(400e-12, 350e-12)
    with pytest.raises(measure.MeasureError):
        bench_pump.static_offset(t, current, 0.0, 1e-9, 4)
    with pytest.raises(measure.MeasureError):
        bench_pump.static_offset(t, current, ICP, 1e-9, 8)


@pytest.mark.parametrize("name", ["pump_offset_garbled.dat", "pump_offset_missing.dat"])
def test_bad_offset_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / name, 1)


def test_loop_rows_hold_at_the_plan_current_only():
    assert bench_pump.loop_holds(50e-6)
    assert not bench_pump.loop_holds(25e-6)
    assert not bench_pump.loop_holds(100e-6)
    assert not bench_pump.loop_holds(50e-6 / 20)


def test_current_row_lies_inside_the_model_bounds():
    low, high = bench_pump.current_bounds()
    assert low == pytest.approx(33.2e-6, abs=0.1e-6)
    assert high == pytest.approx(83.9e-6, abs=0.1e-6)
    config = tomllib.loads((ROOT / "signoff" / "sscg.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "pump_current")
    assert low * 1e6 <= row["min"] < low * 1e6 + 0.1
    assert high * 1e6 - 0.1 < row["max"] <= high * 1e6
