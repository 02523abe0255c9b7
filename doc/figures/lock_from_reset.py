#!/usr/bin/env python3
"""Draws lock_from_reset.png: the loop model from reset to lock at the typical corner's fit."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model")]

import fits  # noqa: E402
import loop  # noqa: E402
import sequencer  # noqa: E402


def main():
    fit = fits.load("typical")
    run = sequencer.Sequencer(fit)
    done = run.run()
    times, vctrl, bands, levels, running = (np.array(column) for column in zip(*run.trace))
    frequency = np.where(running, fit.frequency(bands.astype(int), levels, vctrl), 0.0)
    errors_at = run.loop.ref_edges
    errors = loop.phase_errors(errors_at, run.loop.div_edges, run.loop.period)
    edges = np.asarray(run.loop.div_edges)

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 7))
    top.plot(times * 1e6, frequency / 1e9)
    top.axhline(1.0, color="grey", lw=0.5)
    top.set_ylabel("core (GHz)")
    top.set_title(f"Loop model from reset at typical: locked at {done.lock_s * 1e6:.2f} us", fontsize=10)
    figure.text(0.01, 0.005, f"model, fits from: {fit.source}", fontsize=7)
    middle.plot(times * 1e6, vctrl)
    middle.set_ylabel("vctrl (V)")
    late = edges > done.release_s
    bottom.plot(edges[late] * 1e6, errors[late] * 1e9, ".", ms=2)
    lowest = 2 / 1e9 + fit.phase_err_margin_s       # the lowest phase_err threshold at 1 GHz
    bottom.axhline(lowest * 1e9, color="grey", lw=0.5)
    bottom.axhline(-lowest * 1e9, color="grey", lw=0.5)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time from reset (us)")
    for axis in (top, middle, bottom):
        axis.axvline(done.release_s * 1e6, color="grey", ls=":", lw=0.8)
        axis.axvline(done.lock_s * 1e6, color="grey", ls="--", lw=0.8)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
