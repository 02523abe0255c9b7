"""Edges, frequency, duty, phase error and power from simulated waveforms."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def load_wrdata(path, columns):
    """Read an ngspice `wrdata` file written with `set wr_singlescale`.

    Returns the time vector and one array for each of COLUMNS signals.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            if number == 1:
                continue  # optional header line from `set wr_vecnames`
            raise MeasureError(f"{path}:{number}: not a number in {line!r}")
        if len(values) != columns + 1:
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected {columns + 1}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return t, [data[:, k] for k in range(1, columns + 1)]


def crossings(t, v, level, edge="rise"):
    """Times at which V crosses LEVEL, linearly interpolated.

    EDGE is "rise" or "fall".
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal differ in length, or are too short")
    if edge == "rise":
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def periods(t, v, level, after=0.0):
    """Rising-edge periods of V after time AFTER."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {after:g} s: no oscillation")
    return np.diff(edges)


def frequency(t, v, level, after=0.0):
    """Mean frequency over the whole periods of V after time AFTER."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {after:g} s: no oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, after=0.0):
    """Mean duty cycle of V, in percent, over whole periods after AFTER."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= after]
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges: no duty cycle")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"period at {start:g} s has {inside.size} falling edges")
        high.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


def phase_errors(ref_edges, div_edges):
    """t_div - t_ref for each divider edge, paired with the nearest reference edge.

    Positive means the divider edge comes late.
    """
    ref = np.sort(np.asarray(ref_edges, float))
    div = np.sort(np.asarray(div_edges, float))
    if ref.size < 2 or div.size < 1:
        raise MeasureError("too few edges to pair")
    spacing = np.median(np.diff(ref))
    nearest = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
    left, right = ref[nearest - 1], ref[nearest]
    pair = np.where(np.abs(div - left) <= np.abs(div - right), left, right)
    error = div - pair
    if np.any(np.abs(error) > spacing / 2):
        raise MeasureError("a divider edge lies more than half a reference period from any reference edge")
    return error


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def average(t, y, start, stop):
    """Time average of Y between START and STOP, trapezoidal."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.trapezoid(values, grid) / (stop - start))


def supply_power(t, current, vdd, start, stop):
    """Average power drawn from a supply whose source current is CURRENT.

    ngspice gives a voltage source's current flowing into its positive node,
    so a supply that delivers power shows a negative current.
    """
    i = average(t, current, start, stop)
    if i > 0:
        raise MeasureError(f"supply current is {i:g} A into the source: the sign or the probe is wrong")
    return -i * vdd
