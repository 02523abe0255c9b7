"""Loop model of the sscg PLL: open-loop gain and the exactly discretised filter."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LoopParams:
    icp: float                  # pump current, A
    kvco: float                 # oscillator gain, Hz/V
    r: float = 22.6e3           # filter zero resistor, ohm
    c1: float = 26e-12
    c2: float = 2.0e-12
    ratio: float = 20
    ref_hz: float = 50e6


def filter_impedance(s, p):
    """Z(s) of R in series with C1, all across C2."""
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * p.c1 * p.c2 / (p.c1 + p.c2)))


def open_loop(f, p):
    """L(j 2 pi f) = Icp Z(s) Kvco / (s N), phase in and phase out in radians."""
    s = 2j * math.pi * np.asarray(f, float)
    return p.icp * filter_impedance(s, p) * p.kvco / (s * p.ratio)


def crossover(p, low=1e3, high=1e9):
    """Frequency where |L| = 1 and the phase margin there, in Hz and degrees."""
    def excess(log_f):
        return math.log(abs(open_loop(10 ** log_f, p)))

    a, b = math.log10(low), math.log10(high)
    if excess(a) <= 0 or excess(b) >= 0:
        raise ValueError("no unity crossing between the bounds")
    for _ in range(100):
        mid = (a + b) / 2
        if excess(mid) > 0:
            a = mid
        else:
            b = mid
    f = 10 ** ((a + b) / 2)
    return f, 180 + math.degrees(np.angle(open_loop(f, p)))


class LoopFilter:
    """R, C1 and C2 charged by a constant current for a time, solved exactly.

    vctrl is the voltage on C2. The charge on C1 leaks to C2 through R with the
    time constant R C1 C2 / (C1 + C2).
    """

    def __init__(self, r, c1, c2, vctrl):
        self.r, self.c1, self.c2 = r, c1, c2
        self.v1 = vctrl
        self.v2 = vctrl

    @property
    def vctrl(self):
        return self.v2

    def step(self, current, duration):
        """Advance by DURATION seconds with CURRENT amps into the vctrl node."""
        if duration <= 0:
            return self.v2
        total = self.c1 + self.c2
        tau = self.r * self.c1 * self.c2 / total
        mean = (self.c1 * self.v1 + self.c2 * self.v2) / total + current * duration / total
        # the difference v2 - v1 relaxes to I R C1 / (C1 + C2) with time constant tau
        final = current * self.r * self.c1 / total
        diff = final + (self.v2 - self.v1 - final) * math.exp(-duration / tau)
        self.v1 = mean - self.c2 * diff / total
        self.v2 = mean + self.c1 * diff / total
        return self.v2
