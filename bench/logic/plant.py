"""Event-driven plant around the control logic, in integer picoseconds."""

import math

from loop import LoopFilter, third_edge

PS = 1e-12
NEVER = 1 << 62


class Reference:
    """Rising edges of the 50 MHz reference at the PFD, which a case can move or stop.

    The logic's ref_clk pin runs `skew` ps ahead of the PFD's edge, the clock-tree
    offset between ck_ref and ck_div.
    """

    def __init__(self, period_ps=20000, first_ps=5000):
        self.period = period_ps
        self.origin = first_ps
        self.pauses = []
        self.skew = 0

    def paused(self, edge):
        return any(start <= edge < stop for start, stop in self.pauses)

    def edge_after(self, t):
        """First rising edge at the PFD strictly after T."""
        k = (t - self.origin) // self.period + 1
        edge = self.origin + k * self.period
        while self.paused(edge):
            edge += self.period
        return edge

    def pause(self, start, stop):
        """No edge in [START, STOP) ps."""
        self.pauses.append((start, stop))

    def shift(self, ps):
        """Move every later edge by PS."""
        self.origin += ps


class Pfd:
    """Tri-state PFD of two flip-flops with a delayed reset, and the phase_err flag.

    The flag's counter takes the oscillator's rising edges from DELAY after a lone up or dn
    pulse starts to DELAY - MARGIN after it ends, and sets the flag at the third. `clock(t)`
    gives the oscillator's phase in cycles at T, whose edges lie on whole cycles, and its
    frequency. The PFD's own one-shot turns the rising edge of clear into a pulse of CLEAR_PS,
    which resets the flag and holds it clear, so a count that ends inside it is lost; a high
    level does nothing more.
    """

    CLEAR_PS = 700

    def __init__(self, reset_ps, delay_ps, margin_ps, clock):
        self.reset_ps = reset_ps
        self.delay_ps = delay_ps
        self.margin_ps = margin_ps
        self.clock = clock
        self.up = False
        self.dn = False
        self.reset_at = NEVER
        self.count_at = NEVER
        self.flag = False
        self.clear_level = False
        self.clear_until = NEVER

    @property
    def clearing(self):
        return self.clear_until != NEVER

    def advance(self, t):
        if self.count_at <= t and self.up != self.dn:
            self.flag = self.flag or not (self.clearing and self.clear_until > self.count_at)
            self.count_at = NEVER
        if self.clear_until <= t:
            self.clear_until = NEVER

    def flag_time(self):
        """When the count will set the flag if nothing else changes."""
        return NEVER if self.up == self.dn else self.count_at

    def _count(self, t):
        """Start the count of a lone pulse at T: the time it holds three edges."""
        cycles, frequency = self.clock(t)
        if frequency <= 0:
            self.count_at = NEVER
            return
        third = third_edge(cycles, frequency, self.delay_ps * PS)
        self.count_at = t + math.ceil((third - cycles) / frequency / PS) + self.margin_ps - self.delay_ps

    def _edge(self, t):
        if self.up and self.dn:
            self.count_at = NEVER
            if self.reset_at == NEVER:
                self.reset_at = t + self.reset_ps
        else:
            self._count(t)

    def ref_edge(self, t):
        self.advance(t)
        if not self.up:
            self.up = True
            self._edge(t)

    def div_edge(self, t):
        self.advance(t)
        if not self.dn:
            self.dn = True
            self._edge(t)

    def reset(self, t):
        self.advance(t)
        self.up = self.dn = False
        self.reset_at = NEVER
        self.count_at = NEVER

    def set_clear(self, level, t):
        self.advance(t)
        if level and not self.clear_level:
            self.clear_until = t + self.CLEAR_PS
            self.flag = False
        self.clear_level = bool(level)


class Monitor:
    """vctrl window comparators: high above 1.25 V, low below 0.45 V, each with hysteresis."""

    def __init__(self, high=1.25, low=0.45, hysteresis=0.04):
        self.high_v = high
        self.low_v = low
        self.hysteresis = hysteresis
        self.high = False
        self.low = False

    def update(self, vctrl):
        if self.high:
            self.high = vctrl > self.high_v - self.hysteresis
        else:
            self.high = vctrl > self.high_v
        if self.low:
            self.low = vctrl < self.low_v + self.hysteresis
        else:
            self.low = vctrl < self.low_v
        return self.high, self.low


class LoopNode:
    """Pump into the loop filter, or vctrl tied to vhold while hold is high.

    Each switch of the pump stops at its compliance limit. The tie to vhold settles
    with HOLD_TAU, about the 2 us that the bias bench allows for it.
    """

    HOLD_TAU = 0.5e-6
    VMIN = 0.35
    VMAX = 1.35

    def __init__(self, fit, vhold):
        params = fit.params
        self.icp_up = getattr(fit, "icp_up_a", params.icp)
        self.icp_dn = getattr(fit, "icp_dn_a", params.icp)
        self.vhold = vhold
        self.filter = LoopFilter(params.r, params.c1, params.c2, vhold)

    @property
    def vctrl(self):
        return self.filter.vctrl

    def current(self, up, dn, enabled):
        if not enabled:
            return 0.0
        v = self.vctrl
        return self.icp_up * (up and v < self.VMAX) - self.icp_dn * (dn and v > self.VMIN)

    def advance(self, seconds, up, dn, enabled, hold):
        if seconds <= 0:
            return self.vctrl
        if hold:
            keep = math.exp(-seconds / self.HOLD_TAU)
            self.filter.v1 = self.vhold + (self.filter.v1 - self.vhold) * keep
            self.filter.v2 = self.vhold + (self.filter.v2 - self.vhold) * keep
            return self.vctrl
        return self.filter.step(self.current(up, dn, enabled), seconds)


class Divider:
    """MMD counting oscillator cycles: 16 + p a period, p loaded late in each period.

    ck_div rises at the start of a period and falls halfway. The ratio for the next
    period is loaded LOAD_BEFORE cycles before its start, as the 2/3 chain does. The
    load needs no event of its own, because p only changes at a step of the plant:
    it is taken at the first step past its point.
    `dither` adds an integer to each period's ratio (a MASH sequence), zero otherwise.
    """

    LOAD_BEFORE = 4

    def __init__(self, p=4):
        self.p = p
        self.loaded = p
        self.ratio = 16 + p
        self.count = 0.0
        self.fallen = False
        self.load_done = False
        self.dither = None
        self.loads = []

    def targets(self):
        """(cycles, name) of the edges still to come in this period."""
        pending = []
        if not self.fallen:
            pending.append((self.ratio // 2, "fall"))
        pending.append((self.ratio, "rise"))
        return pending

    def take_load(self, t):
        """Load p at T if the count has passed the load point since the last step."""
        if not self.load_done and self.count >= self.ratio - self.LOAD_BEFORE:
            self.fire("load", t)

    def next_event(self):
        cycles, name = min(self.targets())
        return cycles - self.count, name

    def fire(self, name, t):
        if name == "fall":
            self.fallen = True
        elif name == "load":
            self.load_done = True
            self.loaded = self.p
            self.loads.append((t, self.p))
        else:
            self.count -= self.ratio
            step = next(self.dither) if self.dither is not None else 0
            self.ratio = 16 + self.loaded + step
            self.fallen = False
            self.load_done = False


class Plant:
    """Reference, PFD, pump and filter, oscillator, MMD and monitor around the logic.

    Inputs from the logic come in through set_inputs; step(t) returns the pins that
    change at T. The oscillator runs once bias_en has been high for the fit's start time.
    """

    MAX_STEP = 10000
    EDGE_TOLERANCE = 0.5

    def __init__(self, fit, oscillator, start=0, vdd=1.8):
        self.fit = fit
        self.osc = oscillator
        self.reference = Reference(first_ps=start + 5000)
        self.node = LoopNode(fit, getattr(fit, "vhold_v", 0.4 * vdd))
        self.pfd = Pfd(round(fit.pfd_reset_s / PS), round(fit.phase_err_delay_s / PS),
                       round(fit.phase_err_margin_s / PS), lambda t: (self.cycles, self.frequency()))
        self.monitor = Monitor()
        self.divider = Divider()
        self.now = start
        self.inputs = dict(bias_en=0, fast=0, hold=0, cp_en=0, pfd_clear=0, band=0, trim=16, p=4)
        self.osc_start = NEVER
        self.next_ref = self.reference.edge_after(start)
        self.pins = dict(ref_clk=0, ck_div=0, phase_err=0, vctrl_high=0, vctrl_low=0)
        self.pin_rise = self.next_ref - self.reference.skew
        self.pin_fall = NEVER
        self.cycles = 0.0
        self._frequency = None
        self.div_rises = []
        self.ref_edges = []
        self.listeners = []

    def shift_reference(self, ps):
        """Move the reference's later edges by PS, the one already due included."""
        self.reference.shift(ps)
        self.next_ref = self.reference.edge_after(self.now)
        self.pin_rise = self.reference.edge_after(self.now + self.reference.skew) - self.reference.skew

    # analog state
    @property
    def vctrl(self):
        return self.node.vctrl

    def running(self, t):
        return self.inputs["bias_en"] and t >= self.osc_start

    def frequency(self):
        """The oscillator's frequency now, kept until the state moves."""
        if self._frequency is None:
            self._frequency = float(self.osc.frequency(self.vctrl)) if self.running(self.now) else 0.0
        return self._frequency

    def advance(self, t):
        if t < self.now:
            raise ValueError(f"time runs backwards: {t} < {self.now}")
        seconds = (t - self.now) * PS
        if seconds > 0:
            self._frequency = None
        v0 = self.vctrl
        self.node.advance(seconds, self.pfd.up, self.pfd.dn, self.inputs["cp_en"], self.inputs["hold"])
        v1 = self.vctrl
        # the oscillator's start is an event, so it never falls inside an interval
        if seconds > 0:
            cycles = self.osc.advance(seconds, lambda x: v0 + (v1 - v0) * x / seconds)
            self.divider.count += cycles
            self.divider.take_load(t)
            self.cycles += cycles
        self.pfd.advance(t)
        self.now = t
        if self.running(t) and not self.osc.running:
            self.osc.start()
        elif not self.running(t):
            self.osc.running = False

    # events
    def div_time(self):
        if not self.inputs["bias_en"]:
            return NEVER, None
        if self.now < self.osc_start:
            return self.osc_start, None
        cycles, name = self.divider.next_event()
        f = self.frequency()
        if f <= 0:
            return self.now + self.MAX_STEP, None
        return self.now + max(1, math.ceil(cycles / f / PS - self.EDGE_TOLERANCE)), name

    def next_time(self):
        return min(self.next_ref, self.pin_rise, self.pin_fall, self.pfd.reset_at, self.pfd.flag_time(),
                   self.div_time()[0], self.now + self.MAX_STEP)

    def step(self, t):
        """Advance to T and fire every event due there; returns the pins that changed."""
        self.advance(t)
        before = dict(self.pins)

        if self.pfd.reset_at <= t:
            self.pfd.reset(t)

        if self.pin_fall <= t:
            self.pins["ref_clk"] = 0
            self.pin_fall = NEVER
        if self.pin_rise <= t:
            self.pins["ref_clk"] = 1
            self.pin_fall = t + self.reference.period // 2
            edge = self.reference.edge_after(t + self.reference.skew)
            self.pin_rise = edge - self.reference.skew

        if self.next_ref <= t:
            self.ref_edges.append((t, self.cycles))
            self.pfd.ref_edge(t)
            self.next_ref = self.reference.edge_after(t)

        for _ in range(3):
            if not self.running(t):
                break
            cycles, name = self.divider.next_event()
            f = self.frequency()
            if f <= 0 or cycles / f / PS > self.EDGE_TOLERANCE:
                break
            self.divider.fire(name, t)
            if name == "rise":
                self.pins["ck_div"] = 1
                self.div_rises.append(t)
                self.pfd.div_edge(t)
            elif name == "fall":
                self.pins["ck_div"] = 0

        self.pfd.advance(t)
        self.pins["phase_err"] = int(self.pfd.flag)
        high, low = self.monitor.update(self.vctrl)
        self.pins["vctrl_high"] = int(high)
        self.pins["vctrl_low"] = int(low)
        changed = {name: value for name, value in self.pins.items() if before[name] != value}
        for listener in self.listeners:
            listener(self, changed)
        return changed

    def set_inputs(self, t, values):
        """Take the logic's outputs at T (after the logic has settled there)."""
        self.advance(t)
        changed = {name: value for name, value in values.items() if self.inputs.get(name) != value}
        if not changed:
            return changed
        self._frequency = None
        if "bias_en" in changed:
            self.osc_start = t + round(self.fit.bias_start_s / PS) if changed["bias_en"] else NEVER
        self.inputs.update(changed)
        if "pfd_clear" in changed:
            self.pfd.set_clear(changed["pfd_clear"], t)
            self.pins["phase_err"] = int(self.pfd.flag)
        self.osc.band = self.inputs["band"]
        self.osc.trim = self.inputs["trim"]
        if "fast" in changed:
            self.osc.set_fast(bool(changed["fast"]))
        if "p" in changed:
            self.divider.p = changed["p"]
        return changed
