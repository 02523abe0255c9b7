#!/usr/bin/env python3
"""Draws phase_noise_by_source.png from the model bench's noise_spectra.csv: phase_noise_by_source.py CSV PNG."""

import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

LABELS = {
    "oscillator": "oscillator, in loop",
    "vgm": "vgm path and OTA tails, in loop",
    "vpair": "vpair path and pair tails, in loop",
    "pump": "pump and filter R, in loop",
    "oscillator_free": "oscillator, free running",
    "vgm_free": "vgm path and OTA tails, free running",
    "vpair_free": "vpair path and pair tails, free running",
}
TITLE = "Phase noise by source at slow (model estimate, extracted core)"


def read(path):
    """Offsets and each source's spectrum; a missing or garbled file raises ValueError."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}")
    if len(rows) < 3 or not rows[0] or rows[0][0] != "offset_hz":
        raise ValueError(f"{path}: not a noise spectra file")
    names = rows[0][1:]
    try:
        data = [[float(x) for x in row] for row in rows[1:]]
    except ValueError as error:
        raise ValueError(f"{path}: {error}")
    if any(len(row) != len(names) + 1 for row in data):
        raise ValueError(f"{path}: a row has the wrong number of columns")
    if not all(math.isfinite(x) for row in data for x in row):
        raise ValueError(f"{path}: a value is not finite")
    offsets = [row[0] for row in data]
    return offsets, {name: [row[k + 1] for row in data] for k, name in enumerate(names)}


def draw(offsets, spectra, target, title=TITLE):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, values in spectra.items():
        style = "--" if name.endswith("_free") else "-"
        dbc = [10 * math.log10(v / 2) if v > 0 else float("nan") for v in values]
        axes.semilogx(offsets, dbc, style, label=LABELS.get(name, name))
    axes.axvspan(10e3, 25e6, color="0.93", zorder=0)
    axes.set_xlabel("offset from 1.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        offsets, spectra = read(argv[1])
    except ValueError as error:
        raise SystemExit(str(error))
    draw(offsets, spectra, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
