"""Stand-in for the block fits and the oscillator until the model's own are merged."""

import math
from dataclasses import dataclass

from loop import LoopParams

CORNERS = {
    # scale of frequency, Kvco, pump current, phase_err threshold
    "typical": (1.00, 120e6, 50e-6, 3.0e-9),
    "slow": (0.85, 100e6, 55e-6, 3.5e-9),
    "fast": (1.15, 150e6, 45e-6, 2.25e-9),
}


@dataclass
class Fit:
    scale: float
    gain: float
    params: LoopParams
    phase_err_threshold_s: float
    vgm_tau_s: float = 16e-6
    fast_tau_s: float = 40e-9
    bias_start_s: float = 1.5e-6
    pfd_reset_s: float = 0.37e-9

    def frequency(self, band, trim, vctrl):
        return self.scale * 0.70e9 * 1.05 ** band * (1 + 0.02 * (trim - 16)) + self.gain * (vctrl - 0.72)

    def kvco(self, band, trim, vctrl):
        return self.gain


def load(corner):
    scale, gain, icp, threshold = CORNERS[corner]
    return Fit(scale, gain, LoopParams(icp=icp, kvco=gain), threshold)


class Oscillator:
    """Phase of the oscillator with a first-order lag on the trim's effect."""

    def __init__(self, fit, band=0, trim=16, running=True):
        self.fit = fit
        self.band = band
        self.trim = trim
        self.level = float(trim)
        self.fast = True
        self.running = running

    def start(self):
        self.running = True

    def set_fast(self, fast):
        self.fast = fast

    def frequency(self, vctrl, duration=0.0):
        return self.fit.frequency(self.band, self.level, vctrl) if self.running else 0.0

    def advance(self, duration, vctrl):
        tau = self.fit.fast_tau_s if self.fast else self.fit.vgm_tau_s
        start = self.frequency(vctrl(0.0))
        self.level = self.trim + (self.level - self.trim) * math.exp(-duration / tau)
        return 0.5 * (start + self.frequency(vctrl(duration))) * duration
