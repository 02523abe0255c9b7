"""PFD bench: reset pulse width, and the phase_err flag over phase error, both signs and clk_fb phases."""

from pathlib import Path

import numpy as np

import measure
import spice

PERIOD = 20e-9
ZERO_CYCLES = 3      # the first settles the flip-flops
SWEEP = tuple(float(round(x, 3)) * 1e-9 for x in np.arange(2.0, 3.51, 0.125))   # one offset a cycle
FEEDBACK_PERIOD = 1e-9
FEEDBACK_EDGE = 50e-12
PHASES = tuple(k * FEEDBACK_PERIOD / 8 for k in range(8))   # of clk_fb against the reference
EDGE = 100e-12
START = 2e-9
CLEAR_AT = START + PERIOD / 2       # clear as the logic drives it, over the second half of each cycle
CLEAR_WIDTH = PERIOD / 2 - 2 * EDGE  # falls as the next reference edge rises
STEP = 10e-12
SWEEP_MAX_STEP = 100e-12    # the flags need no finer step; the reset pulse runs at STEP


def divider_pwl(offsets, vdd):
    """Divider clock whose rising edge in cycle k is OFFSETS[k] after the reference edge."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = START + k * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def feedback_clock(vdd, phase, start=START, period=FEEDBACK_PERIOD):
    """clk_fb lines: a 1 GHz source of 50 ps edges through 50 ohm and a kit buffer, rising
    PHASE after START, where the reference source rises."""
    high = period / 2 - FEEDBACK_EDGE
    return f"""
* clk_fb as the output converter drives it
Vfb fbsrc 0 pulse(0 {vdd} {start + phase:.6e} {FEEDBACK_EDGE} {FEEDBACK_EDGE} {high:.6e} {period:.6e})
Rfb fbsrc fbin 50
Xfbbuf fbin 0 0 vdd vdd clk_fb sky130_fd_sc_hd__buf_2
"""


def deck(env, offsets, phase=0.0, max_step=STEP, stop=None, feedback_period=FEEDBACK_PERIOD):
    """Reference and divider from 50 ohm sources with 100 ps edges through kit buffers,
    and clk_fb at PHASE.

    A positive offset makes the divider edge late, so up is the wide pulse. The run
    ends after the last cycle unless STOP says otherwise.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "pfd bench")
    high = PERIOD / 2 - EDGE
    stop = stop or len(offsets) * PERIOD
    text += f"""
Vdd vdd 0 {{vdd}}

* reference and divider clocks
Vref refsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {high} {PERIOD})
Rref refsrc refin 50
Xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Vdiv divsrc 0 pwl({divider_pwl(offsets, vdd)})
Rdiv divsrc divin 50
Xdivbuf divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* clear from the logic
Vclr clrsrc 0 pulse(0 {vdd} {CLEAR_AT} {EDGE} {EDGE} {CLEAR_WIDTH} {PERIOD})
Rclr clrsrc clrin 50
Xclrbuf clrin 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
{feedback_clock(vdd, phase, period=feedback_period)}
Xdut vdd 0 ref div clk_fb up upb dn dnb clear phase_err pfd

* pump switch gates
Cup up 0 12f
Cupb upb 0 12f
Cdn dn 0 12f
Cdnb dnb 0 12f

.options method=trap klu bypass=1
.control
set num_threads=1
set wr_singlescale
tran {STEP} {stop:.6g} 0 {max_step}
wrdata pfd.dat v(up) v(dn) v(phase_err) v(clear)
.endc
.end
"""
    return text


def pulse_widths(t, v, level, after):
    """Widths of the high pulses of V that start after AFTER."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for start in rises[rises > after]:
        later = falls[falls > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise measure.MeasureError("no complete pulse")
    return np.array(widths)


def reset_pulse(t, up, dn, level, after):
    """Shorter of the up and dn pulses after AFTER: the one that may leave a dead zone."""
    return float(min(pulse_widths(t, up, level, after).min(), pulse_widths(t, dn, level, after).min()))


def flags(t, flag, vdd, cycles):
    """phase_err in each reference cycle, sampled just before that cycle's clear pulse."""
    samples = CLEAR_AT + PERIOD * np.arange(cycles) - 0.5e-9
    if samples[-1] > t[-1]:
        raise measure.MeasureError("the run ends before the last sample")
    levels = np.interp(samples, t, flag)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise measure.MeasureError("phase_err sits between the rails")
    return (levels > vdd / 2).astype(int)


def threshold(offsets, set_flags):
    """Smallest swept offset that sets the flag; every larger one must set it too."""
    offsets = np.abs(np.asarray(offsets, float))
    set_flags = np.asarray(set_flags)
    if set_flags.size != offsets.size or set_flags.size == 0:
        raise measure.MeasureError("one flag is needed for each offset")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("offsets must rise")
    if not set_flags.any():
        return float("inf")
    first = np.nonzero(set_flags)[0][0]
    if not np.all(set_flags[first:]):
        raise measure.MeasureError("phase_err is not monotonic in the phase error")
    return float(offsets[first])


def reset_at_zero(env, workdir):
    """Reset pulse at zero phase error at STEP, in its own short run.

    The first cycle settles the flip-flops and the second is measured; later cycles
    repeat its pulses to a femtosecond.
    """
    vdd = spice.corner(env)["vdd"]
    spice.run(deck(env, [0.0, 0.0], stop=START + 1.25 * PERIOD), workdir, "zero")
    t, (up, dn, _, _) = measure.load_wrdata(Path(workdir) / "pfd.dat", 4)
    return reset_pulse(t, up, dn, vdd / 2, START + PERIOD)


def sweep_offsets(sweep=SWEEP):
    """Zero cycles, then the late sweep, then the early one, all in one run."""
    return [0.0] * ZERO_CYCLES + list(sweep) + [-x for x in sweep]


def sweep_figures(found, sweep=SWEEP):
    """Flags at zero, at 2 ns and at 3.5 ns, each the worse sign, and the first offset that
    sets the flag in each sign, from the one flag a cycle of a run of sweep_offsets()."""
    found = np.asarray(found)
    count = len(sweep)
    if found.size != ZERO_CYCLES + 2 * count:
        raise measure.MeasureError(f"{found.size} flags for {ZERO_CYCLES + 2 * count} cycles")
    at_2ns = int(np.argmin(np.abs(np.array(sweep) - 2.0e-9)))
    at_3p5ns = int(np.argmin(np.abs(np.array(sweep) - 3.5e-9)))
    late = found[ZERO_CYCLES:ZERO_CYCLES + count]
    early = found[ZERO_CYCLES + count:]
    return {
        "at_zero": int(found[1:ZERO_CYCLES].max()),
        "at_2ns": int(max(late[at_2ns], early[at_2ns])),
        "at_3p5ns": int(min(late[at_3p5ns], early[at_3p5ns])),
        "first": (threshold(sweep, late), threshold(sweep, early)),
    }


def worst(runs):
    """The rows' worst over the runs of every clk_fb phase, and the lowest and highest first
    offset that sets the flag over phases and signs."""
    if not runs:
        raise measure.MeasureError("no clk_fb phase was run")
    firsts = [first for run in runs for first in run["first"]]
    return {
        "at_zero": max(run["at_zero"] for run in runs),
        "at_2ns": max(run["at_2ns"] for run in runs),
        "at_3p5ns": min(run["at_3p5ns"] for run in runs),
        "threshold_low": min(firsts),
        "threshold_high": max(firsts),
    }


def phase_run(env, workdir, index):
    """One run of sweep_offsets() with clk_fb at PHASES[INDEX]; its sweep figures."""
    vdd = spice.corner(env)["vdd"]
    offsets = sweep_offsets()
    spice.run(deck(env, offsets, phase=PHASES[index], max_step=SWEEP_MAX_STEP), workdir, "sweep")
    t, (_, _, flag, _) = measure.load_wrdata(Path(workdir) / "pfd.dat", 4)
    return sweep_figures(flags(t, flag, vdd, len(offsets)))


def main(env):
    workdir = spice.corner(env)["dir"]
    width = reset_at_zero(env, workdir / "zero")
    runs = spice.side_by_side([lambda k=k: phase_run(env, workdir / f"phase{k}", k) for k in range(len(PHASES))])
    figures = worst(runs)

    for k, run in enumerate(runs):
        late, early = (f"{x * 1e9:.2f}" if np.isfinite(x) else "none" for x in run["first"])
        print(f"# clk_fb at {PHASES[k] * 1e9:.3f} ns: first set at {late} ns late, {early} ns early")
    print(f"reset_pulse_ps = {width * 1e12:.1f}")
    print(f"phase_err_at_zero = {figures['at_zero']}")
    print(f"phase_err_at_2ns = {figures['at_2ns']}")
    print(f"phase_err_at_3p5ns = {figures['at_3p5ns']}")
    if np.isfinite(figures["threshold_low"]):
        print(f"phase_err_threshold_ns = {figures['threshold_low'] * 1e9:.2f}")
    if np.isfinite(figures["threshold_high"]):
        print(f"phase_err_threshold_high_ns = {figures['threshold_high'] * 1e9:.2f}")
    return 0
