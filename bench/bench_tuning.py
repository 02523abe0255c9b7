"""Oscillator tuning bench: band and trim search, Kvco, range, trim folds, coverage and overlap."""

import csv
from pathlib import Path

import numpy as np

import measure
import spice
from core_deck import (BAND_PINS, BANDS, LOCK_HZ, TRIMS, VCTRL_HIGH, VCTRL_LOW, VCTRL_MID, Core, absent,
                       band_search, bits, core_from, kvco, kvco_points, trim_search)

WINDOW = (0.85e9, 1.10e9)
COVERAGE_STEP = 25e6    # coverage targets across WINDOW, both ends included
SHORT_STEP = 125e6      # the same in the short mode: both ends and the middle
FOLD_TRIM = 24          # the top band also runs here at the top of the window, where folds began
TAILS = (("ota1", "c_xota1_tail"), ("ota2", "c_xota2_tail"), ("pair", "c_xtail"))   # label, drain net


def overlap_pct(curves, window=WINDOW):
    """Least overlap, in percent, of adjacent trim curves that reach WINDOW.

    CURVES maps trim code to (f at vctrl low, f at vctrl high). Overlap is how far curve k
    reaches above the start of curve k+1, as a share of that start. A curve k+1 that does not
    lie above curve k at both ends is a fold, not an overlap: the pair then counts with the
    share by which k+1 falls short of k, which is zero or less.
    """
    codes = sorted(curves)
    if len(codes) < 2:
        raise measure.MeasureError("fewer than two trim curves")
    least = None
    for lower, upper in zip(codes[:-1], codes[1:]):
        if upper != lower + 1:
            raise measure.MeasureError(f"trim codes {lower} and {upper} are not adjacent")
        (start_low, top), (start, top_up) = curves[lower], curves[upper]
        if top < window[0] or start > window[1]:
            continue
        if start <= start_low or top_up <= top:
            share = 100.0 * min(start / start_low - 1, top_up / top - 1)
        else:
            share = 100.0 * (top - start) / start
        least = share if least is None else min(least, share)
    if least is None:
        raise measure.MeasureError("no adjacent trim curves reach the window")
    return least


def trim_folds(known):
    """Number of trim codes that do not raise the frequency.

    KNOWN maps (band, trim, vctrl) to frequency. In each band at each vctrl the simulated codes
    are taken in order, and each code whose frequency is not above the code below it counts.
    """
    rows = {}
    for key, f in known.items():
        if len(key) != 3 or not all(np.isfinite(np.asarray(key, float))) or not np.isfinite(f):
            raise measure.MeasureError(f"bad tuning point {key}: {f}")
        band, trim, vctrl = key
        if int(trim) != trim or not 0 <= trim <= max(TRIMS):
            raise measure.MeasureError(f"trim code {trim} out of range")
        rows.setdefault((band, vctrl), {})[int(trim)] = f
    folds = 0
    for row in rows.values():
        codes = sorted(row)
        folds += sum(row[upper] <= row[lower] for lower, upper in zip(codes[:-1], codes[1:]))
    return folds


def coverage_pct(targets, codes, curves):
    """Share of TARGETS, in percent, that the vctrl window reaches at the searched codes.

    CODES gives (band, trim) for each target and CURVES maps (band, trim) to (f at vctrl low,
    f at vctrl high).
    """
    if not targets or len(codes) != len(targets):
        raise measure.MeasureError("coverage needs one searched code for each target")
    reached = 0
    for target, code in zip(targets, codes):
        low, high = curves[code]
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise measure.MeasureError(f"curve at {code} does not rise with vctrl: {low:.4g}, {high:.4g}")
        reached += low <= target <= high
    return 100.0 * reached / len(targets)


def extremes(known):
    """Lowest and highest frequency over every simulated point."""
    values = np.asarray(list(known.values()), float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("no valid tuning points")
    return values.min(), values.max()


def write_points(path, known, lock):
    """Every simulated point of KNOWN, sorted by band, trim and vctrl, as a CSV file; the
    points at LOCK, the searched (band, trim), are marked."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "trim", "vctrl_v", "frequency_hz", "lock"])
        for (band, trim, vctrl), f in sorted(known.items()):
            out.writerow([int(band), int(trim), f"{vctrl:.4f}", f"{f:.6e}", int((band, trim) == tuple(lock))])


def margin_deck(env, trim, levels):
    """Operating point of the core at TRIM in every band, with each tail's Vds less its Vdsat."""
    vdd = spice.corner(env)["vdd"]
    vgm, vpair, vvar = levels
    text = spice.head(env, f"vco_core tails at trim {trim}", absent(env, ("vco_core",)))
    text += f"""
Vdd vdd 0 {{vdd}}
Vgm vgm 0 {vgm:.5f}
Vpair vpair 0 {vpair:.5f}
Vvar vvar 0 {vvar:.5f}
Vctrl vctrl 0 {VCTRL_MID}
Xcore vdd 0 vctrl vgm vpair vvar band3 band2 band1 band0 outp outn vco_core
"""
    for name in BAND_PINS:
        text += f"V{name} {name} 0 0\n"
    text += ".control\nset num_threads=1\n"
    devices = tail_devices(Path(spice.corner(env)["netlist"]).read_text())
    for band in BANDS:
        for name, level in zip(BAND_PINS, bits(band, len(BAND_PINS))):
            text += f"alter V{name} dc = {vdd * level:.3f}\n"
        text += "op\n"
        for label, _ in TAILS:
            vector = f"@m.xcore.{devices[label]}.msky130_fd_pr__nfet_01v8"
            text += f"let {label}{band} = {vector}[vds] - {vector}[vdsat]\n"
            text += f"echo \"margin_{label}{band} = $&{label}{band}\"\n"
    text += ".endc\n.end\n"
    return text


def tail_devices(netlist):
    """Label to the path in vco_core of one device (or finger) of each tail in TAILS."""
    # a finger listed turned round would read a negative vds
    found = {tail.terminals["d"]: next((f.path for f in tail.fingers if not f.turned), None)
             for tail in core_from(netlist, BAND_PINS).tails}
    found = {drain: path for drain, path in found.items() if path}
    missing = [drain for _, drain in TAILS if drain not in found]
    if missing:
        raise measure.MeasureError(f"no tail device on {', '.join(missing)} in vco_core")
    return {label: found[drain] for label, drain in TAILS}


def margin_from_log(log):
    """Least of the tails' margins that margin_deck prints; a missing one raises."""
    names = [f"margin_{label}{band}" for band in BANDS for label, _ in TAILS]
    found = spice.measures(log, names)
    if not all(np.isfinite(v) for v in found.values()):
        raise measure.MeasureError("a tail margin is not finite")
    return min(found.values())


def tail_margin(core, trim=max(TRIMS)):
    """Least Vds margin over saturation, in V, of the OTA and pair tails at TRIM in every band."""
    core.settle([trim])
    return margin_from_log(spice.run(margin_deck(core.env, trim, core.levels[trim]), core.workdir, "tuning_tails"))


def main(env, short=False):
    """Search, Kvco, coverage and overlap at a main corner, and every point to tuning_curves.csv;
    SHORT leaves out the overlap and the file."""
    where = spice.corner(env)["dir"]
    core = Core(env, where)

    # every target through the search, 1.0 GHz among them
    step = SHORT_STEP if short else COVERAGE_STEP
    targets = list(np.linspace(*WINDOW, round((WINDOW[1] - WINDOW[0]) / step) + 1))
    lock = LOCK_HZ if short else targets[int(np.argmin([abs(t - LOCK_HZ) for t in targets]))]
    if lock != LOCK_HZ:
        raise measure.MeasureError(f"the coverage targets miss {LOCK_HZ / 1e9:g} GHz")
    asked = targets + [LOCK_HZ] if short else targets
    bands = band_search(core, asked)
    trims = trim_search(core, asked, bands)
    band, trim = bands[asked.index(LOCK_HZ)], trims[asked.index(LOCK_HZ)]
    codes = list(zip(bands, trims))[:len(targets)]

    # The lowest band and trim at the low end and the highest band at the high end are the
    # extremes, at trims 24 and 31 because the top codes folded there once.
    ends = [(min(BANDS), min(TRIMS), VCTRL_LOW), (max(BANDS), max(TRIMS), VCTRL_HIGH),
            (max(BANDS), FOLD_TRIM, VCTRL_HIGH)]

    # the rest in one batch: ends, curves of the searched codes and their neighbours, Kvco
    pairs = set()
    if not short:
        pairs = {(b, t + d) for b, t in codes for d in (-1, 1) if min(TRIMS) <= t + d <= max(TRIMS)}
    slopes = [(band, trim, v) for vctrl in (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH) for v in kvco_points(vctrl)]
    curves = [(b, t, v) for b, t in sorted(set(codes) | pairs) for v in (VCTRL_LOW, VCTRL_HIGH)]
    core.frequencies(ends + curves + slopes)

    f_lock = core.frequency(band, trim, VCTRL_MID)
    print(f"lock_band = {band}")
    print(f"lock_trim = {trim}")
    print(f"lock_freq_ghz = {f_lock / 1e9:.4f}")
    for vctrl, name in ((VCTRL_LOW, "045"), (VCTRL_MID, "085"), (VCTRL_HIGH, "125")):
        print(f"kvco_{name}_mhz_per_v = {kvco(core, band, trim, vctrl) / 1e6:.2f}")

    # targets reached through the search and then the vctrl window
    ranges = {code: (core.known[(*code, VCTRL_LOW)], core.known[(*code, VCTRL_HIGH)]) for code in set(codes)}
    print(f"coverage_pct = {coverage_pct(targets, codes, ranges):.1f}")

    # overlap of each searched code with its neighbours
    if not short:
        overlaps = []
        for searched in sorted(set(b for b, _ in codes)):
            known = sorted(t for b, t in pairs | set(codes) if b == searched)
            ranges = {t: (core.known[(searched, t, VCTRL_LOW)], core.known[(searched, t, VCTRL_HIGH)])
                      for t in known}
            runs = np.split(np.array(known), np.nonzero(np.diff(known) != 1)[0] + 1)
            for run in runs:
                if run.size > 1:
                    try:
                        overlaps.append(overlap_pct({int(t): ranges[int(t)] for t in run}))
                    except measure.MeasureError:
                        continue
        if not overlaps:
            raise measure.MeasureError("no searched band reaches the overlap window")
        print(f"band_overlap_pct = {min(overlaps):.2f}")
        print(f"overlap_bands = {len(set(b for b, _ in codes))}")

    low, high = extremes(core.known)
    print(f"range_low_ghz = {low / 1e9:.4f}")
    print(f"range_high_ghz = {high / 1e9:.4f}")
    if not short:
        sweep = core.frequencies(ends)
        print(f"sweep_low_ghz = {min(sweep) / 1e9:.4f}")
        print(f"sweep_high_ghz = {max(sweep) / 1e9:.4f}")
    print(f"trim_folds = {trim_folds(core.known)}")
    print(f"tail_margin_mv = {tail_margin(core) * 1e3:.1f}")
    print(f"swing_min_mv = {min(core.swing.values()) * 1e3:.1f}")
    print(f"swing_lock_mv = {core.swing[(band, trim, VCTRL_MID)] * 1e3:.1f}")
    print(f"core_ma = {core.current[(band, trim, VCTRL_MID)] * 1e3:.3f}")
    print(f"tuning_points = {len(core.known)}")
    if not short:
        write_points(where / "tuning_curves.csv", core.known, (band, trim))
    return 0
