"""Closed loop on transistors: preset codes, a 1 ns reference shift, settling."""

import numpy as np

import cosim
import measure
import spice
from bench_tuning import find_codes

REFERENCE_HZ = 50e6
RATIO = 20
SHIFT = 1e-9
EDGE = 100e-12
SETTLE = 3.0e-6          # after the shift; a 1 ns step settles in under 2 us
WARMUP = 200e-9          # oscillator, bias and vgm settle with the pump off
STEP_MAX = 20e-12        # 50 points a VCO cycle


def deck(env, workdir, codes, vctrl, reference_delay, pump_on, stop):
    """The whole IP with its logic; the reference is a 50 MHz pulse through 50 ohm."""
    c = spice.corner(env)
    vdd = c["vdd"]
    period = 1 / REFERENCE_HZ
    lines = [spice.head(env, "sscg closed loop on transistors", parents=("mmd", "sscg_analog"))]
    lines.append(cosim.subcircuit())
    lines.append(f"""
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* reference: 50 ohm source, 100 ps edges
Vref ref_source 0 pulse(0 {vdd} {reference_delay:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
Rref ref_source ref_clk 50

* sequencer levels, from kit cells: bias on, hold off, output on, no clear
xtie vdd_logic 0 0 vdd_logic tie_high tie_low sky130_fd_sc_hd__conb_1
xen tie_high 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
xhold tie_low 0 0 vdd_logic vdd_logic hold sky130_fd_sc_hd__buf_2
xclk_en tie_high 0 0 vdd_logic vdd_logic clk_en sky130_fd_sc_hd__buf_2
xclear tie_low 0 0 vdd_logic vdd_logic clear sky130_fd_sc_hd__buf_2

* fast high for the warm-up, pump enabled mid-cycle before the first compared edge
Vfast fast_source 0 pwl(0 {vdd} {WARMUP / 2:.6e} {vdd} {WARMUP / 2 + EDGE:.6e} 0)
Rfast fast_source fast_in 50
xfast fast_in 0 0 vdd_logic vdd_logic fast sky130_fd_sc_hd__buf_2
Vpump pump_source 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + EDGE:.6e} {vdd})
Rpump pump_source pump_in 50
xpump pump_in 0 0 vdd_logic vdd_logic cp_en sky130_fd_sc_hd__buf_2

* logic reset released at once; presets hold from reset
Vrst rst_source 0 pwl(0 0 1n 0 {1e-9 + EDGE:.6e} {vdd})
Rrst rst_source rst_n 50

xlogic vdd_logic 0 ck_div rst_n band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0 loop_logic
+ band={codes["band"]} trim={codes["trim"]} ratio={RATIO} frac=0
xip vdd 0 ref_clk en fast hold cp_en clk_en clear
+ band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0
+ clk_out ck_div phase_err vmon_high vmon_low vctrl sscg_analog
Cclk_out clk_out 0 100f

.ic v(vctrl)={vctrl:.4f} v(xip.outp)={vdd * 0.6:.3f} v(xip.outn)={vdd * 0.4:.3f}
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(xip.ref) v(ck_div) v(vctrl) i(Vdd)
tran 1p {stop:.6e} 0 {STEP_MAX:.3e}
wrdata loop.txt v(xip.ref) v(ck_div) v(vctrl) i(Vdd)
.endc
.end
""")
    return "\n".join(lines)


def settle(workdir, vdd, t_start):
    t, (ref, div, vctrl, supply) = measure.load_wrdata(workdir / "loop.txt", 4)
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    div_edges = div_edges[div_edges > t_start]
    ref_edges = ref_edges[ref_edges > t_start - 10e-9]
    errors = measure.phase_errors(ref_edges, div_edges)
    if errors.size < 20:
        raise measure.MeasureError(f"only {errors.size} compared cycles")
    stop = t[-1]
    power = measure.supply_power(t, supply, vdd, stop - 200e-9, stop)
    return errors, div_edges, power, float(np.mean(vctrl[t > stop - 200e-9]))


def main(env):
    c = spice.corner(env)
    workdir = c["dir"] / "loop"
    workdir.mkdir(parents=True, exist_ok=True)
    codes = find_codes(env, workdir / "tuning", target_hz=RATIO * REFERENCE_HZ)
    vctrl = codes["vctrl"] + (RATIO * REFERENCE_HZ - codes["freq_hz"]) / codes["kvco_hz_per_v"]
    vctrl = float(np.clip(vctrl, 0.45, 1.25))
    print(f"band = {codes['band']}")
    print(f"trim = {codes['trim']}")
    print(f"vctrl_preset_v = {vctrl:.4f}")

    # pump off: where do the divider edges fall?
    spice.run(deck(env, workdir, codes, vctrl, reference_delay=1.0, pump_on=1.0, stop=WARMUP + 60e-9),
              workdir, "free")
    t, (_, div, _, _) = measure.load_wrdata(workdir / "loop.txt", 4)
    edges = measure.crossings(t, div, c["vdd"] / 2, "rise")
    edges = edges[edges > WARMUP]
    if edges.size < 1:
        raise measure.MeasureError("no divider edge after the warm-up: the loop does not run")
    first = edges[0]

    # the reference lags that edge by 1 ns; the pump starts 10 ns before it
    period = 1 / REFERENCE_HZ
    delay = (first + SHIFT) % period
    spice.run(deck(env, workdir, codes, vctrl, reference_delay=delay, pump_on=first - 10e-9,
                   stop=first + SETTLE), workdir, "loop")
    errors, div_edges, power, vctrl_end = settle(workdir, c["vdd"], first - 1e-9)
    np.savetxt(workdir / "phase_error.txt", np.column_stack([div_edges[:errors.size], errors]))

    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"vctrl_locked_v = {vctrl_end:.4f}")
    print(f"lock_phase_ps = {abs(measure.worst(errors[-10:])) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return 0
