#!/usr/bin/env python3
"""make test: the unit tests beside signoff run on every configuration, in job slots that never outnumber the cores."""

import argparse
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAIN = "sscg"
UNIT = "unit"


def lanes(cores, configs, halve=False):
    """Lanes of runs, each [(run, jobs), ...] run one after another in JOBS slots of its own.

    The unit tests and every configuration but the main one take one slot each, and the
    main configuration takes the rest, as long as that leaves it as many slots as the small
    runs have. With fewer cores the small runs share one lane, and with one core everything
    does. halve halves the main run's slots, as a check that the figures do not hang on how
    the jobs are packed.
    """
    if cores < 1:
        raise ValueError(f"{cores} cores")
    small = [UNIT] + [name for name in configs if name != MAIN]
    main = [name for name in configs if name == MAIN]
    if cores >= (2 if main else 1) * len(small):
        result = [[(name, 1)] for name in small]
        width = cores - len(small)
    elif cores >= 2:
        result = [[(name, 1) for name in small]]
        width = cores - 1
    else:
        return [[(name, 1) for name in small + main]]
    if main:
        result.append([(MAIN, max(1, width // 2) if halve else width)])
    return result


def width(lane):
    return max(jobs for _, jobs in lane)


class Runs:
    def __init__(self, python, pool, logs):
        self.python = python
        self.pool = pool
        self.logs = logs
        self.lock = threading.Lock()
        self.failed = []

    def release(self, name, count):
        for index in range(count):
            (self.pool / f"core.{name}.{index}").touch()

    def command(self, name, jobs):
        if name == UNIT:
            return [self.python, "-m", "pytest", "-q", "tests"]
        return ["signoff", "run", f"signoff/{name}.toml", "-j", str(jobs)]

    def run(self, name, jobs):
        log = self.logs / (f"{name}.log" if name == UNIT else f"signoff-{name}.log")
        env = dict(os.environ)
        if name == UNIT:
            env.pop("SSCG_POOL", None)      # the unit tests build pools of their own
        else:
            env["SSCG_POOL"] = str(self.pool)
        start = time.monotonic()
        with open(log, "w") as out:
            status = subprocess.run(self.command(name, jobs), cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                    stdout=out, stderr=subprocess.STDOUT).returncode
        with self.lock:
            title = "unit tests" if name == UNIT else f"signoff run signoff/{name}.toml -j {jobs}"
            print(f"\n== {title}", flush=True)
            sys.stdout.write(log.read_text(errors="replace"))
            print(f"== {name} ended after {time.monotonic() - start:.0f} s with exit status {status}", flush=True)
            if status != 0:
                self.failed.append(name)

    def lane(self, lane):
        for name, jobs in lane:
            self.run(name, jobs)
        self.release(lane[0][0], width(lane))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--halve", action="store_true", help="half the main configuration's job slots")
    parser.add_argument("--python", default="python3")
    args = parser.parse_args(argv)

    configs = sorted(path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.stem.endswith(".limits"))
    cores = len(os.sched_getaffinity(0))
    plan = lanes(cores, configs, args.halve)
    pool = ROOT / "build" / "cores"
    logs = ROOT / "build" / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    for old in list(logs.glob("signoff-*")) + list(logs.glob(f"{UNIT}.log")):
        old.unlink()
    if pool.exists():
        for old in pool.iterdir():
            old.unlink()
    pool.mkdir(parents=True, exist_ok=True)

    runs = Runs(args.python, pool, logs)
    spare = cores - sum(width(lane) for lane in plan)
    runs.release("spare", spare)
    print("== job slots on", cores, "cores:", ", ".join(f"{' then '.join(name for name, _ in lane)} {width(lane)}"
                                                      for lane in plan) + f", {spare} spare", flush=True)
    threads = [threading.Thread(target=runs.lane, args=(lane,)) for lane in plan]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    print("== pending", flush=True)
    sys.stdout.write((ROOT / "signoff" / "pending").read_text())
    if runs.failed:
        print("== failed: " + " ".join(runs.failed), flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
