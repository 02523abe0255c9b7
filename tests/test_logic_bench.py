import ast
from pathlib import Path

import pytest

import bench_logic
import measure

CASES = Path(__file__).resolve().parent / "cases"
TWO = ("cold_start_typical", "dr9_reference_stop")


def test_results_sum_failures_and_checks():
    failures, checks, table = bench_logic.read_results(CASES / "logic_results_good.json")
    assert (failures, checks) == (3, 352)
    assert table["dr9_reference_stop.vctrl_held_after_drop"]["failures"] == 1


@pytest.mark.parametrize("name", ["logic_results_garbled.json", "logic_results_truncated.json",
                                  "logic_results_missing.json"])
def test_bad_results_fail(name):
    with pytest.raises(measure.MeasureError):
        bench_logic.read_results(CASES / name)


def test_empty_results_fail(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text('{"cases": [], "checks": {}}')
    with pytest.raises(measure.MeasureError):
        bench_logic.read_results(path)


def test_junit_lists_the_passed_tests():
    assert bench_logic.read_junit(CASES / "logic_junit_good.xml", TWO) == sorted(TWO)


def test_junit_with_a_failed_or_missing_test_fails():
    with pytest.raises(measure.MeasureError):
        bench_logic.read_junit(CASES / "logic_junit_error.xml", TWO)
    with pytest.raises(measure.MeasureError):
        bench_logic.read_junit(CASES / "logic_junit_good.xml", TWO + ("p1_watchdog_offset",))
    with pytest.raises(measure.MeasureError):
        bench_logic.read_junit(CASES / "logic_junit_missing.xml", TWO)


def test_every_cocotb_test_is_listed():
    source = (bench_logic.LOGIC / f"{bench_logic.MODULE}.py").read_text()
    tests = [node.name for node in ast.walk(ast.parse(source))
             if isinstance(node, ast.AsyncFunctionDef)
             and any(ast.unparse(d) == "cocotb.test()" for d in node.decorator_list)]
    assert sorted(tests) == sorted(bench_logic.TESTS)


# listed misses

def test_listed_misses_leave_only_unlisted_failures():
    _, _, table = bench_logic.read_results(CASES / "logic_results_good.json")
    misses = bench_logic.read_misses(CASES / "logic_misses_good.toml")
    unlisted, listed, lines = bench_logic.judge(table, misses)
    assert (unlisted, listed) == (2, 1)
    assert len(lines) == 2
    assert "dr9_reference_stop.vctrl_held_after_drop: still fails, 1 of 1" in lines[1]
    assert "cold_start_typical.locks_within_20us: passes now" in lines[0]

    # the other failing check listed instead
    other = {"cold_start_typical.locked_frequency_within_1pct": "listed"}
    assert bench_logic.judge(table, other)[:2] == (1, 2)


def test_a_listed_miss_that_did_not_run_fails():
    _, _, table = bench_logic.read_results(CASES / "logic_results_good.json")
    misses = bench_logic.read_misses(CASES / "logic_misses_unrun.toml")
    with pytest.raises(measure.MeasureError, match="dr2_spread_held.spread_active"):
        bench_logic.judge(table, misses)


@pytest.mark.parametrize("name", ["logic_misses_no_reason.toml", "logic_misses_twice.toml",
                                  "logic_misses_garbled.toml", "logic_misses_absent.toml",
                                  "logic_misses_keyless.toml"])
def test_bad_miss_lists_fail(name):
    with pytest.raises(measure.MeasureError):
        bench_logic.read_misses(CASES / name)


def test_an_empty_miss_list_lists_nothing():
    assert bench_logic.read_misses(CASES / "logic_misses_empty.toml") == {}


def test_the_committed_misses_name_cocotb_tests():
    misses = bench_logic.read_misses()
    assert all(key.split(".")[0] in bench_logic.TESTS for key in misses)


def test_groups_merge_by_check():
    first = {"a.x": {"count": 2, "failures": 0, "first": ""}}
    second = {"a.x": {"count": 3, "failures": 1, "first": "late"}, "b.y": {"count": 1, "failures": 0, "first": ""}}
    table, notes = bench_logic.merge([(first, {"a.n": [1]}), (second, {"a.n": [2]})])
    assert table["a.x"] == {"count": 5, "failures": 1, "first": "late"}
    assert table["b.y"]["count"] == 1
    assert notes == {"a.n": [1, 2]}
