"""ngspice runner: the run folder's settings reach every run, side by side too."""

from concurrent.futures import ThreadPoolExecutor

import pytest

import spice

DIVIDER = """* divider with a known answer
V1 a 0 1.8
R1 a b 3k
R2 b 0 1k
.control
op
echo "vb = $&v(b)"
.endc
.end
"""


def test_run_reads_init_and_gives_known_answer(tmp_path):
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert spice.MODES in log
    assert spice.measures(log, ["vb"])["vb"] == pytest.approx(0.45, rel=1e-6)


def test_stale_init_is_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert spice.MODES in log
    assert (tmp_path / ".spiceinit").read_text() == spice.INIT


def test_run_without_the_modes_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "INIT", "set num_threads=1\n")
    with pytest.raises(spice.SpiceError, match="without the settings"):
        spice.run(DIVIDER, tmp_path, "divider")


def test_runs_side_by_side_all_read_init(tmp_path):
    (tmp_path / ".spiceinit").write_text("* stale\n")
    with ThreadPoolExecutor(max_workers=8) as pool:
        logs = list(pool.map(lambda k: spice.run(DIVIDER, tmp_path, f"divider{k}"), range(16)))
    assert all(spice.MODES in log for log in logs)
    assert not list(tmp_path.glob(".spiceinit.*"))


def test_deck_without_end_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no .end"):
        spice.run(DIVIDER.replace(".end\n", ""), tmp_path, "divider")
