"""MASH 1-1-1 delta-sigma modulator, bit-exact with rtl/mash111.sv and rtl/sscg_loop_top.sv."""

from pathlib import Path

import numpy as np

WIDTH = 24
MODULUS = 1 << WIDTH


def mash111(frac, cycles=None, width=WIDTH):
    """Output of the modulator after each rising clock edge, starting from cleared accumulators.

    frac is one 24-bit code or one code a cycle. Each stage k keeps the running sum S_k of
    its input modulo 2^width and carries c_k[n] = floor(S_k[n] / M) - floor(S_k[n-1] / M),
    the residue of stage 1 feeds stage 2 and that of stage 2 feeds stage 3, and

        y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3.
    """
    modulus = 1 << width
    frac = np.asarray(frac, dtype=np.int64)
    if frac.ndim == 0:
        if cycles is None:
            raise ValueError("cycles is needed with a single fraction code")
        frac = np.full(cycles, int(frac), dtype=np.int64)
    if np.any(frac < 0) or np.any(frac >= modulus):
        raise ValueError(f"fraction codes must lie in 0..{modulus - 1}")

    carries = []
    stage_in = frac
    for _ in range(3):
        running = np.cumsum(stage_in)
        wraps = running // modulus
        carries.append(np.diff(wraps, prepend=0))
        stage_in = running % modulus
    c1, c2, c3 = carries

    def delayed(x, n):
        return np.concatenate([np.zeros(n, dtype=x.dtype), x])[:x.size]

    y = c1 + (c2 - delayed(c2, 1)) + (c3 - 2 * delayed(c3, 1) + delayed(c3, 2))
    return y.astype(np.int64)


def divider_code(ratio, frac, cycles=None):
    """The MMD code p after each rising edge of ck_div: ratio + y - 16 one cycle late, held to 0..15.

    Before the first edge after reset p holds 4 (ratio 20).
    """
    y = mash111(frac, cycles)
    previous = np.concatenate([[0], y])[:y.size]
    return np.clip(ratio - 16 + previous, 0, 15).astype(np.int64)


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
