#!/usr/bin/env python3
"""Merge the fingers of each transistor in Magic's extraction: scripts/merge_fingers.py IN OUT

Magic writes one device a finger. Fingers on the same four nets with the same model, width and
length are one device of the schematic, so they become one instance with nf fingers and summed
junction areas. ngspice then evaluates 65 transistors in the core, not 295, and runs about
2.7 times faster. Every other line is kept as it is.
"""

import re
import sys
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__(?:special_)?[np]fet_", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")
SUPPLIES = ("vss", "vdd", "0", "gnd")


class MergeError(ValueError):
    pass


def parse(line):
    """Name, nets, model and parameters of a subcircuit call."""
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(plain) < 2:
        raise MergeError(f"garbled instance {line!r}")
    return words[0], plain[:-1], plain[-1], params


def number(text):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"parameter {text!r} is no plain number") from None


def merge(text):
    """TEXT with the fingers of each transistor merged, in the order of first appearance."""
    out = []
    devices = {}
    for line in text.splitlines():
        if line[:1].lower() != "x":
            out.append(line)
            continue
        name, nets, model, params = parse(line)
        if not FET.match(model):
            out.append(line)
            continue
        if len(nets) != 4 or "w" not in params or "l" not in params:
            raise MergeError(f"{name}: a transistor needs four nets, w and l")
        drain, gate, source, bulk = nets
        # the same finger may be listed with drain and source either way round
        if drain.lower() in SUPPLIES or (source.lower() not in SUPPLIES and drain > source):
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        if key not in devices:
            devices[key] = {"name": name, "count": 0, **{p: 0.0 for p in SUMMED}}
            out.append(key)
        device = devices[key]
        if number(params.get("nf", "1")) != 1 or "m" in params or "mult" in params:
            raise MergeError(f"{name}: already merged or multiplied")
        device["count"] += 1
        for p in SUMMED:
            device[p] += number(params.get(p, "0"))
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, drain, gate, source, bulk, width, length = item
        device = devices[item]
        count = device["count"]
        lines.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} "
                     f"w={number(width) * count:.6g} l={length} nf={count} "
                     + " ".join(f"{p}={device[p]:.6g}" for p in SUMMED))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge_fingers: {source} is missing", file=sys.stderr)
        return 1
    text = source.read_text()
    if ".subckt" not in text.lower():
        print(f"merge_fingers: {source} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        Path(argv[2]).write_text(merge(text))
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
