"""ngspice runs for the command benches."""

import fcntl
import os
import queue
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these on a broken run but may still exit 0
FATAL = re.compile(
    r"^(?:.*\berror\b(?! *= *0)|.*\bfatal\b|.*timestep too small|.*singular matrix"
    r"|.*no such vector|.*could not find|.*unknown subckt|.*unknown model"
    r"|.*measure .* failed|.*simulation\(s\) aborted|.*mismatched xspice/co-simulator)",
    re.IGNORECASE | re.MULTILINE,
)


# read by ngspice from the run folder; the kit's cells need the hs and a compatibility modes
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
# what ngspice prints once it has read INIT
MODES = "Compatibility modes selected: hs a"


# CPU seconds of each finished run, by deck path
CPU_SECONDS = {}


class SpiceError(RuntimeError):
    pass


def write_init(workdir):
    """Put INIT into WORKDIR/.spiceinit by an atomic rename.

    Runs side by side share a folder: a file rewritten in place can be read empty by an
    ngspice that starts at that moment, which then runs without the compatibility modes.
    """
    init = Path(workdir) / ".spiceinit"
    if init.exists() and init.read_text() == INIT:
        return
    spare = init.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(INIT)
    os.replace(spare, init)


def corner(env=os.environ):
    """Corner settings that signoff hands to a command bench."""
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
               if not env.get(k)]
    if missing:
        raise SpiceError("not run by signoff: missing " + ", ".join(missing))
    return {
        "name": env["SIGNOFF_CORNER"],
        "dir": Path(env["SIGNOFF_DIR"]),
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp": float(env.get("SIGNOFF_TEMP", "27")),
        "process": env.get("SIGNOFF_PROCESS", ""),
    }


def head(env, title, parents=()):
    """Title line, models, cells and the parents that wire leaf cells together."""
    c = corner(env)
    lines = [f"* {title}", f".include {c['header']}", f".include {c['netlist']}"]
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in parents]
    lines.append(f".param vdd={c['vdd']}")
    return "\n".join(lines) + "\n"


def run(deck, workdir, name, max_steps=None):
    """Write DECK to WORKDIR/NAME.sp, run ngspice in batch mode and return the log.

    Any error line in the log, a non-zero exit, a missing .end or a run that did not read
    INIT fails.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if ".end" not in deck.split():
        raise SpiceError(f"{name}: deck has no .end")
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    write_init(workdir)
    hold_own_core()
    log = workdir / f"{name}.log"
    console = workdir / f"{name}.console"
    start = time.monotonic()
    with open(console, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", "-o", str(log), path.name], cwd=workdir,
                                stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[path] = usage.ru_utime + usage.ru_stime
    print(f"# ngspice {name}: {usage.ru_utime + usage.ru_stime:.1f} s CPU, "
          f"{time.monotonic() - start:.1f} s wall", flush=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += console.read_text(errors="replace")
    bad = FATAL.search(text)
    if proc.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {proc.returncode}"
        raise SpiceError(f"{name}: ngspice failed ({where}); see {log}")
    if MODES not in text:
        raise SpiceError(f"{name}: ngspice ran without the settings of .spiceinit; see {log}")
    return text


def measures(log, names):
    """Values of .meas results NAME = value from a log; a missing or failed one raises."""
    found = {}
    for name in names:
        m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not m:
            raise SpiceError(f"measure {name} missing from the log")
        found[name] = float(m.group(1))
    return found


# Runs side by side
#
# signoff runs each bench at each corner as one job, as many jobs at once as its -j allows,
# starts the next job as soon as one ends, and hands a job nothing but OMP_NUM_THREADS=1. A
# bench may therefore count on one core only, and a run that it starts beside its first takes
# a core from a pool. Under make test the pool is the folder SSCG_POOL, which holds a file for
# each core that no job of any run can use: the cores left over once the runs have their
# job slots, and the slots of each run that has ended. A run beside a bench's first one locks
# such a file for as long as it lasts, so jobs and runs beside them never outnumber the cores.
# Without SSCG_POOL (signoff sim while designing) the pool is the machine's cores as lock files
# in its temporary folder: a bench holds one for as long as its process lives, and one more
# for each run beside its first. ngspice runs of deck benches hold none there.
CORES_DIR = Path(tempfile.gettempdir()) / "sscg-cores"
POLL_S = 2.0
_own = []
_own_lock = threading.Lock()


def cores(env=os.environ):
    """Cores that the runs of every bench share: this process's, or fewer by SSCG_CORES."""
    count = len(os.sched_getaffinity(0))
    limit = env.get("SSCG_CORES")
    if limit:
        if not limit.isdigit() or int(limit) < 1:
            raise SpiceError(f"SSCG_CORES must be a whole number of at least 1, not {limit!r}")
        count = min(count, int(limit))
    return count


def pool_folder(env=os.environ):
    """The folder of free cores that make test keeps, or None outside it."""
    folder = env.get("SSCG_POOL")
    if not folder:
        return None
    folder = Path(folder)
    if not folder.is_absolute() or not folder.is_dir():
        raise SpiceError(f"SSCG_POOL must be an existing folder given by its full path, not {str(folder)!r}")
    return folder


def pool_files():
    folder = pool_folder()
    if folder is not None:
        return sorted(folder.glob("core*"))
    CORES_DIR.mkdir(parents=True, exist_ok=True)
    return [CORES_DIR / f"core{index}" for index in range(cores())]


def take_core():
    """Lock one free core of the pool, or return None when every one is held."""
    for path in pool_files():
        handle = open(path, "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def hold_own_core():
    """Hold the core that signoff gave this bench, once, for the life of the process.

    Under make test that core is the job's slot, which is never in the pool.
    """
    with _own_lock:
        if not _own:
            _own.append(None if pool_folder() is not None else take_core())


def side_by_side(tasks):
    """Call TASKS, functions of no arguments, and return what each returned, in order.

    The first task runs on the bench's own core. Every other task starts there once that
    is free, or earlier on a core that no bench holds. The first error stops new starts,
    and is raised once the running tasks have ended.
    """
    hold_own_core()
    tasks = list(tasks)
    results = [None] * len(tasks)
    done = queue.Queue()
    waiting = list(range(len(tasks)))
    running = 0
    own_free = True
    failure = None

    def start(index, lock):
        def body():
            try:
                done.put((index, lock, tasks[index](), None))
            except BaseException as error:
                done.put((index, lock, None, error))
        threading.Thread(target=body, daemon=True).start()

    while running or (waiting and failure is None):
        if failure is None:
            if own_free and waiting:
                start(waiting.pop(0), None)
                own_free, running = False, running + 1
            while waiting:
                lock = take_core()
                if lock is None:
                    break
                start(waiting.pop(0), lock)
                running += 1
        try:
            index, lock, result, error = done.get(timeout=POLL_S if waiting else None)
        except queue.Empty:
            continue
        running -= 1
        if lock is None:
            own_free = True
        else:
            lock.close()
        if error is not None:
            failure = failure or error
        results[index] = result
    if failure is not None:
        raise failure
    return results


def run_many(jobs):
    """Run JOBS, each (deck, workdir, name), side by side as cores allow; logs in order."""
    return side_by_side([lambda job=job: run(*job) for job in jobs])
