"""The spread on the loop model, and the figures taken from the clock's phase."""

import copy
from dataclasses import dataclass, field

import numpy as np

from loop import Loop, Oscillator, phase_errors

WINDOW_S = 1e-6             # the specification's averaging time
RBW_HZ = 100e3              # resolution bandwidth of the peak-power figure
HYSTERESIS = 0.2            # band about the middle that a crossing must leave, as a share of the swing

INTEGER_CYCLES = 3450       # integer mode before the spread: 5 us to settle, then as long as the spread's record
LOCKED_S = 50e-12           # largest phase error in the last LOCK_CHECK cycles of integer mode
LOCK_CHECK = 64
TRIANGLES = 2
TOP_EARLY = 10              # divider cycles before the top at which the top case turns off
SETTLE_S = 4e-6             # run on after the MASH stops
STOP_LIMIT = 2048           # divider cycles from the top allowed for the stop rule
STOP_TRIANGLES = 86


class SpreadError(ValueError):
    pass


# measurements

def _record(times, cycles):
    times = np.asarray(times, float)
    cycles = np.asarray(cycles, float)
    if times.ndim != 1 or times.shape != cycles.shape or times.size < 2:
        raise SpreadError("times and cycles must be equal runs of two or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(cycles))):
        raise SpreadError("times or cycles are not finite")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(cycles) < 0):
        raise SpreadError("times must rise and cycles must not fall")
    return times, cycles


def window_averages(times, cycles, start, stop, window=WINDOW_S, step=20e-9):
    """Frequency averaged over each window [t, t + WINDOW] inside [START, STOP], with t every
    STEP; the clock's phase CYCLES (whole periods) is known at TIMES and taken as linear between.
    Returns the windows' starts and their mean frequencies in Hz."""
    times, cycles = _record(times, cycles)
    if not (times[0] <= start and stop <= times[-1] and stop - start >= window):
        raise SpreadError(f"[{start:.4g}, {stop:.4g}] s does not hold a {window:g} s window inside the record")
    starts = np.arange(start, stop - window + step / 2, step)
    starts = starts[starts + window <= stop + 1e-15]
    return starts, (np.interp(starts + window, times, cycles) - np.interp(starts, times, cycles)) / window


def depth_pct(frequencies, nominal):
    """How far the lowest frequency lies below NOMINAL, in percent."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise SpreadError("no frequencies")
    return float(100 * (1 - frequencies.min() / nominal))


def excess_pct(frequencies, nominal):
    """How far the highest frequency lies above NOMINAL, in percent (negative when all lie below)."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise SpreadError("no frequencies")
    return float(100 * (frequencies.max() / nominal - 1))


def _crossings(times, values, level, margin):
    """Times at which VALUES pass LEVEL falling and rising, each counted once it has gone MARGIN
    beyond the level, and placed where it passed the level."""
    falling, rising = [], []
    side = None
    for k in range(1, values.size):
        if values[k] < level - margin and side != "low":
            if side == "high":
                falling.append(k)
            side = "low"
        elif values[k] > level + margin and side != "high":
            if side == "low":
                rising.append(k)
            side = "high"

    def place(k, rise):
        # back to the last sample on the other side of the level
        j = k
        while j > 1 and (values[j - 1] > level if rise else values[j - 1] < level):
            j -= 1
        a, b = values[j - 1], values[j]
        return times[j - 1] + (level - a) / (b - a) * (times[j] - times[j - 1]) if b != a else times[j]

    return [place(k, False) for k in falling], [place(k, True) for k in rising]


def triangle_rate(times, frequencies):
    """Modulation rate in Hz: the mean period between crossings of the swing's middle in the
    same direction, over both directions. Two or more crossings in one direction are needed."""
    times = np.asarray(times, float)
    frequencies = np.asarray(frequencies, float)
    if times.shape != frequencies.shape or times.size < 3 or not np.all(np.isfinite(frequencies)):
        raise SpreadError("the averaged frequency is short or garbled")
    low, high = frequencies.min(), frequencies.max()
    if not high > low:
        raise SpreadError("the frequency does not move")
    falling, rising = _crossings(times, frequencies, (low + high) / 2, HYSTERESIS * (high - low) / 2)
    periods = [np.diff(edges) for edges in (falling, rising) if len(edges) > 1]
    if not periods:
        raise SpreadError(f"{len(falling)} falling and {len(rising)} rising crossings: no whole period")
    return float(1 / np.mean(np.concatenate(periods)))


def power_spectrum(times, cycles, start, stop, nominal, sample=20e-9):
    """The clock's Hann-windowed power spectrum about NOMINAL, from its phase between START
    and STOP.

    The phase, less NOMINAL's, is sampled every SAMPLE and taken as exp(2 pi j phase), which
    holds the clock's spectrum about NOMINAL as long as it stays within 1 / (2 SAMPLE).
    Returns each bin's offset from NOMINAL in Hz, rising, and its share of the power.
    """
    times, cycles = _record(times, cycles)
    if not (times[0] <= start and stop <= times[-1]):
        raise SpreadError("the spectrum's span lies outside the record")
    t = np.arange(start, stop, sample)
    if t.size < 8:
        raise SpreadError(f"{(stop - start) * 1e6:.3g} us is too short for a spectrum")
    phase = np.interp(t, times, cycles) - np.interp(start, times, cycles) - nominal * (t - start)
    power = np.abs(np.fft.fft(np.hanning(t.size) * np.exp(2j * np.pi * phase))) ** 2
    return np.fft.fftshift(np.fft.fftfreq(t.size, sample)), np.fft.fftshift(power) / power.sum()


def peak_share(power, sample=20e-9, rbw=RBW_HZ):
    """Largest sum of POWER, a spectrum from power_spectrum at SAMPLE, over RBW-wide runs of bins.

    The record must be long enough that the window's main lobe (4 bins) fits in RBW.
    """
    if 4 / (power.size * sample) > rbw:
        raise SpreadError(f"{power.size * sample * 1e6:.3g} us is too short for a {rbw / 1e3:g} kHz bandwidth")
    width = max(1, int(round(rbw * power.size * sample)))
    return float(np.convolve(power, np.ones(width), mode="valid").max())


def peak_power_share(times, cycles, start, stop, nominal, rbw=RBW_HZ, sample=20e-9):
    """Largest share of the clock's power in any RBW-wide band, from its phase between START
    and STOP. A pure tone gives 1."""
    return peak_share(power_spectrum(times, cycles, start, stop, nominal, sample)[1], sample, rbw)


def reduction_db(spread_share, integer_share):
    """Fall of the peak power from integer mode to spread, in dB."""
    if not (0 < spread_share <= 1 + 1e-9 and 0 < integer_share <= 1 + 1e-9):
        raise SpreadError("power shares must lie in (0, 1]")
    return float(10 * np.log10(integer_share / spread_share))


# runs on the loop model

class Periods:
    """16 + p of each divider period from a SpreadDivider, kept for the clock's phase."""

    def __init__(self, divider):
        self.divider = divider
        self.ratios = []

    def __iter__(self):
        return self

    def __next__(self):
        self.ratios.append(16 + self.divider.tick())
        return self.ratios[-1]

    @property
    def ticks(self):
        return len(self.ratios)


@dataclass
class Trace:
    """Divider edges and the clock's cycles at each, with the edge index of each event."""
    times: np.ndarray
    cycles: np.ndarray
    spread_on: int
    off_at: int
    stopped_at: int
    stop_wait: int


class SpreadRun:
    """A loop locked in integer mode at BAND and TRIM with vgm settled, from VCTRL."""

    def __init__(self, fit, divider, band, trim, vctrl, ref_hz=50e6):
        osc = Oscillator(fit, band=band, trim=trim)
        osc.fast = False
        self.periods = Periods(divider)
        self.loop = Loop(fit, osc, vctrl, ref_hz=ref_hz, ratios=self.periods)
        self.spread_on = None
        self.off_at = None

    @property
    def divider(self):
        return self.periods.divider

    def until(self, ticks):
        while self.periods.ticks < ticks:
            self.loop.run_cycle()

    def locked_in_integer_mode(self, cycles=INTEGER_CYCLES):
        """Run CYCLES reference cycles with the spread off and check the phase error at the end."""
        for _ in range(cycles):
            self.loop.run_cycle()
        errors = phase_errors(self.loop.ref_edges, self.loop.div_edges, self.loop.period)[-LOCK_CHECK:]
        if np.max(np.abs(errors)) > LOCKED_S:
            raise SpreadError(f"phase error {np.max(np.abs(errors)) * 1e12:.0f} ps after {cycles} cycles "
                              "in integer mode: not locked")

    def start(self):
        self.divider.run = True
        self.spread_on = self.periods.ticks

    def stop_at(self, ticks):
        """Run to divider cycle TICKS, clear run, and run on until the MASH has stopped and
        SETTLE_S after it; returns the trace."""
        self.until(ticks)
        self.divider.run = False
        self.off_at = self.periods.ticks
        limit = self.off_at + 2 * self.divider.half * TRIANGLES + STOP_LIMIT
        while self.divider.spreading and self.periods.ticks < limit:
            self.loop.run_cycle()
        if self.divider.spreading:
            raise SpreadError(f"the MASH had not stopped {limit - self.off_at} divider cycles after run fell")
        stopped = self.periods.ticks
        end = self.loop.t + SETTLE_S
        while self.loop.t < end:
            self.loop.run_cycle()
        return self.trace(stopped)

    def trace(self, stopped):
        edges = np.asarray(self.loop.div_edges)
        # ratios[k] is the period that ends at edge k
        cycles = np.cumsum(self.periods.ratios[:edges.size])
        return Trace(edges, cycles.astype(float), self.spread_on, self.off_at, stopped, self.divider.stop_wait)


def spread_cases(fit, divider, band, trim, vctrl, integer_cycles=INTEGER_CYCLES):
    """The loop locked in integer mode, then the spread on for TRIANGLES whole triangles.

    The main run turns the spread off at the bottom of the last triangle, and a copy of it
    taken just before the first top turns it off TOP_EARLY cycles before that top. Returns
    the integer-mode trace's end (as an edge index), and the two traces, bottom first.
    """
    run = SpreadRun(fit, divider, band, trim, vctrl)
    run.locked_in_integer_mode(integer_cycles)
    integer_end = len(run.loop.div_edges)
    run.start()
    triangle = 2 * divider.half

    run.until(run.spread_on + triangle - TOP_EARLY)
    top = copy.deepcopy(run, memo={id(fit): fit})
    top_trace = top.stop_at(top.periods.ticks)
    del top

    bottom_trace = run.stop_at(run.spread_on + (TRIANGLES - 1) * triangle + divider.half)
    return integer_end, bottom_trace, top_trace


@dataclass
class Figures:
    down_pct: float
    up_pct: float
    rate_khz: float
    reduction_db: float
    off_bottom_pct: float
    off_top_pct: float
    stop_wait_bottom: int
    stop_wait_top: int
    spectra: dict = field(default=None, repr=False)


def spectra(integer_end, bottom, nominal, triangle_cycles=1600):
    """Power spectra of the bottom run over its first TRIANGLES whole triangles ("spread") and
    over as many cycles at the end of integer mode ("integer"), each as power_spectrum gives it."""
    times, cycles = bottom.times, bottom.cycles
    spans = {"spread": (times[bottom.spread_on], times[bottom.spread_on + TRIANGLES * triangle_cycles]),
             "integer": (times[integer_end - 1 - TRIANGLES * triangle_cycles], times[integer_end - 1])}
    return {mode: power_spectrum(times, cycles, start, stop, nominal) for mode, (start, stop) in spans.items()}


def spread_figures(integer_end, bottom, top, nominal, triangle_cycles=1600):
    """The spread's figures from spread_cases' traces, with the two spectra behind the peak
    power's reduction.

    The spread is judged over its first TRIANGLES whole triangles in the bottom run, and each
    turn-off from the cycle at which run fell to the end of its trace. spread_up covers them all.
    """
    times, cycles = bottom.times, bottom.cycles
    start = times[bottom.spread_on]
    stop = times[bottom.spread_on + TRIANGLES * triangle_cycles]
    starts, averages = window_averages(times, cycles, start, stop)
    offs = [excess_pct(window_averages(trace.times, trace.cycles, trace.times[trace.off_at], trace.times[-1])[1],
                       nominal) for trace in (bottom, top)]
    found = spectra(integer_end, bottom, nominal, triangle_cycles)
    return Figures(
        down_pct=depth_pct(averages, nominal),
        up_pct=max([excess_pct(averages, nominal)] + offs),
        rate_khz=triangle_rate(starts, averages) / 1e3,
        reduction_db=reduction_db(peak_share(found["spread"][1]), peak_share(found["integer"][1])),
        off_bottom_pct=offs[0], off_top_pct=offs[1],
        stop_wait_bottom=bottom.stop_wait, stop_wait_top=top.stop_wait,
        spectra=found)


def profile(trace, before=16e-6, step=100e-9):
    """Frequency of TRACE averaged as spread_figures averages it, from BEFORE ahead of the
    spread's start to the trace's end, every STEP. Returns each window's middle as a time from
    the spread's start, and its mean frequency in Hz."""
    on = trace.times[trace.spread_on]
    starts, averages = window_averages(trace.times, trace.cycles, on - before, trace.times[-1], step=step)
    return starts + WINDOW_S / 2 - on, averages


def stop_after(divider, triangles=STOP_TRIANGLES):
    """Turn the spread off after TRIANGLES whole triangles of DIVIDER alone.

    Returns the stop rule's wait in divider cycles (or the cycles run if the MASH never
    stopped within STOP_LIMIT of the top) and whether p is back at the integer ratio.
    """
    divider.run = True
    triangle = 2 * divider.half
    for _ in range(triangles * triangle):
        divider.tick()
    divider.run = False
    ticks = 0
    while divider.spreading and ticks < triangle + STOP_LIMIT:
        divider.tick()
        ticks += 1
    if divider.spreading:
        return ticks, False
    codes = [divider.tick() for _ in range(LOCK_CHECK)]
    return divider.stop_wait, all(code == divider.ratio - 16 for code in codes)
