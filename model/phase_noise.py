"""Phase noise by source and its shaping by the closed loop, integrated to rms jitter (estimates)."""

import math

import numpy as np

from loop import open_loop

BAND = (10e3, 25e6)
HARMONICS = 8            # of the ISF fit
GRID = 256               # phases a cycle for the averages


class Isf:
    """Impulse sensitivity of the tank node, rad of phase per coulomb, from kicks at known phases.

    A Fourier series of HARMONICS harmonics is fitted by least squares, so the kicks need not
    be evenly spread.
    """

    def __init__(self, phases, values, harmonics=HARMONICS):
        phases = np.asarray(phases, float)
        values = np.asarray(values, float)
        if phases.shape != values.shape or phases.ndim != 1:
            raise ValueError("one ISF value is needed for each phase")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise ValueError("an ISF phase or value is not finite")
        harmonics = min(harmonics, (phases.size - 1) // 2)
        if harmonics < 1:
            raise ValueError("too few kicks for an ISF")
        columns = [np.ones_like(phases)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(n * phases), np.sin(n * phases)]
        self.coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
        self.harmonics = harmonics

    def __call__(self, theta):
        theta = np.asarray(theta, float)
        value = np.full_like(theta, self.coefficients[0])
        for n in range(1, self.harmonics + 1):
            value = value + self.coefficients[2 * n - 1] * np.cos(n * theta) + self.coefficients[2 * n] * np.sin(n * theta)
        return value

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def modes(isf, theta):
    """ISF of a differential current (i into outp, -i into outn) and of a common one (i into both).

    The two sides are alike half a cycle apart, so the outn ISF is the outp one shifted by pi.
    """
    return {"dm": isf(theta) - isf(theta + math.pi), "cm": isf(theta) + isf(theta + math.pi)}


def mirror_error(isf, phases, values):
    """Largest difference of outn kicks from the outp ISF half a cycle on, in % of its rms."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.shape != values.shape or phases.size == 0:
        raise ValueError("one outn reading is needed for each phase")
    return float(100 * np.max(np.abs(values - isf(phases + math.pi))) / isf.rms)


def periodic(values, theta):
    """Values at even phases of a cycle, linearly interpolated at THETA."""
    values = np.asarray(values, float)
    points = 2 * math.pi * np.arange(values.size + 1) / values.size
    return np.interp(np.mod(theta, 2 * math.pi), points, np.append(values, values[0]))


def oscillator_phase_noise(isf, low, carrier, offsets, f0, exclude_low=()):
    """Free-running phase noise S_phi(f) of each device, rad^2/Hz single-sided.

    LOW[mode][k][device] is the noise current density into the tank (A^2/Hz) over OFFSETS at
    bias point k of BIAS points evenly over the cycle; CARRIER[mode][k][device] the same at the
    carrier. The noise at an offset reaches the phase through the DC of the ISF weighted by the
    noise's own swing over the cycle, and the noise near the carrier and its harmonics (taken
    as flat) through the rest of the ISF (Hajimiri's rule, cyclostationary form). Devices in
    EXCLUDE_LOW keep only the carrier part, because their slow noise is counted elsewhere.
    """
    offsets = np.asarray(offsets, float)
    theta = 2 * math.pi * np.arange(GRID) / GRID
    shapes = modes(isf, theta)
    result = {}
    for mode in ("dm", "cm"):
        points = len(low[mode])
        if points < 2 or len(carrier[mode]) != points:
            raise ValueError("need the same bias points, two or more, for the offsets and the carrier")
        devices = set(low[mode][0])
        for k in range(points):
            if set(low[mode][k]) != devices or set(carrier[mode][k]) != devices:
                raise ValueError(f"bias point {k} has other devices than the first")
        for device in devices:
            # noise at the carrier over the cycle, and the ISF it meets
            at_carrier = np.array([carrier[mode][k][device] for k in range(points)])
            weight = shapes[mode] * np.sqrt(periodic(at_carrier, theta))
            harmonic = np.mean(weight ** 2) - np.mean(weight) ** 2
            rate = np.full(offsets.shape, harmonic)
            if device not in exclude_low:
                slow = np.array([low[mode][k][device] for k in range(points)])   # points x offsets
                for j in range(offsets.size):
                    rate[j] += np.mean(shapes[mode] * np.sqrt(periodic(slow[:, j], theta))) ** 2
            result[device] = result.get(device, 0) + rate / (2 * math.pi * offsets) ** 2
    return result


def frequency_to_phase(sensitivity, density, offsets):
    """S_phi of a voltage noise DENSITY (V^2/Hz) acting through SENSITIVITY in Hz/V."""
    offsets = np.asarray(offsets, float)
    return sensitivity ** 2 * np.asarray(density, float) / offsets ** 2


def gated_current(share, on, on_high, off, off_high):
    """Noise current of a pump that is on for SHARE of each reference cycle, A^2/Hz.

    Each state's density over the offsets (ON, OFF) is split into its white floor (ON_HIGH,
    OFF_HIGH, read well above the offsets) and the slow rest. Gating by a duty d passes d of
    the white noise (it folds) and d^2 of the slow noise (it is averaged).
    """
    if not 0 <= share <= 1:
        raise ValueError(f"pump on for {share:g} of a cycle")
    on = np.asarray(on, float)
    off = np.asarray(off, float)
    slow_on = np.clip(on - on_high, 0, None)
    slow_off = np.clip(off - off_high, 0, None)
    return share * on_high + share ** 2 * slow_on + (1 - share) * off_high + (1 - share) ** 2 * slow_off


def shaping(params, offsets):
    """Power transfers to the output phase: oscillator-side sources (the bias paths vgm and vpair
    among them) and pump current (rad^2/A^2)."""
    loop = open_loop(offsets, params)
    error = np.abs(1 / (1 + loop)) ** 2
    k_pd = params.icp / (2 * math.pi)
    pump = np.abs(params.ratio * loop / (1 + loop) / k_pd) ** 2
    return {"oscillator": error, "vgm": error, "vpair": error, "pump": pump}


def integrate(offsets, density, band=BAND):
    """Integral of DENSITY over BAND, piecewise power law between the points."""
    f = np.asarray(offsets, float)
    s = np.asarray(density, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("offsets must rise, with one density each")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the offsets do not cover the band")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise ValueError("a density is negative or not finite")
    grid = np.unique(np.clip(np.concatenate([[band[0]], f, [band[1]]]), band[0], band[1]))
    if np.all(s > 0):
        s_grid = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    else:
        s_grid = np.interp(grid, f, s)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], s_grid[:-1], s_grid[1:]):
        if min(s1, s2) <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(params, offsets, groups):
    """rms jitter of the locked output from every group's sources, and each group's share.

    GROUPS maps "oscillator", "vgm" and "vpair" to {device: free-running S_phi} and "pump" to
    {device: noise current into vctrl in A^2/Hz}.
    """
    transfer = shaping(params, offsets)
    carrier = params.ratio * params.ref_hz
    variance = {}
    spectra = {}
    devices = []
    for group, sources in groups.items():
        if group not in transfer:
            raise ValueError(f"no loop shaping for {group}")
        if not sources:
            raise ValueError(f"no sources in {group}")
        spectra[group] = np.zeros(len(offsets))
        variance[group] = 0.0
        for device, density in sources.items():
            shaped = transfer[group] * np.asarray(density, float)
            part = integrate(offsets, shaped)
            spectra[group] = spectra[group] + shaped
            variance[group] += part
            devices.append((part, group, device))
    total = sum(variance.values())
    if not total > 0:
        raise ValueError("no noise at all")
    to_ps = 1e12 / (2 * math.pi * carrier)
    result = {"jitter_ps": math.sqrt(total) * to_ps}
    for group in groups:
        result[f"share_{group}_pct"] = 100 * variance[group] / total
        result[f"{group}_ps"] = math.sqrt(variance[group]) * to_ps
    devices.sort(reverse=True)
    result["sources"] = [(group, device, 100 * part / total) for part, group, device in devices]
    result["spectra"] = {"offsets": np.asarray(offsets, float), **spectra}
    return result


def linearity(first, second):
    """Largest difference of two ISF readings at the same phases, in % of the first one's rms."""
    first = np.asarray(first, float)
    second = np.asarray(second, float)
    if first.shape != second.shape or first.size == 0:
        raise ValueError("the two readings must have the same phases")
    scale = math.sqrt(np.mean(first ** 2))
    if not scale > 0:
        raise ValueError("the first reading is zero")
    return float(100 * np.max(np.abs(second - first)) / scale)
