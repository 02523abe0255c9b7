"""The start-up sequencer in Python, run against the loop model from reset to lock."""

from dataclasses import dataclass, replace

import mash
from loop import Loop, Oscillator

REFERENCE_HZ = 50e6
RATIO = 20
MID_TRIM = 16
BAND_BITS = 4
TRIM_BITS = 5

START_CYCLES = 100
WAIT_CYCLES = 8
BAND_COUNT = 32
TRIM_COUNT = 64
LOCK_CYCLES = 64
LOCK_SLACK = 1          # count within one of the window
END_SLACK = 2           # an end code further off than this is cal_fail
TIMEOUT = 400
SYNC_CYCLES = 2         # phase_err through the logic's synchroniser


def divider_ratios(ratio=RATIO, fraction=0, cycles=4096):
    """MMD ratio of each divider period from the MASH model, repeating its last value."""
    codes = mash.divider_code(ratio, fraction, cycles)
    for code in codes:
        yield 16 + int(code)
    while True:
        yield 16 + int(codes[-1])


@dataclass
class Outcome:
    locked: bool
    cal_fail: bool
    lock_s: float          # reference edge at which locked rose, or where the run gave up
    band: int
    trim: int
    release_s: float       # hold released
    vctrl: float
    cycles: int
    vctrl_peak: float      # highest vctrl after the release

    @property
    def cal_done(self):
        """STATUS cal_done at the end: set at the release, and cleared when the lock timeout sets cal_fail."""
        return not self.cal_fail and self.release_s == self.release_s


class Sequencer:
    """Steps of the logic, one reference edge at a time.

    1. bias on, fast and hold set, pump off, trim at mid code, wait START_CYCLES;
    2. band search by successive approximation, each trial waited WAIT_CYCLES and counted over
       BAND_COUNT cycles, kept while the count is below BAND_COUNT (slow); then the nearer to
       BAND_COUNT of the last slow and the last fast band, the slow one on a tie (band 0,
       never counted by the search, is counted once more when the search ends there);
    3. the same for the trim over TRIM_COUNT cycles; an end code whose count is more than
       END_SLACK off is cal_fail, with the hold kept on (code 0, never counted by the search,
       is counted once more);
    4. fast cleared, hold released, pump on, one cycle after the last decision;
    5. locked at the end of a window of LOCK_CYCLES readings with phase_err clear whose
       divider count lies within LOCK_SLACK of LOCK_CYCLES; a set phase_err, or a window
       that counts wrong, starts a new window; cal_fail if lock has not come within TIMEOUT
       cycles of the release, which also clears the cal_done of the release.

    The band starts at its top bit, as the logic's does. phase_err is sampled and cleared at
    each falling reference edge, and reaches the decisions SYNC_CYCLES later through the
    synchroniser.
    """

    def __init__(self, fit, divider_phase=0.0, ref_hz=REFERENCE_HZ):
        self.fit = fit
        self.osc = Oscillator(fit, band=1 << (BAND_BITS - 1), trim=MID_TRIM, running=False)
        self.loop = Loop(fit, self.osc, fit.vhold_v, ref_hz=ref_hz, divider_phase=divider_phase,
                         ratios=divider_ratios(), start_at=fit.bias_start_s)
        self.loop.set_hold(True)
        self.loop.pump = False
        self.cycles = 0
        self.flags = []
        self.trace = []         # time, vctrl, band, vgm's trim level and running, at each edge

    def tick(self):
        self.loop.run_cycle()
        self.flags.append(self.loop.read_phase_err())
        self.cycles += 1
        self.trace.append((self.loop.t, self.loop.vctrl, self.osc.band, self.osc.level, self.osc.running))
        return self.loop.t

    def wait(self, cycles):
        for _ in range(cycles):
            self.tick()

    def count(self, cycles):
        start = self.loop.t
        self.wait(cycles)
        return self.loop.count(start, self.loop.t)

    def trial(self, setting, cycles):
        """Set the code, wait, then count the divider over CYCLES reference cycles."""
        setting()
        self.wait(WAIT_CYCLES)
        return self.count(cycles)

    def search(self, bits, cycles, apply):
        """Successive approximation: the last code that counted slow, its count and the count of
        the last code that counted fast, which is the code above it (None where none was)."""
        code = 0
        slow = fast = None
        for bit in range(bits - 1, -1, -1):
            trial = code | (1 << bit)
            counted = self.trial(lambda: apply(trial), cycles)
            if counted < cycles:
                code = trial
                slow = counted
            else:
                fast = counted
        apply(code)
        return code, slow, fast

    def band_search(self):
        """The band whose count at mid trim lies nearer BAND_COUNT, of the last slow and fast ones.

        A band decided on one count in BAND_COUNT can otherwise end up to a whole band step
        below the target, with the trim at its top and nothing left for the tracking.
        """
        band, slow, fast = self.search(BAND_BITS, BAND_COUNT, self.set_band)
        if band == 0:
            slow = self.trial(lambda: self.set_band(0), BAND_COUNT)
        if fast is not None and slow + fast < 2 * BAND_COUNT:
            band += 1
            self.set_band(band)
        return band

    def set_band(self, band):
        self.osc.band = band

    def set_trim(self, trim):
        self.osc.trim = trim

    def run(self):
        fit = self.fit

        # first tick is the reference edge at reset
        self.tick()
        self.wait(START_CYCLES)

        band = self.band_search()
        trim, counted, _ = self.search(TRIM_BITS, TRIM_COUNT, self.set_trim)
        if trim in (0, (1 << TRIM_BITS) - 1):
            # the search never counted code 0, so it is counted once more
            if trim == 0:
                counted = self.trial(lambda: self.set_trim(trim), TRIM_COUNT)
            if abs(counted - TRIM_COUNT) > END_SLACK:
                return self.outcome(False, True, band, trim, float("nan"))

        # the decision edge moves the state to the release, whose outputs change one edge later
        self.tick()
        self.osc.set_fast(False)
        self.loop.set_hold(False)
        self.loop.pump = True
        release = self.loop.t

        # windows of LOCK_CYCLES readings; a set phase_err or a window that counts wrong starts anew
        window = 0
        start = release
        for _ in range(TIMEOUT):
            self.tick()
            flag = self.phase_err()
            if not flag and window == LOCK_CYCLES - 1:
                if abs(self.loop.count(start, self.loop.t) - LOCK_CYCLES) <= LOCK_SLACK:
                    return self.outcome(True, False, band, trim, release)
            if flag or window == LOCK_CYCLES - 1:
                window = 0
                start = self.loop.t
            else:
                window += 1
        return self.outcome(False, True, band, trim, release)

    def phase_err(self):
        """phase_err as the sequencer sees it, SYNC_CYCLES reference cycles after the PFD."""
        return self.flags[-1 - SYNC_CYCLES] if len(self.flags) > SYNC_CYCLES else False

    def outcome(self, locked, cal_fail, band, trim, release):
        after = [v for t, v, *_ in self.trace if t > release]
        peak = max(after) if after else float("nan")
        return Outcome(locked, cal_fail, self.loop.t, band, trim, release, self.loop.vctrl, self.cycles, peak)


PHASES = (0.0, 0.25, 0.5, 0.75)


def lock_from_reset(fit, phases=PHASES):
    """Outcome of each starting phase of the divider; the sequence is run once for each."""
    return [Sequencer(fit, phase).run() for phase in phases]


def without(fit, *pieces):
    """The fit with PIECES made ideal: "bias" starts at once, "vgm" follows the trim at once,
    "fast" leaves the vgm filter slow during the search (the switch missing)."""
    figures = dict(fit.figures)
    for piece in pieces:
        if piece == "bias":
            figures["bias_start_s"] = 1e-12
        elif piece == "vgm":
            figures.update(vgm_tau_s=1e-12, fast_tau_s=1e-12, fast_injection_codes=0.0, vgm_zero_code=MID_TRIM)
        elif piece == "fast":
            figures["fast_tau_s"] = figures["vgm_tau_s"]
            figures["fast_injection_codes"] = 0.0
        else:
            raise ValueError(f"unknown piece {piece!r}")
    return replace(fit, figures=figures)
