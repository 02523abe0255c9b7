"""Cases of the logic bench; a failed check is counted and the case runs on."""

import bisect
import math
import os

import cocotb
from cocotb.simtime import get_sim_time

import models
from harness import Checks, Harness
from mash import mash111
from plant import Plant

RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.json")
CHECKS = Checks()

NS = 1000
US = 1000 * NS
CYCLE = 20 * NS
TARGET_HZ = 1.0e9

# status bits and registers
LOCKED, CAL_DONE, CAL_FAIL, LOST_LOCK = 0, 1, 2, 3
SPREAD_ACTIVE = 6
CTRL, STATUS, CODES, RATIO, SPREAD_STEP, SPREAD_HALF = range(6)

LOCK_LIMIT = 20 * US           # lock from reset, band search included
CAL_LIMIT = 30 * US
WINDOW = (0.45, 1.20)          # locked vctrl after calibration at 80 MHz/V
COMPLIANCE = (0.35, 1.35)      # pump
AVERAGE = 4                    # reference cycles in the locked frequency
CLOCK_PERIOD_S = 1e-9          # clk_fb in the PFD bench
# Lowest first-set phase error over the six crossings: 2.25 ns at slow_cold, ss_low_cold,
# ff_high_cold and ff_high_hot (scripts/crossings.py --bench pfd at 9e61390, schematic). The
# sweep steps by 0.125 ns, so the flag may first set just above 2.125 ns, and we take that.
WORST_THRESHOLD_S = 2.125e-9


def now_ps():
    return round(get_sim_time("ps"))


async def start(dut, case, fit, oscillator=None):
    """A fresh plant from the present time, and the logic reset against it."""
    CHECKS.log = dut._log
    plant = Plant(fit, oscillator or models.oscillator(fit), start=now_ps())
    h = Harness(dut, plant, CHECKS, case)
    watch(h)
    await h.reset()
    h.released = plant.now
    return h


def watch(h):
    """Checks that hold in every case, at every change of the outputs concerned."""
    h.frequency_check = True
    h.ratio = 20
    last = {}
    released = {"hold": 0}

    def outputs(h):
        state = {name: h.outputs.get(name, 0) for name in ("hold", "cp_en", "fast", "locked")}
        if state == last or not h.bus["rst_n"]:
            return
        last.update(state)
        h.check("hold_never_with_cp_en", not (state["hold"] and state["cp_en"]),
                f"hold and cp_en both high at {h.plant.now} ps")
        h.check("fast_low_while_pumping", not (state["cp_en"] and state["fast"]),
                f"fast high with cp_en at {h.plant.now} ps")
        h.check("locked_only_with_pump", not state["locked"] or state["cp_en"],
                f"locked without cp_en at {h.plant.now} ps")
        if released["hold"] and not state["hold"]:
            # fast opens here, so vgm must already sit at the search's final code, less
            # the switch's own charge injection
            osc = h.plant.osc
            kick = getattr(h.plant.fit, "fast_injection_codes", 0.0)
            h.check("vgm_settled_at_release", abs(osc.level - kick - osc.trim) < 0.1,
                    f"vgm at code {osc.level - kick:.2f} for trim {osc.trim} when the hold fell")
        released["hold"] = state["hold"]

    seen = [0]

    def frequency(plant, changed):
        edges = plant.ref_edges
        if len(edges) == seen[0]:
            return
        seen[0] = len(edges)
        if len(edges) <= AVERAGE or not h.frequency_check or not h.locked:
            return
        # over a few cycles, so that the ripple of single pump pulses averages out
        f = mean_frequency(plant, AVERAGE)
        target = h.ratio * 50e6
        h.check("locked_frequency_within_1pct", abs(f / target - 1) <= 0.01,
                f"{f / 1e9:.4f} GHz over the {AVERAGE} reference cycles ending {edges[-1][0]} ps, locked high")

    h.observers.append(outputs)
    h.plant.listeners.append(frequency)


async def cold_start(h, limit=LOCK_LIMIT):
    """Run from reset until locked, cal_fail or LIMIT; returns the lock time or None."""
    return await h.run_until(lambda h: h.locked or h.status_bit(CAL_FAIL), limit)


async def locked_vctrl(h, settle=2 * US, cycles=50):
    """vctrl averaged over CYCLES reference cycles, SETTLE after now."""
    await h.run_for(settle)
    total = 0.0
    for _ in range(cycles):
        await h.ref_cycles(1)
        total += h.plant.vctrl
    h.note("locked_vctrl_v", round(total / cycles, 3))
    return total / cycles


def mean_frequency(plant, cycles):
    """Oscillator frequency over the last CYCLES reference cycles."""
    (t0, c0), (t1, c1) = plant.ref_edges[-cycles - 1], plant.ref_edges[-1]
    return (c1 - c0) / ((t1 - t0) * 1e-12)


def phase_errors(plant, start):
    """ck_div's rising edge less the nearest reference edge at the PFD, for edges after START."""
    refs = [t for t, _ in plant.ref_edges]
    errors = []
    for t in plant.div_rises:
        if t <= start:
            continue
        k = bisect.bisect_left(refs, t)
        near = [t - refs[j] for j in (k - 1, k) if 0 <= j < len(refs)]
        if near:
            errors.append(min(near, key=abs))
    return errors or [0]


def check_band_nearest(h):
    """The band kept lies nearest 1.0 GHz at mid trim and vhold, of it and its neighbours, within
    one count of the band search's 32 (3.1%)."""
    fit = h.plant.fit
    vhold = getattr(fit, "vhold_v", models.VHOLD)
    band = h.outputs["band"]

    def off(b):
        return abs(math.log(float(fit.frequency(b, 16, vhold)) / TARGET_HZ))

    others = [off(b) for b in (band - 1, band + 1) if 0 <= b <= 15]
    h.check("band_nearest_at_mid_trim", off(band) <= min(others) + math.log(33 / 32),
            f"band {band} lies {100 * off(band):.1f}% from 1.0 GHz at mid trim, a neighbour "
            f"{100 * min(others):.1f}%")


def changes(h, name, start, stop=None):
    return [(t, v) for t, v in h.history[name] if t > start and (stop is None or t <= stop)]


def finish(h):
    h.finish()
    CHECKS.finish_case(h.case, RESULTS)


async def lock_at(dut, case, fit, oscillator=None):
    """Cold start to lock, with the checks of an ordinary start; returns the harness."""
    h = await start(dut, case, fit, oscillator)
    t = await cold_start(h)
    h.check("locks_within_20us", t is not None and h.locked,
            f"not locked {LOCK_LIMIT / US:.0f} us after reset, status {h.status:#06x}")
    h.lock_time = t if h.locked else None
    if h.locked:
        h.note("lock_us", round((t - h.released) / US, 2))
    return h


async def locked_start(dut, case, fit, oscillator=None):
    """lock_at, or None once the case is closed because lock never came."""
    h = await lock_at(dut, case, fit, oscillator)
    if h.lock_time is None:
        finish(h)
        return None
    return h


# cold start at each corner's fit
async def cold_start_case(dut, corner):
    fit = models.load_fit(corner)
    case = f"cold_start_{corner}"
    h = await start(dut, case, fit)
    released = h.released

    # step 1, right after reset
    await h.ref_cycles(4)
    first = {name: h.outputs.get(name) for name in ("bias_en", "fast", "hold", "cp_en", "trim")}
    h.check("startup_outputs", first == dict(bias_en=1, fast=1, hold=1, cp_en=0, trim=16),
            f"after reset: {first}")

    t = await cold_start(h)
    h.check("locks_within_20us", t is not None and h.locked,
            f"not locked {LOCK_LIMIT / US:.0f} us after reset, status {h.status:#06x}")
    if h.locked:
        h.note("lock_us", round((t - released) / US, 2))
    search = changes(h, "band", released) + changes(h, "trim", released)
    first_trial = min((t for t, _ in search), default=released + 100 * CYCLE)
    h.check("startup_wait_100_cycles", first_trial - released >= 100 * CYCLE,
            f"first code change {(first_trial - released) / CYCLE:.1f} cycles after reset")
    release = h.first_change("cp_en", 1, released)
    h.check("hold_until_release", h.first_change("hold", 0, released) == release,
            "hold fell at another time than cp_en rose")
    h.check("status_after_lock", h.status_bit(CAL_DONE) and not h.status_bit(CAL_FAIL),
            f"status {h.status:#06x}")
    check_band_nearest(h)
    if not h.locked:
        h.note("codes_without_lock", [h.outputs["band"], h.outputs["trim"], round(h.plant.frequency() / 1e9, 4)])
        finish(h)
        return

    v = await locked_vctrl(h)
    h.check("locked_vctrl_in_window", WINDOW[0] <= v <= WINDOW[1], f"vctrl {v:.3f} V")
    f = mean_frequency(h.plant, 64)
    h.check("locked_at_1ghz", abs(f / TARGET_HZ - 1) < 1e-3, f"{f / 1e9:.5f} GHz")

    # lock holds
    stay = h.plant.now
    await h.ref_cycles(200)
    h.check("lock_held", not changes(h, "locked", stay) and not h.status_bit(LOST_LOCK),
            f"locked changed {changes(h, 'locked', stay)}, status {h.status:#06x}")
    finish(h)


@cocotb.test()
async def cold_start_typical(dut):
    await cold_start_case(dut, "typical")


@cocotb.test()
async def cold_start_slow(dut):
    await cold_start_case(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await cold_start_case(dut, "fast")


@cocotb.test()
async def cold_start_crossings(dut):
    crossings = [corner for corner in models.corners() if corner in ("hot", "cold")]
    CHECKS.notes["cold_start_crossings.fits"] = crossings
    for corner in crossings:
        await cold_start_case(dut, corner)
    CHECKS.finish_case("cold_start_crossings", RESULTS)


@cocotb.test()
async def register_reset_values(dut):
    h = await start(dut, "register_reset_values", models.load_fit("typical"))
    expected = {CTRL: 0x0005, RATIO: 20, SPREAD_STEP: 2097, SPREAD_HALF: 800}
    for addr, value in expected.items():
        read = await h.read(addr)
        h.check(f"reset_value_{addr}", read == value, f"register {addr} reads {read:#06x}, not {value:#06x}")
    status = await h.read(STATUS)
    h.check("reset_spread_idle", not (status >> SPREAD_ACTIVE) & 1, f"STATUS reads {status:#06x}")
    finish(h)


# calibration that cannot succeed: the oscillator's range misses 1.0 GHz
# Six ck_div cycles must outlast the 40 ns between two flips of the watchdog toggle, so
# the search at ratio 20 sees no false alarm below 3.0 GHz.
WATCHDOG_TOP_HZ = 20 * 6 / (2 * CYCLE * 1e-12)
CORE_TOP_HZ = 2.7e9            # highest range_high over the corners, rounded up


async def cal_fail_case(dut, case, fit, end_band):
    h = await start(dut, case, fit)
    t = await h.run_until(lambda h: h.status_bit(CAL_FAIL), CAL_LIMIT)
    h.check("cal_fail_set", t is not None, f"no cal_fail within {CAL_LIMIT / US:.0f} us")
    h.check("never_locked", not h.first_change("locked", 1, h.released), "locked rose")
    h.check("search_ends_at_end_band", h.outputs["band"] == end_band,
            f"band {h.outputs['band']}, expected {end_band}")
    after = h.plant.now
    await h.ref_cycles(100)
    h.check("hold_kept_after_cal_fail", h.outputs["hold"] == 1 and not changes(h, "hold", after),
            f"hold {h.outputs['hold']}")
    h.check("pump_off_after_cal_fail", h.outputs["cp_en"] == 0, "cp_en high")
    h.check("cal_fail_stays", h.status_bit(CAL_FAIL) and not h.status_bit(LOCKED), f"status {h.status:#06x}")
    h.check("cal_done_low_with_cal_fail", not h.status_bit(CAL_DONE), f"status {h.status:#06x}")
    finish(h)


def scaled_to_miss(end_band):
    """The typical fit scaled so that its end setting misses 1.0 GHz by 10%."""
    base = models.load_fit("typical")
    vhold = getattr(base, "vhold_v", models.VHOLD)
    if end_band:
        return models.Scaled(base, scale=0.9 * TARGET_HZ / float(base.frequency(15, 31, vhold)))
    return models.Scaled(base, scale=1.1 * TARGET_HZ / float(base.frequency(0, 0, vhold)))


@cocotb.test()
async def cal_fail_too_slow(dut):
    fit = scaled_to_miss(15)
    CHECKS.notes["cal_fail_too_slow.scale"] = [round(fit.scale, 3)]
    await cal_fail_case(dut, "cal_fail_too_slow", fit, 15)


# Scaled whole, the fit puts the upper bands above any corner's core. Band 8, the first
# trial, must stay under the watchdog's bound of 3.0 GHz, or ck_div outruns the reference
# toggle and the search restarts (see the design failure note on the fast search).
@cocotb.test()
async def cal_fail_too_fast(dut):
    fit = scaled_to_miss(0)
    CHECKS.notes["cal_fail_too_fast.scale"] = [round(fit.scale, 3)]
    await cal_fail_case(dut, "cal_fail_too_fast", fit, 0)


# the same miss from above on a core whose range the corners allow
@cocotb.test()
async def cal_fail_too_fast_in_range(dut):
    fit = models.Squeezed(models.load_fit("typical"), 1.1 * TARGET_HZ, CORE_TOP_HZ)
    vhold = getattr(fit, "vhold_v", models.VHOLD)
    top = float(fit.frequency(15, 31, vhold))
    CHECKS.notes["cal_fail_too_fast_in_range.top_ghz"] = [round(top / 1e9, 3)]
    CHECKS.check("cal_fail_too_fast_in_range.core_under_watchdog_bound", top < WATCHDOG_TOP_HZ,
                 f"top setting {top / 1e9:.3f} GHz")
    await cal_fail_case(dut, "cal_fail_too_fast_in_range", fit, 0)


# design review 3: targets across a band at 80 MHz/V, and the lock timeout
@cocotb.test()
async def dr3_target_sweep(dut):
    fit = models.load_fit("typical")
    vhold = getattr(fit, "vhold_v", models.VHOLD)
    band = min(range(16), key=lambda b: abs(fit.frequency(b, 16, vhold) - TARGET_HZ))
    lower, upper = fit.frequency(band, 16, vhold), fit.frequency(min(band + 1, 15), 16, vhold)
    points = 12
    for k in range(points):
        # the target moves from this band's mid code to the next band's
        scale = TARGET_HZ / lower * (lower / upper) ** (k / points)
        oscillator_fit = models.Scaled(fit, scale=scale, gain=80e6)
        h = await lock_at(dut, "dr3_target_sweep", oscillator_fit)
        if h.lock_time is None:
            finish(h)
            continue
        v = await locked_vctrl(h)
        h.check("locked_vctrl_in_window", WINDOW[0] <= v <= WINDOW[1],
                f"point {k} (scale {scale:.4f}): vctrl {v:.3f} V at band {h.outputs['band']} "
                f"trim {h.outputs['trim']}")
        finish(h)


@cocotb.test()
async def dr3_lock_timeout(dut):
    # 1.0 GHz halfway between two rungs and no tuning gain, so the loop can never lock.
    # The search leaves the oscillator 1% slow; the second run moves it 1% fast at the
    # release, so that the divider leads the reference.
    for case, step in (("dr3_lock_timeout_slow", 1.0), ("dr3_lock_timeout_fast", 1.02)):
        ladder = models.Ladder.between_rungs(models.load_fit("typical"), TARGET_HZ, 0.5, 0.0)
        fit = models.Scaled(ladder)
        h = await start(dut, case, fit)
        release = await h.run_until(lambda h: h.outputs.get("cp_en") or h.status_bit(CAL_FAIL), CAL_LIMIT)
        h.check("search_ends_inside", release is not None and h.outputs["cp_en"], "the hold was never released")
        fit.drift = step
        t = await h.run_until(lambda h: h.status_bit(CAL_FAIL), CAL_LIMIT)
        h.check("cal_fail_set", t is not None, f"no cal_fail within {CAL_LIMIT / US:.0f} us")
        h.check("cal_done_cleared_by_timeout", h.status_bit(CAL_FAIL) and not h.status_bit(CAL_DONE),
                f"status {h.status:#06x}")
        if release is not None and t is not None:
            cycles = (t - release) / CYCLE
            h.check("cal_fail_after_400_cycles", 400 <= cycles <= 410, f"cal_fail {cycles:.1f} cycles after release")
        rose = h.first_change("locked", 1, h.released)
        h.check("never_locked", rose is None, f"locked rose {((rose or 0) - h.released) / US:.2f} us after reset")
        finish(h)


# design review 9: the reference stops for 2 us while locked
@cocotb.test()
async def dr9_reference_stop(dut):
    h = await locked_start(dut, "dr9_reference_stop", models.load_fit("typical"))
    if h is None:
        return
    await h.ref_cycles(100)
    codes = (h.outputs["band"], h.outputs["trim"])
    plant = h.plant
    last_edge = plant.next_ref
    plant.reference.pause(last_edge + 1, last_edge + 1 + 2 * US)
    await h.run_until(lambda h: h.plant.now > last_edge, US)
    v_stop = plant.vctrl

    dropped = await h.run_until(lambda h: not h.locked, US)
    late = [t for t in plant.div_rises if last_edge < t <= (dropped or plant.now)]
    h.note("div_cycles_to_drop", len(late))
    # Before the six quiet cycles come two synchroniser flops and the edge detector's, and
    # up to one reference cycle since the toggle flips on every second edge.
    h.check("drop_within_6_div_cycles_of_last_toggle", dropped is not None and len(late) - 4 <= 6,
            f"locked fell {len(late)} ck_div cycles after the last reference edge")
    cp_off = h.first_change("cp_en", 0, last_edge)
    h.check("cp_en_drops_with_locked", cp_off is not None and dropped is not None and abs(cp_off - dropped) < NS,
            f"cp_en fell at {cp_off} ps, locked at {dropped} ps")
    lpf = plant.node.filter
    held = (lpf.c1 * lpf.v1 + lpf.c2 * lpf.v2) / (lpf.c1 + lpf.c2)
    h.note("vctrl_fall_before_drop_mv", round(1000 * (v_stop - plant.vctrl), 1))

    # with the pump off, vctrl settles to the filter's charge at the drop and stays there
    await h.run_until(lambda h: h.plant.now >= last_edge + 2 * US, 3 * US)
    h.check("vctrl_held_after_drop", abs(plant.vctrl - held) < 0.005,
            f"vctrl {plant.vctrl:.3f} V at the end of the stop, {held:.3f} V of charge at the drop")
    h.note("vctrl_change_over_stop_mv", round(1000 * (plant.vctrl - v_stop), 1))
    h.check("locked_low_while_stopped", not changes(h, "locked", dropped or last_edge, plant.now), "locked rose")
    back = plant.now
    t = await h.run_until(lambda h: h.locked, 400 * CYCLE)
    h.check("relocks_within_400_cycles", t is not None, "no relock within 400 cycles")
    h.check("resumes_at_step_4", not changes(h, "hold", back) and (h.outputs["band"], h.outputs["trim"]) == codes,
            f"hold {changes(h, 'hold', back)}, codes {codes} -> {(h.outputs['band'], h.outputs['trim'])}")
    h.check("no_cal_fail", not h.status_bit(CAL_FAIL), f"status {h.status:#06x}")
    await h.ref_cycles(100)
    finish(h)


# P1: ck_div carries the MASH phase error, clock-tree offset swept over +-2 ns
@cocotb.test()
async def p1_watchdog_offset(dut):
    h = await locked_start(dut, "p1_watchdog_offset", models.load_fit("typical"))
    if h is None:
        return
    cycles = 1000
    offsets = [-2000, -1500, -1000, -500, 0, 500, 1000, 1500, 2000]
    # divide by 19 + y, y from a MASH 1-1-1 at 0.95: a mean of 19.95 and up to 2 ns of phase error
    dither = mash111(round(0.95 * (1 << 24)), cycles=cycles * (len(offsets) + 1)) - 1
    h.plant.divider.dither = iter(int(y) for y in dither)
    h.ratio = 19.95

    # the dither's start from cleared accumulators is a step that the bench makes
    h.frequency_check = False
    await h.ref_cycles(200)
    h.frequency_check = True
    for offset in offsets:
        h.plant.reference.skew = offset
        begin = h.plant.now
        await h.ref_cycles(cycles)
        quiet = not changes(h, "locked", begin) and not changes(h, "cp_en", begin)
        errors = phase_errors(h.plant, begin)
        h.note("pfd_phase_error_ns", [offset / NS, round(min(errors) / NS, 2), round(max(errors) / NS, 2)])
        h.check("no_false_watchdog", quiet and h.locked and not h.status_bit(LOST_LOCK),
                f"offset {offset} ps: locked {changes(h, 'locked', begin)}, cp_en {changes(h, 'cp_en', begin)}")
    finish(h)


# P4: ratio written while locked in integer mode
@cocotb.test()
async def p4_ratio_write(dut):
    h = await locked_start(dut, "p4_ratio_write", models.load_fit("typical"))
    if h is None:
        return

    # a new ratio moves the target by 5%, which the lock detector needs its windows to see
    h.frequency_check = False
    for old, new in ((20, 19), (19, 20)):
        begin = h.plant.now
        start_loads = len(h.plant.divider.loads)
        await h.write(RATIO, new)
        await h.ref_cycles(300)
        loads = [16 + p for _, p in h.plant.divider.loads[start_loads:]]
        for ratio in loads:
            h.check("mmd_sees_old_or_new_ratio", ratio in (old, new), f"ratio {ratio} after writing {old} -> {new}")
        seen = [16 + v for _, v in changes(h, "p", begin)]
        h.check("p_only_old_or_new", all(r in (old, new) for r in seen), f"p showed {seen}")
        h.check("new_ratio_within_10_div_cycles", new in loads[:10], f"first loads {loads[:12]}")
    finish(h)


# design review 11: slow drift across each monitor threshold
APPROACH_RATE = 1e-2 / 250     # a ref cycle, until 0.1 V from the threshold
HOLDOFF = 4000
REPORTS = 16


async def drift_case(dut, case, sign):
    """SIGN +1 slows the oscillator (vctrl rises to 1.25 V), -1 speeds it up (to 0.45 V)."""
    fit = models.Scaled(models.load_fit("typical"))
    h = await locked_start(dut, case, fit)
    if h is None:
        return
    plant = h.plant
    pin = "vctrl_high" if sign > 0 else "vctrl_low"
    reports = []
    extremes = [plant.vctrl, plant.vctrl]

    def monitor(plant, changed):
        if pin in changed:
            reports.append((plant.now, changed[pin]))
        extremes[0] = min(extremes[0], plant.vctrl)
        extremes[1] = max(extremes[1], plant.vctrl)

    plant.listeners.append(monitor)
    await h.ref_cycles(100)

    # The drift makes up one trim step in three quarters of the hold-off, so vctrl is back
    # past the threshold before the hold-off ends, and a quarter step beyond it at its end.
    band, trim, v = h.outputs["band"], h.outputs["trim"], plant.vctrl
    step = abs(float(fit.frequency(band, trim + sign, v) / fit.frequency(band, trim, v)) - 1)
    rate = step / (0.75 * HOLDOFF)
    h.note("trim_step_pct", round(100 * step, 3))
    h.note("step_mv", round(1000 * step * TARGET_HZ / float(fit.kvco(band, trim, v)), 1))
    near = 1.15 if sign > 0 else 0.55
    for _ in range(4000):
        if (plant.vctrl - near) * sign >= 0:
            break
        fit.drift *= 1 - sign * APPROACH_RATE
        await h.ref_cycles(1)
    h.check("drift_reaches_threshold", (plant.vctrl - near) * sign >= 0, f"vctrl {plant.vctrl:.3f} V")

    async def drift_until(predicate, cycles):
        for _ in range(cycles):
            fit.drift *= 1 - sign * rate
            await h.ref_cycles(1)
            if predicate():
                return True
        return False

    begin = plant.now
    trim = h.outputs["trim"]
    await drift_until(lambda: h.outputs["trim"] != trim, 6000)
    steps = changes(h, "trim", begin)
    h.check("first_step", len(steps) == 1, f"trim changes {steps}")
    if not steps:
        finish(h)
        return
    first, code = steps[0]
    h.check("step_toward_middle", code == trim + sign, f"trim {trim} -> {code} with vctrl {plant.vctrl:.3f} V")
    rise = max((t for t, v in reports if v and t <= first), default=None)
    cycles = (first - rise) / CYCLE if rise is not None else None
    h.note("step_cycles_after_report", cycles)
    h.check("step_after_16_reports", cycles is not None and REPORTS <= cycles <= REPORTS + 6,
            f"step {cycles} cycles after the report began")

    await drift_until(lambda: plant.now > first + HOLDOFF * CYCLE, HOLDOFF + 10)
    early = changes(h, "trim", first, first + HOLDOFF * CYCLE)
    h.check("holdoff_4000_cycles", not early,
            f"trim stepped again {[(t - first) / CYCLE for t, _ in early]} cycles after")
    # the hold-off is only exercised if the monitor reports inside it for more than 16 cycles
    window = (first + 2 * REPORTS * CYCLE, first + (HOLDOFF - 2 * REPORTS) * CYCLE)
    level = max(((t, v) for t, v in reports if t <= window[0]), default=(0, 0))[1]
    reporting = level or any(v for t, v in reports if window[0] < t < window[1])
    h.check("report_during_holdoff", reporting, "the monitor did not report inside the hold-off")

    await drift_until(lambda: len(changes(h, "trim", first)) > 0, 200)
    second = changes(h, "trim", first)
    late = (second[0][0] - first) / CYCLE if second else None
    h.note("second_step_cycles_after_first", late)
    h.check("second_step_after_holdoff", late is not None and HOLDOFF + REPORTS <= late <= HOLDOFF + REPORTS + 40,
            f"second step {late} cycles after the first")

    await h.ref_cycles(500)
    h.check("lock_held_through_tracking", not changes(h, "locked", h.lock_time) and not h.status_bit(LOST_LOCK),
            f"locked {changes(h, 'locked', h.lock_time)}, status {h.status:#06x}")
    h.check("vctrl_within_compliance", COMPLIANCE[0] <= extremes[0] and extremes[1] <= COMPLIANCE[1],
            f"vctrl {extremes[0]:.3f} to {extremes[1]:.3f} V")
    finish(h)


@cocotb.test()
async def dr11_drift_high(dut):
    await drift_case(dut, "dr11_drift_high", +1)


@cocotb.test()
async def dr11_drift_low(dut):
    await drift_case(dut, "dr11_drift_low", -1)


# design review 14: a ten-cycle reference pause in the trim search
@cocotb.test()
async def dr14_pause_in_trim_search(dut):
    h = await start(dut, "dr14_pause_in_trim_search", models.load_fit("typical"))
    plant = h.plant
    t = await h.run_until(lambda h: h.first_change("trim", after=h.released) is not None, 15 * US)
    h.check("trim_search_reached", t is not None, "trim never left its mid code")
    await h.ref_cycles(30)
    code = h.outputs["trim"]
    edge = plant.next_ref
    plant.reference.pause(edge, edge + 10 * CYCLE)
    back = edge + 10 * CYCLE
    await h.run_until(lambda h: h.plant.now >= back, 2 * US)

    t = await h.run_until(lambda h: h.locked or h.status_bit(CAL_FAIL), 25 * US)
    h.check("locks_after_pause", t is not None and h.locked, f"status {h.status:#06x}")
    release = h.first_change("cp_en", 1, edge)
    h.check("restarts_at_step_1", release is not None and release - back >= 100 * CYCLE,
            f"hold released {None if release is None else (release - back) / CYCLE} cycles after the pause, "
            f"trial code was {code}")
    h.check("trim_back_to_mid", any(v == 16 for _, v in changes(h, "trim", edge, release)),
            "the trim did not restart from its mid code")
    h.check("no_cal_fail", not h.status_bit(CAL_FAIL), f"status {h.status:#06x}")
    if t is not None:
        v = await locked_vctrl(h)
        h.check("locked_vctrl_in_window", WINDOW[0] <= v <= WINDOW[1], f"vctrl {v:.3f} V")
    finish(h)


# design review 2, logic part: lock held with the spread on for two triangle periods. The PFD's
# counter takes the margin of the lowest threshold over the six crossings, WORST_THRESHOLD_S
# less two 1 ns periods of clk_fb.
@cocotb.test()
async def dr2_spread_held(dut):
    fit = models.Margined(models.load_fit("typical"), WORST_THRESHOLD_S - 2 * CLOCK_PERIOD_S)
    h = await locked_start(dut, "dr2_spread_held", fit)
    if h is None:
        return
    await h.ref_cycles(100)
    begin = h.plant.now
    await h.write(CTRL, 0x0007)
    await h.ref_cycles(2 * 1600)
    codes = {v for _, v in changes(h, "p", begin)}
    h.check("spread_active", len(codes) >= 3, f"p took {sorted(codes)} with spread_en set")
    h.check("lock_held_with_spread", not changes(h, "locked", begin) and not h.status_bit(LOST_LOCK),
            f"locked {changes(h, 'locked', begin)}, status {h.status:#06x}")
    finish(h)


# a resume at the hold release that cannot lock runs one full calibration
@cocotb.test()
async def dr9_resume_recalibrates(dut):
    fit = models.Scaled(models.load_fit("typical"))
    h = await locked_start(dut, "dr9_resume_recalibrates", fit)
    if h is None:
        return
    await h.ref_cycles(100)
    plant = h.plant
    edge = plant.next_ref
    plant.reference.pause(edge, edge + 2 * US)

    # the oscillator moves 10% slow while the reference is away, beyond what vctrl can pull
    await h.run_until(lambda h: not h.locked, US)
    fit.drift = 0.9
    back = edge + 2 * US
    await h.run_until(lambda h: h.plant.now >= back, 3 * US)
    t = await h.run_until(lambda h: h.locked or h.status_bit(CAL_FAIL), 40 * US)
    resumed = h.first_change("cp_en", 1, back)
    again = h.first_change("hold", 1, back)
    h.check("resumes_at_step_4_first", resumed is not None and (again is None or resumed < again),
            f"cp_en {changes(h, 'cp_en', back)[:2]}, hold {changes(h, 'hold', back)[:2]}")
    h.check("recalibrates_after_failed_resume", again is not None and not h.status_bit(CAL_FAIL),
            f"hold {changes(h, 'hold', back)}, status {h.status:#06x}")
    if resumed is not None and again is not None:
        h.note("cycles_from_resume_to_recalibration", (again - resumed) / CYCLE)
        h.check("resume_given_400_cycles", (again - resumed) / CYCLE >= 400,
                f"calibration restarted {(again - resumed) / CYCLE:.0f} cycles after the resume")
    h.check("locks_after_recalibration", t is not None and h.locked, f"status {h.status:#06x}")
    finish(h)


# loss of lock: three failing windows, the sticky bit and the relock
async def lose_lock(h, fit):
    """Move the oscillator 10% slow and run until lost_lock; returns (jump, lost_lock) times."""
    jump = h.plant.now

    # locked stays high for the three windows that it takes to see the jump
    h.frequency_check = False
    fit.drift = 0.9
    t = await h.run_until(lambda h: h.status_bit(LOST_LOCK), 20 * US)
    h.check("lost_lock_set", t is not None, "lost_lock never set")
    return jump, t


@cocotb.test()
async def lost_lock_relock(dut):
    fit = models.Scaled(models.load_fit("typical"))
    h = await locked_start(dut, "lost_lock_relock", fit)
    if h is None:
        return
    await h.ref_cycles(100)
    jump, t = await lose_lock(h, fit)
    if t is not None:
        # the window under way at the jump is the first to fail
        cycles = (t - jump) / CYCLE
        h.note("cycles_to_lost_lock", cycles)
        h.check("lost_after_three_windows", 2 * 64 < cycles <= 3 * 64 + 8,
                f"lost_lock {cycles:.0f} cycles after the jump")
    dropped = h.first_change("locked", 0, jump)
    h.check("locked_drops_with_lost_lock", dropped is not None and t is not None and dropped <= t + 4 * CYCLE,
            f"locked fell at {dropped}, lost_lock at {t}")
    h.frequency_check = True
    relocked = await h.run_until(lambda h: h.locked, 30 * US)
    h.check("relocks_from_step_1", relocked is not None and h.first_change("hold", 1, jump) is not None,
            f"locked {relocked}, hold {changes(h, 'hold', jump)}")
    h.check("lost_lock_sticky", h.status_bit(LOST_LOCK), f"status {h.status:#06x}")
    await h.write(STATUS, 1 << LOST_LOCK)
    await h.ref_cycles(4)
    h.check("lost_lock_cleared_by_writing_1", not h.status_bit(LOST_LOCK), f"status {h.status:#06x}")
    finish(h)



# drawn-core review L1: a reference that stutters must not leave the part paused
FIRST_STOP = 300 * NS
ENABLE_ON, ENABLE_OFF = 0x0005, 0x0004     # CTRL with relock_en


async def stutter(h, fit, returning, second_stop, period, phase):
    """Stop the reference, bring it back for RETURNING edges and stop it again for
    SECOND_STOP, with ck_div near PERIOD meanwhile and the reference's later edges moved
    by PHASE; returns the time at which it is back for good."""
    plant = h.plant
    reference = plant.reference
    last = plant.next_ref
    await h.run_until(lambda h: h.plant.now >= last, US)

    first_back = last + phase + FIRST_STOP
    last_back = first_back + (returning - 1) * reference.period
    reference.pause(last + 1, first_back)
    reference.pause(last_back + 1, last_back + second_stop)
    plant.shift_reference(phase)

    # With the pump off, vctrl settles to the filter's charge, and ck_div's period is
    # set for that voltage.
    await h.run_until(lambda h: not h.outputs.get("cp_en"), FIRST_STOP)
    lpf = plant.node.filter
    held = (lpf.c1 * lpf.v1 + lpf.c2 * lpf.v2) / (lpf.c1 + lpf.c2)
    fit.drift = 1.0
    fit.drift = h.ratio / (period * 1e-12) / float(plant.osc.frequency(held))
    plant._frequency = None
    rises = len(plant.div_rises)

    back = last_back + second_stop
    await h.run_until(lambda h: h.plant.now >= back, 2 * US)
    fit.drift = 1.0
    plant._frequency = None
    stopped = plant.div_rises[rises:]
    if len(stopped) > 1:
        h.note("div_period_ns", [period / NS, round((stopped[-1] - stopped[0]) / (len(stopped) - 1) / NS, 2)])
    return back


async def stutter_sweep(dut, case, period):
    fit = models.Scaled(models.load_fit("typical"))
    h = await locked_start(dut, case, fit)
    if h is None:
        return
    hung = []
    for returning in range(3, 9):
        for second_stop in (100 * NS, 200 * NS, 300 * NS, 500 * NS, 1000 * NS):
            for quarter in range(4):
                await h.ref_cycles(20)
                back = await stutter(h, fit, returning, second_stop, period, quarter * period // 4)
                t = await h.run_until(lambda h: h.locked, CAL_LIMIT)
                point = f"{returning} edges, second stop {second_stop / NS:.0f} ns, phase {quarter}/4"
                h.check("relocks_after_stutter", t is not None and not h.status_bit(CAL_FAIL),
                        f"{point}: locked {h.locked}, cp_en {h.outputs['cp_en']}, status {h.status:#06x}")
                if t is None:
                    # a hung part needs a reset before the next point
                    hung.append(point)
                    finish(h)
                    h = await locked_start(dut, case, fit)
                    if h is None:
                        return
                else:
                    h.note("relock_us", round((t - back) / US, 2))
    h.note("hung_points", len(hung))
    finish(h)


@cocotb.test()
async def l1_stutter_12ns9(dut):
    await stutter_sweep(dut, "l1_stutter_12ns9", 12900)


@cocotb.test()
async def l1_stutter_16ns(dut):
    await stutter_sweep(dut, "l1_stutter_16ns", 16000)


@cocotb.test()
async def l1_stutter_20ns(dut):
    await stutter_sweep(dut, "l1_stutter_20ns", 20000)


# drawn-core review L1: after a stutter, enable written 0 then 1 with the oscillator
# stopped by the bias and starting 1 us after it
@cocotb.test()
async def l1_enable_cycle(dut):
    fit = models.Scaled(models.load_fit("typical"))
    fit.bias_start_s = 1e-6
    h = await locked_start(dut, "l1_enable_cycle", fit)
    if h is None:
        return
    plant = h.plant
    await h.ref_cycles(20)
    back = await stutter(h, fit, 5, 300 * NS, 16000, 0)

    await h.write(CTRL, ENABLE_OFF)
    await h.run_for(US)
    await h.write(CTRL, ENABLE_ON)
    t = await h.run_until(lambda h: h.locked, LOCK_LIMIT)
    off = h.first_change("bias_en", 0, back)
    on = h.first_change("bias_en", 1, back)
    h.check("relocks_after_enable", t is not None and h.status_bit(CAL_DONE) and not h.status_bit(CAL_FAIL),
            f"locked {h.locked}, status {h.status:#06x}, {LOCK_LIMIT / US:.0f} us after enable")
    h.check("bias_follows_enable", off is not None and on is not None and off < on,
            f"bias_en {changes(h, 'bias_en', back)}")
    if off is not None and on is not None:
        first = next((t for t in plant.div_rises if t > off), None)
        h.check("oscillator_stopped_with_bias", first is not None and first >= on + US - NS,
                "no ck_div edge after bias_en fell" if first is None else
                f"first ck_div edge after bias_en fell came {(first - on) / NS:.0f} ns after it rose")
    if t is not None:
        h.note("lock_us_after_enable", round((t - on) / US, 2))
        await h.ref_cycles(100)
    finish(h)


# drawn-core review L4: a reference pause in LOST with relock_en clear stays LOST
PARKED = 30 * US


def parked_outputs(h):
    return {name: h.outputs[name] for name in ("bias_en", "hold", "cp_en", "locked", "band", "trim")}


async def pause_reference(h, length=2 * US):
    """Stop the reference for LENGTH from its next edge on; returns the time it is back."""
    edge = h.plant.next_ref
    h.plant.reference.pause(edge + 1, edge + length)
    back = h.plant.reference.edge_after(edge + 1)
    await h.run_until(lambda h: h.plant.now >= back, length + US)
    return back


def alarm_answered(h):
    return int(h.dut.watchdog.ref_lost.value) == 0


@cocotb.test()
async def l4_pause_in_lost(dut):
    fit = models.Scaled(models.load_fit("typical"))
    h = await locked_start(dut, "l4_pause_in_lost", fit)
    if h is None:
        return
    await h.write(CTRL, 0x0001)
    await h.ref_cycles(20)

    # the oscillator is back on frequency once lock is lost
    jump, _ = await lose_lock(h, fit)
    fit.drift = 1.0
    await h.ref_cycles(20)
    lost = parked_outputs(h)
    h.check("pump_off_hold_on_in_lost", lost["cp_en"] == 0 and lost["hold"] == 1 and lost["locked"] == 0,
            f"in LOST: {lost}")

    back = await pause_reference(h)
    await h.run_for(PARKED)
    h.check("stays_lost_after_pause", parked_outputs(h) == lost and h.first_change("locked", 1, jump) is None,
            f"{PARKED / US:.0f} us after the pause: {parked_outputs(h)}, was {lost}, "
            f"locked {changes(h, 'locked', jump)}")
    moved = {name: changes(h, name, back) for name in ("hold", "fast", "band", "trim")}
    h.check("no_restart_after_pause", not any(moved.values()), f"changes {moved}")
    h.check("lost_status_kept", h.status_bit(LOST_LOCK) and h.status_bit(CAL_DONE) and not h.status_bit(LOCKED),
            f"status {h.status:#06x}")
    h.check("alarm_answered_in_lost", alarm_answered(h), "the watchdog still holds its alarm")

    # nothing hangs: enable written 0 then 1 calibrates and locks
    h.frequency_check = True
    await h.write(CTRL, 0x0000)
    await h.ref_cycles(10)
    await h.write(CTRL, 0x0001)
    relock = await h.run_until(lambda h: h.locked, LOCK_LIMIT)
    h.check("locks_after_enable", relock is not None, f"status {h.status:#06x}")
    finish(h)


# drawn-core review L4: a pause in FAIL keeps FAIL, after the search and after the lock timeout
async def fail_then_pause(h, reason):
    t = await h.run_until(lambda h: h.status_bit(CAL_FAIL), CAL_LIMIT)
    h.check("cal_fail_set", t is not None, f"{reason}: no cal_fail within {CAL_LIMIT / US:.0f} us")
    if t is None:
        return
    await h.ref_cycles(20)
    failed = parked_outputs(h)
    h.check("pump_off_hold_on_in_fail", failed["cp_en"] == 0 and failed["hold"] == 1 and failed["locked"] == 0,
            f"{reason}: {failed}")

    back = await pause_reference(h)
    await h.run_for(PARKED)
    moved = {name: changes(h, name, back) for name in ("hold", "fast", "band", "trim")}
    h.check("stays_failed_after_pause", parked_outputs(h) == failed and not any(moved.values()),
            f"{reason}: {parked_outputs(h)}, was {failed}, changes {moved}")
    cleared = [t for t, status in changes(h, "status", back) if not (status >> CAL_FAIL) & 1]
    h.check("cal_fail_kept", not cleared and h.status_bit(CAL_FAIL) and not h.status_bit(CAL_DONE)
            and not h.status_bit(LOCKED), f"{reason}: status {h.status:#06x}, cal_fail cleared at {cleared[:1]}")
    h.check("never_locked", h.first_change("locked", 1, h.released) is None, f"{reason}: locked rose")
    h.check("alarm_answered_in_fail", alarm_answered(h), f"{reason}: the watchdog still holds its alarm")


@cocotb.test()
async def l4_pause_in_fail(dut):
    h = await start(dut, "l4_pause_in_fail_search", scaled_to_miss(15))
    await fail_then_pause(h, "search at its end code")
    finish(h)

    # 1.0 GHz between two rungs and no tuning gain: the search ends inside and the lock times out
    ladder = models.Ladder.between_rungs(models.load_fit("typical"), TARGET_HZ, 0.5, 0.0)
    h = await start(dut, "l4_pause_in_fail_timeout", ladder)
    release = await h.run_until(lambda h: h.outputs.get("cp_en") or h.status_bit(CAL_FAIL), CAL_LIMIT)
    h.check("search_ends_inside", release is not None and h.outputs["cp_en"], "the hold was never released")
    await fail_then_pause(h, "lock timeout")
    finish(h)



# design review 8: with the spread on, the oscillator drifts after calibration, and neither
# lock nor spread_up may give
SPREAD_UP = 0.0005
SPREAD_WARMUP = 1600           # reference cycles, one triangle
AVERAGE_1US = 50               # reference cycles
DRIFT_STEP = 10                # reference cycles between moves of the oscillator

# The crossings' fits are about 23% apart at the lock codes, about 12 trim steps. A die
# takes seconds for that, which the bench cannot afford. Over 1.8 ms the steps from cold to
# hot come 4800 to 8200 cycles apart, against the hold-off of 4000, so the tracking runs
# near its limit.
DRIFT_TIME = 1800 * US

# res_high_po alone makes a die 8.5% slower at 125 C than at -40 C, so cooling makes it
# 1 / 0.915, or 9.3%, faster
HOT_OVER_COLD = 0.915

# Each trim step gets 1.5 hold-offs of drift. vctrl is then still a third of a step short of
# the monitor's threshold when the hold-off ends, so the tracking keeps pace with margin.
CYCLES_PER_STEP = 1.5 * HOLDOFF


async def drift_with_spread(dut, case, fit, move, length):
    """Lock on FIT, set the spread, and drift the oscillator by MOVE(share), share going from
    0 to 1 over LENGTH(h) reference cycles."""
    h = await locked_start(dut, case, fit)
    if h is None:
        return
    plant = h.plant
    h.ratio = 19.95
    codes = (h.outputs["band"], h.outputs["trim"])
    check_band_nearest(h)
    begin = plant.now
    peak = [0.0, begin]
    span = [plant.vctrl, plant.vctrl]
    seen = [len(plant.ref_edges)]
    locked_since = [begin]

    # clk_out is held low while locked is low, so only windows locked throughout count
    def clock(plant, changed):
        span[0], span[1] = min(span[0], plant.vctrl), max(span[1], plant.vctrl)
        if not h.locked:
            locked_since[0] = None
        elif locked_since[0] is None:
            locked_since[0] = plant.now
        if len(plant.ref_edges) == seen[0]:
            return
        seen[0] = len(plant.ref_edges)
        if locked_since[0] is None or plant.ref_edges[-AVERAGE_1US - 1][0] < locked_since[0]:
            return
        f = mean_frequency(plant, AVERAGE_1US)
        if f > peak[0]:
            peak[:] = [f, plant.now]

    plant.listeners.append(clock)
    await h.write(CTRL, 0x0007)
    await h.ref_cycles(SPREAD_WARMUP)

    cycles = length(h)
    h.note("drift_us", round(cycles * CYCLE / US, 1))
    for k in range(0, cycles, DRIFT_STEP):
        move(k / cycles)
        plant._frequency = None
        await h.ref_cycles(DRIFT_STEP)
    move(1.0)
    plant._frequency = None
    await h.ref_cycles(SPREAD_WARMUP)

    steps = changes(h, "trim", begin)
    h.note("codes_and_trim_steps", [codes, [v for _, v in steps]])
    h.note("cycles_between_steps", [round((b - a) / CYCLE) for (a, _), (b, _) in zip(steps, steps[1:])])
    h.note("peak_1us_ghz", [round(peak[0] / 1e9, 6), round((peak[1] - begin) / US, 1)])
    h.note("vctrl_span_v", [round(v, 3) for v in span])
    ratios = {16 + v for _, v in changes(h, "p", begin)}
    h.check("spread_active", len(ratios) >= 3, f"p took {sorted(ratios)} with spread_en set")
    h.check("trim_tracks_the_drift", len(steps) >= 2, f"trim steps {steps}")
    h.check("lock_held_through_drift", not changes(h, "locked", begin) and not h.status_bit(LOST_LOCK),
            f"locked {changes(h, 'locked', begin)[:4]}, status {h.status:#06x}")
    limit = 20 * 50e6 * (1 + SPREAD_UP)
    h.check("clock_within_spread_up", peak[0] <= limit,
            f"{peak[0] / 1e9:.6f} GHz over the 1 us ending {(peak[1] - begin) / US:.1f} us after the spread was set")
    h.check("vctrl_within_compliance", COMPLIANCE[0] <= span[0] and span[1] <= COMPLIANCE[1],
            f"vctrl {span[0]:.3f} to {span[1]:.3f} V")
    finish(h)


async def crossing_drift(dut, case, start, end):
    """From one crossing's fit to the other's, which differ in supply and passives too."""
    fit = models.Blend(models.load_fit(start), models.load_fit(end))

    def move(share):
        fit.weight = share

    await drift_with_spread(dut, case, fit, move, lambda h: DRIFT_TIME // CYCLE)


async def temperature_only_drift(dut, case, sign):
    """The typical fit heated after a cold calibration (SIGN +1, slower) or cooled after a hot one."""
    fit = models.Scaled(models.load_fit("typical"))
    end = HOT_OVER_COLD ** sign

    def move(share):
        fit.drift = end ** share

    def length(h):
        band, trim, v = h.outputs["band"], h.outputs["trim"], h.plant.vctrl
        step = abs(float(fit.frequency(band, trim + sign, v) / fit.frequency(band, trim, v)) - 1)
        h.note("trim_step_pct", round(100 * step, 3))
        return round(abs(math.log(end)) / math.log1p(step) * CYCLES_PER_STEP)

    await drift_with_spread(dut, case, fit, move, length)


@cocotb.test()
async def dr8_temperature_drift(dut):
    await crossing_drift(dut, "dr8_temperature_drift", "cold", "hot")


@cocotb.test()
async def dr8_temperature_drift_down(dut):
    await crossing_drift(dut, "dr8_temperature_drift_down", "hot", "cold")


@cocotb.test()
async def dr8_heating_typical(dut):
    await temperature_only_drift(dut, "dr8_heating_typical", +1)


@cocotb.test()
async def dr8_cooling_typical(dut):
    await temperature_only_drift(dut, "dr8_cooling_typical", -1)


# A part calibrated at one end of the temperature range and taken to the other, with the
# same devices, supply and passives: the model bench's fits of a corner at both ends.
async def end_to_end_drift(dut, case, start, end, delay_s=0.0):
    blend = models.Blend(models.load_fit(start), models.load_fit(end))
    fit = models.Late(blend, delay_s) if delay_s else blend

    def move(share):
        blend.weight = share

    def length(h):
        band, trim, v = h.outputs["band"], h.outputs["trim"], h.plant.vctrl
        drift = float(blend.other.frequency(band, trim, v) / blend.fit.frequency(band, trim, v))
        step = abs(float(blend.fit.frequency(band, trim + 1, v) / blend.fit.frequency(band, trim, v)) - 1)
        h.note("drift_pct", round(100 * (drift - 1), 2))
        h.note("trim_step_pct", round(100 * step, 3))
        return round(abs(math.log(drift)) / math.log1p(step) * CYCLES_PER_STEP)

    await drift_with_spread(dut, case, fit, move, length)


# With the oscillator 5 ns late band 1 counts 32 at the fast fit, so a search that kept the last
# band counting slow would end in band 0 at trim 31.
BAND_EDGE_DELAY_S = 5e-9


@cocotb.test()
async def dr8_fast_heating(dut):
    await end_to_end_drift(dut, "dr8_fast_heating", "fast", "fast_125c", BAND_EDGE_DELAY_S)


@cocotb.test()
async def dr8_fast_cooling(dut):
    await end_to_end_drift(dut, "dr8_fast_cooling", "fast_125c", "fast")


@cocotb.test()
async def dr8_slow_heating(dut):
    await end_to_end_drift(dut, "dr8_slow_heating", "slow_n40c", "slow")


@cocotb.test()
async def dr8_slow_cooling(dut):
    await end_to_end_drift(dut, "dr8_slow_cooling", "slow", "slow_n40c")
