"""cml2cmos bench: output gate pulses around en's transitions, duty cycle and power."""

import numpy as np

import measure
import spice

FREQUENCY = 1.0e9
SWING = 0.2                     # differential peak, the smallest the tank gives
SOURCE_OHMS = 200               # about the tank's impedance at resonance
TANK_CAP = 20e-15               # tank node capacitance beside the converter
COMMON_MODES = (0.9, 0.6, 1.4)  # the first also carries the gate run and the power
STEPS_PER_CYCLE = 50
START_NS = 10.0
SPACING_NS = 5.0                # between en transitions, plus a sixteenth of a period
TRANSITIONS = 16                # eight rising and eight falling phases
DUTY_CYCLES = 12                # cycles in each duty-only run after the start
LATENCY_CYCLES = 3              # en to clk_out, two synchroniser flops and one spare


def en_edges():
    """Times of en's transitions; rising at even, falling at odd indices."""
    period = 1 / FREQUENCY
    k = np.arange(TRANSITIONS)
    return START_NS * 1e-9 + k * (SPACING_NS * 1e-9 + period / 16)


def deck(env, common_mode, gate_run):
    vdd = spice.corner(env)["vdd"]
    period = 1 / FREQUENCY
    amplitude = SWING / 2
    if gate_run:
        edges = en_edges()
        stop = edges[-1] + SPACING_NS * 1e-9
        points = ["0 0"]
        level = 0.0
        for when in edges:
            points.append(f"{when:.6g} {level:.3g}")
            level = vdd - level
            points.append(f"{when + 100e-12:.6g} {level:.3g}")
        en_source = f"pwl({' '.join(points)})"
    else:
        stop = (START_NS + DUTY_CYCLES) * 1e-9
        en_source = f"dc {vdd}"
    text = spice.head(env, f"cml2cmos bench, common mode {common_mode} V")
    text += f"""
Vdd vdd 0 {{vdd}}
Vdut vddut 0 {{vdd}}

* tank, differential sine through its own impedance
Vp srcp 0 sin({common_mode} {amplitude} {FREQUENCY:.6g} 0 0 0)
Vn srcn 0 sin({common_mode} {amplitude} {FREQUENCY:.6g} 0 0 180)
Rp srcp inp {SOURCE_OHMS}
Rn srcn inn {SOURCE_OHMS}
Cp inp 0 {TANK_CAP:.4g}
Cn inn 0 {TANK_CAP:.4g}

* en from the logic
Ven ensrc 0 {en_source}
Ren ensrc enin 50
Xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* i_buf from the bias mirror
Ibuf ibuf 0 10u

Xdut vddut 0 ibuf inp inn en clk_out clk_fb cml2cmos

* loads: 100 fF on clk_out, the first MMD cell and the PFD's clock buffer on clk_fb
Cload clk_out 0 100f
Xmmd vdd 0 clk_fb vdd vdd f1 mod0 mmd_cell_tspc
Xpfdclk clk_fb 0 0 vdd vdd pfdclk sky130_fd_sc_hd__buf_1
Cpfdclk pfdclk 0 8f

.options method=trap
.control
set num_threads=1
set wr_singlescale
tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g}
wrdata cml2cmos.dat v(clk_out) v(clk_fb) v(en)
meas tran idut avg i(Vdut) from={START_NS * 1e-9:.6g} to={stop:.6g}
.endc
.end
"""
    return text


def gate_pulses(t, clk, en, level, period, latency=LATENCY_CYCLES):
    """Shortest whole pulse of CLK, high or low, in percent of PERIOD.

    Every enabled stretch of EN must carry clock pulses, and no pulse may start
    later than LATENCY periods after EN falls, so a stuck or ungated output fails.
    """
    edges = np.sort(np.concatenate([measure.crossings(t, clk, level, "rise"),
                                    measure.crossings(t, clk, level, "fall")]))
    rises = measure.crossings(t, clk, level, "rise")
    en_rises = measure.crossings(t, en, level, "rise")
    en_falls = measure.crossings(t, en, level, "fall")
    if en_rises.size == 0 or en_falls.size == 0:
        raise measure.MeasureError("en never toggles")
    if edges.size < 3:
        raise measure.MeasureError("the clock does not run")
    for start in en_rises:
        stop = en_falls[en_falls > start]
        stop = stop[0] if stop.size else t[-1]
        inside = rises[(rises > start) & (rises < stop)]
        wanted = int((stop - start) / period) - latency
        if inside.size < wanted:
            raise measure.MeasureError(f"{inside.size} pulses while en is high from {start:g} s, expected {wanted}")
    for start in en_falls:
        stop = en_rises[en_rises > start]
        stop = stop[0] if stop.size else t[-1]
        late = rises[(rises > start + latency * period) & (rises < stop)]
        if late.size:
            raise measure.MeasureError(f"clk_out rises at {late[0]:g} s while en is low")
    return float(np.min(np.diff(edges)) / period * 100)


def worst_duty(duties):
    """The duty cycle farthest from 50%."""
    values = list(duties)
    if not values:
        raise measure.MeasureError("no duty cycles")
    return max(values, key=lambda duty: abs(duty - 50))


def main(env):
    corner = spice.corner(env)
    workdir = corner["dir"]
    vdd = corner["vdd"]
    period = 1 / FREQUENCY

    # duty and power with en high, at each common mode
    duties, power = {}, None
    for common_mode in COMMON_MODES:
        name = f"cml2cmos_cm{common_mode * 1000:.0f}"
        log = spice.run(deck(env, common_mode, gate_run=False), workdir, name)
        t, (clk_out, clk_fb, en) = measure.load_wrdata(workdir / "cml2cmos.dat", 3)
        (workdir / "cml2cmos.dat").rename(workdir / f"{name}.dat")
        duties[common_mode] = measure.duty(t, clk_out, vdd / 2, after=START_NS * 1e-9)
        if power is None:
            power = -spice.measures(log, ["idut"])["idut"] * vdd
            duty_fb = measure.duty(t, clk_fb, vdd / 2, after=START_NS * 1e-9)

    # en toggled at eight phases each way
    name = "cml2cmos_gate"
    spice.run(deck(env, COMMON_MODES[0], gate_run=True), workdir, name)
    t, (clk_out, clk_fb, en) = measure.load_wrdata(workdir / "cml2cmos.dat", 3)
    (workdir / "cml2cmos.dat").rename(workdir / f"{name}.dat")
    min_pulse = gate_pulses(t, clk_out, en, vdd / 2, period)

    worst = worst_duty(duties.values())
    for common_mode, duty in duties.items():
        print(f"duty_cm{common_mode * 1000:.0f}_pct = {duty:.3f}")
    print(f"duty_pct = {worst:.3f}")
    print(f"duty_fb_pct = {duty_fb:.3f}")
    print(f"gate_min_pulse_pct = {min_pulse:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return 0
