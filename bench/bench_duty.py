"""Output duty cycle: the oscillator core drives the converter at 1.0 GHz."""

import numpy as np

import measure
import spice
from core_deck import LOCK_HZ, VCTRL_HIGH, VCTRL_LOW, VCTRL_MID, Core, deck, find_codes

SETTLE = 8e-9           # kick, tank amplitude and the coupling caps' bias
CYCLES = 22             # whole periods counted after SETTLE
TOLERANCE = 0.01        # of LOCK_HZ, for the frequency the duty cycle is taken at
PROBES = "v(clk_out) v(outp) v(outn)"

# Band and trim that the search finds for 1.0 GHz at each corner, where the walk starts.
# A wrong entry costs a few more points, never other codes.
STARTS = {"typical": (4, 15), "slow": (13, 16), "fast": (1, 17)}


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
    vdd = spice.corner(env)["vdd"]
    text = deck(env, [(band, *levels, vctrl)], f"cml2cmos duty, band {band}, vctrl {vctrl:.3f} V",
                f"{name}_", SETTLE + (CYCLES + 2) / LOCK_HZ, PROBES)
    spice.run(text, workdir, name)
    t, (clk_out, _, _) = measure.load_wrdata(workdir / f"{name}_0.dat", 3)
    return duty_over(t, clk_out, vdd / 2, SETTLE, CYCLES)


def main(env):
    workdir = spice.corner(env)["dir"]
    core = Core(env, workdir)

    # the search's codes, then vctrl along Kvco onto 1.0 GHz
    start = STARTS.get(spice.corner(env)["name"])
    band, trim, frequency, slope = find_codes(env, workdir, LOCK_HZ, core, start)
    vctrl = control_voltage(frequency, slope)
    duty, frequency = run(env, workdir, band, core.levels[trim], vctrl, "duty")

    # The slope is taken 0.1 V either side of 0.85 V, so a far vctrl can miss by more
    # than the tolerance. One more step from the measured frequency brings it in.
    if abs(frequency / LOCK_HZ - 1) > TOLERANCE:
        vctrl = control_voltage(frequency, slope, vctrl)
        duty, frequency = run(env, workdir, band, core.levels[trim], vctrl, "duty_again")
    if abs(frequency / LOCK_HZ - 1) > TOLERANCE:
        raise measure.MeasureError(f"clk_out at {frequency / 1e9:.4f} GHz, more than "
                                   f"{TOLERANCE:.0%} off {LOCK_HZ / 1e9:g} GHz")

    print(f"duty_band = {band}")
    print(f"duty_trim = {trim}")
    print(f"duty_vctrl = {vctrl:.4f}")
    print(f"duty_freq_ghz = {frequency / 1e9:.4f}")
    print(f"duty_pct = {duty:.3f}")
    return 0
