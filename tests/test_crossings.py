import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

ROWS = {
    "bias_start": {"name": "bias_start", "figure": "bias.start_us", "max": 2, "unit": "us"},
    "pfd_reset_pulse": {"name": "pfd_reset_pulse", "figure": "pfd.reset_pulse_ps", "min": 250, "unit": "ps"},
    "pfd_reset_pulse_mismatch": {"name": "pfd_reset_pulse_mismatch", "figure": "pfd_match.reset_pulse_ps",
                                 "min": 250, "samples": 8},
}
CORNERS = [name for name, *_ in crossings.CORNERS]


def test_read_recorded_values():
    lines = crossings.read_values(CASES / "crossings_values_good.csv")
    assert [(line["bench"], line["where"], line["value"]) for line in lines][:2] == [
        ("bias", "slow_cold", "1.088"), ("bias", "fast_hot", "2.5")]
    assert lines[-1]["value"] == ""


@pytest.mark.parametrize("name", ["crossings_values_garbled.csv", "crossings_values_short_row.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(ValueError):
        crossings.read_values(CASES / name)


def test_missing_values_file_is_empty(tmp_path):
    assert crossings.read_values(tmp_path / "none.csv") == []


def test_a_run_replaces_only_its_own_benches():
    recorded = crossings.read_values(CASES / "crossings_values_good.csv")
    run = [{"row": "pfd_reset_pulse", "where": corner, "value": "500", "unit": "ps"} for corner in CORNERS]
    fresh = crossings.fresh_values(run, ["pfd"], ROWS, "def5678")
    merged = crossings.merge(recorded, fresh, ["pfd"])
    assert [line["value"] for line in merged if line["bench"] == "bias"] == ["1.088", "2.5"]
    pfd = [line for line in merged if line["bench"] == "pfd"]
    assert len(pfd) == len(CORNERS)
    assert {line["value"] for line in pfd} == {"500"}
    assert {line["commit"] for line in pfd} == {"def5678"}


def test_a_corner_left_out_by_the_run_stays_as_a_failed_cell():
    run = [{"row": "pfd_reset_pulse", "where": "slow_cold", "value": "500", "unit": "ps"}]
    fresh = crossings.fresh_values(run, ["pfd"], ROWS, "def5678")
    empty = [line["where"] for line in fresh if line["value"] == ""]
    assert empty == CORNERS[1:]
    assert not any(line["row"] == "pfd_reset_pulse_mismatch" for line in fresh)


def test_a_row_that_no_configuration_holds_fails():
    run = [{"row": "unknown_row", "where": "slow_cold", "value": "1", "unit": ""}]
    with pytest.raises(ValueError):
        crossings.fresh_values(run, ["pfd"], ROWS, "def5678")


def test_values_survive_a_write_and_read(tmp_path):
    recorded = crossings.read_values(CASES / "crossings_values_good.csv")
    crossings.write_values(tmp_path / "values.csv", recorded)
    assert crossings.read_values(tmp_path / "values.csv") == recorded


def test_table_marks_misses_and_failed_runs():
    text = crossings.rst(crossings.read_values(CASES / "crossings_values_good.csv"), ROWS)
    bias = text.split("   * - bias_start\n")[1].split("   * - ")[0].splitlines()
    assert bias[:3] == ["     - at most 2 us", "     - 1.088", "     - 2.5*"]
    pfd = text.split("   * - pfd_reset_pulse\n")[1].splitlines()
    assert pfd[:3] == ["     - at least 250 ps", "     - 600", "     -"]
    assert "abc1234" in text
