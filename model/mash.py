"""MASH 1-1-1 delta-sigma modulator, bit-exact with the pipelined rtl/sscg_mash.sv and its
divider code in rtl/sscg_divider.sv."""

from collections import deque
from pathlib import Path

import numpy as np

WIDTH = 24
MODULUS = 1 << WIDTH
LATENCY = 3     # edges from a fraction code to its first effect on the output
RATIO_DELAY = LATENCY + 1   # the integer's delay line, as long as the fraction's path to p
RESET_RATIO = 20


def _codes(frac, cycles, modulus):
    frac = np.asarray(frac, dtype=np.int64)
    if frac.ndim == 0:
        if cycles is None:
            raise ValueError("cycles is needed with a single fraction code")
        frac = np.full(cycles, int(frac), dtype=np.int64)
    if np.any(frac < 0) or np.any(frac >= modulus):
        raise ValueError(f"fraction codes must lie in 0..{modulus - 1}")
    return frac


def _delayed(x, n):
    return np.concatenate([np.zeros(n, dtype=x.dtype), x])[:x.size]


def _unpipelined(frac, width):
    """Output y and running phase error times 2^width of the modulator without its pipeline.

    Each stage k keeps the running sum S_k of its input modulo 2^width and carries
    c_k[n] = floor(S_k[n] / M) - floor(S_k[n-1] / M); the residue of stage 1 feeds stage 2
    and that of stage 2 feeds stage 3, and

        y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3.
    """
    modulus = 1 << width
    carries = []
    stage_in = frac
    for _ in range(3):
        running = np.cumsum(stage_in)
        carries.append(np.diff(running // modulus, prepend=0))
        stage_in = running % modulus
    c1, c2, c3 = carries
    y = c1 + (c2 - _delayed(c2, 1)) + (c3 - 2 * _delayed(c3, 1) + _delayed(c3, 2))
    phase = modulus * np.cumsum(y) - np.cumsum(frac)
    return y.astype(np.int64), phase.astype(np.int64)


def mash111(frac, cycles=None, width=WIDTH):
    """Output of the pipelined modulator after each rising clock edge, from cleared registers.

    frac is one code or one code a cycle (the value before each edge). The output is the
    plain MASH 1-1-1 delayed by LATENCY edges, with zeros before.
    """
    y, _ = _unpipelined(_codes(frac, cycles, 1 << width), width)
    return _delayed(y, LATENCY)


def phase_error(frac, cycles=None, width=WIDTH):
    """Running phase error after each edge, in units of 2^-width divider steps.

    It is the running sum of the output less the running sum of the fraction, lined up
    with mash111(), and lies within +-2 divider steps.
    """
    _, phase = _unpipelined(_codes(frac, cycles, 1 << width), width)
    return _delayed(phase, LATENCY)


def divider_code_from(ratio, out):
    """The MMD code p after each rising edge of ck_div for a given MASH output sequence.

    ratio is one integer or one a cycle (the value before each edge). It passes a delay
    line of RATIO_DELAY edges, so that it reaches p together with the fraction of the same
    cycle: p is the ratio of RATIO_DELAY edges before plus out of the edge before, less 16,
    held to 0..15. The line and p start from ratio 20 (p 4).
    """
    out = np.asarray(out, dtype=np.int64)
    ratio = np.broadcast_to(np.asarray(ratio, dtype=np.int64), out.shape)
    line = np.concatenate([np.full(RATIO_DELAY, RESET_RATIO, dtype=np.int64), ratio])[:out.size]
    return np.clip(line - 16 + _delayed(out, 1), 0, 15).astype(np.int64)


def divider_code(ratio, frac, cycles=None):
    """The MMD code p after each rising edge of ck_div, from cleared registers."""
    return divider_code_from(ratio, mash111(frac, cycles))


def divider_error(p, codes):
    """Running phase of the divided clock less that asked for, in 2^-WIDTH VCO periods.

    p is the code after each edge and codes the ratio x 2^WIDTH asked for before each edge.
    A request reaches p RATIO_DELAY edges later, and the requests before the first edge
    are ratio 20.
    """
    p = np.asarray(p, dtype=np.int64)
    codes = np.asarray(codes, dtype=np.int64)
    if p.shape != codes.shape or p.ndim != 1:
        raise ValueError(f"p {p.shape} and codes {codes.shape} must be equal runs")
    asked = np.concatenate([np.full(RATIO_DELAY, RESET_RATIO << WIDTH, dtype=np.int64), codes])[:p.size]
    return np.cumsum((16 + p) * MODULUS - asked)


class Modulator:
    """The modulator one edge at a time, from the same sums as _unpipelined().

    out and phase are the values after the last edge; clear() is the RTL's enable held low.
    """

    def __init__(self, width=WIDTH):
        self.width = width
        self.modulus = 1 << width
        self.clear()

    def clear(self):
        self.residues = [0, 0, 0]
        self.last_c2 = 0
        self.last_c3 = [0, 0]      # c3 one and two edges back
        self.error = 0
        self.queue = deque([(0, 0)] * LATENCY)
        self.out = 0
        self.phase = 0

    def step(self, frac):
        if not 0 <= frac < self.modulus:
            raise ValueError(f"fraction code {frac} outside 0..{self.modulus - 1}")

        # three accumulators, each fed the residue of the one before
        carries = []
        fed = frac
        for stage in range(3):
            total = self.residues[stage] + fed
            carries.append(total >> self.width)
            self.residues[stage] = total & (self.modulus - 1)
            fed = self.residues[stage]
        c1, c2, c3 = carries

        y = c1 + (c2 - self.last_c2) + (c3 - 2 * self.last_c3[0] + self.last_c3[1])
        self.last_c2 = c2
        self.last_c3 = [c3, self.last_c3[0]]
        self.error += self.modulus * y - frac

        # pipeline delay
        self.queue.append((y, self.error))
        self.out, self.phase = self.queue.popleft()


class Divider:
    """rtl/sscg_divider.sv one ck_div edge at a time: the MASH, the ratio's delay line and p.

    With enable low the MASH is cleared and every stage of the line takes the ratio
    rounded to the nearest integer, so that a MASH stopped on the feed just below the
    ratio leaves p at the ratio itself.
    """

    def __init__(self):
        self.mash = Modulator()
        self.line = [RESET_RATIO] * RATIO_DELAY
        self.p = RESET_RATIO - 16

    def tick(self, ratio, frac, enable=True):
        p = min(max(self.line[-1] - 16 + self.mash.out, 0), 15)
        if enable:
            self.mash.step(frac)
            self.line = [ratio] + self.line[:-1]
        else:
            self.mash.clear()
            self.line = [(ratio + (frac >> (self.mash.width - 1))) % 32] * RATIO_DELAY
        self.p = p
        return p


def read_dump(path, columns=2):
    """Integer columns of a testbench dump, one row a cycle; '#' lines are comments.

    A missing file, an empty dump or any row that is not exactly `columns` integers raises,
    so a broken run never compares as a match.
    """
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} fields, got {line!r}")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not an integer row: {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return np.array(rows, dtype=np.int64)
