#!/usr/bin/env python3
"""CPU and wall time of each command bench in a signoff run: scripts/ci_shares.py build/signoff [CONFIG ...]."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^# bench (\w+): ([0-9.]+) s CPU, ([0-9.]+) s wall$", re.MULTILINE)


class SharesError(RuntimeError):
    pass


def job_times(log):
    """(bench, CPU s, wall s) from one job's command.log; a log without its line fails."""
    text = Path(log).read_text(errors="replace")
    found = LINE.findall(text)
    if len(found) != 1:
        raise SharesError(f"{log}: {len(found)} lines of bench time, not one")
    bench, cpu, wall = found[0]
    return bench, float(cpu), float(wall)


def shares(folder, configs):
    """{(config, bench): [jobs, CPU s, longest wall s]} over every job of each configuration's rows."""
    table = {}
    for config in configs:
        spec = Path(folder) / config / "spec"
        logs = sorted(spec.glob("*/**/command.log"))
        if not logs:
            raise SharesError(f"{spec}: no job logs")
        for log in logs:
            bench, cpu, wall = job_times(log)
            if log.relative_to(spec).parts[0] != bench:
                raise SharesError(f"{log}: the log is of bench {bench}")
            row = table.setdefault((config, bench), [0, 0.0, 0.0])
            row[0] += 1
            row[1] += cpu
            row[2] = max(row[2], wall)
    return table


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    configs = argv[2:] or ["sscg", "crossings", "vco_core"]
    try:
        table = shares(argv[1], configs)
    except (SharesError, OSError) as error:
        print(f"ci_shares: {error}", file=sys.stderr)
        return 1
    total = sum(row[1] for row in table.values())
    print(f"{'configuration':<12} {'bench':<12} {'jobs':>4} {'CPU min':>8} {'share':>6} {'longest wall min':>16}")
    for (config, bench), (jobs, cpu, wall) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"{config:<12} {bench:<12} {jobs:>4} {cpu / 60:>8.1f} {100 * cpu / total:>5.1f}% {wall / 60:>16.1f}")
    print(f"{'all':<12} {'':<12} {sum(row[0] for row in table.values()):>4} {total / 60:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
