"""Logic bench: the cocotb cases around the loop model and the reset test, both on Icarus."""

import json
import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import logic_reset
import measure

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "bench" / "logic"
TOP = "sscg_logic"
MODULE = "logic_cases"
TESTS = (
    "cold_start_typical", "cold_start_slow", "cold_start_fast", "cold_start_crossings",
    "register_reset_values", "cal_fail_too_slow", "cal_fail_too_fast", "dr3_target_sweep",
    "dr3_lock_timeout", "dr9_reference_stop", "p1_watchdog_offset", "p4_ratio_write",
    "dr11_drift_high", "dr11_drift_low", "dr14_pause_in_trim_search", "dr2_spread_held",
    "dr9_resume_recalibrates", "lost_lock_relock",
)


def read_junit(path, tests=TESTS):
    """Names of the cocotb tests that passed; any other outcome of a listed test raises."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: no cocotb results")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name", "")
        bad = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        outcome[name] = bad
    missing = [name for name in tests if name not in outcome]
    broken = {name: outcome[name] for name in tests if name in outcome and outcome[name]}
    if missing or broken:
        raise measure.MeasureError(f"cocotb tests did not complete: missing {missing}, failed {broken}")
    return sorted(outcome)


def read_results(path):
    """(failures, checks, table) from the cases' results file; garbled or empty raises."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: no results file")
    try:
        data = json.loads(path.read_text())
        table = data["checks"]
        cases = data["cases"]
        failures = checks = 0
        for name, row in table.items():
            count, failed = row["count"], row["failures"]
            if not (isinstance(count, int) and isinstance(failed, int)) or not 0 <= failed <= count or count < 1:
                raise ValueError(f"check {name}: count {count!r}, failures {failed!r}")
            checks += count
            failures += failed
    except (ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if not table or not cases:
        raise measure.MeasureError(f"{path}: no checks")
    return failures, checks, table


def run_cases(workdir, tests=TESTS):
    """Build the logic and run the cocotb cases; returns the results file."""
    from cocotb_tools.runner import get_runner

    build = workdir / "cocotb_build"
    results = workdir / "logic_results.json"
    junit = workdir / "logic_results.xml"
    for stale in (results, junit):
        stale.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python
    for folder in (ROOT / "model", ROOT / "bench", LOGIC):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    runner = get_runner("icarus")
    runner.build(sources=logic_reset.sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 always=True, log_file=workdir / "logic_build.log")
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=workdir,
                results_xml=str(junit), testcase=list(tests), seed=1,
                extra_env={"LOGIC_RESULTS": str(results)},
                log_file=workdir / "logic_cases.log")
    read_junit(junit, tests)
    return results


def main(env):
    workdir = Path(env["SIGNOFF_DIR"]) if env.get("SIGNOFF_DIR") else Path(tempfile.mkdtemp(prefix="logic_"))
    workdir.mkdir(parents=True, exist_ok=True)
    results = run_cases(workdir)
    failures, checks, table = read_results(results)
    for name, row in sorted(table.items()):
        state = "ok" if not row["failures"] else f"FAILED {row['failures']}: {row['first']}"
        print(f"check {name}: {row['count']} run, {state}")
    for name, values in sorted(json.loads(results.read_text()).get("notes", {}).items()):
        print(f"note {name}: {values}")
    unknowns = logic_reset.unknowns(workdir=workdir)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
