"""Bias bench: start from a supply ramp and from en, output currents, dividers and power."""

import numpy as np

import measure
import spice

EDGE = 100e-12
RAMP = 10e-6
SETTLE = 6e-6        # run after the start, five filter time constants and more
EN_AT = 2e-6
BAND = 0.05
HOLD_AT = 1e-6
VARACTOR_LOAD = 0.2e-12   # oscillator's varactor gates on vctrl, through their coupling
VCTRL_START = 1.2
HOLD_BAND = 0.025    # 18 mV at vhold, about 2 MHz of the oscillator
OUTPUTS = ("i_cp", "i_dac", "i_buf")
VOLTAGES = ("vhold", "vvar")


def deck(env, case):
    """Deck of one CASE.

    "ramp": supply ramp with en high. "en": stable supply, en rises at EN_AT.
    "hold": running bias, the pump's hold rises at HOLD_AT and ties the loop filter,
    at VCTRL_START, to vhold.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, f"bias bench, start from {case}")
    if case == "ramp":
        stop = RAMP + SETTLE
        text += f"Vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})\n"
        text += f"Vensrc ensrc 0 pwl(0 0 {RAMP} {vdd})\n"
    elif case == "hold":
        stop = HOLD_AT + SETTLE
        text += "Vdd vdd 0 {vdd}\n"
        text += f"Vensrc ensrc 0 {vdd}\n"
        text += f"""
* pump with hold from the logic, and the loop filter at {VCTRL_START} V
Vholdsrc holdsrc 0 pwl(0 0 {HOLD_AT} 0 {HOLD_AT + EDGE} {vdd})
Rholdsrc holdsrc holdin 50
Xholdbuf holdin 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
Xcp vdd 0 i_cp_in 0 vdd 0 vdd en hold vhold vctrl cp
Xlpf vctrl 0 lpf
Cvco vctrl 0 {VARACTOR_LOAD}
.ic v(vctrl)={VCTRL_START} v(xlpf.nzero)={VCTRL_START}
"""
    elif case == "en":
        stop = EN_AT + SETTLE
        text += "Vdd vdd 0 {vdd}\n"
        text += f"Vensrc ensrc 0 pwl(0 0 {EN_AT} 0 {EN_AT + EDGE} {vdd})\n"
    else:
        raise ValueError(f"unknown case {case!r}")
    text += """Ren ensrc enin 50
Xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

Xdut vdd 0 en i_cp i_dac i_buf vhold vvar bias

* receiving diodes of the pump, DAC and buffer, or the pump itself
"""
    for name in OUTPUTS:
        text += f"V{name} {name}_in {name} 0\n"
        if case == "hold" and name == "i_cp":
            continue
        text += (f"X{name}_load {name}_in {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 "
                 "ad=1.16 as=1.16 pd=8.58 ps=8.58\n")
    text += f"""
* two varactor gate resistors of the core, with their coupling caps to the tank
Xvarrp vvar gatep 0 sky130_fd_pr__res_high_po_0p35 l=30
Xvarrn vvar gaten 0 sky130_fd_pr__res_high_po_0p35 l=30
Cgatep gatep 0 0.9p
Cgaten gaten 0 0.9p

* hold switch junction
Chold vhold 0 0.2p

* gear: trap rings on the pin currents at the long steps of this run
.options method=gear
.control
set num_threads=1
set wr_singlescale
tran 1n {stop} 0 5n
wrdata bias_{case}.dat v(vdd) v(en) i(vi_cp) i(vi_dac) i(vi_buf) v(vhold) v(vvar) i(vdd){" v(vctrl)" if case == "hold" else ""}
.endc
.end
"""
    return text


def start_time(t, signals, origin, band=BAND):
    """Time after ORIGIN from which every signal stays within BAND of its final value.

    The final value is the mean of the last 100 ns. Zero if all were settled at ORIGIN.
    """
    latest = 0.0
    for name, v in signals.items():
        final = measure.average(t, v, t[-1] - 100e-9, t[-1])
        if final == 0:
            raise measure.MeasureError(f"{name} ends at zero")
        outside = np.nonzero((t >= origin) & (np.abs(v - final) > band * abs(final)))[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == t.size - 1:
            raise measure.MeasureError(f"{name} never settles within {band:.0%}")
        latest = max(latest, float(t[last + 1] - origin))
    return latest


def read(path, hold=False):
    """Waveforms of one case by name; supply is the current drawn from vdd."""
    names = ("vdd", "en") + OUTPUTS + VOLTAGES + ("source",) + (("vctrl",) if hold else ())
    t, columns = measure.load_wrdata(path, len(names))
    signals = dict(zip(names, columns))
    signals["supply"] = -signals.pop("source")
    return t, signals


def run_case(env, case):
    where = spice.corner(env)["dir"]
    spice.run(deck(env, case), where, f"bias_{case}")
    return read(where / f"bias_{case}.dat", hold=case == "hold")


def main(env):
    vdd = spice.corner(env)["vdd"]

    t, ramp = run_case(env, "ramp")
    start_ramp = start_time(t, {k: ramp[k] for k in OUTPUTS + VOLTAGES}, RAMP)

    t, hold = run_case(env, "hold")
    hold_settle = start_time(t, {"vctrl": hold["vctrl"]}, HOLD_AT, HOLD_BAND)
    before = measure.average(t, hold["vhold"], HOLD_AT - 100e-9, HOLD_AT)
    hold_jump = np.max(hold["vhold"][t >= HOLD_AT]) - before

    t, en = run_case(env, "en")
    start_en = start_time(t, {k: en[k] for k in OUTPUTS + VOLTAGES}, EN_AT)
    off = measure.average(t, en["supply"], EN_AT - 200e-9, EN_AT - 100e-9)
    power = measure.supply_power(t, -en["supply"], vdd, t[-1] - 100e-9, t[-1])

    print(f"start_us = {1e6 * max(start_ramp, start_en):.4g}")
    print(f"start_ramp_us = {1e6 * start_ramp:.4g}")
    print(f"start_en_us = {1e6 * start_en:.4g}")
    for name in OUTPUTS:
        print(f"{name}_ua = {1e6 * measure.average(t, en[name], t[-1] - 100e-9, t[-1]):.4g}")
    for name in VOLTAGES:
        print(f"{name}_v = {measure.average(t, en[name], t[-1] - 100e-9, t[-1]):.4g}")
    print(f"hold_settle_us = {1e6 * hold_settle:.4g}")
    print(f"hold_jump_mv = {1e3 * hold_jump:.4g}")
    print(f"off_ua = {1e6 * off:.4g}")
    print(f"power_uw = {1e6 * power:.4g}")
    return 0
