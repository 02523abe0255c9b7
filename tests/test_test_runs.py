"""make test's job slots: never more jobs than cores."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("test_runs", Path(__file__).resolve().parent.parent / "scripts" / "test_runs.py")
test_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(test_runs)

CONFIGS = ["crossings", "sscg", "vco_core"]


def slots(plan):
    return {name: jobs for lane in plan for name, jobs in lane}


def total(plan):
    return sum(test_runs.width(lane) for lane in plan)


def test_eight_cores_give_the_main_run_five_slots():
    plan = test_runs.lanes(8, CONFIGS)
    assert slots(plan) == {"unit": 1, "crossings": 1, "vco_core": 1, "sscg": 5}
    assert len(plan) == 4 and total(plan) == 8


def test_halved_main_run_leaves_spare_cores():
    plan = test_runs.lanes(8, CONFIGS, halve=True)
    assert slots(plan)["sscg"] == 2
    assert total(plan) == 5


def test_two_cores_put_the_small_runs_in_one_lane():
    plan = test_runs.lanes(2, CONFIGS)
    assert plan == [[("unit", 1), ("crossings", 1), ("vco_core", 1)], [("sscg", 1)]]


def test_one_core_runs_everything_in_turn():
    plan = test_runs.lanes(1, CONFIGS)
    assert plan == [[("unit", 1), ("crossings", 1), ("vco_core", 1), ("sscg", 1)]]


@pytest.mark.parametrize("cores", range(1, 33))
@pytest.mark.parametrize("halve", [False, True])
def test_slots_never_outnumber_the_cores(cores, halve):
    plan = test_runs.lanes(cores, CONFIGS + ["cml2cmos", "mmd_cell_tspc"], halve)
    assert 1 <= total(plan) <= cores
    assert sorted(slots(plan)) == sorted(["unit", "sscg", "crossings", "vco_core", "cml2cmos", "mmd_cell_tspc"])


def test_no_core_fails():
    with pytest.raises(ValueError):
        test_runs.lanes(0, CONFIGS)


def test_a_lane_gives_its_slots_to_the_pool_when_it_ends(tmp_path, monkeypatch):
    runs = test_runs.Runs("python3", tmp_path / "pool", tmp_path / "logs")
    runs.pool.mkdir()
    runs.logs.mkdir()
    monkeypatch.setattr(runs, "command", lambda name, jobs: ["sh", "-c", f"echo {name}; exit {int(name == 'b')}"])
    runs.lane([("a", 3), ("b", 3)])
    assert sorted(path.name for path in runs.pool.iterdir()) == ["core.a.0", "core.a.1", "core.a.2"]
    assert runs.failed == ["b"]
    assert (runs.logs / "signoff-a.log").read_text() == "a\n"
