#!/usr/bin/env python3
"""Draws the datasheet's plots from a run's bench output: datasheet_plots.py BUILD_SIGNOFF_DIR OUT_DIR."""

import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase_noise_by_source  # noqa: E402

CORNERS = ("typical", "slow", "fast")
WINDOW_HZ = (0.85e9, 1.10e9)
NOMINAL_HZ = 1.0e9
DEPTH = 0.005
BAND_HZ = 100e3      # the peak power's bandwidth in the datasheet's table
MID_TRIM = 16
BANDS_GHZ = (0.7, 1.3)  # scale of the bands at mid trim, about the window
SIZE = (6.4, 4.0)   # inches at 100 dpi
DPI = 100

TUNING = "sscg/spec/tuning/{corner}/tuning_curves.csv"
PROFILE = "sscg/spec/model/typical/spread_profile.csv"
SPECTRUM = "sscg/spec/model/typical/spread_spectrum.csv"
TRANSIENT = "sscg/spec/loop/typical/loop/lock_transient.csv"
NOISE = "sscg/spec/model/slow/noise_spectra.csv"


class InputError(ValueError):
    pass


# reading

def read_table(path, columns, text=()):
    """Columns of a CSV file whose header is exactly COLUMNS, as arrays of finite numbers
    (strings for the columns in TEXT). Two rows at least."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    except (csv.Error, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}")
    if not rows or rows[0] != list(columns):
        raise InputError(f"{path}: the header is not {','.join(columns)}")
    if len(rows) < 3:
        raise InputError(f"{path}: fewer than two rows")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise InputError(f"{path}, line {number}: {len(row)} fields, not {len(columns)}")
        for name, field in zip(columns, row):
            if name in text:
                table[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{path}, line {number}: {name} is not a number: {field!r}")
            if not np.isfinite(value):
                raise InputError(f"{path}, line {number}: {name} is not finite")
            table[name].append(value)
    return {name: np.array(values) for name, values in table.items()}


def rising(path, values, name):
    if np.any(np.diff(values) <= 0):
        raise InputError(f"{path}: {name} does not rise from row to row")


def read_tuning(path):
    table = read_table(path, ("band", "trim", "vctrl_v", "frequency_hz", "lock"))
    for name in ("band", "trim", "lock"):
        if np.any(table[name] != np.round(table[name])) or np.any(table[name] < 0):
            raise InputError(f"{path}: {name} holds a value that is not a code")
    if np.any(table["frequency_hz"] <= 0):
        raise InputError(f"{path}: a frequency is not positive")
    points = list(zip(table["band"], table["trim"], table["vctrl_v"]))
    if len(set(points)) != len(points):
        raise InputError(f"{path}: a point is listed twice")
    if np.any(table["lock"] > 1):
        raise InputError(f"{path}: lock is neither 0 nor 1")
    marked = {(int(b), int(t)) for b, t, lock in zip(table["band"], table["trim"], table["lock"]) if lock}
    if len(marked) != 1:
        raise InputError(f"{path}: {len(marked)} lock codes marked, not one")
    table["lock_code"] = marked.pop()
    return table


def read_profile(path):
    table = read_table(path, ("time_s", "frequency_hz"))
    rising(path, table["time_s"], "time_s")
    if np.any(table["frequency_hz"] <= 0):
        raise InputError(f"{path}: a frequency is not positive")
    return table


def read_spectrum(path):
    table = read_table(path, ("mode", "offset_hz", "power_share"), text=("mode",))
    spectra = {}
    for mode in ("spread", "integer"):
        rows = table["mode"] == mode
        if np.count_nonzero(rows) < 2:
            raise InputError(f"{path}: no {mode} spectrum")
        rising(path, table["offset_hz"][rows], f"the {mode} offset")
        spectra[mode] = table["offset_hz"][rows], table["power_share"][rows]
    if set(table["mode"]) != set(spectra):
        raise InputError(f"{path}: modes {sorted(set(table['mode']) - set(spectra))} are unknown")
    if np.any(table["power_share"] < 0) or np.any(table["power_share"] > 1):
        raise InputError(f"{path}: a power share lies outside 0 to 1")
    for mode, spectrum in spectra.items():
        try:
            band_power(*spectrum)
        except InputError as error:
            raise InputError(f"{path}, {mode}: {error}")
    return spectra


def read_transient(path):
    table = read_table(path, ("time_s", "run_error_s", "model_error_s", "vctrl_v"))
    rising(path, table["time_s"], "time_s")
    return table


def read_noise(path):
    try:
        return phase_noise_by_source.read(path)
    except ValueError as error:
        raise InputError(str(error))


def read_all(root):
    root = Path(root)
    return {
        "tuning": {corner: read_tuning(root / TUNING.format(corner=corner)) for corner in CORNERS},
        "profile": read_profile(root / PROFILE),
        "spectrum": read_spectrum(root / SPECTRUM),
        "transient": read_transient(root / TRANSIENT),
        "noise": read_noise(root / NOISE),
    }


# drawing

def finish(figure, target, note):
    """Lay out above a caption line NOTE and write TARGET."""
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.01, note, fontsize=7, color="0.3")
    figure.savefig(target)
    plt.close(figure)


def draw_tuning(tables, target):
    figure, axes = plt.subplots(2, len(CORNERS), sharex=True, sharey="row", figsize=SIZE, dpi=DPI)
    hidden = 0
    for column, corner in enumerate(CORNERS):
        table = tables[corner]
        band, trim = table["lock_code"]
        rows = (("band", table["trim"] == MID_TRIM, f"bands at trim {MID_TRIM}"),
                ("trim", table["band"] == band, f"trims in band {band}"))
        for axis, (key, chosen, label) in zip(axes[:, column], rows):
            codes = sorted({int(code) for code in table[key][chosen]})
            curves = [code for code in codes if np.count_nonzero(chosen & (table[key] == code)) > 1]
            colours = plt.cm.viridis(np.linspace(0, 0.8, len(codes)))
            for code, colour in zip(codes, colours):
                points = chosen & (table[key] == code)
                order = np.argsort(table["vctrl_v"][points])
                vctrl, f = table["vctrl_v"][points][order], table["frequency_hz"][points][order] / 1e9
                locked = key == "trim" and code == trim
                colour = "black" if locked else colour
                axis.plot(vctrl, f, "-o", ms=2, lw=1.4 if locked else 0.8, color=colour)
                # the curves between the lowest and the highest go unlabelled to keep the labels apart
                if locked or code not in curves or code in (curves[0], curves[-1]):
                    axis.annotate(str(code), (vctrl[-1], f[-1]), xytext=(2, 0), textcoords="offset points",
                                  fontsize=6, va="center", color=colour)
            axis.axhspan(WINDOW_HZ[0] / 1e9, WINDOW_HZ[1] / 1e9, color="0.92", zorder=0)
            axis.tick_params(labelsize=7)
            axis.grid(True, alpha=0.3)
            axis.text(0.03, 0.95, label, transform=axis.transAxes, fontsize=6, va="top")
        top = table["frequency_hz"][table["trim"] == MID_TRIM] / 1e9
        hidden += np.count_nonzero((top < BANDS_GHZ[0]) | (top > BANDS_GHZ[1]))
        axes[0, column].set_title(corner, fontsize=8)
        axes[1, column].set_xlabel("vctrl (V)", fontsize=7)
        axes[1, column].set_xlim(0.4, 1.38)
    axes[0, 0].set_ylim(*BANDS_GHZ)
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (GHz)", fontsize=7)
    figure.suptitle("Oscillator tuning (extracted core), lock trim in black", fontsize=9)
    note = "Tuning bench: extracted vco_core, schematic bias and DAC. Shaded: 0.85 to 1.10 GHz."
    if hidden:
        note += f" {hidden} points at trim {MID_TRIM} off the scale."
    finish(figure, target, note)


def draw_profile(table, target):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(table["time_s"] * 1e6, table["frequency_hz"] / 1e9, lw=1)
    for level, label in ((1.0, "1.0 GHz"), (1 - DEPTH, "-0.5%")):
        axis.axhline(level * NOMINAL_HZ / 1e9, color="grey", ls="--", lw=0.7)
        axis.annotate(label, (1, level), xycoords=("axes fraction", "data"), xytext=(-2, 2),
                      textcoords="offset points", ha="right", fontsize=7, color="grey")
    axis.axvline(0, color="grey", ls=":", lw=0.8)
    axis.set_xlabel("time from the spread's start (us)")
    axis.set_ylabel("frequency, 1 us average (GHz)")
    axis.set_title("Spread profile at typical (model)", fontsize=10)
    axis.grid(True, alpha=0.3)
    finish(figure, target, "Loop model on the model bench's fit at typical: integer mode, the spread's first two "
           "triangles and its stop.")


def band_power(offsets, power, band=BAND_HZ):
    """POWER summed over each run of bins that spans BAND, as the model bench sums it for its
    peak power. Returns the runs' middle offsets and their sums."""
    spacing = offsets[1] - offsets[0]
    if not np.allclose(np.diff(offsets), spacing, rtol=1e-4, atol=0):
        raise InputError("the spectrum's bins are not evenly spaced")
    width = int(round(band / spacing))
    if width < 1:
        raise InputError(f"the spectrum's {spacing / 1e3:.1f} kHz bins are wider than {band / 1e3:g} kHz")
    window = np.ones(width)
    return np.convolve(offsets, window / width, mode="valid"), np.convolve(power, window, mode="valid")


def draw_spectrum(spectra, target):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    peaks = {}
    for mode, colour, label in (("integer", "grey", "integer mode"), ("spread", "C0", "spread on")):
        offsets, power = band_power(*spectra[mode])
        peaks[mode] = power.max()
        with np.errstate(divide="ignore"):
            axis.plot(offsets / 1e6, 10 * np.log10(power), lw=0.8, color=colour, label=label)
    spacing = spectra["spread"][0][1] - spectra["spread"][0][0]
    width = int(round(BAND_HZ / spacing))
    axis.set_ylim(-70, 3)
    axis.set_xlim(-8, 3)
    axis.set_xlabel("offset from 1.0 GHz (MHz)")
    axis.set_ylabel(f"power in {BAND_HZ / 1e3:g} kHz (dB of the total)")
    axis.set_title("Spectrum about 1.0 GHz at typical (model)", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.text(0.02, 0.95, f"spread peak {10 * np.log10(peaks['integer'] / peaks['spread']):.1f} dB "
              "under integer mode", transform=axis.transAxes, fontsize=8, va="top")
    finish(figure, target, f"Loop model at typical, Hann window. Each point sums {width} bins of "
           f"{spacing / 1e3:.1f} kHz. Two triangles, and as long in integer mode.")


def draw_transient(table, target):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                         gridspec_kw={"height_ratios": (2, 1)})
    time_ns = table["time_s"] * 1e9
    top.plot(time_ns, table["run_error_s"] * 1e9, "-o", ms=3, lw=1, label="transistors (extracted core)")
    top.plot(time_ns, table["model_error_s"] * 1e9, "--s", ms=3, lw=1, label="loop model")
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("phase error (ns)")
    top.set_title("1 ns reference step at typical, extracted core against the model", fontsize=10)
    top.legend(fontsize=8)
    bottom.plot(time_ns, table["vctrl_v"], "-o", ms=3, lw=1, color="C2")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    finish(figure, target, "Loop bench at typical: extracted vco_core and schematic blocks, against the loop model. "
           "One point a divider edge.")


def shrink(path):
    """Rewrite the PNG at PATH with a palette of 256 colours, a third of its size."""
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(256)
    small.save(path, format="PNG", optimize=True)


def draw_all(data, out):
    """Every plot into OUT, all or none: each goes to a spare name first."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = (("tuning_curves.png", draw_tuning, (data["tuning"],)),
            ("spread_profile.png", draw_profile, (data["profile"],)),
            ("spread_spectrum.png", draw_spectrum, (data["spectrum"],)),
            ("lock_transient.png", draw_transient, (data["transient"],)),
            ("phase_noise_by_source.png", phase_noise_by_source.draw, data["noise"]))
    spares = []
    try:
        for name, draw, arguments in jobs:
            spare = out / f".{name[:-4]}.spare.png"
            spares.append((spare, out / name))
            draw(*arguments, spare)
            shrink(spare)
        for spare, target in spares:
            os.replace(spare, target)
    finally:
        for spare, _ in spares:
            spare.unlink(missing_ok=True)
    return [target for _, target in spares]


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        data = read_all(argv[1])
    except InputError as error:
        print(f"datasheet_plots: {error}; no plot drawn", file=sys.stderr)
        return 1
    for target in draw_all(data, argv[2]):
        print(f"{target}: {target.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
