#!/usr/bin/env python3
"""Command benches of the sscg IP: python3 bench/sscg.py BENCH."""

import importlib
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model")]

BENCHES = ("tuning", "vgm", "bias", "divider", "gate", "pfd", "pfd_match", "pump", "pump_match", "loop", "model", "noise")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: sscg.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = importlib.import_module(f"bench_{argv[1]}")
    try:
        return bench.main(os.environ)
    except Exception as error:  # any failure voids the run and prints no figure
        print(f"{argv[1]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
