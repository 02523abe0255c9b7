import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

import logic_reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMOKE = ROOT / "tests" / "tb" / "sscg_logic_smoke_tb.sv"


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")
    return name


def synthesise(files):
    reads = " ".join(map(str, files))
    return subprocess.run([tool("yosys"), "-q", "-p",
                           f"read_slang {reads} --top sscg_logic; script rtl/sscg_logic_synth.ys"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def patched(tmp_path, name, old, new):
    """A copy of the RTL with one line changed."""
    rtl = tmp_path / "rtl"
    shutil.copytree(logic_reset.RTL, rtl)
    path = rtl / name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {name}"
    path.write_text(text.replace(old, new))
    return rtl


# lint and synthesis

def test_make_lint_passes():
    # Verilator -Wall and a generic yosys synthesis that must hold no latch
    for name in ("make", "verilator", "yosys"):
        tool(name)
    run = subprocess.run(["make", "-s", "lint"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    cells = re.search(r"^\s+(\d+) cells$", (ROOT / "build" / "logic_synth.txt").read_text(), re.MULTILINE)
    assert cells and int(cells.group(1)) > 500


def test_synthesis_refuses_a_latch():
    run = synthesise([CASES / "logic_latch.sv"])
    assert run.returncode != 0 and "selection is not empty" in run.stdout + run.stderr


# reset test

def test_reset_leaves_no_unknown_output():
    assert logic_reset.unknowns() == 0


@pytest.mark.parametrize("name, old, new, least", [
    ("sscg_divider.sv", "p <= P_NOMINAL;", "p <= p;", 4),
    ("sscg_sequencer.sv", "trim_code     <= TRIM_MID;\n            start_edges", "start_edges", 5),
])
def test_reset_finds_a_register_left_unreset(tmp_path, name, old, new, least):
    assert logic_reset.unknowns(patched(tmp_path, name, old, new)) >= least


def test_reset_figure_is_the_sum_of_its_phases():
    assert logic_reset.parse((CASES / "logic_reset_good.txt").read_text()) == 5


@pytest.mark.parametrize("name", ["logic_reset_short.txt", "logic_reset_mismatch.txt", "measure_garbled.txt"])
def test_broken_reset_output_fails(name):
    with pytest.raises(logic_reset.LogicError):
        logic_reset.parse((CASES / name).read_text())


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(logic_reset.LogicError):
        logic_reset.sources(tmp_path)


# sequencer runs on a crude plant

def smoke_failures(scenario, rtl=logic_reset.RTL):
    with tempfile.TemporaryDirectory() as scratch:
        text = logic_reset.icarus(SMOKE, logic_reset.sources(rtl), scratch, [f"+scenario={scenario}"])
    failures = re.findall(r"^smoke_failures = (\d+)$", text, re.MULTILINE)
    assert len(failures) == 1, text
    return int(failures[0]), text


@pytest.mark.parametrize("scenario", ["normal", "settle", "unreachable", "no_lock", "lost",
                                      "spread_relock", "spread_search"])
def test_smoke_run_passes(scenario):
    failures, text = smoke_failures(scenario)
    assert failures == 0, text


def test_smoke_run_catches_a_search_that_does_not_wait_for_the_spread(tmp_path):
    rtl = logic_reset.faulty_copy(ROOT / "tests" / "faults" / "sequencer_no_spread_wait.patch", tmp_path)
    failures, text = smoke_failures("spread_relock", rtl)
    assert failures > 0 and "FAIL" in text and "band search only after spread_idle" in text, text


def test_smoke_run_refuses_an_unknown_scenario():
    with tempfile.TemporaryDirectory() as scratch:
        with pytest.raises(logic_reset.LogicError):
            logic_reset.icarus(SMOKE, logic_reset.sources(), scratch, ["+scenario=bogus"])


# reference watchdog against ck_div edges moved by the MASH phase error

WATCHDOG = [ROOT / "tests" / "tb" / "sscg_watchdog_tb.sv", ROOT / "rtl" / "sscg_mash.sv",
            ROOT / "rtl" / "sscg_ref_watchdog.sv", ROOT / "rtl" / "sscg_sync.sv"]


def watchdog(*plusargs):
    with tempfile.TemporaryDirectory() as scratch:
        text = logic_reset.icarus(WATCHDOG[0], WATCHDOG[1:], scratch, plusargs)
    alarms = re.findall(r"^offset -?\d+ ps: alarms (\d+) in \d+ cycles$", text, re.MULTILINE)
    assert len(alarms) == 1, text
    return int(alarms[0]), text


@pytest.mark.parametrize("offset_ps", [-2000, -1000, 0, 1000, 2000])
def test_watchdog_quiet_with_the_reference_running(offset_ps):
    alarms, _ = watchdog("+cycles=50000", f"+offset_ps={offset_ps}")
    assert alarms == 0


def test_watchdog_fires_when_the_reference_stops():
    alarms, text = watchdog("+cycles=2000", "+offset_ps=0", "+stop_at=1000")
    delay = re.findall(r"^alarm (\d+) ck_div cycles after the reference stopped$", text, re.MULTILINE)
    assert alarms == 1 and len(delay) == 1 and 6 <= int(delay[0]) <= 9, text


# the watchdog's alarm and answer

HANDSHAKE = ROOT / "tests" / "tb" / "sscg_watchdog_handshake_tb.sv"


def handshake_failures(rtl=logic_reset.RTL):
    with tempfile.TemporaryDirectory() as scratch:
        text = logic_reset.icarus(HANDSHAKE, [Path(rtl) / "sscg_ref_watchdog.sv", Path(rtl) / "sscg_sync.sv"],
                                  scratch)
    failures = re.findall(r"^handshake_failures = (\d+)$", text, re.MULTILINE)
    assert len(failures) == 1, text
    return int(failures[0]), text


def test_watchdog_alarm_waits_for_its_answer():
    failures, text = handshake_failures()
    assert failures == 0, text


@pytest.mark.parametrize("old, new", [
    ("if (silent && answered)", "if (silent)"),
    ("ref_lost <= silent || !answered;", "ref_lost <= silent;"),
])
def test_watchdog_handshake_finds_a_broken_alarm(tmp_path, old, new):
    failures, _ = handshake_failures(patched(tmp_path, "sscg_ref_watchdog.sv", old, new))
    assert failures > 0
