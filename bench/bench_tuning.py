"""Oscillator tuning bench: band and trim search, Kvco, range, trim folds, coverage and overlap."""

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

STEP = 10e-12           # 50 steps a cycle at 2 GHz
COUNT_START = 3e-9      # the kick's start-up is over by then
COUNT_TIME = 4e-9
COUNT_CYCLES = 3        # a point with fewer whole periods in its count runs again, longer
KICK_A = 0.3e-3         # differential start current into the tank, 0.3 ns long
MIN_SWING = 0.1         # differential peak below this is no oscillation, V
LOAD = 20e-15           # cml2cmos input, each side, until its netlist is there

# the noise bench's frequency decks start from a voltage kick on the tank
STOP = 18e-9
SETTLE = 7e-9
KICK = 0.3
RUNS = 2                # ngspice runs side by side for a long list of points

WINDOW = (0.85e9, 1.10e9)
COVERAGE_STEP = 25e6    # coverage targets across WINDOW, both ends included
SHORT_STEP = 125e6      # the same in the short mode: both ends and the middle
BAND_PINS = ("band3", "band2", "band1", "band0")
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
FOLD_TRIM = 24          # the top band also runs here at the top of the window, where folds began
LOCK_HZ = 1.0e9
TAILS = (("ota1", "c_xota1_tail"), ("ota2", "c_xota2_tail"), ("pair", "c_xtail"))   # label, drain net


def bits(code, width):
    """Bits of CODE, MSB first."""
    return [(code >> k) & 1 for k in range(width - 1, -1, -1)]


def has_cell(env, name):
    netlist = Path(spice.corner(env)["netlist"])
    return netlist.exists() and f".subckt {name} " in netlist.read_text().lower()


def absent(env, names):
    """Blocks of NAMES missing from the netlist, to be read from their schematics."""
    return tuple(name for name in names if not has_cell(env, name))


def bias_deck(env, trims):
    """Operating points of the bias and the trim DAC, one for each trim code, with fast high."""
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "vco_core tuning, vgm and vvar at each trim", absent(env, ("bias", "vgm_dac")))
    text += """
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}

Xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
Xcpload i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufload i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdac vdd 0 i_dac trim4 trim3 trim2 trim1 trim0 fast vgm vpair vgm_dac
"""
    for name in TRIM_PINS:
        text += f"V{name} {name} 0 0\n"
    text += ".control\nset num_threads=1\n"
    for trim in trims:
        for name, level in zip(TRIM_PINS, bits(trim, 5)):
            text += f"alter V{name} dc = {vdd * level:.3f}\n"
        text += f"op\nlet vgm{trim} = v(vgm)\nlet vpair{trim} = v(vpair)\nlet vvar{trim} = v(vvar)\n"
        text += f"echo \"vgm{trim} = $&vgm{trim}\"\necho \"vpair{trim} = $&vpair{trim}\"\necho \"vvar{trim} = $&vvar{trim}\"\n"
    text += ".endc\n.end\n"
    return text


def deck(env, points, title, prefix="point", stop=COUNT_START + COUNT_TIME, probes="v(outp) v(outn) i(Vdd)"):
    """One ngspice run over POINTS, a list of (band, vgm, vpair, vvar, vctrl), one data file each
    with PROBES.

    The band bits come from 50 ohm sources through kit buffers. vgm, vpair and vvar are the
    levels that the bias and the trim DAC settle to at the trim code: all are filtered to DC
    nodes, and the DAC's 170 devices would make each transient ten times slower.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, title, absent(env, ("vco_core", "cml2cmos")))
    text += """
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vgm vgm 0 0.9
Vpair vpair 0 0.9
Vvar vvar 0 1.3
Vctrl vctrl 0 0.85

Xcore vdd 0 vctrl vgm vpair vvar band3 band2 band1 band0 outp outn vco_core
"""
    text += """Vddbuf vddbuf 0 {vdd}
Ibuf i_buf 0 10u
Xbuf vddbuf 0 i_buf outp outn en clk_out clk_fb cml2cmos
Cout clk_out 0 100f
Cfb clk_fb 0 10f
"""
    # the drawn core's own configuration has no kit cells: its band pins come through 50 ohm alone
    buffered = has_cell(env, "sky130_fd_sc_hd__buf_1")
    text += "\n* band from the logic\n"
    for name in BAND_PINS:
        text += f"V{name} {name}_src 0 0\nR{name} {name}_src {name if not buffered else name + '_in'} 50\n"
        if buffered:
            text += f"X{name}buf {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1\n"

    # The kick is a current pulse from the operating point, not an .ic on the tank. An .ic
    # puts the tank's common mode off its own, and the 16 ns of each varactor's gate bias then
    # hold the error through the count: the frequency crept up by 0.1 to 2% over 7 to 18 ns.
    text += f"""
* start kick
Ikick outp outn pwl(0 0 0.1n {KICK_A:.3g} 0.4n {KICK_A:.3g} 0.5n 0)

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
"""
    for index, (band, vgm, vpair, vvar, vctrl) in enumerate(points):
        for name, level in zip(BAND_PINS, bits(band, len(BAND_PINS))):
            text += f"alter V{name} dc = {vdd * level:.3f}\n"
        text += f"alter Vgm dc = {vgm:.5f}\nalter Vpair dc = {vpair:.5f}\nalter Vvar dc = {vvar:.5f}\n"
        text += f"alter Vctrl dc = {vctrl:.3f}\n"
        text += f"tran {STEP:.3g} {stop:.3g} 0 {STEP:.3g}\n"
        text += f"wrdata {prefix}{index}.dat {probes}\n"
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


def count_period(t, outp, outn):
    """Rough period from the zero crossings after COUNT_START, both edges, to size a longer run.

    A swing below MIN_SWING raises, as in tank_frequency.
    """
    if tank_swing(t, outp, outn, COUNT_START) < MIN_SWING:
        raise measure.MeasureError("no oscillation in the count")
    diff = np.asarray(outp, float) - np.asarray(outn, float)
    edges = np.sort(np.concatenate([measure.crossings(t, diff, 0.0, kind) for kind in ("rise", "fall")]))
    edges = edges[edges >= COUNT_START]
    if edges.size < 2:
        return 2 * (t[-1] - COUNT_START)
    return 2 * (edges[-1] - edges[0]) / (edges.size - 1)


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
        """vgm, vpair and vvar from the bias and the DAC, for every code once any of TRIMS is new."""
        if set(trims) <= set(self.levels):
            return
        todo = list(TRIMS)
        log = spice.run(bias_deck(self.env, todo), self.workdir, "tuning_levels")
        names = [f"{kind}{trim}" for trim in todo for kind in ("vgm", "vpair", "vvar")]
        found = spice.measures(log, names)
        for trim in todo:
            self.levels[trim] = (found[f"vgm{trim}"], found[f"vpair{trim}"], found[f"vvar{trim}"])

    def frequencies(self, points):
        todo = [p for p in dict.fromkeys(points) if p not in self.known]
        if todo:
            self.settle(trim for _, trim, _ in todo)
            slow = self.simulate(todo, COUNT_START + COUNT_TIME)
            if slow:
                again = self.simulate(list(slow), max(slow.values()))
                if again:
                    band, trim, vctrl = next(iter(again))
                    raise measure.MeasureError(f"band {band} trim {trim} vctrl {vctrl}: "
                                               f"fewer than {COUNT_CYCLES} periods in the longer run")
        return [self.known[p] for p in points]

    def simulate(self, points, stop):
        """Run POINTS for STOP and keep each one with COUNT_CYCLES periods or more in its count.

        Returns the others with the stop time that would give them enough.
        """
        # long lists go to up to RUNS ngspice runs, side by side where cores are free, 8 points or more each
        count = max(1, min(RUNS, len(points) // 8))
        batches = [points[k::count] for k in range(count)]
        names = [f"tuning{self.runs + k}" for k in range(len(batches))]
        self.runs += len(batches)
        spice.run_many([(deck(self.env, [(b, *self.levels[t], v) for b, t, v in batch],
                              f"vco_core tuning, {name}", f"{name}_", stop), self.workdir, name)
                        for batch, name in zip(batches, names)])
        short = {}
        for batch, name in zip(batches, names):
            for index, point in enumerate(batch):
                data = self.workdir / f"{name}_{index}.dat"
                t, (outp, outn, supply) = measure.load_wrdata(data, 3)
                try:
                    period = count_period(t, outp, outn)
                    if period * COUNT_CYCLES > t[-1] - COUNT_START:
                        short[point] = COUNT_START + (COUNT_CYCLES + 1) * period
                        continue
                    self.known[point] = tank_frequency(t, outp, outn, COUNT_START)
                    self.swing[point] = tank_swing(t, outp, outn, COUNT_START)
                    self.current[point] = -measure.average(t, supply, COUNT_START, t[-1])
                except measure.MeasureError as error:
                    band, trim, vctrl = point
                    raise measure.MeasureError(f"band {band} trim {trim} vctrl {vctrl}: {error}")
        return short

    def frequency(self, band, trim, vctrl):
        return self.frequencies([(band, trim, vctrl)])[0]


def search_codes(measure_codes, width, targets):
    """Successive approximation from the top bit for several targets side by side, then the
    nearer of the last slow and fast codes.

    MEASURE_CODES takes a list of (target index, code) and gives their frequencies, which rise
    with the code. Returns one code for each of TARGETS.
    """
    codes = [0] * len(targets)
    for bit in range(width - 1, -1, -1):
        trials = [code | (1 << bit) for code in codes]
        found = measure_codes(list(enumerate(trials)))
        codes = [trial if f <= target else code for code, trial, f, target in zip(codes, trials, found, targets)]
    below = measure_codes(list(enumerate(codes)))
    top = (1 << width) - 1
    asks = [(index, code + 1) for index, (code, f, target) in enumerate(zip(codes, below, targets))
            if f <= target and code != top]
    above = dict(zip((index for index, _ in asks), measure_codes(asks))) if asks else {}
    result = []
    for index, (code, f, target) in enumerate(zip(codes, below, targets)):
        nearer_above = index in above and above[index] - target < target - f
        result.append(code + 1 if nearer_above else code)
    return result


def search(measure_code, width, target):
    """search_codes for one target; MEASURE_CODE(code) gives a frequency that rises with the code."""
    return search_codes(lambda asks: [measure_code(code) for _, code in asks], width, [target])[0]


def kvco_points(vctrl, span=0.1):
    """The two control voltages of kvco at VCTRL: centred, one-sided at the window ends."""
    return max(vctrl - span, VCTRL_LOW), min(vctrl + span, VCTRL_HIGH)


def kvco(core, band, trim, vctrl, span=0.1):
    """Slope in Hz/V at VCTRL from a centred difference, one-sided at the window ends."""
    low, high = kvco_points(vctrl, span)
    f_low, f_high = core.frequencies([(band, trim, low), (band, trim, high)])
    return (f_high - f_low) / (high - low)


def band_search(core, targets, bands=BANDS):
    """Band of each target from the search at mid trim and vctrl 0.85 V."""
    def measure_codes(asks):
        return core.frequencies([(code, MID_TRIM, VCTRL_MID) for _, code in asks])
    return search_codes(measure_codes, len(BAND_PINS), targets)


def trim_search(core, targets, bands):
    """Trim of each target in its band from BANDS, at vctrl 0.85 V."""
    def measure_codes(asks):
        return core.frequencies([(bands[index], code, VCTRL_MID) for index, code in asks])
    return search_codes(measure_codes, len(TRIM_PINS), targets)


def lock_codes(core, target_hz=LOCK_HZ):
    """Band at mid trim, then trim, nearest TARGET_HZ at vctrl 0.85 V."""
    band = band_search(core, [target_hz])[0]
    return band, trim_search(core, [target_hz], [band])[0]


def find_codes(env, workdir, target_hz=LOCK_HZ, core=None):
    """lock_codes on a new core, or CORE; returns band, trim, frequency in Hz and Kvco in Hz/V there."""
    core = core or Core(env, workdir)
    band, trim = lock_codes(core, target_hz)
    return band, trim, core.frequency(band, trim, VCTRL_MID), kvco(core, band, trim, VCTRL_MID)


def overlap_pct(curves, window=WINDOW):
    """Least overlap, in percent, of adjacent trim curves that reach WINDOW.

    CURVES maps trim code to (f at vctrl low, f at vctrl high). Overlap is how far curve k
    reaches above the start of curve k+1, as a share of that start. A curve k+1 that does not
    lie above curve k at both ends is a fold, not an overlap: the pair then counts with the
    share by which k+1 falls short of k, which is zero or less.
    """
    codes = sorted(curves)
    if len(codes) < 2:
        raise measure.MeasureError("fewer than two trim curves")
    least = None
    for lower, upper in zip(codes[:-1], codes[1:]):
        if upper != lower + 1:
            raise measure.MeasureError(f"trim codes {lower} and {upper} are not adjacent")
        (start_low, top), (start, top_up) = curves[lower], curves[upper]
        if top < window[0] or start > window[1]:
            continue
        if start <= start_low or top_up <= top:
            share = 100.0 * min(start / start_low - 1, top_up / top - 1)
        else:
            share = 100.0 * (top - start) / start
        least = share if least is None else min(least, share)
    if least is None:
        raise measure.MeasureError("no adjacent trim curves reach the window")
    return least


def trim_folds(known):
    """Number of trim codes that do not raise the frequency.

    KNOWN maps (band, trim, vctrl) to frequency. In each band at each vctrl the simulated codes
    are taken in order, and each code whose frequency is not above the code below it counts.
    """
    rows = {}
    for key, f in known.items():
        if len(key) != 3 or not all(np.isfinite(np.asarray(key, float))) or not np.isfinite(f):
            raise measure.MeasureError(f"bad tuning point {key}: {f}")
        band, trim, vctrl = key
        if int(trim) != trim or not 0 <= trim <= max(TRIMS):
            raise measure.MeasureError(f"trim code {trim} out of range")
        rows.setdefault((band, vctrl), {})[int(trim)] = f
    folds = 0
    for row in rows.values():
        codes = sorted(row)
        folds += sum(row[upper] <= row[lower] for lower, upper in zip(codes[:-1], codes[1:]))
    return folds


def coverage_pct(targets, codes, curves):
    """Share of TARGETS, in percent, that the vctrl window reaches at the searched codes.

    CODES gives (band, trim) for each target and CURVES maps (band, trim) to (f at vctrl low,
    f at vctrl high).
    """
    if not targets or len(codes) != len(targets):
        raise measure.MeasureError("coverage needs one searched code for each target")
    reached = 0
    for target, code in zip(targets, codes):
        low, high = curves[code]
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise measure.MeasureError(f"curve at {code} does not rise with vctrl: {low:.4g}, {high:.4g}")
        reached += low <= target <= high
    return 100.0 * reached / len(targets)


def extremes(known):
    """Lowest and highest frequency over every simulated point."""
    values = np.asarray(list(known.values()), float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("no valid tuning points")
    return values.min(), values.max()


def margin_deck(env, trim, levels):
    """Operating point of the core at TRIM in every band, with each tail's Vds less its Vdsat."""
    vdd = spice.corner(env)["vdd"]
    vgm, vpair, vvar = levels
    text = spice.head(env, f"vco_core tails at trim {trim}", absent(env, ("vco_core",)))
    text += f"""
Vdd vdd 0 {{vdd}}
Vgm vgm 0 {vgm:.5f}
Vpair vpair 0 {vpair:.5f}
Vvar vvar 0 {vvar:.5f}
Vctrl vctrl 0 {VCTRL_MID}
Xcore vdd 0 vctrl vgm vpair vvar band3 band2 band1 band0 outp outn vco_core
"""
    for name in BAND_PINS:
        text += f"V{name} {name} 0 0\n"
    text += ".control\nset num_threads=1\n"
    devices = tail_devices(Path(spice.corner(env)["netlist"]).read_text())
    for band in BANDS:
        for name, level in zip(BAND_PINS, bits(band, len(BAND_PINS))):
            text += f"alter V{name} dc = {vdd * level:.3f}\n"
        text += "op\n"
        for label, _ in TAILS:
            vector = f"@m.xcore.{devices[label]}.msky130_fd_pr__nfet_01v8"
            text += f"let {label}{band} = {vector}[vds] - {vector}[vdsat]\n"
            text += f"echo \"margin_{label}{band} = $&{label}{band}\"\n"
    text += ".endc\n.end\n"
    return text


def tail_devices(netlist):
    """Label to the path in vco_core of one device (or finger) of each tail in TAILS."""
    import noise     # noise reads this module's constants at import

    # a finger listed turned round would read a negative vds
    found = {tail.terminals["d"]: next((f.path for f in tail.fingers if not f.turned), None)
             for tail in noise.core_from(netlist, BAND_PINS).tails}
    found = {drain: path for drain, path in found.items() if path}
    missing = [drain for _, drain in TAILS if drain not in found]
    if missing:
        raise measure.MeasureError(f"no tail device on {', '.join(missing)} in vco_core")
    return {label: found[drain] for label, drain in TAILS}


def margin_from_log(log):
    """Least of the tails' margins that margin_deck prints; a missing one raises."""
    names = [f"margin_{label}{band}" for band in BANDS for label, _ in TAILS]
    found = spice.measures(log, names)
    if not all(np.isfinite(v) for v in found.values()):
        raise measure.MeasureError("a tail margin is not finite")
    return min(found.values())


def tail_margin(core, trim=max(TRIMS)):
    """Least Vds margin over saturation, in V, of the OTA and pair tails at TRIM in every band."""
    core.settle([trim])
    return margin_from_log(spice.run(margin_deck(core.env, trim, core.levels[trim]), core.workdir, "tuning_tails"))


def main(env, short=False):
    """Search, Kvco, coverage and overlap at a main corner; SHORT leaves out Kvco and overlap."""
    where = spice.corner(env)["dir"]
    core = Core(env, where)

    # every target through the search, 1.0 GHz among them
    step = SHORT_STEP if short else COVERAGE_STEP
    targets = list(np.linspace(*WINDOW, round((WINDOW[1] - WINDOW[0]) / step) + 1))
    lock = LOCK_HZ if short else targets[int(np.argmin([abs(t - LOCK_HZ) for t in targets]))]
    if lock != LOCK_HZ:
        raise measure.MeasureError(f"the coverage targets miss {LOCK_HZ / 1e9:g} GHz")
    asked = targets + [LOCK_HZ] if short else targets
    bands = band_search(core, asked)
    trims = trim_search(core, asked, bands)
    band, trim = bands[asked.index(LOCK_HZ)], trims[asked.index(LOCK_HZ)]
    codes = list(zip(bands, trims))[:len(targets)]

    # The lowest band and trim at the low end and the highest band at the high end are the
    # extremes, at trims 24 and 31 because the top codes folded there once.
    ends = [(min(BANDS), min(TRIMS), VCTRL_LOW), (max(BANDS), max(TRIMS), VCTRL_HIGH),
            (max(BANDS), FOLD_TRIM, VCTRL_HIGH)]

    # the rest in one batch: ends, curves of the searched codes and their neighbours, Kvco
    pairs = set()
    slopes = []
    if not short:
        pairs = {(b, t + d) for b, t in codes for d in (-1, 1) if min(TRIMS) <= t + d <= max(TRIMS)}
        slopes = [(band, trim, v) for vctrl in (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH) for v in kvco_points(vctrl)]
    curves = [(b, t, v) for b, t in sorted(set(codes) | pairs) for v in (VCTRL_LOW, VCTRL_HIGH)]
    core.frequencies(ends + curves + slopes)

    f_lock = core.frequency(band, trim, VCTRL_MID)
    print(f"lock_band = {band}")
    print(f"lock_trim = {trim}")
    print(f"lock_freq_ghz = {f_lock / 1e9:.4f}")
    if not short:
        for vctrl, name in ((VCTRL_LOW, "045"), (VCTRL_MID, "085"), (VCTRL_HIGH, "125")):
            print(f"kvco_{name}_mhz_per_v = {kvco(core, band, trim, vctrl) / 1e6:.2f}")

    # targets reached through the search and then the vctrl window
    ranges = {code: (core.known[(*code, VCTRL_LOW)], core.known[(*code, VCTRL_HIGH)]) for code in set(codes)}
    print(f"coverage_pct = {coverage_pct(targets, codes, ranges):.1f}")

    # overlap of each searched code with its neighbours
    if not short:
        overlaps = []
        for searched in sorted(set(b for b, _ in codes)):
            known = sorted(t for b, t in pairs | set(codes) if b == searched)
            ranges = {t: (core.known[(searched, t, VCTRL_LOW)], core.known[(searched, t, VCTRL_HIGH)])
                      for t in known}
            runs = np.split(np.array(known), np.nonzero(np.diff(known) != 1)[0] + 1)
            for run in runs:
                if run.size > 1:
                    try:
                        overlaps.append(overlap_pct({int(t): ranges[int(t)] for t in run}))
                    except measure.MeasureError:
                        continue
        if not overlaps:
            raise measure.MeasureError("no searched band reaches the overlap window")
        print(f"band_overlap_pct = {min(overlaps):.2f}")
        print(f"overlap_bands = {len(set(b for b, _ in codes))}")

    low, high = extremes(core.known)
    print(f"range_low_ghz = {low / 1e9:.4f}")
    print(f"range_high_ghz = {high / 1e9:.4f}")
    if not short:
        sweep = core.frequencies(ends)
        print(f"sweep_low_ghz = {min(sweep) / 1e9:.4f}")
        print(f"sweep_high_ghz = {max(sweep) / 1e9:.4f}")
    print(f"trim_folds = {trim_folds(core.known)}")
    print(f"tail_margin_mv = {tail_margin(core) * 1e3:.1f}")
    print(f"swing_min_mv = {min(core.swing.values()) * 1e3:.1f}")
    print(f"swing_lock_mv = {core.swing[(band, trim, VCTRL_MID)] * 1e3:.1f}")
    print(f"core_ma = {core.current[(band, trim, VCTRL_MID)] * 1e3:.3f}")
    print(f"tuning_points = {len(core.known)}")
    return 0
