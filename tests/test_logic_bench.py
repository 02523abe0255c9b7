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
