"""The CI-time note's shares by bench, from the jobs' logs."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("ci_shares", Path(__file__).resolve().parent.parent / "scripts" / "ci_shares.py")
ci_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_shares)


def job(root, config, bench, where, cpu, wall, name=None):
    folder = root / config / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"# ngspice x: 1.0 s CPU, 1.0 s wall\nfigure = 1\n"
                                        f"# bench {name or bench}: {cpu} s CPU, {wall} s wall\n")


def test_known_sums_and_longest_wall(tmp_path):
    job(tmp_path, "sscg", "loop", "typical", 120.0, 90.0)
    job(tmp_path, "sscg", "loop", "fast", 300.0, 200.0)
    job(tmp_path, "sscg", "duty", "typical/sample3", 30.0, 31.0)
    job(tmp_path, "crossings", "loop", "hot", 60.0, 40.0)
    table = ci_shares.shares(tmp_path, ["sscg", "crossings"])
    assert table[("sscg", "loop")] == [2, 420.0, 200.0]
    assert table[("sscg", "duty")] == [1, 30.0, 31.0]
    assert table[("crossings", "loop")] == [1, 60.0, 40.0]


def test_longest_wall_in_either_order(tmp_path):
    job(tmp_path, "sscg", "pfd", "typical", 10.0, 50.0)
    job(tmp_path, "sscg", "pfd", "slow", 10.0, 20.0)
    assert ci_shares.shares(tmp_path, ["sscg"])[("sscg", "pfd")][2] == 50.0


def test_log_without_its_line_fails(tmp_path):
    folder = tmp_path / "sscg" / "spec" / "model" / "slow"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("jitter_ps = 10.6\n")
    with pytest.raises(ci_shares.SharesError, match="0 lines"):
        ci_shares.shares(tmp_path, ["sscg"])


def test_garbled_line_fails(tmp_path):
    folder = tmp_path / "sscg" / "spec" / "model" / "slow"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# bench model: ten s CPU, 1.0 s wall\n")
    with pytest.raises(ci_shares.SharesError):
        ci_shares.shares(tmp_path, ["sscg"])


def test_log_of_another_bench_fails(tmp_path):
    job(tmp_path, "sscg", "tuning", "typical", 1.0, 1.0, name="duty")
    with pytest.raises(ci_shares.SharesError, match="bench duty"):
        ci_shares.shares(tmp_path, ["sscg"])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ci_shares.SharesError, match="no job logs"):
        ci_shares.shares(tmp_path, ["sscg"])
