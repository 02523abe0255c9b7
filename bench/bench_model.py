"""Model bench: block fits measured at this corner, the loop model from reset to lock, and the spread on it."""

import csv
import sys
import time
from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares

import bench_bias
import bench_pfd
import bench_pump
import bench_vgm
import core_deck
import fits
import loop
import measure
import noise
import sequencer
import spice
import spread
from core_deck import MID_TRIM, VCTRL_HIGH, VCTRL_LOW, VCTRL_MID, Core
from spread_profile import SpreadDivider

TARGET_HZ = core_deck.LOCK_HZ
KVCO_VCTRL = (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH)
PUMP_SWEEP = (0.05, 1.75, 0.1)   # vctrl from, to and step, V
SOURCES = 12            # noise sources listed
SPECTRUM_SPAN = 10e6    # spread spectra written this far either side of 1.0 GHz, Hz
JITTER_CORNER = "slow"  # the specification's jitter corner

# filter impedance probe
AC_LOW = 1e3
AC_HIGH = 1e9
AC_POINTS = 10          # a decade
AC_TOLERANCE = 0.03     # fitted against measured |Z|

# PFD: three cycles at zero, then the divider late and early by PFD_OFFSET while clk_fb, at
# 0.9975 GHz, slips by a PFD_STEPS-th of its period each reference cycle. clk_fb's edges take
# most of the run's CPU, so the phases are 50 ps apart rather than 25 ps.
PFD_ZERO = 3
PFD_OFFSET = 2.5e-9
PFD_STEPS = 20
PFD_FEEDBACK_PERIOD = bench_pfd.PERIOD / (20 - 1 / PFD_STEPS)


def search_figures(core, target=TARGET_HZ):
    """The fit's oscillator figures from the tuning bench's search for TARGET on CORE, the bands
    either side of the band found, at mid trim, and the Kvco points at the codes found.

    The fit takes every point that ran: the search's bands at mid trim, its trims in the band
    found and the control voltages there. Returns the figures, the codes' frequency and the
    centred-difference Kvco at each of KVCO_VCTRL.
    """
    band, trim = core_deck.lock_codes(core, target)
    sides = [(b, MID_TRIM, VCTRL_MID) for b in (band - 1, band + 1) if b in core_deck.BANDS]
    slopes = [(band, trim, v) for vctrl in KVCO_VCTRL for v in core_deck.kvco_points(vctrl)]
    core.frequencies(sides + slopes)
    gains = {vctrl: core_deck.kvco(core, band, trim, vctrl) for vctrl in KVCO_VCTRL}

    known = core.known
    bands = sorted(b for b, t, v in known if t == MID_TRIM and v == VCTRL_MID)
    trims = sorted(t for b, t, v in known if b == band and v == VCTRL_MID)
    volts = sorted(v for b, t, v in known if b == band and t == trim)
    figures = {
        "band_codes": bands, "band_hz": [known[(b, MID_TRIM, VCTRL_MID)] for b in bands],
        "trim_band": band, "trim_codes": trims, "trim_hz": [known[(band, t, VCTRL_MID)] for t in trims],
        "kvco_band": band, "kvco_trim": trim, "vctrl_v": volts, "vctrl_hz": [known[(band, trim, v)] for v in volts],
    }
    return figures, known[(band, trim, VCTRL_MID)], gains


def pump_curve(volts, up, dn):
    """Up and dn current against vctrl, with the values at VCTRL_MID; both must flow their way there."""
    volts, up, dn = (np.asarray(x, float) for x in (volts, up, dn))
    if volts.size < 3 or volts.shape != up.shape or volts.shape != dn.shape or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the pump sweep is short, garbled or does not rise")
    if not (volts[0] <= VCTRL_MID <= volts[-1]) or not np.all(np.isfinite(up) & np.isfinite(dn)):
        raise measure.MeasureError("the pump sweep misses the middle of the window or is not finite")
    up_mid, dn_mid = np.interp(VCTRL_MID, volts, up), np.interp(VCTRL_MID, volts, dn)
    if up_mid <= 0 or dn_mid <= 0:
        raise measure.MeasureError("a pump current is zero or flows the wrong way")
    return {"icp_up_a": float(up_mid), "icp_dn_a": float(dn_mid), "pump_v": [float(v) for v in volts],
            "pump_up_a": [float(max(i, 0.0)) for i in up], "pump_dn_a": [float(max(i, 0.0)) for i in dn]}


def pump_currents(env, workdir):
    """Up and dn current of the pump over vctrl, from a DC deck."""
    spice.run(bench_pump.mismatch_deck(env, PUMP_SWEEP), workdir, "pump")
    volts, (up,) = measure.load_wrdata(workdir / "up.dat", 1)
    again, (dn,) = measure.load_wrdata(workdir / "dn.dat", 1)
    low, high, step = PUMP_SWEEP
    points = int(round((high - low) / step)) + 1
    if volts.size != points or again.size != points or not np.allclose(volts, again):
        raise measure.MeasureError(f"the pump sweep has {volts.size} and {again.size} points, expected {points}")
    return pump_curve(volts, up, dn)


def filter_deck(env):
    text = spice.head(env, "loop filter impedance")
    text += f"""
Iprobe 0 vctrl dc 0 ac 1
* a DC path for the operating point, far above the filter's impedance
Rdc vctrl 0 1e12
Xlpf vctrl 0 lpf
.control
set num_threads=1
set wr_singlescale
ac dec {AC_POINTS} {AC_LOW:g} {AC_HIGH:g}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata lpf.dat zr zi
.endc
.end
"""
    return text


def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, float)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def filter_values(f, z):
    """R, C1 and C2 from the filter's impedance Z over frequencies F (rising, a few decades).

    The admittance is s C2 + 1 / (R + 1 / (s C1)): its real part tends to 1/R at the top of
    the sweep, its imaginary part to w C2 there and to w (C1 + C2) at the bottom.
    """
    f = np.asarray(f, float)
    z = np.asarray(z, complex)
    if f.size < 10 or f.shape != z.shape or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(z)):
        raise measure.MeasureError("the filter sweep is short, garbled or not finite")
    y = 1 / z
    w = 2 * np.pi * f
    if y[-1].real <= 0:
        raise measure.MeasureError("the filter shows no resistor at the top of the sweep")
    r = 1 / y[-1].real
    c2 = y[-1].imag / w[-1]
    c1 = y[0].imag / w[0] - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"the filter does not look like R C1 C2: R {r:g}, C1 {c1:g}, C2 {c2:g}")
    # refine on the whole sweep, in log magnitude and phase
    def misfit(x):
        ratio = filter_impedance(f, *np.exp(x)) / z
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    r, c1, c2 = np.exp(least_squares(misfit, np.log([r, c1, c2])).x)
    error = np.abs(filter_impedance(f, r, c1, c2) / z - 1)
    if np.max(error) > AC_TOLERANCE:
        raise measure.MeasureError(f"R C1 C2 fit misses the filter's impedance by {100 * np.max(error):.1f}%")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2)}


def measure_filter(env, workdir):
    spice.run(filter_deck(env), workdir, "lpf")
    f, (real, imag) = measure.load_wrdata(workdir / "lpf.dat", 2)
    return filter_values(f, real + 1j * imag)


def vgm_figures(t, vgm, vgmr):
    """Slow and fast time constants of the vgm filter, the jump when fast falls and the place of
    vgm = 0, both in trim codes."""
    found = bench_vgm.figures(t, vgm, vgmr)
    step_end = bench_vgm.SCHEDULE[2][0]
    fast = bench_vgm.time_constant(t, vgm, bench_vgm.level_at(t, vgm, step_end), bench_vgm.STEP_AT)
    return {
        "vgm_tau_s": found["vgm_tau_us"] * 1e-6,
        "fast_tau_s": fast,
        "fast_injection_codes": found["vgm_injection_mv"] / found["vgm_step_mv"],
        "vgm_zero_code": MID_TRIM - 1e3 * found["vgm_mid_v"] / found["vgm_step_mv"],
    }


def measure_vgm(env, workdir):
    spice.run(bench_vgm.deck(env), workdir, "vgm")
    return vgm_figures(*bench_vgm.read(workdir / "vgm.dat"))


def measure_bias(env, workdir):
    """Start of every bias output from en on a settled supply, and vhold."""
    spice.run(bench_bias.deck(env, "en"), workdir, "bias_en")
    t, signals = bench_bias.read(workdir / "bias_en.dat")
    names = bench_bias.OUTPUTS + bench_bias.VOLTAGES
    start = bench_bias.start_time(t, {k: signals[k] for k in names}, bench_bias.EN_AT)
    vhold = measure.average(t, signals["vhold"], t[-1] - 100e-9, t[-1])
    return {"bias_start_s": start, "vhold_v": vhold}


def pfd_figures(t, up, dn, vdd):
    """Reset pulse as the shorter of the mean up and mean dn widths at zero phase error, and the
    pump's mean on-time there."""
    settle = bench_pfd.START + bench_pfd.PERIOD
    zero = (t > settle) & (t < bench_pfd.START + PFD_ZERO * bench_pfd.PERIOD)
    up_widths = bench_pfd.pulse_widths(t[zero], up[zero], vdd / 2, settle)
    dn_widths = bench_pfd.pulse_widths(t[zero], dn[zero], vdd / 2, settle)
    return {"pfd_reset_s": float(min(up_widths.mean(), dn_widths.mean())),
            "pfd_on_s": float(np.concatenate([up_widths, dn_widths]).mean())}


def set_run(flags):
    """First index and length of the one cyclic run of set flags."""
    flags = np.asarray(flags).astype(bool)
    starts = np.nonzero(flags & ~np.roll(flags, 1))[0]
    if starts.size != 1:
        raise measure.MeasureError(f"the set flags form {starts.size} runs over the clk_fb phases, not one")
    return int(starts[0]), int(flags.sum())


def counter_figures(flags, offset=PFD_OFFSET, steps=PFD_STEPS, period=PFD_FEEDBACK_PERIOD):
    """The counter's delay and margin from one flag a cycle: PFD_ZERO cycles at zero, then STEPS
    with the divider OFFSET late and STEPS with it OFFSET early, clk_fb a STEPS-th of its PERIOD
    later against the reference each cycle.

    Counting runs from DELAY after a lone pulse starts to DELAY - MARGIN after it ends, so with
    the divider late the flag is set where clk_fb's phase less DELAY, modulo the period, lies
    within OFFSET - 2 PERIOD - MARGIN. Each figure is taken halfway across the phase step where
    the flags change. The margin is the smaller of the two signs'.
    """
    flags = np.asarray(flags)
    if flags.size != PFD_ZERO + 2 * steps:
        raise measure.MeasureError(f"{flags.size} flags for {PFD_ZERO + 2 * steps} cycles")
    if flags[1:PFD_ZERO].any():
        raise measure.MeasureError("phase_err is set at zero phase error")
    step = period / steps
    first, late = set_run(flags[PFD_ZERO:PFD_ZERO + steps])
    _, early = set_run(flags[PFD_ZERO + steps:])
    phase = ((PFD_ZERO + first) % steps) * step
    margin = offset - 2 * period - max(late, early) * step
    if margin <= 0:
        raise measure.MeasureError(f"release margin {margin * 1e9:.3f} ns: the counter window is not shortened")
    return {"phase_err_delay_s": float((phase - step / 2) % period), "phase_err_margin_s": float(margin)}


def measure_pfd(env, workdir):
    spice.run(bench_pfd.deck(env, [0.0] * PFD_ZERO), workdir, "pfd")
    t, (up, dn, _, _) = measure.load_wrdata(workdir / "pfd.dat", 4)
    return pfd_figures(t, up, dn, spice.corner(env)["vdd"])


def measure_counter(env, workdir):
    offsets = [0.0] * PFD_ZERO + [PFD_OFFSET] * PFD_STEPS + [-PFD_OFFSET] * PFD_STEPS
    spice.run(bench_pfd.deck(env, offsets, feedback_period=PFD_FEEDBACK_PERIOD, max_step=bench_pfd.SWEEP_MAX_STEP),
              workdir, "counter")
    t, (_, _, flag, _) = measure.load_wrdata(workdir / "pfd.dat", 4)
    return counter_figures(bench_pfd.flags(t, flag, spice.corner(env)["vdd"], len(offsets)))


def measure_blocks(env):
    """Every figure of the fit table at this corner, the codes' frequency and their Kvco: the
    core's runs, the counter run and the other blocks' runs side by side."""
    where = spice.corner(env)["dir"]

    def others():
        figures = {}
        for job in (pump_currents, measure_filter, measure_vgm, measure_bias, measure_pfd):
            figures.update(job(env, where / job.__name__))
        return figures

    # the counter run is the longest, so it starts first
    counter, (core, f_codes, gains), figures = spice.side_by_side([
        lambda: measure_counter(env, where / "measure_pfd" / "counter"),
        lambda: search_figures(Core(env, where / "tuning")), others])
    figures.update(core)
    figures.update(counter)
    return figures, f_codes, gains


def write_figures(path, corner, figures):
    """The figures as one TOML table, the form of the fit table."""
    lines = [f"[{corner}]"]
    for key in sorted(figures):
        value = figures[key]
        if isinstance(value, (list, tuple, np.ndarray)):
            text = "[" + ", ".join(repr(float(v)) if isinstance(v, float) or isinstance(v, np.floating)
                                   else str(int(v)) for v in value) + "]"
        elif isinstance(value, (int, np.integer)):
            text = str(int(value))
        else:
            text = repr(float(value))
        lines.append(f"{key} = {text}")
    path.write_text("\n".join(lines) + "\n")


def write_spectra(path, spectra):
    groups = [name for name in spectra if name != "offsets"]
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["offset_hz", *groups])
        for k, f in enumerate(spectra["offsets"]):
            out.writerow([f"{f:.6e}", *(f"{spectra[g][k]:.6e}" for g in groups)])


def write_spread(where, profile, spectra, span=SPECTRUM_SPAN):
    """The spread's 1 us averages and the two spectra behind its peak power's reduction, as CSV files."""
    with open(where / "spread_profile.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_s", "frequency_hz"])
        out.writerows([f"{t:.6e}", f"{f:.1f}"] for t, f in zip(*profile))
    with open(where / "spread_spectrum.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["mode", "offset_hz", "power_share"])
        for mode, (offsets, power) in spectra.items():
            inside = np.abs(offsets) <= span
            out.writerows([mode, f"{f:.1f}", f"{p:.4e}"] for f, p in zip(offsets[inside], power[inside]))


def print_jitter(where, figures, top=SOURCES):
    """The noise estimate's figures, its spectra to a file and its leading sources as comments."""
    write_spectra(where / "noise_spectra.csv", figures.pop("spectra"))
    print("# random jitter estimate from simulated sensitivities and device noise (extracted core), not a noisy run")
    for group, device, share in figures.pop("sources")[:top]:
        print(f"# {device}: {share:.1f}% of the jitter power ({group})")
    for name, value in figures.items():
        if isinstance(value, list):
            print(f"# {name} = {', '.join(f'{v:.4g}' for v in value)}")
        else:
            print(f"{name} = {value:.4g}")


def loop_figures(fit, gains):
    """Least phase margin and the crossover's span over the Kvco of GAINS, a value for each vctrl,
    with the fit's pump and filter."""
    if not gains:
        raise measure.MeasureError("no Kvco for the loop figures")
    found = [loop.crossover(replace(fit.params, kvco=kvco)) for kvco in gains.values()]
    return {
        "phase_margin_deg": min(margin for _, margin in found),
        "crossover_low_mhz": min(f for f, _ in found) / 1e6,
        "crossover_high_mhz": max(f for f, _ in found) / 1e6,
    }


def slowest(outcomes):
    """Latest lock of a set of runs, or None if any run failed to lock."""
    if not outcomes or not all(o.locked for o in outcomes):
        return None
    return max(o.lock_s for o in outcomes)


def main(env):
    c = spice.corner(env)
    section = fits.section(c["name"], c["temp"])
    figures, f_codes, gains = measure_blocks(env)
    on_time = figures.pop("pfd_on_s")
    write_figures(c["dir"] / "fit.toml", section, figures)
    fit = fits.Fit(section, figures)
    committed = fits.read_table()
    if section not in committed:
        raise measure.MeasureError(f"the fit table has no section {section}")
    drift, worst_figure = fits.drift_pct(figures, committed[section])

    # At the other end of a corner's temperature range only the fit is wanted, for the logic
    # bench's drift cases.
    if section != c["name"]:
        print(f"search_band = {fit.kvco_band}")
        print(f"search_trim = {fit.kvco_trim}")
        print(f"search_freq_ghz = {f_codes / 1e9:.4f}")
        if drift > 0:
            print(f"# the fresh fit's largest difference from the committed table is in {worst_figure}")
        print(f"fit_drift_pct = {drift:.3f}")
        return 0

    # random jitter at the measured codes, an estimate that runs its own simulations
    if c["name"] == JITTER_CORNER:
        print_jitter(c["dir"], noise.estimate(env, fit.kvco_band, fit.kvco_trim, fit.params, on_time))

    print(f"icp_ua = {fit.icp_a * 1e6:.3f}")
    print(f"icp_mismatch_pct = {200 * (fit.icp_up_a - fit.icp_dn_a) / (fit.icp_up_a + fit.icp_dn_a):.2f}")
    print(f"r_kohm = {fit.r_ohm / 1e3:.3f}")
    print(f"c1_pf = {fit.c1_f * 1e12:.3f}")
    print(f"c2_pf = {fit.c2_f * 1e12:.3f}")
    print(f"vgm_tau_us = {fit.vgm_tau_s * 1e6:.3f}")
    print(f"fast_tau_ns = {fit.fast_tau_s * 1e9:.2f}")
    print(f"bias_start_us = {fit.bias_start_s * 1e6:.3f}")
    print(f"pfd_reset_ps = {fit.pfd_reset_s * 1e12:.1f}")
    print(f"phase_err_delay_ns = {fit.phase_err_delay_s * 1e9:.3f}")
    print(f"phase_err_margin_ns = {fit.phase_err_margin_s * 1e9:.3f}")
    print(f"search_band = {fit.kvco_band}")
    print(f"search_trim = {fit.kvco_trim}")
    print(f"search_freq_ghz = {f_codes / 1e9:.4f}")
    print(f"search_offset_pct = {100 * (f_codes / TARGET_HZ - 1):.2f}")
    for v, name in ((VCTRL_LOW, "045"), (VCTRL_MID, "085"), (VCTRL_HIGH, "125")):
        print(f"kvco_{name}_mhz_per_v = {gains[v] / 1e6:.2f}")
    if drift > 0:
        print(f"# the fresh fit's largest difference from the committed table is in {worst_figure}")
    print(f"fit_drift_pct = {drift:.3f}")

    for name, value in loop_figures(fit, gains).items():
        print(f"{name} = {value:.3f}")

    # lock from reset, the slowest of four starting phases of the divider
    outcomes = sequencer.lock_from_reset(fit)
    lock = slowest(outcomes)
    worst = max(outcomes, key=lambda o: o.lock_s)
    print(f"lock_band = {worst.band}")
    print(f"lock_trim = {worst.trim}")
    print(f"lock_vctrl_v = {worst.vctrl:.4f}")
    print(f"crossover_mhz = {loop.crossover(fit.loop_params(worst.vctrl))[0] / 1e6:.3f}")
    peaks = [o.vctrl_peak for o in outcomes if np.isfinite(o.vctrl_peak)]
    if peaks:
        print(f"vctrl_peak_v = {max(peaks):.4f}")
    failed = sum(not o.locked for o in outcomes)
    print(f"lock_failures = {failed}")
    if lock is None:
        print(f"model: {failed} of {len(outcomes)} starts did not lock", file=sys.stderr)
        return 0
    print(f"lock_us = {lock * 1e6:.3f}")

    # the spread on the loop model at the slowest start's codes, and its stop after 86 triangles
    used = time.process_time()
    divider = SpreadDivider()
    integer_end, bottom, top = spread.spread_cases(fit, divider, worst.band, worst.trim, worst.vctrl)
    found = spread.spread_figures(integer_end, bottom, top, sequencer.RATIO * sequencer.REFERENCE_HZ,
                                  2 * divider.half)
    wait, stopped = spread.stop_after(SpreadDivider())
    write_spread(c["dir"], spread.profile(bottom), found.spectra)
    print(f"spread_down_pct = {found.down_pct:.4f}")
    print(f"spread_up_pct = {found.up_pct:.4f}")
    print(f"spread_rate_khz = {found.rate_khz:.3f}")
    print(f"spread_peak_reduction_db = {found.reduction_db:.2f}")
    print(f"spread_off_bottom_up_pct = {found.off_bottom_pct:.4f}")
    print(f"spread_off_top_up_pct = {found.off_top_pct:.4f}")
    print(f"spread_off_up_pct = {max(found.off_bottom_pct, found.off_top_pct):.4f}")
    print(f"# the stop rule waited {found.stop_wait_bottom} cycles after the turn-off at the bottom "
          f"and {found.stop_wait_top} after the one at the top")
    print(f"spread_stop_wait_cycles = {wait}")
    print(f"spread_mash_stopped = {int(stopped)}")
    print(f"# the spread's runs took {time.process_time() - used:.1f} s of CPU")

    # the same with the bias started at once, and with vgm following the trim at once
    for piece, name in (("bias", "lock_instant_bias_us"), ("vgm", "lock_instant_vgm_us")):
        other = slowest(sequencer.lock_from_reset(sequencer.without(fit, piece)))
        if other is None:
            print(f"{name[:-3]}_fails = 1")
        else:
            print(f"{name} = {other * 1e6:.3f}")
    open_switch = slowest(sequencer.lock_from_reset(sequencer.without(fit, "fast")))
    if open_switch is None:
        print("lock_without_fast_fails = 1")
    else:
        print(f"lock_without_fast_us = {open_switch * 1e6:.3f}")
    return 0
