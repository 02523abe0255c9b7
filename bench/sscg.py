#!/usr/bin/env python3
"""Command benches of the sscg IP: python3 bench/sscg.py BENCH."""

import importlib
import os
import resource
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model")]

BENCHES = ("tuning", "core", "vgm", "bias", "divider", "gate", "duty", "pfd", "pfd_match", "pump", "pump_match",
           "loop", "loop_gain", "model", "logic", "flow")


# options that a bench takes as keyword arguments of its main
OPTIONS = {"--short": "short", "--whole": "whole"}


def main(argv):
    options = {OPTIONS[flag]: True for flag in argv[2:] if flag in OPTIONS}
    if len(argv) not in (2, 3) or argv[1] not in BENCHES or len(options) != len(argv) - 2:
        print(f"usage: sscg.py {{{'|'.join(BENCHES)}}} [{'|'.join(OPTIONS)}]", file=sys.stderr)
        return 2
    bench = importlib.import_module(f"bench_{argv[1]}")
    start = time.monotonic()
    try:
        return bench.main(os.environ, **options)
    except Exception as error:  # any failure voids the run and prints no figure
        print(f"{argv[1]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"# bench {argv[1]}: {cpu_seconds():.1f} s CPU, {time.monotonic() - start:.1f} s wall", flush=True)


def cpu_seconds():
    """CPU of this process, its threads and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main(sys.argv))
