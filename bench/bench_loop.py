"""Closed loop: the settling run and ten reference cycles on transistors.

The whole loop on transistors costs over a second of CPU a simulated nanosecond even with
trtol 7 and KLU, so a settling run of 3 us would take an hour or more a corner. As the
specification allows, two runs serve instead, side by side where a core is free:

* settle: reference buffer, bias, PFD, pump, filter, monitor and logic on transistors,
  with the oscillator and divider behavioural and fitted to the tuning bench at this
  corner. It gives lock_phase_ps.
* free, then cycles: every block on transistors. The first run, with the pump off, finds
  the divider's first edge after the warm-up; the second starts in lock with the reference
  1 ns after that edge, for ten reference cycles. They show the divider count and the
  first correction against the one that the pump current and the filter predict, and
  give power_mw.
"""

from pathlib import Path

import numpy as np

import bench_model
import cosim
import fits
import loop as loop_model
import measure
import spice
from bench_tuning import VCTRL_HIGH, VCTRL_LOW, VCTRL_MID, Core, find_codes

REFERENCE_HZ = 50e6
RATIO = 20
SHIFT = 1e-9
EDGE = 100e-12
SETTLE_STOP = 3.0e-6
WARMUP = 60e-9           # oscillator and divider start with the pump off
CYCLES = 10
STEP_MAX = 20e-12        # 50 points a VCO cycle

# The d_cosim devices make ngspice drop trtol to 1, so the transistor decks run with
# trtol 7 and KLU, at under half the CPU. The settling deck takes KLU alone: its divider
# edge is a step placed at time points, and trtol 7 lets them spread to the 50 ps limit,
# which moved lock_phase_ps from 30 to 53 at typical. KLU stays out of .noise decks, which
# it breaks, and bypass or a coarser step limit moved the oscillator's period by 0.25 to 0.43%.
XTRTOL = 7

FILTER_HZ = (270e3, 1e9)  # near the zero, where R shows, and where C2 alone does
SETTLED_CYCLES = 10       # reference cycles at the end of the settling run that lock_phase_ps takes
CORRECTION_AFTER = 10e-9  # after the first divider edge, before the next one

CELL_PORTS = "band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0"


def sources(vdd, reference_delay, pump_on, fast_off):
    """Supplies, the reference and the sequencer's levels, all behind kit cells."""
    period = 1 / REFERENCE_HZ
    return f"""
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* reference: 50 ohm source, 100 ps edges
Vref ref_source 0 pulse(0 {vdd} {reference_delay:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
Rref ref_source ref_clk 50

* sequencer levels from kit cells: bias on, hold off, output on, no clear
xtie 0 0 vdd_logic vdd_logic tie_high tie_low sky130_fd_sc_hd__conb_1
xen tie_high 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
xhold tie_low 0 0 vdd_logic vdd_logic hold sky130_fd_sc_hd__buf_2
xclk_en tie_high 0 0 vdd_logic vdd_logic clk_en sky130_fd_sc_hd__buf_2
xclear tie_low 0 0 vdd_logic vdd_logic clear sky130_fd_sc_hd__buf_2

* fast high while vgm settles, pump enabled mid-cycle before the first compared edge
Vfast fast_source 0 pwl(0 {vdd} {fast_off:.6e} {vdd} {fast_off + EDGE:.6e} 0)
Rfast fast_source fast_in 50
xfast fast_in 0 0 vdd_logic vdd_logic fast sky130_fd_sc_hd__buf_2
Vpump pump_source 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + EDGE:.6e} {vdd})
Rpump pump_source pump_in 50
xpump pump_in 0 0 vdd_logic vdd_logic cp_en sky130_fd_sc_hd__buf_2

* logic reset released after 1 ns
Vrst rst_source 0 pwl(0 0 1n 0 {1e-9 + EDGE:.6e} {vdd})
Rrst rst_source rst_n 50
"""


def logic(band, trim):
    return f"""xlogic vdd_logic 0 ref_clk ck_div rst_n {CELL_PORTS} loop_logic
+ band={band} trim={trim} ratio={RATIO} frac=0
"""


def fit(core, band, trim):
    """Oscillator frequency against vctrl at the chosen codes: a parabola through three points."""
    points = (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH)
    freqs = core.frequencies([(band, trim, v) for v in points])
    return np.polyfit(np.array(points) - VCTRL_MID, freqs, 2)[::-1]   # f0, k1, k2


def lock_voltage(coefficients, target):
    f0, k1, k2 = coefficients
    roots = np.roots([k2, k1, f0 - target]) if abs(k2) > 0 else np.array([(target - f0) / k1])
    roots = roots[np.isreal(roots)].real + VCTRL_MID
    inside = roots[(roots >= VCTRL_LOW - 0.1) & (roots <= VCTRL_HIGH + 0.1)]
    if inside.size == 0:
        raise measure.MeasureError(f"no vctrl in the window gives {target / 1e9:.3f} GHz")
    return float(inside[np.argmin(np.abs(inside - VCTRL_MID))])


def operating_point(env, workdir, vlock):
    """Bias levels to preset the loop decks, the pump's dn current and the filter, in one run.

    The loop decks start from preset voltages: found by the whole deck, the operating point
    can take the beta multiplier's zero-current state, and the start-up leg then spends
    some 150 ns in the run. The pump has a bias of its own and steers dn into a source at
    the lock voltage. The filter's admittance at FILTER_HZ gives its R, C1 and C2.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "bias, pump current and filter for the loop decks")
    text += f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
xcp_load i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_load i_dac i_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump with dn held on, into vctrl at the lock voltage
xbias_pump vdd 0 en i_cp_pump i_dac_pump i_buf_pump vhold_pump vvar_pump bias
xdac_load_pump i_dac_pump i_dac_pump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_load_pump i_buf_pump i_buf_pump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp vdd 0 i_cp_pump 0 vdd vdd 0 vdd 0 vhold_pump vctrl_pump cp
Vctrl_pump vctrl_pump 0 {vlock:.4f}

* filter behind a source, for its admittance
xlpf vfilter 0 lpf
Vfilter vfilter 0 dc {vlock:.4f} ac 1
.control
set num_threads=1
op
let bias_ng = v(xbias.ng)
let bias_pg = v(xbias.pg)
let bias_vhold = v(vhold)
let bias_vvar = v(vvar)
let pump_dn = -i(Vctrl_pump)
echo "bias_ng = $&bias_ng"
echo "bias_pg = $&bias_pg"
echo "bias_vhold = $&bias_vhold"
echo "bias_vvar = $&bias_vvar"
echo "pump_dn = $&pump_dn"
"""
    for index, hertz in enumerate(FILTER_HZ):
        text += f"""ac lin 1 {hertz:.6e} {hertz:.6e}
let y_re{index} = -real(i(Vfilter))
let y_im{index} = -imag(i(Vfilter))
echo "y_re{index} = $&y_re{index}"
echo "y_im{index} = $&y_im{index}"
"""
    text += ".endc\n.end\n"
    log = spice.run(text, workdir, "operating_point")
    names = ["bias_ng", "bias_pg", "bias_vhold", "bias_vvar", "pump_dn"]
    names += [f"y_{part}{k}" for k in range(len(FILTER_HZ)) for part in ("re", "im")]
    levels = spice.measures(log, names)
    if not 0.3 < levels["bias_ng"] < vdd - 0.3:
        raise measure.MeasureError(f"bias has not started: ng at {levels['bias_ng']:.3f} V")
    return levels


def filter_values(levels):
    """R, C1 and C2 of the loop filter from its admittance at the two FILTER_HZ.

    At the high frequency C2 alone is seen. At the low one, the admittance less C2's is
    that of R in series with C1.
    """
    (f_low, f_high) = FILTER_HZ
    y_low = complex(levels["y_re0"], levels["y_im0"])
    y_high = complex(levels["y_re1"], levels["y_im1"])
    c2 = y_high.imag / (2 * np.pi * f_high)
    branch = y_low - 2j * np.pi * f_low * c2
    if c2 <= 0 or abs(branch) == 0:
        raise measure.MeasureError(f"filter admittance {y_low:.3e}, {y_high:.3e} S is not that of R, C1 and C2")
    series = 1 / branch
    r, c1 = series.real, -1 / (2 * np.pi * f_low * series.imag)
    if r <= 0 or c1 <= 0:
        raise measure.MeasureError(f"filter gives R {r:.3g} ohm and C1 {c1:.3g} F")
    return r, c1, c2


def step_response(r, c1, c2, times):
    """vctrl per unit of charge-pump current, a time after a current step into the filter."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    times = np.maximum(np.asarray(times, float), 0.0)
    return times / total + r * (c1 / total) ** 2 * (1 - np.exp(-times / tau))


def predicted_fall(current, width, after, r, c1, c2):
    """Fall of vctrl AFTER the start of a dn pulse of WIDTH at CURRENT into the filter."""
    if current <= 0 or width <= 0 or after < width:
        raise measure.MeasureError(f"no prediction for {current:g} A over {width:g} s, {after:g} s after it")
    return current * (step_response(r, c1, c2, after) - step_response(r, c1, c2, after - width))


def presets(levels, prefix):
    """.ic values of the bias nodes under instance path PREFIX."""
    return (f"v({prefix}xbias.ng)={levels['bias_ng']:.4f} v({prefix}xbias.pg)={levels['bias_pg']:.4f} "
            f"v({prefix}vhold)={levels['bias_vhold']:.4f} v({prefix}vvar)={levels['bias_vvar']:.4f}")


def settle_deck(env, band, trim, coefficients, vlock, levels):
    c = spice.corner(env)
    vdd = c["vdd"]
    f0, k1, k2 = coefficients
    text = spice.head(env, "sscg settling run: behavioural oscillator and divider fitted at this corner")
    text += cosim.subcircuit()
    text += sources(vdd, reference_delay=SHIFT, pump_on=0.5e-9, fast_off=1e-9)
    text += logic(band, trim)
    text += f"""
* reference buffer, bias, PFD, pump, filter and monitor on transistors
xref_buffer ref_clk 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
xdac_load i_dac i_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd vdd 0 ref ck_div up upb dn dnb clear phase_err pfd
xcp vdd 0 i_cp up upb dn dnb cp_en hold vhold vctrl cp
xlpf vctrl 0 lpf
xmonitor vdd 0 vctrl vmon_high vmon_low vctrl_mon

* oscillator and divider: divider phase in cycles, d/dt = f(vctrl) / (16 + p);
* the ratio is read from the logic's p outputs, exact in integer mode
Bdivider 0 divider_phase I = ({f0:.6e} + {k1:.6e}*(v(vctrl)-{VCTRL_MID}) + {k2:.6e}*(v(vctrl)-{VCTRL_MID})**2)
+ / (16 + floor((8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0))/{vdd} + 0.5))
Cdivider divider_phase 0 1
Bedge divider_out 0 V = (v(divider_phase) - floor(v(divider_phase))) < 0.5 ? {vdd} : 0
Rdivider divider_out divider_in 50
xdivider_buffer divider_in 0 0 vdd vdd ck_div sky130_fd_sc_hd__buf_2

.ic v(vctrl)={vlock:.4f} v(xcp.dummy)={vlock:.4f} v(divider_phase)=0
.ic {presets(levels, "")}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
save v(ref) v(ck_div) v(vctrl) i(Vdd)
tran 10p {SETTLE_STOP:.6e} 0 50p
wrdata settle.txt v(ref) v(ck_div) v(vctrl) i(Vdd)
.endc
.end
"""
    return text


def cycles_deck(env, band, trim, vgm, vlock, levels, reference_delay, pump_on, stop, data):
    c = spice.corner(env)
    vdd = c["vdd"]
    text = spice.head(env, "sscg ten reference cycles, every block on transistors",
                      parents=("mmd", "sscg_analog"))
    text += cosim.subcircuit()
    text += sources(vdd, reference_delay, pump_on, fast_off=WARMUP / 2)
    text += logic(band, trim)
    text += f"""
xip vdd 0 ref_clk en fast hold cp_en clk_en clear {CELL_PORTS}
+ clk_out ck_div phase_err vmon_high vmon_low vctrl sscg_analog
Cclk_out clk_out 0 100f

* vctrl at lock, vgm at the trim's level, and a kick to start the tank
.ic v(vctrl)={vlock:.4f} v(xip.xcp.dummy)={vlock:.4f} v(xip.vgm)={vgm:.4f}
.ic v(xip.outp)={vdd * 0.6:.3f} v(xip.outn)={vdd * 0.4:.3f}
.ic {presets(levels, "xip.")}
.options method=trap klu
.control
set num_threads=1
set xtrtol={XTRTOL}
set wr_singlescale
save v(xip.ref) v(ck_div) v(vctrl) v(xip.clk_fb) i(Vdd)
tran 1p {stop:.6e} 0 {STEP_MAX:.3e}
wrdata {data} v(xip.ref) v(ck_div) v(vctrl) v(xip.clk_fb) i(Vdd)
.endc
.end
"""
    return text


def phase_error_samples(t, ref, div, vdd, least=100):
    """Phase error at each divider rising edge, once a reference cycle: times and errors.

    The error is t_div - t_ref against the nearest reference edge, so a divider edge that
    comes late is positive. The divider's first edge is its start from reset and is left out.
    """
    level = vdd / 2
    div_edges = measure.crossings(t, div, level, "rise")[1:]
    errors = measure.phase_errors(measure.crossings(t, ref, level, "rise"), div_edges)
    if errors.size < least:
        raise measure.MeasureError(f"settling run compared only {errors.size} cycles")
    return div_edges, errors


def settling(workdir, vdd):
    """Phase-error samples of the settling run (times, errors) and the locked vctrl."""
    t, (ref, div, vctrl, _) = measure.load_wrdata(Path(workdir) / "settle.txt", 4)
    times, errors = phase_error_samples(t, ref, div, vdd)
    return times, errors, float(np.mean(vctrl[t > t[-1] - 200e-9]))


def lock_phase(errors, cycles=SETTLED_CYCLES):
    """Residual phase error: the worst of the last CYCLES samples, as a magnitude."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise measure.MeasureError(f"{errors.size} samples, fewer than the {cycles} to judge")
    return abs(measure.worst(errors[-cycles:]))


def settle_cycle(errors, bound):
    """First sample from which every error stays within BOUND, or None if the last does not."""
    outside = np.nonzero(np.abs(np.asarray(errors, float)) > bound)[0]
    if outside.size == 0:
        return 0
    return None if outside[-1] == len(errors) - 1 else int(outside[-1]) + 1


def counts(fast_edges, div_edges):
    """Oscillator cycles in each divider period."""
    return np.array([np.count_nonzero((fast_edges >= a) & (fast_edges < b))
                     for a, b in zip(div_edges[:-1], div_edges[1:])])


def first_edge(workdir, vdd):
    """First divider edge after the warm-up of the run with the pump off."""
    t, (_, div, _, _, _) = measure.load_wrdata(workdir / "free.txt", 5)
    edges = measure.crossings(t, div, vdd / 2, "rise")
    edges = edges[edges > WARMUP]
    if edges.size < 1:
        raise measure.MeasureError("no divider edge after the warm-up: oscillator or divider does not run")
    return float(edges[0])


def main(env):
    c = spice.corner(env)
    vdd = c["vdd"]
    workdir = c["dir"] / "loop"
    workdir.mkdir(parents=True, exist_ok=True)
    target = RATIO * REFERENCE_HZ
    period = 1 / REFERENCE_HZ

    core = Core(env, workdir / "tuning")
    band, trim, _, gain = find_codes(env, workdir / "tuning", target_hz=target, core=core)
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain:g} Hz/V is not positive: the loop cannot lock")
    coefficients = fit(core, band, trim)
    vlock = lock_voltage(coefficients, target)
    vgm = core.levels[trim][0]
    levels = operating_point(env, workdir, vlock)
    r, c1, c2 = filter_values(levels)

    # settling run beside the two transistor runs, which go one after the other
    def transistor_runs():
        free_stop = WARMUP + 30e-9
        spice.run(cycles_deck(env, band, trim, vgm, vlock, levels, 2 * free_stop, 2 * free_stop, free_stop,
                              "free.txt"), workdir, "free")
        first = first_edge(workdir, vdd)
        stop = first + (CYCLES + 0.25) * period
        spice.run(cycles_deck(env, band, trim, vgm, vlock, levels, (first + SHIFT) % period, first - period / 2,
                              stop, "cycles.txt"), workdir, "cycles")
        return first

    settle_run = lambda: spice.run(settle_deck(env, band, trim, coefficients, vlock, levels), workdir, "settle")
    _, first = spice.side_by_side([settle_run, transistor_runs])

    # settling run: phase error once a reference cycle
    settle_times, settle_errors, vctrl_end = settling(workdir, vdd)
    np.savetxt(workdir / "settle_phase_error.txt", np.column_stack([settle_times, settle_errors]))

    # the model's response to the same step, from this corner's pump, filter, PFD and oscillator
    blocks = {"r_ohm": r, "c1_f": c1, "c2_f": c2}
    blocks.update(bench_model.pump_currents(env, workdir / "model_pump"))
    blocks.update(bench_model.measure_pfd(env, workdir / "model_pfd"))
    model = fits.from_curve(c["name"], coefficients, VCTRL_MID, blocks)
    model_times, model_errors = loop_model.step_response(model, vlock, SHIFT, round(SETTLE_STOP * REFERENCE_HZ))
    step_error = loop_model.agreement_pct(settle_times - settle_errors, settle_errors, model_times, model_errors,
                                          SHIFT)

    # ten cycles on transistors, started in lock with the reference 1 ns late
    t, (ref, div, vctrl, fast, supply) = measure.load_wrdata(workdir / "cycles.txt", 5)
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    div_edges = div_edges[div_edges > first - 1e-9]
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    cycle_counts = counts(measure.crossings(t, fast, vdd / 2, "rise"), div_edges)
    errors = measure.phase_errors(ref_edges, div_edges)
    if cycle_counts.size < CYCLES - 1:
        raise measure.MeasureError(f"only {cycle_counts.size} divider periods in the transistor run")
    fall = np.interp(first - 1e-9, t, vctrl) - np.interp(first + CORRECTION_AFTER, t, vctrl)
    predicted = predicted_fall(levels["pump_dn"], -errors[0], first + CORRECTION_AFTER - div_edges[0], r, c1, c2)

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"kvco_mhz_per_v = {coefficients[1] / 1e6:.1f}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"settle_first_error_ps = {settle_errors[0] * 1e12:.1f}")
    print(f"vctrl_locked_v = {vctrl_end:.4f}")
    print(f"lock_phase_ps = {lock_phase(settle_errors) * 1e12:.2f}")
    print(f"step_error_pct = {step_error:.2f}")
    settled = settle_cycle(settle_errors, 100e-12)
    if settled is not None:
        print(f"settle_cycles_100ps = {settled}")
    print(f"cycles_first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"cycles_last_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"count_min = {cycle_counts.min()}")
    print(f"count_max = {cycle_counts.max()}")
    print(f"pump_dn_ua = {levels['pump_dn'] * 1e6:.2f}")
    print(f"filter_r_kohm = {r / 1e3:.2f}")
    print(f"filter_c1_pf = {c1 * 1e12:.2f}")
    print(f"filter_c2_pf = {c2 * 1e12:.3f}")
    print(f"correction_down_mv = {fall * 1e3:.3f}")
    print(f"correction_predicted_mv = {predicted * 1e3:.3f}")
    print(f"correction_ratio = {fall / predicted:.3f}")
    print(f"power_mw = {measure.supply_power(t, supply, vdd, t[-1] - 100e-9, t[-1]) * 1e3:.3f}")
    return 0
