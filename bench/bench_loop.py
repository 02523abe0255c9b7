"""Closed loop: a settling run with a behavioural oscillator, and ten reference cycles on transistors."""

import math
from pathlib import Path

import numpy as np

import bench_model
import bench_pfd
import cosim
import fits
import loop as loop_model
import measure
import spice
from core_deck import MID_TRIM, TRIM_PINS, VCTRL_HIGH, VCTRL_LOW, VCTRL_MID, Core, band_search, kvco

REFERENCE_HZ = 50e6
RATIO = 20
SHIFT = 1e-9
EDGE = 100e-12
SETTLE_STOP = 2.0e-6

# The kit cells' gate charges are a few fC, under ngspice's default chgtol of 10 fC, so the
# step control hardly saw the divider's edge and only the step limit resolved it. At the
# default a 100 ps limit moved the settling run's phase-error samples by up to 20 ps against
# a 20 ps run. With chgtol at 1 fC the step control finds the edges itself: over the first
# 300 ns at typical, 100 ps stayed within 3 ps of a 20 ps run, at less CPU than 50 ps without.
SETTLE_STEP_MAX = 100e-12
SETTLE_CHGTOL = 1e-15

STEP_AT = 25e-9          # first compared divider edge of the settling run; the reference moves late here
PRIME_WIDTH = 1e-9       # reference pulses that clear the PFD before the step
DIVIDER_SHARPNESS = 100
STEP_TOLERANCE = 0.3e-9  # first compared error of the settling run against -SHIFT
WARMUP = 6e-9            # oscillator and divider start with the pump off
FAST_OFF = 5e-9          # vgm is preset at the DAC's level; the run with the pump off sees what start-up leaves
FREE_STOP = 25e-9        # the run with the pump off
FREE_WINDOW = 15e-9      # its end, where the frequency is taken
PRESET_WINDOW = 12e-9    # before the first compared divider edge of the ten cycles, pump idle
KICK = 0.2               # differential start of the tank, V
CYCLES = 10
STEP_MAX = 30e-12        # 33 points a VCO cycle

# whole settling run: fast held high until the DAC's outputs have settled with the tank
# running, as the sequencer holds it through the search. 150 ns, five of vgm's fast time
# constants, left a drift of about 1 ps a cycle in the phase error at slow.
FAST_HOLD = 600e-9
SETTLE_BAND = 20e-12
SETTLE_CAP = 120          # cycles after the step; a run that reaches it has not settled

# The window spans the overshoot's crest: ten cycles there can lie within 20 ps, while the
# error is still 200 ps out and falls with the filter zero's time constant of about 30 cycles.
SETTLE_WINDOW = 20

# Corners whose lock figures come from the whole settling run in CI; the others take them from
# the settling run with a behavioural oscillator and divider, and the ten cycles on transistors.
# make loop-transistors runs the whole run at every corner (--whole). Its CPU there, on a shared
# machine, against the 15 minutes or so that keep the bench within 25 minutes of wall time in CI:
WHOLE_RUN = {
    "typical": False,   # 38.4 min, 87 cycles (27.0 min, 89 cycles with fast held 150 ns)
    "slow": False,      # 24.2 min, 51 cycles (17.1 min, 52 cycles with 150 ns)
    "fast": False,      # 71.1 min, 114 cycles with 150 ns
}

# The d_cosim devices make ngspice drop trtol to 1, so the transistor decks run with
# trtol 7 and KLU, at under half the CPU. A 30 ps step limit moves the oscillator's period
# by 0.1% against 20 ps, which the run with the pump off takes into the lock voltage: the
# ten cycles' phase errors then stay within 5 ps of a 20 ps run. The settling deck takes
# KLU alone, because bypass moved its phase-error samples by 26 ps and trtol 7 by 60 ps.
XTRTOL = 7

FILTER_HZ = (270e3, 1e9)  # near the zero, where R shows, and where C2 alone does
SETTLED_CYCLES = 10       # reference cycles at the end of the settling run that lock_phase_ps takes
CORRECTION_AFTER = 10e-9  # after the first divider edge, before the next one

CELL_PORTS = "band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0"


def sources(vdd, reference_delay, pump_on, fast_off, prime=()):
    """Supplies, the reference and the sequencer's levels, all behind kit cells.

    The reference runs from REFERENCE_DELAY on, after a short pulse at each time in PRIME.
    """
    period = 1 / REFERENCE_HZ
    reference = f"pulse(0 {vdd} {reference_delay - EDGE / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})"
    if not prime:
        stimulus = f"Vref ref_source 0 {reference}\n"
    else:
        corners = ["0 0"]
        for at in prime:
            corners += [f"{at - EDGE / 2:.6e} 0", f"{at + EDGE / 2:.6e} {vdd}", f"{at + PRIME_WIDTH:.6e} {vdd}",
                        f"{at + PRIME_WIDTH + EDGE:.6e} 0"]
        stimulus = f"Vref_prime ref_source ref_late pwl({' '.join(corners)})\nVref ref_late 0 {reference}\n"
    return f"""
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* reference: 50 ohm source, 100 ps edges
{stimulus}Rref ref_source ref_clk 50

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
Vpump pump_source 0 pulse(0 {vdd} {pump_on:.6e} {EDGE} {EDGE} 1 2)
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


def nearest_code(measure_code, width, target, start):
    """Code whose frequency lies nearest TARGET, for a MEASURE_CODE that rises with the code.

    A secant on log f from START, ended when two neighbouring codes bracket the target (or
    an end code is passed). On the trim's smooth curve it asks three or four codes where a
    bit-by-bit search asks six. The bands' steps are too uneven for it.
    """
    top = (1 << width) - 1
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = measure_code(code)
            if not found[code] > 0:
                raise measure.MeasureError(f"code {code} gives {found[code]:g} Hz")
        return found[code]

    low, high = -1, top + 1           # codes known to lie below and above the target
    code = start
    for _ in range(2 * width + 2):
        if frequency(code) <= target:
            low = max(low, code)
        else:
            high = min(high, code)
        if high - low == 1:
            break
        # secant through the two measured codes nearest the target, else a step of one code
        a, b = (sorted(found, key=lambda k: abs(math.log(found[k] / target))) + [None])[:2]
        if b is not None and found[a] != found[b]:
            guess = a + math.log(target / found[a]) * (b - a) / math.log(found[b] / found[a])
        else:
            guess = code + (1 if found[code] < target else -1)
        code = int(min(max(math.floor(guess + 0.5), low + 1), high - 1))
    else:
        raise measure.MeasureError("the code search did not close: the frequency does not rise with the code")
    if low < 0:
        return 0
    if high > top:
        return top
    return high if found[high] - target < target - found[low] else low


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


def operating_point(env, workdir, vlock, band, vgm, vpair):
    """Bias levels to preset the loop decks, the tank's resting level and the filter, in one run.

    The loop decks start from preset voltages: found by the whole deck, the operating point
    can take the beta multiplier's zero-current state, and the start-up leg then spends
    some 150 ns in the run. The core rests at the DAC's levels, where the runs kick its tank
    apart. The filter's admittance at FILTER_HZ gives its R, C1 and C2.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "bias, tank and filter for the loop decks")
    bits = "\n".join(f"Vband{k} band{k} 0 {vdd * ((band >> k) & 1)}" for k in range(4))
    text += f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
xcp_load i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_load i_dac i_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core at rest on the DAC's levels
Vgm vgm 0 {vgm:.5f}
Vpair vpair 0 {vpair:.5f}
Vctrl vctrl 0 {vlock:.4f}
{bits}
xcore vdd 0 vctrl vgm vpair vvar band3 band2 band1 band0 tank_p tank_n vco_core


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
let tank_p = v(tank_p)
let tank_n = v(tank_n)
echo "tank_p = $&tank_p"
echo "tank_n = $&tank_n"
echo "bias_ng = $&bias_ng"
echo "bias_pg = $&bias_pg"
echo "bias_vhold = $&bias_vhold"
echo "bias_vvar = $&bias_vvar"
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
    names = ["bias_ng", "bias_pg", "bias_vhold", "bias_vvar", "tank_p", "tank_n"]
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
            f"v({prefix}vhold)={levels['bias_vhold']:.4f}")


def settle_deck(env, band, trim, coefficients, vlock, levels, stop=SETTLE_STOP, step_max=SETTLE_STEP_MAX):
    c = spice.corner(env)
    vdd = c["vdd"]
    f0, k1, k2 = coefficients
    period = 1 / REFERENCE_HZ
    text = spice.head(env, "sscg settling run: behavioural oscillator and divider fitted at this corner")
    text += cosim.subcircuit()
    divider_start = STEP_AT - period
    text += sources(vdd, reference_delay=STEP_AT + SHIFT, pump_on=STEP_AT - period / 2, fast_off=1e-9,
                    prime=(divider_start - 4e-9, divider_start - 2e-9))
    text += logic(band, trim)
    text += f"""
* reference buffer, bias, PFD, pump, filter and monitor on transistors
xref_buffer ref_clk 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
xdac_load i_dac i_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd vdd 0 ref ck_div clk_fb up upb dn dnb clear phase_err pfd
xcp vdd 0 i_cp up upb dn dnb cp_en hold vhold vctrl cp
xlpf vctrl 0 lpf
xmonitor vdd 0 vctrl vmon_high vmon_low vctrl_mon

* oscillator and divider: divider phase in cycles, d/dt = f(vctrl) / (16 + p);
* the ratio is read from the logic's p outputs, exact in integer mode
Bdivider 0 divider_phase I = ({f0:.6e} + {k1:.6e}*(v(vctrl)-{VCTRL_MID}) + {k2:.6e}*(v(vctrl)-{VCTRL_MID})**2)
+ / (16 + floor((8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0))/{vdd} + 0.5))
Cdivider divider_phase 0 1

* The divider output rises as the phase passes a whole cycle, through a tanh about 70 ps wide.
* A hard step would land on whatever time point comes next, up to the step limit late.
Bedge divider_out 0 V = {vdd / 2} * (1 + tanh({DIVIDER_SHARPNESS} * sin({2 * np.pi:.9f} * v(divider_phase))))
Rdivider divider_out divider_in 50
xdivider_buffer divider_in 0 0 vdd vdd ck_div sky130_fd_sc_hd__buf_2

* clk_fb held low through a kit buffer. Nothing in this run reads phase_err, and a 1 GHz
* edge here would hold the time step to tens of ps for the whole run.
xclock_buffer tie_low 0 0 vdd vdd clk_fb sky130_fd_sc_hd__buf_2

* Two reference pulses and then the divider's first edge leave the PFD cleared, whatever
* state its operating point took, before the pump turns on. A lone pair of edges cannot:
* from up set it leaves up set again.
.ic v(vctrl)={vlock:.4f} v(xcp.dummy)={vlock:.4f} v(divider_phase)={1 - divider_start / period:.6f}
.ic {presets(levels, "")} v(vvar)={levels['bias_vvar']:.4f}
.options method=trap klu chgtol={SETTLE_CHGTOL:.0e}
.control
set num_threads=1
set wr_singlescale
save v(ref) v(ck_div) v(vctrl) i(Vdd) v(up) v(dn)
tran 10p {stop:.6e} 0 {step_max:.3e}
wrdata settle.txt v(ref) v(ck_div) v(vctrl) i(Vdd) v(up) v(dn)
.endc
.end
"""
    return text


def code_presets(band, trim, vdd):
    """.ic values of the band and trim lines: the logic drives them only once the run starts."""
    lines = [f"band{3 - k}" for k in range(4)] + [f"trim{4 - k}" for k in range(5)]
    levels = [(band >> (3 - k)) & 1 for k in range(4)] + [(trim >> (4 - k)) & 1 for k in range(5)]
    return " ".join(f"v({line})={vdd * level:.3f}" for line, level in zip(lines, levels))


def transistor_deck(env, band, trim, vctrl, nodes, levels, tank, stop, data, fast_off=FAST_OFF,
                    warmup=WARMUP, divider_period=None, settle=False):
    """Every block on transistors from preset levels, the tank kicked apart about TANK.

    The run goes to STOP with the pump off throughout or, given DIVIDER_PERIOD, with the
    reference and the pump placed on the divider once it runs. The PFD starts cleared, so
    after WARMUP the run pauses at the next rising divider edge, which sets dn. A reference
    edge 1 ns later clears it with the pump still off, the pump turns on half a cycle
    before the next divider edge, the first compared one, and the reference stays 1 ns late,
    for CYCLES cycles or, with SETTLE, until the phase error has settled.
    """
    c = spice.corner(env)
    vdd = c["vdd"]
    period = 1 / REFERENCE_HZ
    idle = 1.0
    title = "whole settling run" if settle else f"{CYCLES} reference cycles"
    text = spice.head(env, f"sscg {title}, every block on transistors", parents=("mmd", "sscg_analog"))
    text += cosim.subcircuit()
    text += sources(vdd, idle, idle, fast_off=fast_off)
    text += logic(band, trim)

    # The kick starts the tank from its operating point. A kick about another common mode
    # leaves the varactor gates' 16 ns filters off, and the frequency creeps for tens of ns.
    kick = f".ic v(xip.outp)={tank[0] + KICK / 2:.4f} v(xip.outn)={tank[1] - KICK / 2:.4f}\n"
    probes = "v(xip.ref) v(ck_div) v(vctrl) v(xip.clk_fb) i(Vdd)" + (" v(xip.up) v(xip.dn)" if settle else "")
    text += f"""
xip vdd 0 ref_clk en fast hold cp_en clk_en clear {CELL_PORTS}
+ clk_out ck_div phase_err vmon_high vmon_low vctrl sscg_analog
Cclk_out clk_out 0 100f

* vctrl, the codes, the DAC's outputs and the bias at their levels
{kick}.ic v(vctrl)={vctrl:.4f} v(xip.xcp.dummy)={vctrl:.4f} {code_presets(band, trim, vdd)}
.ic {" ".join(f"v(xip.{name})={level:.5f}" for name, level in nodes.items())}
.ic {presets(levels, "xip.")} v(xip.xpfd.qup)=0 v(xip.xpfd.qdn)=0
.options method=trap klu
.control
set num_threads=1
set xtrtol={XTRTOL}
set wr_singlescale
save {probes}
"""
    if divider_period is None:
        text += f"tran 1p {stop:.6e} 0 {STEP_MAX:.3e}\n"
    else:
        text += f"""stop when time = {warmup:.6e}
tran 1p {stop:.6e} 0 {STEP_MAX:.3e}
let level = v(ck_div)[length(v(ck_div)) - 1]
delete all
if level > {vdd / 2}
  stop when v(ck_div) < {vdd / 2}
  resume
  delete all
end
stop when v(ck_div) > {vdd / 2}
resume
delete all
meas tran divider_last when v(ck_div)={vdd / 2} rise=last
let first_edge = divider_last + {divider_period:.6e}
let reference_delay = first_edge - {period - SHIFT + EDGE / 2:.6e}
let pump_delay = first_edge - {period / 2:.6e}
alter @Vref[pulse] = [ 0 {vdd} $&reference_delay {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e} ]
alter @Vpump[pulse] = [ 0 {vdd} $&pump_delay {EDGE} {EDGE} 1 2 ]
echo "first_edge = $&first_edge"
"""
        text += settle_control(vdd, period) if settle else f"""let run_end = first_edge + {(CYCLES + 0.25) * period:.6e}
stop when time = $&run_end
resume
"""
    text += f"""wrdata {data} {probes}
.endc
.end
"""
    return text


def settle_control(vdd, period, cap=SETTLE_CAP, window=SETTLE_WINDOW, band=SETTLE_BAND):
    """The settling run's stop rule, checked once a reference cycle inside ngspice.

    A quarter period after each compared reference edge, both edges of that cycle have
    passed, and the error is the last divider edge less the last reference edge. The run
    stops once the last WINDOW errors lie within BAND, or after CAP cycles, which fails.
    settle_rule applies the same rule to the written waveforms.
    """
    return f"""let settle_count = 0
let settle_errors = vector({cap})
while settle_count < {cap}
  let check = first_edge + {SHIFT + period / 4:.6e} + settle_count * {period:.6e}
  stop when time = $&check
  resume
  delete all
  meas tran divider_edge when v(ck_div)={vdd / 2} rise=last
  meas tran reference_edge when v(xip.ref)={vdd / 2} rise=last
  let settle_errors[settle_count] = divider_edge - reference_edge
  let settle_count = settle_count + 1
  if settle_count >= {window}
    let recent = settle_errors[settle_count - {window}, settle_count - 1]
    if vecmax(recent) - vecmin(recent) < {band:.3e}
      break
    end
  end
end
echo "settle_count = $&settle_count"
"""


def free_running(workdir, vdd):
    """Oscillator frequency over the last FREE_WINDOW of the run with the pump off."""
    t, (_, _, _, fast, _) = measure.load_wrdata(Path(workdir) / "free.txt", 5)
    return measure.frequency(t, fast, vdd / 2, t[-1] - FREE_WINDOW)


def loop_lock(coefficients, vctrl, measured, target):
    """vctrl at which the whole loop's oscillator runs at TARGET, given that it ran at MEASURED
    at VCTRL: the fitted curve scaled to pass through that point.

    The tank's start pulls vgm 2 to 3 mV below the DAC's level. Where fast falls 5 ns into the
    run, before the DAC has made that up, vgm's filter holds the error through the run. The
    tuning bench's core sits at the DAC's levels, as the chip's does once the calibration has
    run with fast high. A trim acts on the frequency as a factor, so the loop's curve is the
    fit's times a constant.
    """
    f0, k1, k2 = coefficients
    scale = measured / (f0 + k1 * (vctrl - VCTRL_MID) + k2 * (vctrl - VCTRL_MID) ** 2)
    if not scale > 0:
        raise measure.MeasureError(f"the whole loop's oscillator runs at {measured:g} Hz")
    return lock_voltage((scale * f0, scale * k1, scale * k2), target)


def phase_error_samples(t, ref, div, vdd, least=SETTLED_CYCLES):
    """Phase error at each divider rising edge, once a reference cycle: times and errors.

    The error is t_div - t_ref against the nearest reference edge, so a divider edge that
    comes late is positive. The divider's first edge meets the priming reference edge before
    the step and is left out.
    """
    level = vdd / 2
    div_edges = measure.crossings(t, div, level, "rise")[1:]
    errors = measure.phase_errors(measure.crossings(t, ref, level, "rise"), div_edges)
    if errors.size < least:
        raise measure.MeasureError(f"settling run compared only {errors.size} cycles")
    return div_edges, errors


def settling(workdir, vdd, least=SETTLED_CYCLES):
    """Phase-error samples of the settling run (times, errors), the locked vctrl and the PFD's
    reset pulse over the run's last SETTLED_CYCLES reference cycles."""
    t, (ref, div, vctrl, _, up, dn) = measure.load_wrdata(Path(workdir) / "settle.txt", 6)
    times, errors = phase_error_samples(t, ref, div, vdd, least)
    reset = bench_pfd.reset_pulse(t, up, dn, vdd / 2, t[-1] - SETTLED_CYCLES / REFERENCE_HZ)
    return times, errors, float(np.mean(vctrl[t > t[-1] - 200e-9])), reset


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


def preset_frequency(t, clock, level, first, window=PRESET_WINDOW):
    """Oscillator frequency over an even number of periods of CLOCK in the WINDOW before FIRST.

    The divider loads its clock unevenly, so that one period in two runs some 0.4% short,
    and an odd count would take that into the mean.
    """
    t = np.asarray(t, float)
    before = t <= first
    edges = measure.crossings(t[before], np.asarray(clock, float)[before], level, "rise")
    edges = edges[edges >= first - window]
    if edges.size < 5:
        raise measure.MeasureError(f"only {edges.size} clock edges in the {window * 1e9:g} ns before the step")
    edges = edges[(edges.size - 1) % 2:]
    return (edges.size - 1) / (edges[-1] - edges[0])


def model_run(div_edges, errors, vctrl, preset_hz, gain, blocks, corner, cycles=CYCLES):
    """The loop model's phase errors over the step and CYCLES cycles after it, on the time axis
    of a transistor run whose divider edges and errors are DIV_EDGES and ERRORS.

    The model's oscillator runs at PRESET_HZ at VCTRL, as the run's did before the step, and
    moves by GAIN in Hz/V from there. Its pump, filter and PFD are those of BLOCKS. It starts
    from the step that the PFD first saw in the run, on the run's first compared divider edge.
    Returns the model's reference edges and errors.
    """
    div_edges = np.asarray(div_edges, float)
    errors = np.asarray(errors, float)
    if div_edges.shape != errors.shape or errors.size < cycles + 1:
        raise measure.MeasureError(f"{errors.size} phase errors of the transistor run, "
                                   f"fewer than the step and {cycles} cycles")
    if not np.all(np.isfinite(errors)) or not errors[0] < 0:
        raise measure.MeasureError(f"the transistor run starts {errors[0] * 1e12:.0f} ps off, not late")
    if not gain > 0:
        raise measure.MeasureError(f"oscillator gain {gain:g} Hz/V is not positive")
    if not preset_hz > 0:
        raise measure.MeasureError(f"the oscillator ran at {preset_hz:g} Hz before the step")
    model = fits.from_curve(corner, (preset_hz, gain, 0.0), vctrl, blocks)
    times, model_errors = loop_model.step_response(model, vctrl, -errors[0], cycles + 1)
    return times + div_edges[0], model_errors


def cycles_agreement(div_edges, errors, vctrl, preset_hz, gain, blocks, corner, cycles=CYCLES):
    """Largest difference, in percent of SHIFT, between the transistor run's phase errors at
    DIV_EDGES and the loop model's (model_run) over the step and the CYCLES cycles after it."""
    times, model_errors = model_run(div_edges, errors, vctrl, preset_hz, gain, blocks, corner, cycles)
    run_edges, run_errors = np.asarray(div_edges)[:cycles + 1], np.asarray(errors)[:cycles + 1]
    return loop_model.agreement_pct(run_edges - run_errors, run_errors, times, model_errors, SHIFT)


def settle_rule(errors, window=SETTLE_WINDOW, band=SETTLE_BAND):
    """Number of errors after which the last WINDOW first lie within BAND, or None if never."""
    errors = np.asarray(errors, float)
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not finite")
    for count in range(window, errors.size + 1):
        recent = errors[count - window:count]
        if recent.max() - recent.min() < band:
            return count
    return None


def transient_table(path, div_edges, errors, model_times, model_errors, t, vctrl):
    """lock_transient.csv: one row a compared divider edge, time from the step."""
    div_edges = np.asarray(div_edges, float)
    errors = np.asarray(errors, float)
    run_references = div_edges - errors
    nearest = np.argmin(np.abs(np.asarray(model_times)[None, :] - run_references[:, None]), axis=1)
    if np.any(np.abs(np.asarray(model_times)[nearest] - run_references) > 0.25 / REFERENCE_HZ):
        raise measure.MeasureError("a divider edge of the run has no model sample near it")
    rows = np.column_stack([div_edges - div_edges[0], errors, np.asarray(model_errors)[nearest],
                            np.interp(div_edges, t, vctrl)])
    np.savetxt(path, rows, delimiter=",", header="time_s,run_error_s,model_error_s,vctrl_v", comments="",
               fmt="%.9e")


def counts(fast_edges, div_edges):
    """Oscillator cycles in each divider period."""
    return np.array([np.count_nonzero((fast_edges >= a) & (fast_edges < b))
                     for a, b in zip(div_edges[:-1], div_edges[1:])])


def first_correction(t, vctrl, first, div_edges, errors, pump, filter_rc):
    """Fall of vctrl CORRECTION_AFTER the first compared divider edge, the fall that the dn
    current and the filter predict, and that current."""
    before = np.interp(first - 1e-9, t, vctrl)
    dn = float(np.interp(before, pump["pump_v"], pump["pump_dn_a"]))
    fall = before - np.interp(first + CORRECTION_AFTER, t, vctrl)
    predicted = predicted_fall(dn, -errors[0], first + CORRECTION_AFTER - div_edges[0], *filter_rc)
    return fall, predicted, dn


def compared_edges(t, ref, div, fast, vdd, first):
    """Divider edges from the first compared one, their phase errors and the counts between them."""
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    div_edges = div_edges[div_edges > first - 1e-9]
    if div_edges.size == 0 or abs(div_edges[0] - first) > 0.5e-9:
        raise measure.MeasureError(f"no divider edge within 0.5 ns of the predicted {first * 1e9:.2f} ns")
    errors = measure.phase_errors(measure.crossings(t, ref, vdd / 2, "rise"), div_edges)
    cycle_counts = counts(measure.crossings(t, fast, vdd / 2, "rise"), div_edges)
    return div_edges, errors, cycle_counts


def main(env, whole=False):
    c = spice.corner(env)
    vdd = c["vdd"]
    workdir = c["dir"] / "loop"
    workdir.mkdir(parents=True, exist_ok=True)
    target = RATIO * REFERENCE_HZ
    period = 1 / REFERENCE_HZ
    whole = whole or WHOLE_RUN.get(c["name"], False)

    # codes nearest the target at mid vctrl, and the oscillator there
    core = Core(env, workdir / "tuning")
    band = band_search(core, [target])[0]
    trim = nearest_code(lambda code: core.frequency(band, code, VCTRL_MID), len(TRIM_PINS), target, MID_TRIM)
    coefficients = fit(core, band, trim)
    vlock = lock_voltage(coefficients, target)
    gain = coefficients[1] + 2 * coefficients[2] * (vlock - VCTRL_MID)
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain:g} Hz/V is not positive: the loop cannot lock")
    vgm, vpair, _ = core.levels[trim]
    levels = operating_point(env, workdir, vlock, band, vgm, vpair)
    nodes = {"vgm": vgm, "vpair": vpair, "vvar": levels["bias_vvar"]}
    r, c1, c2 = filter_values(levels)
    pump = bench_model.pump_currents(env, workdir / "pump")
    tank = levels["tank_p"], levels["tank_n"]

    # With fast falling 5 ns into a run, the tank's start leaves vgm low behind its filter and
    # the whole loop's oscillator runs 2 to 3% below the tuning bench; held for FAST_HOLD it
    # runs within 0.3%. The run with the pump off measures it from the same start, and the
    # transistor runs start at the vctrl that gives the target. The tuning bench's slope there
    # goes to the model of those runs.
    def free_run(fast_off):
        spice.run(transistor_deck(env, band, trim, vlock, nodes, levels, tank, fast_off + FREE_STOP - FAST_OFF,
                                  "free.txt", fast_off=fast_off), workdir, "free")
        free_hz = free_running(workdir, vdd)
        return free_hz, loop_lock(coefficients, vlock, free_hz, target)

    figures = {"band": band, "trim": trim, "kvco_mhz_per_v": f"{gain / 1e6:.1f}", "vctrl_preset_v": f"{vlock:.4f}",
               "filter_r_kohm": f"{r / 1e3:.2f}", "filter_c1_pf": f"{c1 * 1e12:.2f}",
               "filter_c2_pf": f"{c2 * 1e12:.3f}"}

    if whole:
        # whole settling run: every block on transistors, from the vgm start to settled lock
        print("# lock figures from run whole: every block on transistors, extracted core")
        free_hz, start = free_run(FAST_HOLD)
        whole_gain = kvco(core, band, trim, start)
        stop = FAST_HOLD + (SETTLE_CAP + 3) * period
        log = spice.run(transistor_deck(env, band, trim, start, nodes, levels, tank, stop, "whole.txt",
                                        fast_off=FAST_HOLD, warmup=FAST_HOLD + WARMUP - FAST_OFF,
                                        divider_period=period, settle=True), workdir, "whole")
        first = spice.measures(log, ["first_edge"])["first_edge"]
        t, (ref, div, vctrl, fast, supply, up, dn_pulse) = measure.load_wrdata(workdir / "whole.txt", 7)
        div_edges, errors, cycle_counts = compared_edges(t, ref, div, fast, vdd, first)
        # ngspice and numpy interpolate the edges alike, but a band within femtoseconds of
        # SETTLE_BAND may tip one cycle either way
        settled = settle_rule(errors)
        if settled is None or not errors.size - 1 <= settled <= errors.size:
            raise measure.MeasureError(f"the run stopped after {errors.size} cycles, "
                                       f"but the phase error {'never settled' if settled is None else f'settled after {settled}'}")
        reset = bench_pfd.reset_pulse(t, up, dn_pulse, vdd / 2, t[-1] - SETTLED_CYCLES * period)
        blocks = {"r_ohm": r, "c1_f": c1, "c2_f": c2, "pfd_reset_s": reset, **pump}
        preset_hz = preset_frequency(t, fast, vdd / 2, div_edges[0])
        arguments = (div_edges, errors, start, preset_hz, whole_gain, blocks, c["name"])
        step_error = cycles_agreement(*arguments, cycles=errors.size - 1)
        cycles_error = cycles_agreement(*arguments)
        transient_table(workdir / "lock_transient.csv", div_edges, errors,
                        *model_run(*arguments, cycles=errors.size - 1), t, vctrl)
        fall, predicted, dn = first_correction(t, vctrl, first, div_edges, errors, pump, (r, c1, c2))
        figures.update({
            "free_running_ghz": f"{free_hz / 1e9:.4f}", "vctrl_start_v": f"{start:.4f}",
            "preset_offset_pct": f"{100 * (preset_hz / target - 1):.3f}", "whole_kvco_mhz_per_v": f"{whole_gain / 1e6:.1f}",
            "first_error_ps": f"{errors[0] * 1e12:.1f}", "settle_cycles": settled,
            "lock_phase_ps": f"{lock_phase(errors) * 1e12:.2f}",
            "vctrl_locked_v": f"{np.mean(vctrl[t > t[-1] - SETTLED_CYCLES * period]):.4f}",
            "step_error_pct": f"{step_error:.2f}", "cycles_agreement_pct": f"{cycles_error:.2f}",
            "pfd_reset_ps": f"{reset * 1e12:.1f}", "whole_cpu_min": f"{spice.CPU_SECONDS[(workdir / 'whole.sp').resolve()] / 60:.1f}"})
    else:
        # settling run with a behavioural oscillator and divider, beside ten cycles on transistors
        print("# lock figures from run settle: behavioural oscillator and divider, other blocks on transistors")

        def transistor_runs():
            free_hz, start = free_run(FAST_OFF)
            log = spice.run(transistor_deck(env, band, trim, start, nodes, levels, tank,
                                            WARMUP + (CYCLES + 2.5) * period, "cycles.txt",
                                            divider_period=period), workdir, "cycles")
            return free_hz, start, spice.measures(log, ["first_edge"])["first_edge"], kvco(core, band, trim, start)

        settle_run = lambda: spice.run(settle_deck(env, band, trim, coefficients, vlock, levels), workdir, "settle")
        _, (free_hz, start, first, cycles_gain) = spice.side_by_side([settle_run, transistor_runs])

        # settling run: phase error once a reference cycle
        settle_times, settle_errors, vctrl_end, reset = settling(workdir, vdd)
        np.savetxt(workdir / "settle_phase_error.txt", np.column_stack([settle_times, settle_errors]))
        if abs(settle_errors[0] + SHIFT) > STEP_TOLERANCE:
            raise measure.MeasureError(f"the settling run starts {settle_errors[0] * 1e12:.0f} ps off, not with the "
                                       f"{SHIFT * 1e9:g} ns step")

        # The model gets the step that the PFD first saw in the run: the divider's start and the
        # two buffers put it some 100 ps off SHIFT. Its time axis starts at that divider edge.
        blocks = {"r_ohm": r, "c1_f": c1, "c2_f": c2, "pfd_reset_s": reset, **pump}
        model = fits.from_curve(c["name"], coefficients, VCTRL_MID, blocks)
        model_times, model_errors = loop_model.step_response(model, vlock, -settle_errors[0], settle_errors.size)
        step_error = loop_model.agreement_pct(settle_times - settle_errors, settle_errors,
                                              model_times + settle_times[0], model_errors, SHIFT)

        # ten cycles on transistors, started in lock with the reference 1 ns late
        t, (ref, div, vctrl, fast, supply) = measure.load_wrdata(workdir / "cycles.txt", 5)
        div_edges, errors, cycle_counts = compared_edges(t, ref, div, fast, vdd, first)
        if cycle_counts.size < CYCLES - 1:
            raise measure.MeasureError(f"only {cycle_counts.size} divider periods in the transistor run")
        fall, predicted, dn = first_correction(t, vctrl, first, div_edges, errors, pump, (r, c1, c2))
        preset_hz = preset_frequency(t, fast, vdd / 2, div_edges[0])
        arguments = (div_edges, errors, start, preset_hz, cycles_gain, blocks, c["name"])
        cycles_error = cycles_agreement(*arguments)
        transient_table(workdir / "lock_transient.csv", div_edges[:CYCLES + 1], errors[:CYCLES + 1],
                        *model_run(*arguments), t, vctrl)
        offset = free_hz / np.polyval(coefficients[::-1], vlock - VCTRL_MID) - 1
        figures.update({
            "settle_first_error_ps": f"{settle_errors[0] * 1e12:.1f}", "vctrl_locked_v": f"{vctrl_end:.4f}",
            "lock_phase_ps": f"{lock_phase(settle_errors) * 1e12:.2f}", "step_error_pct": f"{step_error:.2f}"})
        settled = settle_cycle(settle_errors, 100e-12)
        if settled is not None:
            figures["settle_cycles_100ps"] = settled
        figures.update({
            "pfd_reset_ps": f"{reset * 1e12:.1f}", "free_running_ghz": f"{free_hz / 1e9:.4f}",
            "cycles_vctrl_preset_v": f"{start:.4f}", "cycles_first_error_ps": f"{errors[0] * 1e12:.1f}",
            "cycles_last_error_ps": f"{errors[-1] * 1e12:.1f}", "cycles_kvco_mhz_per_v": f"{cycles_gain / 1e6:.1f}",
            "cycles_offset_pct": f"{100 * offset:.2f}", "cycles_preset_offset_pct": f"{100 * (preset_hz / target - 1):.3f}",
            "cycles_agreement_pct": f"{cycles_error:.2f}"})

    figures.update({
        "count_min": cycle_counts.min(), "count_max": cycle_counts.max(), "pump_dn_ua": f"{dn * 1e6:.2f}",
        "correction_down_mv": f"{fall * 1e3:.3f}", "correction_predicted_mv": f"{predicted * 1e3:.3f}",
        "correction_ratio": f"{fall / predicted:.3f}",
        "power_mw": f"{measure.supply_power(t, supply, vdd, t[-1] - 100e-9, t[-1]) * 1e3:.3f}"})
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
