"""ngspice runs for the command benches."""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these on a broken run but may still exit 0
FATAL = re.compile(
    r"^(?:.*\berror\b(?! *= *0)|.*\bfatal\b|.*timestep too small|.*singular matrix"
    r"|.*no such vector|.*could not find|.*unknown subckt|.*unknown model"
    r"|.*measure .* failed|.*simulation\(s\) aborted)",
    re.IGNORECASE | re.MULTILINE,
)


# read by ngspice from the run folder; the kit's cells need the hs and a compatibility modes
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
# what ngspice prints once it has read INIT
MODES = "Compatibility modes selected: hs a"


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
    log = workdir / f"{name}.log"
    proc = subprocess.run(["ngspice", "-b", "-o", str(log), path.name], cwd=workdir,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += proc.stdout + proc.stderr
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
