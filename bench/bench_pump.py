"""Pump bench: reference spur from the 50 MHz ripple on vctrl at the oscillator's own gain, pump current, mismatch and offset."""

import math

import numpy as np

import bench_pfd
import core_deck
import loop
import measure
import spice

F_REF = core_deck.F_REF
PERIOD = core_deck.PERIOD
EDGE = 100e-12
START = 2e-9
CLEAR_AT = 12e-9            # mid-cycle, clear of the PFD pulses
SETTLE_CYCLES = 2           # against 3 and 4, 0.8 ps less offset and 1.6% less ripple
MEASURE_CYCLES = 2          # a single cycle cannot tell the ripple from the drift
STEP = 20e-12               # 1000 points a reference cycle; 10 ps reads 2.5% less offset and ripple
VCTRL_PRESET = 0.85
MISMATCH_AT = (0.35, 0.85, 1.35)
KVCO_RANGE = (80e6, 160e6)  # Hz/V, the oscillator's allowed gain
MARGIN_MIN = 45             # degrees
CROSSOVER_RANGE = (0.5e6, 2e6)
HARMONICS = 10


def fundamental(t, v, frequency, start, cycles):
    """Amplitude of the FREQUENCY component of V over CYCLES whole periods from START.

    The open-loop bench lets vctrl drift slowly, and a ramp is not orthogonal
    to a sine over a finite window. So we fit an offset, a ramp and the first
    ten harmonics together by least squares and keep the fundamental.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise measure.MeasureError("time and signal must be equal-length vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time does not rise")
    if cycles < 1 or frequency <= 0:
        raise measure.MeasureError("need at least one whole cycle of a positive frequency")
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")

    points = 400 * cycles
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, t, v)
    x = (grid - start) / (stop - start)
    angle = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones(points), x]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def spur_dbc(amplitude, kvco, f_ref):
    """Reference sideband of narrowband FM: beta = Kvco A / f_ref, each sideband beta / 2."""
    if not (amplitude > 0 and kvco > 0 and f_ref > 0):
        raise measure.MeasureError("amplitude, gain and reference must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def worst_mismatch(up, dn):
    """Largest |up - dn| as a percentage of their mean, with its sign (up high is positive)."""
    up = np.asarray(up, float)
    dn = np.asarray(dn, float)
    if up.shape != dn.shape or up.size == 0:
        raise measure.MeasureError("one up and one dn current are needed at each voltage")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("a pump current is zero or flows the wrong way")
    return measure.worst(200 * (up - dn) / (up + dn))


def loop_holds(icp, kvco_range=KVCO_RANGE):
    """True if the model's margin and crossover rows hold at ICP over KVCO_RANGE.

    The crossover rises with the gain and the margin peaks between the two ends,
    so the ends of the range are the worst cases.
    """
    for kvco in kvco_range:
        f, margin = loop.crossover(loop.LoopParams(icp=icp, kvco=kvco))
        if margin < MARGIN_MIN or not CROSSOVER_RANGE[0] <= f <= CROSSOVER_RANGE[1]:
            return False
    return True


def current_bounds(kvco_range=KVCO_RANGE, guess=50e-6):
    """Lowest and highest pump current at which the loop model's rows hold, by bisection.

    With the plan's filter, the crossover's floor at 80 MHz/V sets the lowest
    current (33.2 uA) and its ceiling at 160 MHz/V the highest (83.9 uA); the
    margin stays above 54 degrees between them.
    """
    if not loop_holds(guess, kvco_range):
        raise measure.MeasureError(f"the loop rows fail at {guess * 1e6:g} uA already")
    bounds = []
    for far in (guess / 100, guess * 100):
        good, bad = guess, far
        for _ in range(60):
            middle = (good + bad) / 2
            if loop_holds(middle, kvco_range):
                good = middle
            else:
                bad = middle
        bounds.append(good)
    return tuple(bounds)


def static_offset(t, current, icp, start, cycles):
    """Net charge into vctrl a reference cycle over the pump current, in seconds.

    CURRENT flows into vctrl, so an up side that delivers more gives a positive offset.
    """
    if not icp > 0:
        raise measure.MeasureError("the pump current must be positive")
    return measure.average(t, current, start, start + cycles * PERIOD) * PERIOD / icp


def clocks(vdd):
    high = PERIOD / 2 - EDGE
    return f"""
* reference and divider, in phase
Vref refsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {high} {PERIOD})
Rref refsrc refin 50
Xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Vdiv divsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {high} {PERIOD})
Rdiv divsrc divin 50
Xdivbuf divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
Vclr clrsrc 0 pulse(0 {vdd} {CLEAR_AT} {EDGE} {EDGE} 1n {PERIOD})
Rclr clrsrc clrin 50
Xclrbuf clrin 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
{bench_pfd.feedback_clock(vdd, 0.0, start=START)}
Xpfd vdd 0 ref div clk_fb up upb dn dnb clear phase_err pfd
"""


def locked_deck(env):
    """PFD, pump and filter with reference and divider in phase, vctrl preset and settling.

    A zero-volt source between pump and filter gives the pump's net charge a cycle.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "pump bench, locked")
    stop = START + (SETTLE_CYCLES + MEASURE_CYCLES - 0.25) * PERIOD + EDGE   # just past the measured window
    text += f"""
Vdd vdd 0 {{vdd}}
{core_deck.bias_lines()}
{clocks(vdd)}
Xcp vdd 0 i_cp up upb dn dnb vdd 0 vhold vpump cp
Vsense vpump vctrl 0
Xlpf vctrl 0 lpf

* varactor gates of the oscillator, about 0.2 pF through their coupling
Cvco vctrl 0 0.2p

.ic v(vctrl)={VCTRL_PRESET} v(vpump)={VCTRL_PRESET} v(xlpf.nzero)={VCTRL_PRESET} v(xcp.dummy)={VCTRL_PRESET}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
tran {STEP} {stop}
wrdata vctrl.dat v(vctrl) i(Vsense)
.endc
.end
"""
    return text


def mismatch_deck(env, sweep=None):
    """DC currents of one pump with only up, then only dn, steered to a forced vctrl.

    One pump and one bias serve both sweeps, so that a mismatch sample compares the
    up and dn sources of the same devices. SWEEP is (from, to, step) of vctrl; the
    default covers MISMATCH_AT.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "pump bench, up and dn currents")
    low, high = MISMATCH_AT[0], MISMATCH_AT[-1]
    step = MISMATCH_AT[1] - MISMATCH_AT[0]
    if sweep is not None:
        low, high, step = sweep
    text += f"""
Vdd vdd 0 {{vdd}}
{core_deck.bias_lines()}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp vdd 0 i_cp up upb dn dnb vdd 0 vhold vout cp
Vout vout 0 {VCTRL_PRESET}
.control
set num_threads=1
set wr_singlescale
dc Vout {low} {high} {step}
let iup = i(Vout)
wrdata up.dat iup
alter Vup dc=0
alter Vupb dc={vdd}
alter Vdn dc={vdd}
alter Vdnb dc=0
dc Vout {low} {high} {step}
let idn = -i(Vout)
wrdata dn.dat idn
.endc
.end
"""
    return text


def currents(env, workdir):
    """Up and dn currents at MISMATCH_AT."""
    spice.run(mismatch_deck(env), workdir, "mismatch")
    return (load_dc(workdir / "up.dat", len(MISMATCH_AT)),
            load_dc(workdir / "dn.dat", len(MISMATCH_AT)))


def modes_deck(env):
    """Operating points with the pump disabled (both switches on) and with hold set."""
    text = spice.head(env, "pump bench, en and hold")
    text += f"""
Vdd vdd 0 {{vdd}}
{core_deck.bias_lines()}
Xoff vdd 0 i_cp vdd 0 vdd 0 0 0 vhold voff cp
Voff voff 0 {VCTRL_PRESET}
Xbias2 vdd 0 vdd i_cp2 i_dac2 i_buf2 vhold2 vvar2 bias
Vdac2 i_dac2 vdd 0
Vbuf2 i_buf2 vdd 0
Xheld vdd 0 i_cp2 vdd 0 0 vdd vdd vdd vhold2 vheld cp
Xlpf vheld 0 lpf
.control
set num_threads=1
op
print i(Voff) v(vheld) v(vhold2)
.endc
.end
"""
    return text


def load_dc(path, points):
    sweep, (current,) = measure.load_wrdata(path, 1)
    if sweep.size != points or not np.allclose(sweep, MISMATCH_AT, atol=1e-6):
        raise measure.MeasureError(f"{path}: expected the sweep {MISMATCH_AT}, got {sweep}")
    return current


def main(env):
    workdir = spice.corner(env)["dir"]

    band, trim, frequency, kvco = core_deck.find_codes(env, workdir / "kvco")

    up, dn = currents(env, workdir / "mismatch")
    mismatch = worst_mismatch(up, dn)
    icp = (up[1] + dn[1]) / 2

    log = spice.run(modes_deck(env), workdir / "modes", "modes")
    modes = spice.measures(log, ["i(voff)", "v(vheld)", "v(vhold2)"])
    off_current = abs(modes["i(voff)"])
    hold_error = modes["v(vheld)"] - modes["v(vhold2)"]

    spice.run(locked_deck(env), workdir / "locked", "locked")
    t, (vctrl, into_filter) = measure.load_wrdata(workdir / "locked" / "vctrl.dat", 2)
    start = START + SETTLE_CYCLES * PERIOD - PERIOD / 4
    offset = static_offset(t, into_filter, icp, start, MEASURE_CYCLES)
    amplitude = fundamental(t, vctrl, F_REF, start, MEASURE_CYCLES)
    window = (t >= start) & (t <= start + MEASURE_CYCLES * PERIOD)

    print(f"kvco_band = {band}")
    print(f"kvco_trim = {trim}")
    print(f"kvco_freq_ghz = {frequency / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"mismatch_pct = {mismatch:.2f}")
    print(f"off_current_na = {off_current * 1e9:.3f}")
    print(f"hold_error_mv = {hold_error * 1e3:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.1f}")
    print(f"ripple_mv = {amplitude * 1e3:.3f}")
    print(f"vctrl_v = {vctrl[window].mean():.4f}")
    print(f"spur_dbc = {spur_dbc(amplitude, kvco, F_REF):.2f}")
    return 0
