"""Oscillator tuning bench: band and trim search, Kvco, range and trim-curve overlap."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import spice

MID_TRIM = 16
VCTRL_MID = 0.85
VCTRL_LOW = 0.45
VCTRL_HIGH = 1.25
BANDS = range(16)
TRIMS = range(32)

STOP = 30e-9
SETTLE = 12e-9          # start-up and kick die out before the count
STEP = 10e-12           # 50 steps a cycle at 2 GHz
KICK = 0.3              # differential start kick on the tank, V
MIN_SWING = 0.1         # differential peak below this is no oscillation, V
LOAD = 20e-15           # cml2cmos input, each side, until its netlist is there
RUNS = 4                # ngspice runs side by side for a long list of points

WINDOW = (0.85e9, 1.10e9)
BAND_PINS = ("band3", "band2", "band1", "band0")
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
SWEEP_TRIMS = (0, 8, 16, 24, 31)


def bits(code, width):
    """Bits of CODE, MSB first."""
    return [(code >> k) & 1 for k in range(width - 1, -1, -1)]


def has_cell(env, name):
    netlist = Path(spice.corner(env)["netlist"])
    return netlist.exists() and f".subckt {name} " in netlist.read_text().lower()


def bias_deck(env, trims):
    """Operating points of the bias and the trim DAC, one for each trim code, with fast high."""
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "vco_core tuning, vgm and vvar at each trim")
    text += """
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}

Xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
Xcpload i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufload i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdac vdd 0 i_dac trim4 trim3 trim2 trim1 trim0 fast vgm vgm_dac
"""
    for name in TRIM_PINS:
        text += f"V{name} {name} 0 0\n"
    text += ".control\nset num_threads=1\n"
    for trim in trims:
        for name, level in zip(TRIM_PINS, bits(trim, 5)):
            text += f"alter V{name} dc = {vdd * level:.3f}\n"
        text += f"op\nlet vgm{trim} = v(vgm)\nlet vvar{trim} = v(vvar)\n"
        text += f"echo \"vgm{trim} = $&vgm{trim}\"\necho \"vvar{trim} = $&vvar{trim}\"\n"
    text += ".endc\n.end\n"
    return text


def deck(env, points, title, prefix="point"):
    """One ngspice run over POINTS, a list of (band, vgm, vvar, vctrl), one data file each.

    The band bits come from 50 ohm sources through kit buffers. vgm and vvar are the levels
    that the bias and the trim DAC settle to at the trim code: both are filtered to DC
    nodes, and the DAC's 170 devices would make each transient ten times slower.
    """
    vdd = spice.corner(env)["vdd"]
    parents = () if has_cell(env, "vco_core") else ("vco_core",)
    text = spice.head(env, title, parents)
    text += """
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vgm vgm 0 0.9
Vvar vvar 0 1.3
Vctrl vctrl 0 0.85

Xcore vdd 0 vctrl vgm vvar band3 band2 band1 band0 outp outn vco_core
"""
    if has_cell(env, "cml2cmos"):
        text += """Vddbuf vddbuf 0 {vdd}
Ibuf i_buf 0 10u
Xbuf vddbuf 0 i_buf outp outn en clk_out clk_fb cml2cmos
Cout clk_out 0 100f
Cfb clk_fb 0 10f
"""
    else:
        text += f"""Clp outp 0 {LOAD}
Cln outn 0 {LOAD}
"""
    text += "\n* band from the logic\n"
    for name in BAND_PINS:
        text += f"V{name} {name}_src 0 0\nR{name} {name}_src {name}_in 50\n"
        text += f"X{name}buf {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1\n"

    common = vdd / 2 + 0.35
    text += f"""
.ic v(outp)={common + KICK / 2:.3f} v(outn)={common - KICK / 2:.3f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
"""
    for index, (band, vgm, vvar, vctrl) in enumerate(points):
        for name, level in zip(BAND_PINS, bits(band, len(BAND_PINS))):
            text += f"alter V{name} dc = {vdd * level:.3f}\n"
        text += f"alter Vgm dc = {vgm:.5f}\nalter Vvar dc = {vvar:.5f}\nalter Vctrl dc = {vctrl:.3f}\n"
        text += f"tran {STEP:.3g} {STOP:.3g} 0 {STEP:.3g}\n"
        text += f"wrdata {prefix}{index}.dat v(outp) v(outn) i(Vdd)\n"
    text += ".endc\n.end\n"
    return text


def tank_swing(t, outp, outn, after=SETTLE):
    """Differential peak swing of the tank after AFTER, half the peak-to-peak."""
    t = np.asarray(t, float)
    diff = np.asarray(outp, float) - np.asarray(outn, float)
    late = diff[t >= after]
    if late.size < 2:
        raise measure.MeasureError("run ends before the count starts")
    return (late.max() - late.min()) / 2


def tank_frequency(t, outp, outn, after=SETTLE):
    """Frequency of the differential tank voltage after AFTER.

    A swing below MIN_SWING, over the count or over its last 5 ns, is no oscillation and raises.
    """
    swing = min(tank_swing(t, outp, outn, after), tank_swing(t, outp, outn, max(after, t[-1] - 5e-9)))
    if swing < MIN_SWING:
        raise measure.MeasureError(f"differential swing {swing * 1e3:.1f} mV: no oscillation")
    diff = np.asarray(outp, float) - np.asarray(outn, float)
    return measure.frequency(t, diff, 0.0, after)


class Core:
    """Runs the core at codes and control voltages, remembering each result."""

    def __init__(self, env, workdir):
        self.env = env
        self.workdir = Path(workdir)
        self.known = {}
        self.swing = {}
        self.current = {}
        self.levels = {}
        self.runs = 0

    def settle(self, trims):
        """vgm and vvar from the bias and the DAC, for every code once any of TRIMS is new."""
        if set(trims) <= set(self.levels):
            return
        todo = list(TRIMS)
        log = spice.run(bias_deck(self.env, todo), self.workdir, "tuning_levels")
        names = [f"{kind}{trim}" for trim in todo for kind in ("vgm", "vvar")]
        found = spice.measures(log, names)
        for trim in todo:
            self.levels[trim] = (found[f"vgm{trim}"], found[f"vvar{trim}"])

    def frequencies(self, points):
        todo = [p for p in dict.fromkeys(points) if p not in self.known]
        if todo:
            self.settle(trim for _, trim, _ in todo)
            # long lists go to up to RUNS ngspice runs side by side, at least 8 points each
            count = max(1, min(RUNS, len(todo) // 8))
            batches = [todo[k::count] for k in range(count)]
            names = [f"tuning{self.runs + k}" for k in range(len(batches))]
            self.runs += len(batches)
            with ThreadPoolExecutor(max_workers=len(batches)) as pool:
                jobs = [pool.submit(spice.run, deck(self.env, [(b, *self.levels[t], v) for b, t, v in batch],
                                                    f"vco_core tuning, {name}", f"{name}_"), self.workdir, name)
                        for batch, name in zip(batches, names)]
                for job in jobs:
                    job.result()
            for batch, name in zip(batches, names):
                for index, point in enumerate(batch):
                    data = self.workdir / f"{name}_{index}.dat"
                    t, (outp, outn, supply) = measure.load_wrdata(data, 3)
                    try:
                        self.known[point] = tank_frequency(t, outp, outn)
                        self.swing[point] = tank_swing(t, outp, outn)
                        self.current[point] = -measure.average(t, supply, SETTLE, t[-1])
                    except measure.MeasureError as error:
                        band, trim, vctrl = point
                        raise measure.MeasureError(f"band {band} trim {trim} vctrl {vctrl}: {error}")
        return [self.known[p] for p in points]

    def frequency(self, band, trim, vctrl):
        return self.frequencies([(band, trim, vctrl)])[0]


def search(measure_code, width, target):
    """Successive approximation from the top bit, then the nearer of the last slow and fast codes.

    MEASURE_CODE(code) gives a frequency that rises with the code.
    """
    code = 0
    for bit in range(width - 1, -1, -1):
        trial = code | (1 << bit)
        if measure_code(trial) <= target:
            code = trial
    below = measure_code(code)
    if below > target or code == (1 << width) - 1:
        return code
    above = measure_code(code + 1)
    return code + 1 if above - target < target - below else code


def kvco(core, band, trim, vctrl, span=0.1):
    """Slope in Hz/V at VCTRL from a centred difference, one-sided at the window ends."""
    low = max(vctrl - span, VCTRL_LOW)
    high = min(vctrl + span, VCTRL_HIGH)
    f_low, f_high = core.frequencies([(band, trim, low), (band, trim, high)])
    return (f_high - f_low) / (high - low)


def find_codes(env, workdir, target_hz=1.0e9, core=None):
    """Band at mid trim, then trim, nearest TARGET_HZ at vctrl 0.85 V.

    Returns band, trim, frequency in Hz and Kvco in Hz/V there.
    """
    core = core or Core(env, workdir)
    band = search(lambda code: core.frequency(code, MID_TRIM, VCTRL_MID), len(BAND_PINS), target_hz)
    trim = search(lambda code: core.frequency(band, code, VCTRL_MID), 5, target_hz)
    return band, trim, core.frequency(band, trim, VCTRL_MID), kvco(core, band, trim, VCTRL_MID)


def overlap_pct(curves, window=WINDOW):
    """Least overlap, in percent, of adjacent trim curves that reach WINDOW.

    CURVES maps trim code to (f at vctrl low, f at vctrl high), rising with the code.
    Overlap is how far curve k reaches above the start of curve k+1, as a share of that start.
    """
    codes = sorted(curves)
    if len(codes) < 2:
        raise measure.MeasureError("fewer than two trim curves")
    least = None
    for lower, upper in zip(codes[:-1], codes[1:]):
        if upper != lower + 1:
            raise measure.MeasureError(f"trim codes {lower} and {upper} are not adjacent")
        top = curves[lower][1]
        start = curves[upper][0]
        if top < window[0] or start > window[1]:
            continue
        share = 100.0 * (top - start) / start
        least = share if least is None else min(least, share)
    if least is None:
        raise measure.MeasureError("no adjacent trim curves reach the window")
    return least


def window_trims(low, high, window=WINDOW, margin=2):
    """Trim codes whose curves may reach WINDOW, from a coarse sweep.

    LOW and HIGH map a few trim codes to the frequency at the two ends of the vctrl window.
    Between the swept codes the curves are interpolated, and MARGIN codes are added on each
    side. A sweep that does not rise with the code gives every code.
    """
    codes = sorted(low)
    if len(codes) < 2 or sorted(high) != codes:
        raise measure.MeasureError("coarse sweep needs the same two or more codes at both ends")
    f_low = np.array([low[c] for c in codes])
    f_high = np.array([high[c] for c in codes])
    if np.any(np.diff(f_low) <= 0) or np.any(np.diff(f_high) <= 0):
        return list(TRIMS)
    every = np.arange(codes[0], codes[-1] + 1)
    reach = (np.interp(every, codes, f_high) >= window[0]) & (np.interp(every, codes, f_low) <= window[1])
    if not reach.any():
        return []
    first, last = every[reach][0], every[reach][-1]
    return list(range(max(first - margin, codes[0]), min(last + margin, codes[-1]) + 1))


def main(env):
    where = spice.corner(env)["dir"]
    core = Core(env, where)

    band, trim, f_lock, k_mid = find_codes(env, where, core=core)
    print(f"lock_band = {band}")
    print(f"lock_trim = {trim}")
    print(f"lock_freq_ghz = {f_lock / 1e9:.4f}")
    for vctrl, name in ((VCTRL_LOW, "045"), (VCTRL_MID, "085"), (VCTRL_HIGH, "125")):
        slope = k_mid if vctrl == VCTRL_MID else kvco(core, band, trim, vctrl)
        print(f"kvco_{name}_mhz_per_v = {slope / 1e6:.2f}")

    for code in BANDS:
        print(f"band{code}_ghz = {core.frequency(code, MID_TRIM, VCTRL_MID) / 1e9:.4f}")

    # reach of the search: lowest band and trim at the low end, highest at the high end
    low = core.frequency(min(BANDS), min(TRIMS), VCTRL_LOW)
    high = core.frequency(max(BANDS), max(TRIMS), VCTRL_HIGH)
    print(f"range_low_ghz = {low / 1e9:.4f}")
    print(f"range_high_ghz = {high / 1e9:.4f}")

    # coarse sweep over every band at five trims, both ends of the vctrl window
    ends = (VCTRL_LOW, VCTRL_HIGH)
    sweep = core.frequencies([(b, t, v) for b in BANDS for t in SWEEP_TRIMS for v in ends])
    print(f"sweep_low_ghz = {min(sweep) / 1e9:.4f}")
    print(f"sweep_high_ghz = {max(sweep) / 1e9:.4f}")

    # overlap of adjacent trim curves, in every band, where they reach the window
    chosen = {}
    for b in BANDS:
        low = {t: core.known[(b, t, VCTRL_LOW)] for t in SWEEP_TRIMS}
        high = {t: core.known[(b, t, VCTRL_HIGH)] for t in SWEEP_TRIMS}
        chosen[b] = window_trims(low, high)
    core.frequencies([(b, t, v) for b in BANDS for t in chosen[b] for v in ends])
    overlaps = []
    for b in BANDS:
        if len(chosen[b]) < 2:
            continue
        curves = {t: (core.known[(b, t, VCTRL_LOW)], core.known[(b, t, VCTRL_HIGH)]) for t in chosen[b]}
        try:
            overlaps.append(overlap_pct(curves))
        except measure.MeasureError:
            continue
    if not overlaps:
        raise measure.MeasureError("no band reaches the overlap window")
    print(f"band_overlap_pct = {min(overlaps):.2f}")
    print(f"overlap_bands = {len(overlaps)}")
    print(f"swing_min_mv = {min(core.swing.values()) * 1e3:.1f}")
    print(f"swing_lock_mv = {core.swing[(band, trim, VCTRL_MID)] * 1e3:.1f}")
    print(f"core_ma = {core.current[(band, trim, VCTRL_MID)] * 1e3:.3f}")
    print(f"tuning_points = {len(core.known)}")
    return 0
