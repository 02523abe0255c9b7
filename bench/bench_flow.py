"""Flow bench: the stock OpenROAD flow on the control logic, sky130hd, slow and fast corners in one run."""

import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "sscg_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "stop")     # stop: the stop rule's path, one of the setup paths
WORST = ("setup", "hold")

# every sky130_fd_sc_hd flip-flop: df*, edf*, sdf* and sedf*, never a latch or a delay cell
FLOP = re.compile(r"^\s*sky130_fd_sc_hd__s?e?df[a-z]+_\d+\s+\S+\s*\(", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
ROUTED = "Complete detail routing"
TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.MULTILINE)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no {what}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise measure.MeasureError(f"{path}: empty {what}")
    return text


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{path}: {text!r} is not finite")
    return value


def read_corner_slack(path):
    """({corner: worse of setup and hold slack}, {(corner, check): slack}) in ns.

    The report holds one line "CORNER CHECK SLACK" for each corner and check, and nothing else.
    The stop rule's slack must be there, as it shows that the path is timed, but it is one of
    the setup paths and cannot be the worst.
    """
    text = read_text(path, "corner slack report")
    slack = {}
    for row, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise measure.MeasureError(f"{path}:{row}: unexpected line {line!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise measure.MeasureError(f"{path}:{row}: {key[0]} {key[1]} given twice")
        slack[key] = number(fields[2], path)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise measure.MeasureError(f"{path}: no slack for {', '.join(missing)}")
    return {corner: min(slack[(corner, check)] for check in WORST) for corner in CORNERS}, slack


def read_route_violations(path):
    """Violations left by the last iteration of the last detailed routing, from the flow's log."""
    text = read_text(path, "routing log")
    if ROUTED not in text:
        raise measure.MeasureError(f"{path}: detailed routing did not complete")
    counts = []
    for line in text.rsplit(ROUTED, 1)[0].splitlines():
        if "Number of violations" in line:
            found = VIOLATIONS.search(line)
            if not found:
                raise measure.MeasureError(f"{path}: unreadable count {line.strip()!r}")
            counts.append(int(found.group(1)))
    if not counts:
        raise measure.MeasureError(f"{path}: no violation count before the end of detailed routing")
    return counts[-1]


def read_power(path):
    """Total power in mW from an OpenSTA power report (watts)."""
    text = read_text(path, "power report")
    totals = TOTAL.findall(text)
    if len(totals) != 1:
        raise measure.MeasureError(f"{path}: {len(totals)} lines of total power, expected one")
    internal, switching, leakage, total = (number(field, path) for field in totals[0].split())
    if min(internal, switching, leakage, total) < 0 or not math.isclose(internal + switching + leakage, total,
                                                                        rel_tol=0.01, abs_tol=1e-9):
        raise measure.MeasureError(f"{path}: total {total} W is not the sum of its parts")
    return total * 1e3


def count_flops(path):
    """Flip-flop instances in a routed netlist; a netlist without a module or an end raises."""
    text = read_text(path, "netlist")
    if not re.search(r"^module\s", text, re.MULTILINE) or not re.search(r"^endmodule\b", text, re.MULTILINE):
        raise measure.MeasureError(f"{path}: not a whole netlist")
    return len(FLOP.findall(text))


def run_flow(workdir):
    """Run the flow into WORKDIR; its output goes to flow.log there. Returns (wall, CPU) seconds."""
    log = workdir / "flow.log"
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        status = subprocess.run(["sh", str(RUN), str(workdir)], cwd=ROOT, stdin=subprocess.DEVNULL,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise RuntimeError(f"flow failed with exit {status}; end of {log}:\n{tail}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, cpu


def main(env):
    workdir = Path(env["SIGNOFF_DIR"]) if env.get("SIGNOFF_DIR") else Path(tempfile.mkdtemp(prefix="flow_"))
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # the flow keeps its one core busy, so no side-by-side run of another bench may take it
    spice.hold_own_core()
    wall, cpu = run_flow(workdir)

    orfs = workdir / "orfs"
    reports = orfs / "reports" / DESIGN
    worst, slack = read_corner_slack(reports / "6_corner_slack.rpt")
    violations = read_route_violations(orfs / "logs" / DESIGN / "5_2_route.log")
    power = read_power(reports / "6_power_typical.rpt")
    flops = count_flops(orfs / "results" / DESIGN / "6_final.v")

    for (corner, check), value in sorted(slack.items()):
        print(f"# {corner} {check} slack {value:.3f} ns")
    print(f"# flow: {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    print(f"flops = {flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
