"""Reset test of the control logic in Icarus: output bits of sscg_logic left unknown after reset."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "tb" / "sscg_logic_reset_tb.sv"
FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)
PHASE = re.compile(r"^[^:\n]+: unknown output bits (\d+) of (\d+) \(mask [01]+\)$", re.MULTILINE)
PHASES = 5


class LogicError(RuntimeError):
    pass


def sources(rtl=RTL):
    """The RTL of sscg_logic in the order of its file list."""
    listing = Path(rtl) / "sscg_logic.f"
    if not listing.exists():
        raise LogicError(f"{listing} is missing")
    names = [line.strip() for line in listing.read_text().splitlines()]
    files = [Path(rtl) / name for name in names if name and not name.startswith("#")]
    missing = [str(f) for f in files if not f.exists()]
    if not files or missing:
        raise LogicError(f"RTL file list empty or files missing: {missing}")
    return files


def faulty_copy(patch, workdir):
    """A copy of the RTL in workdir/rtl with one deliberate test bug of tests/faults applied."""
    rtl = Path(workdir) / "rtl"
    shutil.copytree(RTL, rtl)
    run = subprocess.run(["patch", "-p1", "-d", str(workdir), "-i", str(Path(patch).resolve())],
                         capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        raise LogicError(f"{patch} does not apply:\n{run.stdout}{run.stderr}")
    return rtl


def icarus(testbench, files, workdir, plusargs=(), timeout=300):
    """Compile and run one testbench; the run's standard output, or LogicError."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    image = Path(workdir) / (Path(testbench).stem + ".vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(testbench), *map(str, files)],
                           capture_output=True, text=True, timeout=timeout)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=timeout)
    if run.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", run.stdout + run.stderr):
        raise LogicError(f"vvp failed:\n{run.stdout}{run.stderr}")
    return run.stdout


def parse(text):
    """The total of unknown output bits; every phase of the test must have reported."""
    phases = PHASE.findall(text)
    figures = FIGURE.findall(text)
    if len(phases) != PHASES or len(figures) != 1:
        raise LogicError(f"reset test output incomplete: {len(phases)} phases, {len(figures)} totals")
    total = int(figures[0])
    if total != sum(int(bits) for bits, _ in phases):
        raise LogicError("reset test total does not match its phases")
    return total


def unknowns(rtl=RTL, workdir=None):
    """Output bits of sscg_logic ever unknown after reset, over every phase of the test."""
    with tempfile.TemporaryDirectory() as scratch:
        return parse(icarus(TESTBENCH, sources(rtl), workdir or scratch))


def main():
    try:
        count = unknowns()
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
