"""Logic bench: the cocotb cases around the loop model and the reset test, both on Icarus."""

import json
import os
import sys
import tempfile
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import logic_reset
import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "bench" / "logic"
TOP = "sscg_logic"
MODULE = "logic_cases"
MISSES = LOGIC / "misses.toml"

# Icarus runs that can go side by side, of about the same length: each of the crossing drifts
# with a drift at fast, and the rest in two groups, each with a drift at typical and one at slow
GROUPS = (
    ("dr8_temperature_drift", "dr8_fast_cooling"),
    ("dr8_temperature_drift_down", "dr8_fast_heating"),
    ("dr8_slow_heating", "dr8_heating_typical", "l1_stutter_12ns9", "l1_stutter_16ns", "dr3_target_sweep", "dr2_spread_held",
     "l4_pause_in_fail", "dr3_lock_timeout", "cold_start_typical", "cal_fail_too_slow", "register_reset_values",
     "cold_start_crossings", "cal_fail_too_fast_in_range", "dr14_pause_in_trim_search"),
    ("dr8_slow_cooling", "dr8_cooling_typical", "l1_stutter_20ns", "p1_watchdog_offset", "dr11_drift_high", "dr11_drift_low",
     "l4_pause_in_lost", "cal_fail_too_fast", "lost_lock_relock", "cold_start_fast", "dr9_reference_stop",
     "p4_ratio_write", "cold_start_slow", "dr9_resume_recalibrates", "l1_enable_cycle"),
)
TESTS = tuple(name for group in GROUPS for name in group)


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


def read_misses(path=MISSES):
    """Listed misses as {case.check: reason}; a garbled or incomplete list raises."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text())["miss"]
        misses = {}
        for entry in entries:
            if set(entry) != {"case", "check", "reason"} or not all(isinstance(v, str) and v.strip()
                                                                    for v in entry.values()):
                raise ValueError(f"entry {entry!r} needs case, check and reason, and nothing else")
            key = f"{entry['case']}.{entry['check']}"
            if key in misses:
                raise ValueError(f"{key} is listed twice")
            misses[key] = " ".join(entry["reason"].split())
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return misses


def judge(table, misses):
    """(failures not listed, failures listed, a line for each listed miss).

    A listed check that did not run raises, so a miss can never drop out unseen.
    """
    absent = sorted(key for key in misses if key not in table)
    if absent:
        raise measure.MeasureError(f"listed misses not run: {', '.join(absent)}")
    unlisted = sum(row["failures"] for name, row in table.items() if name not in misses)
    listed = 0
    lines = []
    for key, reason in sorted(misses.items()):
        row = table[key]
        listed += row["failures"]
        if row["failures"]:
            outcome = f"still fails, {row['failures']} of {row['count']} ({row['first']})"
        else:
            outcome = f"passes now, {row['count']} run"
        lines.append(f"listed miss {key}: {outcome}. {reason}")
    return unlisted, listed, lines


def merge(parts):
    """One results table from the tables of several runs."""
    table, notes = {}, {}
    for part_table, part_notes in parts:
        for name, row in part_table.items():
            into = table.setdefault(name, {"count": 0, "failures": 0, "first": ""})
            into["count"] += row["count"]
            into["failures"] += row["failures"]
            into["first"] = into["first"] or row["first"]
        for name, values in part_notes.items():
            notes.setdefault(name, []).extend(values)
    return table, notes


def runners(workdir, count):
    """COUNT cocotb runners of the logic, compiled once."""
    from cocotb_tools.runner import get_runner

    made = []
    for k in range(count):
        runner = get_runner("icarus")
        # the runner keeps its sources from the build, so each one builds, and only the first compiles
        runner.build(sources=logic_reset.sources(), hdl_toplevel=TOP, build_dir=workdir / "cocotb_build",
                     timescale=("1ns", "1ps"), always=not made, log_file=workdir / f"logic_build{k}.log")
        made.append(runner)
    return made


def run_cases(runner, workdir, tests, name):
    """Run the cocotb TESTS in one Icarus process; returns the results file."""
    results = workdir / f"logic_{name}.json"
    junit = workdir / f"logic_{name}.xml"
    for stale in (results, junit):
        stale.unlink(missing_ok=True)
    runner.test(test_module=MODULE, hdl_toplevel=TOP, test_dir=workdir, results_xml=str(junit),
                testcase=list(tests), seed=1, extra_env={"LOGIC_RESULTS": str(results)},
                log_file=workdir / f"logic_{name}.log")
    read_junit(junit, tests)
    return results


def run_groups(workdir, groups=GROUPS):
    """Every group in its own Icarus process, side by side on the cores that are free."""
    # the runner hands its own sys.path to the simulator's Python
    for folder in (ROOT / "model", ROOT / "bench", LOGIC):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    tasks = [lambda k=k, runner=runner, tests=tests: run_cases(runner, workdir, tests, f"group{k}")
             for k, (runner, tests) in enumerate(zip(runners(workdir, len(groups)), groups))]
    parts = []
    for results in spice.side_by_side(tasks):
        _, _, table = read_results(results)
        parts.append((table, json.loads(results.read_text()).get("notes", {})))
    return merge(parts)


def main(env):
    workdir = Path(env["SIGNOFF_DIR"]) if env.get("SIGNOFF_DIR") else Path(tempfile.mkdtemp(prefix="logic_"))
    workdir.mkdir(parents=True, exist_ok=True)
    misses = read_misses()
    table, notes = run_groups(workdir)
    unlisted, listed, lines = judge(table, misses)
    for name, row in sorted(table.items()):
        state = "ok" if not row["failures"] else f"FAILED {row['failures']}: {row['first']}"
        print(f"check {name}: {row['count']} run, {state}")
    for name, values in sorted(notes.items()):
        print(f"note {name}: {values}")
    for line in lines:
        print(line)
    unknowns = logic_reset.unknowns(workdir=workdir)
    print(f"checks = {sum(row['count'] for row in table.values())}")
    print(f"listed_failures = {listed}")
    print(f"failures = {unlisted}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
