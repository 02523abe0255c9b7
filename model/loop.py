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

    def _after(self, current, duration):
        """v1 and v2 after DURATION seconds (scalar or array) at CURRENT amps, state unchanged."""
        total = self.c1 + self.c2
        tau = self.r * self.c1 * self.c2 / total
        mean = (self.c1 * self.v1 + self.c2 * self.v2) / total + current * np.asarray(duration, float) / total
        # the difference v2 - v1 relaxes to I R C1 / (C1 + C2) with time constant tau
        final = current * self.r * self.c1 / total
        diff = final + (self.v2 - self.v1 - final) * np.exp(-np.asarray(duration, float) / tau)
        return mean - self.c2 * diff / total, mean + self.c1 * diff / total

    def voltage(self, current, duration):
        """vctrl after DURATION (scalar or array) at CURRENT, without moving the state."""
        return self._after(current, duration)[1]

    def step(self, current, duration):
        """Advance by DURATION seconds with CURRENT amps into the vctrl node."""
        if duration <= 0:
            return self.v2
        v1, v2 = self._after(current, duration)
        self.v1, self.v2 = float(v1), float(v2)
        return self.v2

    def hold(self, voltage):
        """Both capacitors tied to VOLTAGE, as the pump's hold switch does."""
        self.v1 = self.v2 = voltage


# Gauss-Legendre nodes on [0, 1] for the phase integral
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)
_NODES = (_NODES + 1) / 2
_WEIGHTS = _WEIGHTS / 2
PIECE = 5e-9            # longest stretch integrated with one set of nodes, s
PUMP_STEP = 0.5e-9      # the pump current follows vctrl in steps this long while it runs


class Oscillator:
    """The core as its fitted frequency, with the vgm filter as a first-order lag on the trim.

    The phase is counted in oscillator cycles. vctrl may be a number or a function of the time
    since the start of the step (taking arrays). `level` is the trim code that vgm has reached:
    it follows `trim` with fit.fast_tau_s while `fast` is high and fit.vgm_tau_s otherwise.
    The core is silent until `running` is set, as before the bias has started.
    """

    def __init__(self, fit, band=0, trim=16, running=True):
        self.fit = fit
        self.band = band
        self.trim = trim
        self.level = float(trim)
        self.fast = True
        self.running = running
        self.phase = 0.0

    @property
    def tau(self):
        return self.fit.fast_tau_s if self.fast else self.fit.vgm_tau_s

    def start(self):
        """The bias is up: the core runs, and vgm rises from zero through its filter."""
        self.running = True
        self.level = float(self.fit.vgm_zero_code)

    def set_fast(self, fast):
        """Switch the vgm filter; opening the switch kicks vgm by its charge injection."""
        if self.fast and not fast:
            self.level += self.fit.fast_injection_codes
        self.fast = fast

    def level_after(self, duration):
        return self.trim + (self.level - self.trim) * np.exp(-np.asarray(duration, float) / self.tau)

    def frequency(self, vctrl, duration=0.0):
        """Frequency in Hz DURATION into the step, at VCTRL volts."""
        if not self.running:
            return np.zeros_like(np.asarray(duration, float))
        return self.fit.frequency(self.band, self.level_after(duration), vctrl)

    def _rate(self, vctrl, times):
        volts = vctrl(times) if callable(vctrl) else np.full_like(times, vctrl)
        return self.frequency(volts, times)

    def cycles(self, duration, vctrl):
        """Oscillator cycles over the next DURATION seconds, without moving the state."""
        if duration <= 0 or not self.running:
            return 0.0
        pieces = max(1, math.ceil(duration / PIECE))
        edges = np.linspace(0.0, duration, pieces + 1)
        width = duration / pieces
        times = (edges[:-1, None] + width * _NODES[None, :]).ravel()
        return float(width * np.sum(self._rate(vctrl, times).reshape(pieces, -1) * _WEIGHTS))

    def advance(self, duration, vctrl):
        """Move the phase and the vgm lag on by DURATION; returns the cycles gained."""
        gained = self.cycles(duration, vctrl)
        self.phase += gained
        self.level = float(self.level_after(max(duration, 0.0)))
        return gained

    def time_to(self, cycles, vctrl, limit):
        """Seconds until the phase has gained CYCLES, or None if that takes longer than LIMIT."""
        if cycles <= 0:
            return 0.0
        if not self.running or self.cycles(limit, vctrl) < cycles:
            return None
        low, high = 0.0, limit
        guess = min(limit, cycles / max(float(self._rate(vctrl, np.zeros(1))[0]), 1.0))
        for _ in range(40):
            if not low <= guess <= high:
                guess = (low + high) / 2
            error = self.cycles(guess, vctrl) - cycles
            if abs(error) < 1e-7:
                return guess
            if error > 0:
                high = guess
            else:
                low = guess
            rate = float(self._rate(vctrl, np.array([guess]))[0])
            guess = guess - error / rate if rate > 0 else (low + high) / 2
        return (low + high) / 2


class Loop:
    """Reference, tri-state PFD, pump, filter, oscillator and divider, run from edge to edge.

    Between two events the pump current is constant, so the filter moves exactly and the
    oscillator's phase is the integral of its frequency over that vctrl. The events are the
    reference and divider edges, the end of the PFD's reset pulse, the moment from which a lone
    up or dn pulse has held three oscillator edges, and the start of the oscillator when the
    bias is up. While the pump runs its current is taken again every PUMP_STEP, at the vctrl
    reached. The logic samples phase_err at each falling reference edge, where the PFD's
    one-shot clear then resets the flag.

    The PFD counts the oscillator's rising edges from DELAY after a lone pulse starts until
    DELAY - MARGIN after it ends, and sets phase_err at the third:

        t_set = t_first + (p_3 - p_first) / f + MARGIN - DELAY,   p_3 = ceil(p_first + f DELAY - p_edge) + p_edge + 2

    where p is the oscillator's phase in cycles, p_edge the fraction on which its edges lie and
    f its frequency over the pulse. The flag is set if the pulse lasts to t_set. The divider's
    edges lie on the oscillator's, as this divider has no latency of its own.
    """

    def __init__(self, fit, oscillator, vctrl, ref_hz=50e6, ref_delay=0.0, divider_phase=0.0,
                 ratios=None, start_at=0.0):
        self.fit = fit
        self.osc = oscillator
        self.lpf = LoopFilter(fit.r_ohm, fit.c1_f, fit.c2_f, vctrl)
        self.period = 1 / ref_hz
        self.t = 0.0
        self.next_ref = ref_delay
        self.ratios = ratios if ratios is not None else iter(lambda: 20, None)
        self.edge_phase = oscillator.phase + next(self.ratios) * (1 - divider_phase)
        self.start_at = start_at if not oscillator.running else None
        self.hold = False
        self.pump = True
        self.up = self.dn = False
        self.first_at = None
        self.first_phase = None
        self.reset_at = None
        self.phase_err = False
        self.sample = False
        self.next_clear = ref_delay + self.period / 2
        self.ref_edges = []
        self.div_edges = []

    @property
    def vctrl(self):
        return self.lpf.vctrl

    def set_hold(self, hold):
        self.hold = hold
        if hold:
            self.lpf.hold(self.fit.vhold_v)

    def current(self):
        """Pump current into vctrl, held over the step at its value at the step's start."""
        if self.hold or not self.pump or not (self.up or self.dn):
            return 0.0
        up, dn = self.fit.pump(self.lpf.vctrl)
        return up * self.up - dn * self.dn

    def _vctrl(self, current):
        if self.hold:
            return self.fit.vhold_v
        return lambda tau: self.lpf.voltage(current, tau)

    def _advance(self, duration, current):
        if duration > 0:
            self.osc.advance(duration, self._vctrl(current))
            if not self.hold:
                self.lpf.step(current, duration)
            self.t += duration

    def _pfd_edge(self, which):
        if self.reset_at is not None:
            return
        if which == "up":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            self.reset_at = self.t + self.fit.pfd_reset_s
            self.first_at = None
        else:
            self.first_at = self.t
            self.first_phase = self.osc.phase

    def _flag_at(self):
        """When a lone up or dn pulse has held three oscillator edges, or None."""
        if self.first_at is None or not self.osc.running:
            return None
        f = float(self.osc.frequency(self.lpf.vctrl))
        if f <= 0:
            return None
        delay, margin = self.fit.phase_err_delay_s, self.fit.phase_err_margin_s
        edge = self.edge_phase % 1.0
        third = third_edge(self.first_phase, f, delay, edge)
        return self.first_at + (third - self.first_phase) / f + margin - delay

    def run_cycle(self):
        """Run through the next reference edge; returns its time."""
        while True:
            events = [(self.next_ref, "ref")]
            if self.reset_at is not None:
                events.append((self.reset_at, "reset"))
            flag_at = self._flag_at()
            if flag_at is not None:
                events.append((flag_at, "flag"))
            if self.start_at is not None:
                events.append((self.start_at, "start"))
            events.append((self.next_clear, "clear"))
            if self.pump and not self.hold and (self.up or self.dn):
                events.append((self.t + PUMP_STEP, "pump"))
            when, what = min(events)
            current = self.current()
            to_edge = self.osc.time_to(self.edge_phase - self.osc.phase, self._vctrl(current), when - self.t)
            if to_edge is not None and self.t + to_edge < when:
                self._advance(to_edge, current)
                self.osc.phase = self.edge_phase
                self.edge_phase += next(self.ratios)
                self.div_edges.append(self.t)
                self._pfd_edge("dn")
                continue
            self._advance(when - self.t, current)
            if what == "ref":
                self.ref_edges.append(self.t)
                self.next_ref += self.period
                self._pfd_edge("up")
                return self.t
            if what == "reset":
                self.up = self.dn = False
                self.reset_at = None
            elif what == "flag":
                self.phase_err = True
                self.first_at = None
            elif what == "clear":
                self.sample, self.phase_err = self.phase_err, False
                self.next_clear += self.period
            elif what == "pump":
                pass
            else:
                self.osc.start()
                self.start_at = None

    def read_phase_err(self):
        """phase_err as the logic last sampled it, at the falling reference edge."""
        return self.sample

    def count(self, start, stop):
        """Divider edges after START up to STOP."""
        edges = np.asarray(self.div_edges)
        return int(np.count_nonzero((edges > start) & (edges <= stop)))


def third_edge(phase, frequency, delay, edge=0.0):
    """Phase of the third oscillator edge that the PFD counts for a lone pulse from PHASE.

    The counter opens DELAY after the pulse starts, and the edges lie on EDGE plus whole cycles.
    """
    return math.ceil(phase + frequency * delay - edge) + edge + 2


def phase_errors(ref_edges, div_edges, period):
    """t_div - t_ref for each divider edge against its nearest reference edge (late is positive)."""
    ref = np.asarray(ref_edges, float)
    div = np.asarray(div_edges, float)
    if ref.size < 1 or div.size < 1:
        raise ValueError("no edges to pair")
    nearest = np.clip(np.searchsorted(ref, div), 1, max(ref.size - 1, 1))
    left = ref[np.minimum(nearest - 1, ref.size - 1)]
    right = ref[np.minimum(nearest, ref.size - 1)]
    pair = np.where(np.abs(div - left) <= np.abs(div - right), left, right)
    error = div - pair
    if np.any(np.abs(error) > period / 2 * (1 + 1e-9)):
        raise ValueError("a divider edge lies more than half a period from every reference edge")
    return error


def step_response(fit, vctrl, shift=1e-9, cycles=150, divider_phase=1.0, band=0, trim=16, ref_hz=50e6):
    """Phase error of the loop after the reference moves SHIFT late, sampled once a reference cycle.

    The loop starts with vctrl and the zero's node at VCTRL, the PFD cleared, the pump on and
    the first reference edge at SHIFT. DIVIDER_PHASE is the share of a divider period already
    run at time zero: 1 puts the first divider edge at zero, so the PFD first sees a clean step
    of SHIFT, as in the loop bench's settling run, and 0 puts it a whole period later. Returns the
    time of each reference edge and the error of the divider edge nearest it (t_div - t_ref,
    late positive).
    """
    osc = Oscillator(fit, band=band, trim=trim)
    osc.fast = False
    osc.level = float(trim)
    loop = Loop(fit, osc, vctrl, ref_hz=ref_hz, ref_delay=shift, divider_phase=divider_phase)
    for _ in range(cycles + 1):
        loop.run_cycle()
    ref = np.asarray(loop.ref_edges[:cycles])
    div = np.asarray(loop.div_edges)
    if div.size == 0:
        raise ValueError("the divider never ran")
    nearest = div[np.argmin(np.abs(div[None, :] - ref[:, None]), axis=1)]
    keep = np.abs(nearest - ref) <= loop.period / 2
    return ref[keep], (nearest - ref)[keep]


def agreement_pct(run_times, run_errors, model_times, model_errors, step):
    """Largest difference of two sampled phase-error responses, as a share of STEP in percent.

    Samples are paired by time, each run sample with the model sample nearest it; a run sample
    with no model sample within a quarter of the median spacing fails, as does an empty run.
    """
    run_times = np.asarray(run_times, float)
    run_errors = np.asarray(run_errors, float)
    model_times = np.asarray(model_times, float)
    model_errors = np.asarray(model_errors, float)
    if run_times.size < 2 or model_times.size < 2:
        raise ValueError("need two or more samples on each side")
    if run_times.shape != run_errors.shape or model_times.shape != model_errors.shape:
        raise ValueError("times and errors differ in length")
    if not (np.all(np.isfinite(run_errors)) and np.all(np.isfinite(model_errors))) or step <= 0:
        raise ValueError("errors must be finite and the step positive")
    spacing = np.median(np.diff(model_times))
    nearest = np.argmin(np.abs(model_times[None, :] - run_times[:, None]), axis=1)
    if np.any(np.abs(model_times[nearest] - run_times) > spacing / 4):
        raise ValueError("a run sample has no model sample near it")
    return float(100 * np.max(np.abs(model_errors[nearest] - run_errors)) / step)
