"""ngspice runner: the run folder's settings reach every run, side by side too."""

import fcntl
import threading
import time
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


@pytest.fixture
def pool(tmp_path, monkeypatch):
    """A core pool of its own, with three cores and a short poll."""
    monkeypatch.setattr(spice, "CORES_DIR", tmp_path / "cores")
    monkeypatch.setattr(spice, "_own", [])
    monkeypatch.setattr(spice, "POLL_S", 0.05)
    monkeypatch.setenv("SSCG_CORES", "3")
    monkeypatch.delenv("SSCG_POOL", raising=False)
    return tmp_path / "cores"


class Load:
    """Tasks that note how many of them run at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.now = 0
        self.most = 0
        self.started = []

    def task(self, value, seconds=0.2, fail=False):
        def body():
            with self.lock:
                self.started.append(value)
                self.now += 1
                self.most = max(self.most, self.now)
            time.sleep(seconds)
            with self.lock:
                self.now -= 1
            if fail:
                raise spice.SpiceError(f"task {value} failed")
            return value
        return body


def hold(pool, count, first=0):
    """Hold COUNT cores of the pool from FIRST on, as other benches would."""
    pool.mkdir(parents=True, exist_ok=True)
    held = []
    for index in range(first, first + count):
        handle = open(pool / f"core{index}", "a")
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        held.append(handle)
    return held


def test_side_by_side_keeps_order_and_uses_every_free_core(pool):
    load = Load()
    results = spice.side_by_side([load.task(k, seconds=0.3 - 0.05 * k) for k in range(6)])
    assert results == list(range(6))
    assert load.most == 3


def test_side_by_side_leaves_cores_held_by_other_benches(pool):
    held = hold(pool, 2)
    load = Load()
    assert spice.side_by_side([load.task(k) for k in range(4)]) == [0, 1, 2, 3]
    assert load.most == 1
    for handle in held:
        handle.close()


def test_side_by_side_takes_a_core_once_it_is_freed(pool):
    held = hold(pool, 3)
    load = Load()
    threading.Timer(0.3, held[2].close).start()
    spice.side_by_side([load.task(k, seconds=0.6) for k in range(3)])
    assert load.most == 2


def test_side_by_side_error_stops_new_starts(pool, monkeypatch):
    monkeypatch.setenv("SSCG_CORES", "1")
    load = Load()
    with pytest.raises(spice.SpiceError, match="task 1 failed"):
        spice.side_by_side([load.task(0), load.task(1, fail=True), load.task(2)])
    assert load.started == [0, 1]


def test_side_by_side_releases_its_spare_cores(pool):
    load = Load()
    spice.side_by_side([load.task(k) for k in range(3)])
    assert spice._own[0] is not None
    held = hold(pool, 2, first=1)      # core0 stays with this process
    assert len(held) == 2


def test_garbled_core_count_fails(pool, monkeypatch):
    monkeypatch.setenv("SSCG_CORES", "two")
    with pytest.raises(spice.SpiceError, match="SSCG_CORES"):
        spice.cores()


def test_run_many_gives_each_log_in_order(pool, tmp_path):
    decks = [(DIVIDER.replace("1.8", str(volts)), tmp_path / "runs", f"divider{k}")
             for k, volts in enumerate((0.4, 1.2, 2.0))]
    logs = spice.run_many(decks)
    found = [spice.measures(log, ["vb"])["vb"] for log in logs]
    assert found == pytest.approx([0.1, 0.3, 0.5], rel=1e-6)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(DIVIDER.replace("R2 b 0 1k", "X2 b 0 nosuchcell"), tmp_path, "divider")


def test_fatal_lines():
    stale = "Warning: mismatched XSPICE/co-simulator input counts: 41/40\n"
    assert spice.FATAL.search(stale)
    assert spice.FATAL.search("Error: no such vector v(foo)\n")
    assert not spice.FATAL.search("Override trtol to 7 for xspice 'A' devices\nerror = 0\n")


@pytest.fixture
def make_pool(tmp_path, monkeypatch):
    """make test's pool folder with COUNT free cores."""
    def build(count):
        folder = tmp_path / "free"
        folder.mkdir()
        for index in range(count):
            (folder / f"core.unit.{index}").touch()
        monkeypatch.setenv("SSCG_POOL", str(folder))
        monkeypatch.setattr(spice, "_own", [])
        monkeypatch.setattr(spice, "POLL_S", 0.05)
        return folder
    return build


def test_pool_of_make_test_takes_only_its_free_cores(make_pool):
    make_pool(2)
    load = Load()
    assert spice.side_by_side([load.task(k) for k in range(5)]) == list(range(5))
    assert load.most == 3                 # the job's own slot and the two free cores
    assert spice._own == [None]


def test_empty_pool_of_make_test_runs_one_after_another(make_pool):
    make_pool(0)
    load = Load()
    spice.side_by_side([load.task(k) for k in range(3)])
    assert load.most == 1


def test_pool_of_make_test_takes_a_core_added_when_a_run_ends(make_pool):
    folder = make_pool(0)
    load = Load()
    threading.Timer(0.2, (folder / "core.crossings.0").touch).start()
    spice.side_by_side([load.task(k, seconds=0.6) for k in range(3)])
    assert load.most == 2


def test_pool_of_make_test_leaves_the_machine_pool_alone(make_pool, pool):
    make_pool(1)
    held = hold(pool, 3)                  # every core of the machine pool held elsewhere
    load = Load()
    spice.side_by_side([load.task(k) for k in range(2)])
    assert load.most == 2
    for handle in held:
        handle.close()


@pytest.mark.parametrize("value", ["build/cores", "/no/such/folder"])
def test_garbled_pool_folder_fails(monkeypatch, value):
    monkeypatch.setenv("SSCG_POOL", value)
    with pytest.raises(spice.SpiceError, match="SSCG_POOL"):
        spice.pool_folder()
