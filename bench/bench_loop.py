"""Closed loop: the settling run and ten reference cycles on transistors.

The whole loop on transistors runs at about 1.8 s of CPU a nanosecond, so a settling run
of 3 us would take about 90 minutes a corner. As the specification allows, two runs
serve instead:

* settle: reference buffer, bias, PFD, pump, filter, monitor and logic on transistors,
  with the oscillator and divider behavioural and fitted to the tuning bench at this
  corner. It gives lock_phase_ps.
* cycles: every block on transistors, started in lock with the reference 1 ns late,
  for ten reference cycles. It shows the divider count and the sign of the first
  correction, and gives power_mw.
"""

import numpy as np

import cosim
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
    return f"""xlogic vdd_logic 0 ck_div rst_n {CELL_PORTS} loop_logic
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


def bias_levels(env, workdir):
    """Operating point of the bias with en high, to preset the loop decks.

    The loop decks start from preset voltages: found by the whole deck, the operating point
    can take the beta multiplier's zero-current state, and the start-up leg then spends
    some 150 ns in the run.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "bias operating point for the loop decks")
    text += f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
xcp_load i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_load i_dac i_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
op
let bias_ng = v(xbias.ng)
let bias_pg = v(xbias.pg)
let bias_vhold = v(vhold)
let bias_vvar = v(vvar)
echo "bias_ng = $&bias_ng"
echo "bias_pg = $&bias_pg"
echo "bias_vhold = $&bias_vhold"
echo "bias_vvar = $&bias_vvar"
.endc
.end
"""
    log = spice.run(text, workdir, "bias_levels")
    levels = spice.measures(log, ["bias_ng", "bias_pg", "bias_vhold", "bias_vvar"])
    if not 0.3 < levels["bias_ng"] < vdd - 0.3:
        raise measure.MeasureError(f"bias has not started: ng at {levels['bias_ng']:.3f} V")
    return levels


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
.options method=trap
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


def cycles_deck(env, band, trim, vgm, vlock, levels, reference_delay, pump_on, stop):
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
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(xip.ref) v(ck_div) v(vctrl) v(xip.clk_fb) i(Vdd)
tran 1p {stop:.6e} 0 {STEP_MAX:.3e}
wrdata cycles.txt v(xip.ref) v(ck_div) v(vctrl) v(xip.clk_fb) i(Vdd)
.endc
.end
"""
    return text


def settling(workdir, vdd):
    """Phase error at every divider edge of the settling run, and the locked vctrl."""
    t, (ref, div, vctrl, _) = measure.load_wrdata(workdir / "settle.txt", 4)
    errors = measure.phase_errors(measure.crossings(t, ref, vdd / 2, "rise"),
                                  measure.crossings(t, div, vdd / 2, "rise")[1:])
    if errors.size < 100:
        raise measure.MeasureError(f"settling run compared only {errors.size} cycles")
    return errors, float(np.mean(vctrl[t > t[-1] - 200e-9]))


def counts(fast_edges, div_edges):
    """Oscillator cycles in each divider period."""
    return np.array([np.count_nonzero((fast_edges >= a) & (fast_edges < b))
                     for a, b in zip(div_edges[:-1], div_edges[1:])])


def main(env):
    c = spice.corner(env)
    vdd = c["vdd"]
    workdir = c["dir"] / "loop"
    workdir.mkdir(parents=True, exist_ok=True)
    target = RATIO * REFERENCE_HZ

    core = Core(env, workdir / "tuning")
    band, trim, _, gain = find_codes(env, workdir / "tuning", target_hz=target, core=core)
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain:g} Hz/V is not positive: the loop cannot lock")
    coefficients = fit(core, band, trim)
    vlock = lock_voltage(coefficients, target)
    vgm = core.levels[trim][0]
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"kvco_mhz_per_v = {coefficients[1] / 1e6:.1f}")
    print(f"vctrl_preset_v = {vlock:.4f}")

    levels = bias_levels(env, workdir)

    # settling run
    spice.run(settle_deck(env, band, trim, coefficients, vlock, levels), workdir, "settle")
    errors, vctrl_end = settling(workdir, vdd)
    np.savetxt(workdir / "settle_phase_error.txt", errors)
    print(f"settle_first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"vctrl_locked_v = {vctrl_end:.4f}")
    print(f"lock_phase_ps = {abs(measure.worst(errors[-10:])) * 1e12:.2f}")

    # transistors, pump off: where does the first divider edge after the warm-up fall?
    free_stop = WARMUP + 30e-9
    spice.run(cycles_deck(env, band, trim, vgm, vlock, levels, 2 * free_stop, 2 * free_stop, free_stop), workdir, "free")
    t, (_, div, _, _, _) = measure.load_wrdata(workdir / "cycles.txt", 5)
    edges = measure.crossings(t, div, vdd / 2, "rise")
    edges = edges[edges > WARMUP]
    if edges.size < 1:
        raise measure.MeasureError("no divider edge after the warm-up: oscillator or divider does not run")
    first = edges[0]

    # transistors, started in lock with the reference 1 ns late
    period = 1 / REFERENCE_HZ
    stop = first + (CYCLES + 0.25) * period
    spice.run(cycles_deck(env, band, trim, vgm, vlock, levels, (first + SHIFT) % period, first - period / 2, stop),
              workdir, "cycles")
    t, (ref, div, vctrl, fast, supply) = measure.load_wrdata(workdir / "cycles.txt", 5)
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    div_edges = div_edges[div_edges > first - 1e-9]
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    cycle_counts = counts(measure.crossings(t, fast, vdd / 2, "rise"), div_edges)
    errors = measure.phase_errors(ref_edges, div_edges)
    if cycle_counts.size < CYCLES - 1:
        raise measure.MeasureError(f"only {cycle_counts.size} divider periods in the transistor run")
    before = np.interp(first - 1e-9, t, vctrl)
    after = np.interp(first + period / 2, t, vctrl)
    print(f"cycles_first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"cycles_last_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"count_min = {cycle_counts.min()}")
    print(f"count_max = {cycle_counts.max()}")
    print(f"correction_down_mv = {(before - after) * 1e3:.3f}")
    print(f"power_mw = {measure.supply_power(t, supply, vdd, t[-1] - 100e-9, t[-1]) * 1e3:.3f}")
    return 0
