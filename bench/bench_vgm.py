"""Vgm DAC bench: settling with fast high, filter time constant, code step and switch injection."""

import numpy as np

import measure
import spice

REFERENCE = 20e-9
EDGE = 100e-12

# code schedule, fast high until FAST_OFF
SCHEDULE = [(0.0, 14), (1e-6, 18), (2e-6, 16), (2.5e-6, 15), (3e-6, 16), (4e-6, 20)]
STEP_AT = 1e-6
FAST_OFF = 3.5e-6
SLOW_AT = 4e-6
# The slow time constant is read against vgmr, so the run only has to pass 63% of the step,
# which it does up to a 20 us filter.
STOP = 24e-6


def code_source(bit, vdd):
    """PWL breakpoints of one trim bit over SCHEDULE, with EDGE transitions."""
    points = []
    for time, code in SCHEDULE:
        level = vdd if code >> bit & 1 else 0.0
        if points and points[-1][1] != level:
            points.append((time, points[-1][1]))
            points.append((time + EDGE, level))
        elif not points:
            points.append((0.0, level))
    points.append((STOP, points[-1][1]))
    return " ".join(f"{t:.10g} {v:.4g}" for t, v in points)


def deck(env):
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "vgm_dac bench")
    text += f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}

* bias with its other loads
Xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
Xcpload i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufload i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim and fast from the logic
"""
    for bit in range(4, -1, -1):
        text += f"Vt{bit} src{bit} 0 pwl({code_source(bit, vdd)})\n"
        text += f"Rt{bit} src{bit} in{bit} 50\n"
        text += f"Xtbuf{bit} in{bit} 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_1\n"
    text += f"""Vfast srcf 0 pwl(0 {vdd} {FAST_OFF} {vdd} {FAST_OFF + EDGE} 0)
Rfast srcf inf 50
Xfbuf inf 0 0 vdd vdd fast sky130_fd_sc_hd__buf_1

Xdut vdd 0 i_dac trim4 trim3 trim2 trim1 trim0 fast vgm vpair vgm_dac

* oscillator tail gates: both OTA tails on vgm, the pair's tail in band 15 on vpair
Xtail1 vdd vgm 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6
Xtail2 vdd vgm 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6
Xpair vdd vpair 0 0 sky130_fd_pr__nfet_01v8 w=1240 l=2 nf=38 ad=359.6 as=359.6 pd=2502 ps=2502
"""
    text += f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
tran 0.5n {STOP} 0 5n
wrdata vgm.dat v(vgm) v(xdut.vgmr)
wrdata vpair.dat v(vpair)
.endc
.end
"""
    return text


def level_at(t, v, time, span=50e-9):
    """Mean of V over the SPAN just before TIME."""
    return measure.average(t, v, time - span, time)


def settle_time(t, v, start, stop, band, span=50e-9):
    """Time after START from which V stays within BAND of its mean over the SPAN before STOP."""
    final = level_at(t, v, stop, span)
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    if times.size < 10:
        raise measure.MeasureError("too few samples in the settling window")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if times[last] >= stop - span:
        raise measure.MeasureError("never settled within the band")
    return float(times[last + 1] - start)


def time_constant(t, v, target, start):
    """Time after START for V to cover 63.2% of the way to TARGET."""
    origin = level_at(t, v, start)
    level = origin + (1 - np.exp(-1)) * (target - origin)
    edge = "rise" if target > origin else "fall"
    times = measure.crossings(t, v, level, edge)
    times = times[times > start]
    if times.size == 0:
        raise measure.MeasureError("the filter never reached 63% of its step")
    return float(times[0] - start)


def figures(t, vgm, vgmr):
    step = level_at(t, vgm, SCHEDULE[2][0]) - level_at(t, vgm, SCHEDULE[1][0])
    code_step = level_at(t, vgm, SCHEDULE[3][0]) - level_at(t, vgm, SCHEDULE[4][0])
    if step <= 0 or code_step <= 0:
        raise measure.MeasureError("vgm does not rise with the code")
    settle = settle_time(t, vgm, STEP_AT, SCHEDULE[2][0], 0.1 * step / 4)
    injection = level_at(t, vgm, FAST_OFF + 300e-9) - level_at(t, vgm, FAST_OFF)
    target = level_at(t, vgmr, STOP)
    tau = time_constant(t, vgm, target, SLOW_AT)
    tau_fast = time_constant(t, vgm, level_at(t, vgm, SCHEDULE[2][0]), STEP_AT)
    return {
        "vgm_settle_cycles": settle / REFERENCE,
        "vgm_step_mv": 1e3 * code_step,
        "vgm_injection_mv": 1e3 * injection,
        "vgm_injection_steps": abs(injection) / code_step,
        "vgm_tau_us": 1e6 * tau,
        "vgm_tau_fast_ns": 1e9 * tau_fast,
        "vgm_mid_v": level_at(t, vgm, FAST_OFF),
    }


def vpair_jump(t, vpair):
    """Jump of vpair when fast falls, V."""
    return level_at(t, vpair, FAST_OFF + 300e-9) - level_at(t, vpair, FAST_OFF)


def read(path):
    """Time, vgm and the unfiltered vgmr."""
    t, (vgm, vgmr) = measure.load_wrdata(path, 2)
    return t, vgm, vgmr


def main(env):
    where = spice.corner(env)["dir"]
    spice.run(deck(env), where, "vgm")
    for name, value in figures(*read(where / "vgm.dat")).items():
        print(f"{name} = {value:.4g}")
    t, (vpair,) = measure.load_wrdata(where / "vpair.dat", 1)
    print(f"vpair_injection_mv = {1e3 * vpair_jump(t, vpair):.4g}")
    return 0
