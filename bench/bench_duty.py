"""Output duty cycle: the oscillator core drives the converter at 1.0 GHz."""

import sys

import numpy as np

import measure
import spice
from core_deck import (LOCK_HZ, MID_TRIM, MIN_SWING, VCTRL_HIGH, VCTRL_LOW, VCTRL_MID, Core, NoOscillation,
                       bias_deck, deck, find_codes, late_swing)

SETTLE = 8e-9           # kick, tank amplitude and the coupling caps' bias
CYCLES = 22             # whole periods counted after SETTLE
TOLERANCE = 0.01        # of LOCK_HZ, for the frequency the duty cycle is taken at
PROBES = "v(clk_out) v(outp) v(outn)"

# Band and trim that the search finds for 1.0 GHz at each corner, where the walk starts.
# A wrong entry costs a few more points, never other codes.
STARTS = {"typical": (4, 15), "slow": (13, 16), "fast": (1, 17), "hot": (2, 18), "cold": (5, 16)}


def duty_over(t, clk, level, start, cycles):
    """Duty cycle in percent and frequency in Hz of CLK over its first CYCLES whole periods after START.

    Fewer periods than CYCLES in the run raises.
    """
    rises = measure.crossings(t, clk, level, "rise")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise measure.MeasureError(f"{max(rises.size - 1, 0)} whole periods after {start:g} s, expected {cycles}")
    t = np.asarray(t, float)
    stop = np.searchsorted(t, rises[cycles]) + 1
    duty = measure.duty(t[:stop], np.asarray(clk, float)[:stop], level, after=start)
    return duty, cycles / (rises[cycles] - rises[0])


def control_voltage(frequency, kvco, vctrl=VCTRL_MID, target=LOCK_HZ):
    """vctrl that moves FREQUENCY, measured at VCTRL, onto TARGET along KVCO in Hz/V."""
    if not kvco > 0:
        raise measure.MeasureError(f"Kvco {kvco:g} Hz/V: the core does not tune upwards")
    wanted = vctrl + (target - frequency) / kvco
    if not VCTRL_LOW <= wanted <= VCTRL_HIGH:
        raise measure.MeasureError(f"{target / 1e9:g} GHz needs vctrl {wanted:.3f} V, outside the loop's window")
    return wanted


def run(env, workdir, band, levels, vctrl, name):
    """Duty cycle and frequency of clk_out, and the tank's swing, at BAND, LEVELS and VCTRL.

    A tank that has not kept MIN_SWING raises NoOscillation.
    """
    vdd = spice.corner(env)["vdd"]
    text = deck(env, [(band, *levels, vctrl)], f"cml2cmos duty, band {band}, vctrl {vctrl:.3f} V",
                f"{name}_", SETTLE + (CYCLES + 2) / LOCK_HZ, PROBES)
    spice.run(text, workdir, name)
    t, (clk_out, outp, outn) = measure.load_wrdata(workdir / f"{name}_0.dat", 3)
    swing = late_swing(t, outp, outn, SETTLE)
    if swing < MIN_SWING:
        raise NoOscillation(f"band {band} vctrl {vctrl:.3f} V: differential swing {swing * 1e3:.1f} mV", swing)
    return (*duty_over(t, clk_out, vdd / 2, SETTLE, CYCLES), swing)


def dac_current_ratio(env, workdir, core):
    """The DAC's reference current at mid trim over the same deck's with the kit's mismatch off."""
    log = spice.run(bias_deck(env, [MID_TRIM], nominal=True), workdir, "duty_nominal_bias")
    nominal = spice.measures(log, [f"idac{MID_TRIM}"])[f"idac{MID_TRIM}"]
    return current_ratio(core.dac_current[MID_TRIM], nominal)


def current_ratio(sample, nominal):
    if not (nominal > 0 and sample > 0):
        raise measure.MeasureError(f"DAC current {sample:g} A against {nominal:g} A: the bias does not run")
    return sample / nominal


def main(env):
    workdir = spice.corner(env)["dir"]
    core = Core(env, workdir)

    # The search's codes, then vctrl along Kvco onto 1.0 GHz. A core that does not start
    # gives its swing and no duty cycle, so the duty rows fail on it.
    start = STARTS.get(spice.corner(env)["name"])
    try:
        band, trim, frequency, slope = find_codes(env, workdir, LOCK_HZ, core, start)
        vctrl = control_voltage(frequency, slope)
        duty, frequency, swing = run(env, workdir, band, core.levels[trim], vctrl, "duty")

        # The slope is taken 0.1 V either side of 0.85 V, so a far vctrl can miss by more
        # than the tolerance. One more step from the measured frequency brings it in.
        if abs(frequency / LOCK_HZ - 1) > TOLERANCE:
            vctrl = control_voltage(frequency, slope, vctrl)
            duty, frequency, swing = run(env, workdir, band, core.levels[trim], vctrl, "duty_again")
    except NoOscillation as error:
        print(f"duty: {error}", file=sys.stderr)
        print(f"duty_start_swing_mv = {error.swing * 1e3:.1f}")
        print(f"duty_bias_ratio = {dac_current_ratio(env, workdir, core):.4f}")
        return 0
    if abs(frequency / LOCK_HZ - 1) > TOLERANCE:
        raise measure.MeasureError(f"clk_out at {frequency / 1e9:.4f} GHz, more than "
                                   f"{TOLERANCE:.0%} off {LOCK_HZ / 1e9:g} GHz")

    print(f"duty_start_swing_mv = {swing * 1e3:.1f}")
    print(f"duty_bias_ratio = {dac_current_ratio(env, workdir, core):.4f}")
    print(f"duty_band = {band}")
    print(f"duty_trim = {trim}")
    print(f"duty_vctrl = {vctrl:.4f}")
    print(f"duty_freq_ghz = {frequency / 1e9:.4f}")
    print(f"duty_pct = {duty:.3f}")
    return 0
