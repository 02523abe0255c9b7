"""Fits and oscillator for the plant, and the made-up oscillators of the special cases."""

import math

import numpy as np

import fits
import loop

VHOLD = 0.72


def load_fit(corner):
    return fits.load(corner)


def oscillator(fit):
    return loop.Oscillator(fit, running=False)


def corners():
    """The corners that the fits carry."""
    found = []
    for corner in fits.CORNERS:
        try:
            load_fit(corner)
        except fits.FitError:
            continue
        found.append(corner)
    return found


class Scaled:
    """A fit whose frequency is scaled, and optionally given its own linear gain.

    With GAIN set, the frequency at vhold is the fit's and the vctrl slope is GAIN Hz/V.
    DRIFT multiplies the frequency and may be changed while the plant runs.
    """

    def __init__(self, fit, scale=1.0, gain=None):
        self.fit = fit
        self.scale = scale
        self.gain = gain
        self.drift = 1.0

    def __getattr__(self, name):
        return getattr(self.fit, name)

    def frequency(self, band, trim, vctrl):
        factor = self.scale * self.drift
        if self.gain is None:
            return factor * self.fit.frequency(band, trim, vctrl)
        vhold = getattr(self.fit, "vhold_v", VHOLD)
        return factor * self.fit.frequency(band, trim, vhold) + self.gain * (vctrl - vhold)

    def kvco(self, band, trim, vctrl):
        if self.gain is None:
            return self.scale * self.drift * self.fit.kvco(band, trim, vctrl)
        return self.gain


class Margined:
    """A fit whose PFD counter has a release margin of its own, as measured at another corner."""

    def __init__(self, fit, margin_s):
        self.fit = fit
        self.phase_err_margin_s = margin_s

    def __getattr__(self, name):
        return getattr(self.fit, name)


class Ladder:
    """Made-up oscillator whose every band and trim code lies on one geometric ladder.

    Code (band, trim) runs at BASE x STEP^(trim - 16 + 8 band), so each band moves the
    frequency by eight trim codes and a target placed between two rungs stays there
    whichever codes the search tries. GAIN is the vctrl slope in Hz/V.
    """

    STEP = 1.02

    def __init__(self, fit, base, gain):
        self.fit = fit
        self.base = base
        self.gain = gain

    def __getattr__(self, name):
        return getattr(self.fit, name)

    @classmethod
    def between_rungs(cls, fit, target, rung, gain):
        """A ladder with TARGET at RUNG (fractional) steps above band 7, trim 16."""
        return cls(fit, target / cls.STEP ** (rung + 56), gain)

    def frequency(self, band, trim, vctrl):
        rung = trim - 16 + 8 * band
        vhold = getattr(self.fit, "vhold_v", VHOLD)
        return self.base * np.power(self.STEP, rung) + self.gain * (vctrl - vhold)

    def kvco(self, band, trim, vctrl):
        return self.gain


class Squeezed:
    """A fit whose range is mapped onto LOW to HIGH Hz on a log scale, every setting in its order."""

    def __init__(self, fit, low, high):
        self.fit = fit
        vhold = getattr(fit, "vhold_v", VHOLD)
        self.bottom = float(fit.frequency(0, 0, vhold))
        self.low = low
        self.power = math.log(high / low) / math.log(float(fit.frequency(15, 31, vhold)) / self.bottom)

    def __getattr__(self, name):
        return getattr(self.fit, name)

    def frequency(self, band, trim, vctrl):
        return self.low * np.power(self.fit.frequency(band, trim, vctrl) / self.bottom, self.power)

    def kvco(self, band, trim, vctrl):
        f = self.fit.frequency(band, trim, vctrl)
        return self.power * self.frequency(band, trim, vctrl) / f * self.fit.kvco(band, trim, vctrl)


class Blend:
    """The oscillator of fit A moving toward that of fit B as WEIGHT goes from 0 to 1.

    Frequencies mix on a log scale, so every setting moves by the same factor at a
    given weight. The pump, filter and PFD stay those of A.
    """

    def __init__(self, a, b):
        self.fit = a
        self.other = b
        self.weight = 0.0

    def __getattr__(self, name):
        return getattr(self.fit, name)

    def frequency(self, band, trim, vctrl):
        f_a = self.fit.frequency(band, trim, vctrl)
        f_b = self.other.frequency(band, trim, vctrl)
        return f_a * np.power(f_b / f_a, self.weight)

    def kvco(self, band, trim, vctrl):
        share_a = (1 - self.weight) * self.fit.kvco(band, trim, vctrl) / self.fit.frequency(band, trim, vctrl)
        share_b = self.weight * self.other.kvco(band, trim, vctrl) / self.other.frequency(band, trim, vctrl)
        return self.frequency(band, trim, vctrl) * (share_a + share_b)


class Late:
    """A fit whose oscillator starts DELAY_S after its own bias start, which moves the divider's
    phase at every count of the search."""

    def __init__(self, fit, delay_s):
        self.fit = fit
        self.bias_start_s = fit.bias_start_s + delay_s

    def __getattr__(self, name):
        return getattr(self.fit, name)
