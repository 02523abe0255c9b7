"""Block fits of the loop at each corner, from the generated table beside this file.

The oscillator's frequency is taken as a product of three measured curves:

    f(band, trim, vctrl) = F[band] * T(trim) * V(vctrl)
    T(trim)  = 1 + s1 (trim - 16) + s2 (trim - 16)^2
    V(vctrl) = 1 + k1 (vctrl - VFIT) + k2 (vctrl - VFIT)^2

F[band] is the frequency at mid trim and VFIT (0.85 V) for each of the 16 bands. Bands that
were not measured are interpolated in log f over the code, and extrapolated with the slope of
the nearest two measured bands. A band measured at 0 Hz does not oscillate and stays at 0 Hz.
T is a least-squares parabola through the trims measured in one band, normalised to mid trim,
and V the least-squares parabola through the vctrl points at the chosen codes, normalised at
VFIT. So Kvco scales with the frequency of the codes, and a fractional trim (vgm
on its way between codes) gives a frequency between theirs. vgm_zero_code is where vgm = 0 lies
on the trim scale, the level from which vgm rises when the bias starts. Below code 0 the fit has
no data, and the core is taken as stopped there.

The pump's up and dn currents are measured over vctrl, so that they fall where the pump runs
out of compliance; icp_up_a and icp_dn_a are their values at VFIT.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from loop import LoopParams

TABLE = Path(__file__).resolve().parent / "fits_table.toml"
CORNERS = ("typical", "slow", "fast", "hot", "cold")
# Each corner's own temperature. A fit measured at a corner's process, supply and passives but at
# the other end of the temperature range is a section of its own, for the logic bench's drift cases.
CORNER_TEMPS = {"typical": 27, "slow": 125, "fast": -40, "hot": 125, "cold": -40}
OTHER_END = {"fast_125c": ("fast", 125), "slow_n40c": ("slow", -40)}
SECTIONS = CORNERS + tuple(OTHER_END)
BANDS = 16
TRIMS = 32
MID_TRIM = 16
VFIT = 0.85

# figures of the table, with their units
SCALARS = ("icp_up_a", "icp_dn_a", "r_ohm", "c1_f", "c2_f", "vgm_tau_s", "fast_tau_s",
           "fast_injection_codes", "vgm_zero_code", "bias_start_s", "pfd_reset_s", "phase_err_delay_s",
           "phase_err_margin_s", "vhold_v")
SIGNED = ("fast_injection_codes", "vgm_zero_code")
LISTS = ("band_codes", "band_hz", "trim_codes", "trim_hz", "vctrl_v", "vctrl_hz")
CODES = ("trim_band", "kvco_band", "kvco_trim")
PUMP = ("pump_v", "pump_up_a", "pump_dn_a")     # optional: without them the pump is ideal
GRIDS = ("band_codes", "trim_codes", "vctrl_v", "pump_v")
DRIFT_FLOOR = {"fast_injection_codes": 1.0, "vgm_zero_code": float(TRIMS)}    # scale of drift_pct, in codes


class FitError(ValueError):
    pass


def _curve(x, y, degree):
    """Least-squares polynomial, lowest order first."""
    return np.polynomial.polynomial.polyfit(np.asarray(x, float), np.asarray(y, float), degree)


@dataclass
class Fit:
    corner: str
    figures: dict
    band_hz: np.ndarray = field(init=False)
    trim_curve: np.ndarray = field(init=False)
    vctrl_curve: np.ndarray = field(init=False)

    def __post_init__(self):
        f = self.figures
        missing = [k for k in SCALARS + LISTS + CODES if k not in f]
        if missing:
            raise FitError(f"{self.corner}: missing " + ", ".join(missing))
        for name in SCALARS:
            if not (isinstance(f[name], (int, float)) and math.isfinite(f[name])):
                raise FitError(f"{self.corner}: {name} is not a finite number")
        for name in SCALARS:
            if name not in SIGNED and f[name] <= 0:
                raise FitError(f"{self.corner}: {name} must be positive, got {f[name]}")
        for name in LISTS:
            values = np.asarray(f[name], float)
            if values.ndim != 1 or not np.all(np.isfinite(values)):
                raise FitError(f"{self.corner}: {name} is not a list of numbers")
        present = [k for k in PUMP if k in f]
        if present and len(present) != len(PUMP):
            raise FitError(f"{self.corner}: the pump curve needs all of " + ", ".join(PUMP))
        if present:
            volts, up, dn = (np.asarray(f[k], float) for k in PUMP)
            if (volts.ndim != 1 or volts.size < 2 or up.shape != volts.shape or dn.shape != volts.shape
                    or np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(up) & np.isfinite(dn))
                    or np.any(up < 0) or np.any(dn < 0)):
                raise FitError(f"{self.corner}: the pump curve is garbled")
        if len(f["band_codes"]) != len(f["band_hz"]) or len(f["band_codes"]) < 2:
            raise FitError(f"{self.corner}: need two or more bands, one frequency each")
        if len(f["trim_codes"]) != len(f["trim_hz"]) or len(f["trim_codes"]) < 3:
            raise FitError(f"{self.corner}: need three or more trim points")
        if len(f["vctrl_v"]) != len(f["vctrl_hz"]) or len(f["vctrl_v"]) < 3:
            raise FitError(f"{self.corner}: need three or more vctrl points")
        for name in ("trim_hz", "vctrl_hz"):
            if np.any(np.asarray(f[name], float) <= 0):
                raise FitError(f"{self.corner}: {name} holds a frequency that is not positive")
        if np.any(np.asarray(f["band_hz"], float) < 0):
            raise FitError(f"{self.corner}: band_hz holds a negative frequency")

        # bands: log-linear between and beyond the running ones; a band measured at 0 Hz stays stopped
        codes = np.asarray(f["band_codes"], float)
        if np.any(np.diff(np.sort(codes)) <= 0):
            raise FitError(f"{self.corner}: a band is measured twice")
        measured = np.asarray(f["band_hz"], float)
        stopped = codes[measured == 0].astype(int)
        codes, measured = codes[measured > 0], measured[measured > 0]
        if codes.size < 2:
            raise FitError(f"{self.corner}: fewer than two bands run")
        order = np.argsort(codes)
        codes, logs = codes[order], np.log(measured[order])
        every = np.arange(BANDS, dtype=float)
        inside = np.interp(every, codes, logs)
        low_slope = (logs[1] - logs[0]) / (codes[1] - codes[0])
        high_slope = (logs[-1] - logs[-2]) / (codes[-1] - codes[-2])
        inside = np.where(every < codes[0], logs[0] + low_slope * (every - codes[0]), inside)
        inside = np.where(every > codes[-1], logs[-1] + high_slope * (every - codes[-1]), inside)
        self.band_hz = np.exp(inside)
        self.band_hz[stopped] = 0.0

        # trim: parabola normalised to mid trim
        trims = np.asarray(f["trim_codes"], float) - MID_TRIM
        curve = _curve(trims, f["trim_hz"], 2)
        self.trim_curve = curve / curve[0]

        # vctrl: parabola normalised at VFIT
        curve = _curve(np.asarray(f["vctrl_v"], float) - VFIT, f["vctrl_hz"], 2)
        self.vctrl_curve = curve / curve[0]

    def __getattr__(self, name):
        figures = self.__dict__.get("figures", {})
        if name in SCALARS or name in CODES:
            return figures[name]
        raise AttributeError(name)

    @property
    def source(self):
        """The command that measured these figures, as the table records it."""
        return self.figures.get("source", "source not recorded")

    def trim_factor(self, trim):
        x = np.asarray(trim, float) - MID_TRIM
        return self.trim_curve[0] + self.trim_curve[1] * x + self.trim_curve[2] * x * x

    def vctrl_factor(self, vctrl):
        x = np.asarray(vctrl, float) - VFIT
        return self.vctrl_curve[0] + self.vctrl_curve[1] * x + self.vctrl_curve[2] * x * x

    def frequency(self, band, trim, vctrl):
        """Oscillator frequency in Hz; TRIM may be fractional (vgm between codes)."""
        f = self.band_hz[np.asarray(band, int)] * self.trim_factor(trim) * self.vctrl_factor(vctrl)
        return np.where(np.asarray(trim, float) < 0, 0.0, f)

    def kvco(self, band, trim, vctrl):
        """df/dvctrl in Hz/V."""
        slope = self.vctrl_curve[1] + 2 * self.vctrl_curve[2] * (np.asarray(vctrl, float) - VFIT)
        return self.band_hz[np.asarray(band, int)] * self.trim_factor(trim) * slope

    def pump(self, vctrl):
        """Up and dn current at VCTRL: the measured curve, held at its ends, or the fixed
        currents where none was measured."""
        if "pump_v" not in self.figures:
            return self.icp_up_a, self.icp_dn_a
        volts = self.figures["pump_v"]
        return (float(np.interp(vctrl, volts, self.figures["pump_up_a"])),
                float(np.interp(vctrl, volts, self.figures["pump_dn_a"])))

    @property
    def icp_a(self):
        return (self.icp_up_a + self.icp_dn_a) / 2

    @property
    def params(self):
        """Loop parameters at the chosen codes and VFIT, with this corner's pump and filter."""
        return LoopParams(icp=self.icp_a, kvco=float(self.kvco(self.kvco_band, self.kvco_trim, VFIT)),
                          r=self.r_ohm, c1=self.c1_f, c2=self.c2_f)

    def loop_params(self, vctrl):
        """The same at another vctrl."""
        return LoopParams(icp=self.icp_a, kvco=float(self.kvco(self.kvco_band, self.kvco_trim, vctrl)),
                          r=self.r_ohm, c1=self.c1_f, c2=self.c2_f)


def _difference(name, a, b):
    """Relative difference of figure NAME between A and B, 1 for a full miss; see drift_pct."""
    if name in CODES or name in GRIDS:
        return 0.0 if np.array_equal(np.asarray(a, float), np.asarray(b, float)) else 1.0
    a, b = np.asarray(a, float), np.asarray(b, float)
    if name in PUMP:
        scale = max(np.max(np.abs(a)), np.max(np.abs(b)))
    else:
        scale = np.maximum(np.maximum(np.abs(a), np.abs(b)), DRIFT_FLOOR.get(name, 0.0))
    gap = np.abs(a - b)
    return float(np.max(np.divide(gap, scale, out=np.zeros_like(gap), where=gap > 0)))


def drift_pct(fresh, committed):
    """Largest difference between two sections of the table, in percent, and the figure it is in.

    Every figure counts, and the result does not depend on which section is which. A code or a
    grid (band_codes, trim_codes, vctrl_v, pump_v) that differs is a full miss, 100%, and so is a
    list whose grid differs. A frequency, or any other figure that is positive, counts relative
    to the larger of the two values, so a band that stops on one side is a full miss too. The
    pump's currents fall to zero at the ends of the sweep, so they count against the largest
    current of either curve. The signed figures count against the larger value or a floor in
    their own unit, whichever is larger: one trim code for fast_injection_codes, which lies near
    zero, and the trim range for vgm_zero_code. A section that is missing a figure, holds one
    the table does not know (its source line aside) or does not load as a fit raises FitError.
    """
    names = SCALARS + LISTS + CODES + PUMP
    for label, section in (("fresh", fresh), ("committed", committed)):
        missing = [k for k in names if k not in section]
        unknown = [k for k in section if k not in names and k != "source"]
        if missing or unknown:
            raise FitError(f"{label} fit: missing {', '.join(missing) or 'nothing'}, unknown {', '.join(unknown) or 'nothing'}")
        Fit(label, dict(section))
    found = {}
    for name in names:
        a, b = fresh[name], committed[name]
        grid = {"band_hz": "band_codes", "trim_hz": "trim_codes", "vctrl_hz": "vctrl_v",
                "pump_up_a": "pump_v", "pump_dn_a": "pump_v"}.get(name)
        if grid and _difference(grid, fresh[grid], committed[grid]):
            found[name] = 1.0
        else:
            found[name] = _difference(name, a, b)
    worst = max(sorted(found), key=found.get)
    return 100 * found[worst], worst


def section(corner, temp):
    """The table's section for a run at CORNER and TEMP degrees C."""
    if corner not in CORNER_TEMPS:
        raise FitError(f"no corner {corner!r}")
    if round(temp) == CORNER_TEMPS[corner]:
        return corner
    name = f"{corner}_{'n' if temp < 0 else ''}{abs(round(temp))}c"
    if OTHER_END.get(name) != (corner, round(temp)):
        raise FitError(f"no section of the table for {corner} at {temp:g} C")
    return name


def read_table(path=TABLE):
    """Corner name to its figures; a missing or unreadable table raises."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path}: no such table")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None


def load(corner, path=TABLE):
    """The fit of CORNER, one of SECTIONS."""
    table = read_table(path)
    if corner not in table:
        raise FitError(f"{path}: no corner {corner!r}; it holds {', '.join(table) or 'none'}")
    return Fit(corner, dict(table[corner]))


def from_curve(corner, coefficients, vmid, blocks):
    """A fit of one band and trim: f = f0 + k1 (v - VMID) + k2 (v - VMID)^2 from COEFFICIENTS,
    as the loop bench fits its behavioural oscillator, with the pump, filter and PFD figures of
    BLOCKS. The vgm filter, the bias and phase_err play no part in it."""
    f0, k1, k2 = coefficients
    volts = [vmid - 0.4, vmid, vmid + 0.4]

    # the band and trim curves hold the frequency at VFIT, where the vctrl curve is normalised
    def curve(v):
        return f0 + k1 * (v - vmid) + k2 * (v - vmid) ** 2

    figures = {
        "band_codes": [0, BANDS - 1], "band_hz": [curve(VFIT)] * 2,
        "trim_band": 0, "trim_codes": [0, MID_TRIM, TRIMS - 1], "trim_hz": [curve(VFIT)] * 3,
        "kvco_band": 0, "kvco_trim": MID_TRIM, "vctrl_v": volts,
        "vctrl_hz": [curve(v) for v in volts],
        "vgm_tau_s": 1.0, "fast_tau_s": 1.0, "fast_injection_codes": 0.0, "vgm_zero_code": float(MID_TRIM),
        "bias_start_s": 1e-12, "vhold_v": vmid, "phase_err_delay_s": 1.0, "phase_err_margin_s": 1.0,
    }
    figures.update(blocks)
    return Fit(corner, figures)
