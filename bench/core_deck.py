"""The oscillator core in a deck: its codes, levels and search, the pump's bias, and its netlist."""

import re
from dataclasses import dataclass, field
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
BAND_PINS = ("band3", "band2", "band1", "band0")
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
BIASES = ("vgm", "vpair")   # the tails' gate ports: trimmed OTA tails, untrimmed pair tail
LOCK_HZ = 1.0e9
F_REF = 50e6
PERIOD = 1 / F_REF

STEP = 10e-12           # 50 steps a cycle at 2 GHz
COUNT_START = 3e-9      # the kick's start-up is over by then
COUNT_TIME = 4e-9
COUNT_CYCLES = 3        # a point with fewer whole periods in its count runs again, longer
KICK_A = 0.3e-3         # differential start current into the tank, 0.3 ns long
MIN_SWING = 0.1         # differential peak below this is no oscillation, V
LOAD_CELLS = ("cml2cmos", "bias", "mmd_cell_tspc")

# the noise bench's frequency decks start from a voltage kick on the tank
STOP = 18e-9
SETTLE = 7e-9
KICK = 0.3
RUNS = 2                # ngspice runs side by side for a long list of points


class NetlistError(RuntimeError):
    pass


# core decks

def bits(code, width):
    """Bits of CODE, MSB first."""
    return [(code >> k) & 1 for k in range(width - 1, -1, -1)]


def has_cell(env, name):
    netlist = Path(spice.corner(env)["netlist"])
    return netlist.exists() and f".subckt {name} " in netlist.read_text().lower()


def absent(env, names):
    """Blocks of NAMES missing from the netlist, to be read from their schematics."""
    return tuple(name for name in names if not has_cell(env, name))


def bias_deck(env, trims, nominal=False):
    """Operating points of the bias and the trim DAC, one for each trim code, with fast high.

    NOMINAL turns the kit's mismatch off, for a sample's own reference.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "vco_core tuning, vgm and vvar at each trim", absent(env, ("bias", "vgm_dac")))
    if nominal:
        text += ".param MC_MM_SWITCH=0\n"
    text += """
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}

Xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
Xcpload i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufload i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vidac i_dac_in i_dac 0
Xdac vdd 0 i_dac_in trim4 trim3 trim2 trim1 trim0 fast vgm vpair vgm_dac
"""
    for name in TRIM_PINS:
        text += f"V{name} {name} 0 0\n"
    text += ".control\nset num_threads=1\n"
    for trim in trims:
        for name, level in zip(TRIM_PINS, bits(trim, 5)):
            text += f"alter V{name} dc = {vdd * level:.3f}\n"
        text += f"op\nlet vgm{trim} = v(vgm)\nlet vpair{trim} = v(vpair)\nlet vvar{trim} = v(vvar)\n"
        text += f"let idac{trim} = i(Vidac)\n"
        for kind in ("vgm", "vpair", "vvar", "idac"):
            text += f"echo \"{kind}{trim} = $&{kind}{trim}\"\n"
    text += ".endc\n.end\n"
    return text


def load_lines(env, supply):
    """The tank's loads as the whole loop has them, all on SUPPLY: the output converter behind its
    route, on the bias cell's i_buf, and clk_fb into the MMD's first cell and the PFD's clock buffer."""
    text = f"""
* output converter behind its route, on the bias cell's i_buf
Xbias {supply} 0 en i_cp i_dac i_buf vhold vvar_tap bias    $ the core's vvar is held at this tap's level
Vcp i_cp {supply} 0
Vdac i_dac {supply} 0
Cwp outp 0 11f    $ route to the converter above the core, 140 um of met4 at 0.078 fF/um
Cwn outn 0 11f
Xbuf {supply} 0 i_buf outp outn en clk_out clk_fb cml2cmos
Cout clk_out 0 100f

* clk_fb into the MMD's first cell, which divides by two at ratio 20 (p0 low)
Xdiv0 {supply} 0 clk_fb 0 0 div1 div_mod0 mmd_cell_tspc
Cdiv1 div1 0 2f    $ route to the second cell
"""
    # the drawn core's own configuration has no kit cells: the PFD's buffer is then its input alone
    if has_cell(env, "sky130_fd_sc_hd__buf_1"):
        return text + (f"Xfbbuf clk_fb 0 0 {supply} {supply} fbclk sky130_fd_sc_hd__buf_1\n"
                       "Cfbclk fbclk 0 8f    $ three counter flops\n")
    return text + "Cfbbuf clk_fb 0 2f\n"


def deck(env, points, title, prefix="point", stop=COUNT_START + COUNT_TIME, probes="v(outp) v(outn) i(Vdd)"):
    """One ngspice run over POINTS, a list of (band, vgm, vpair, vvar, vctrl), one data file each
    with PROBES.

    The band bits come from 50 ohm sources through kit buffers. vgm, vpair and vvar are the
    levels that the bias and the trim DAC settle to at the trim code, held by sources, since
    the DAC's 170 devices would make each transient ten times slower.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, title, absent(env, ("vco_core", *LOAD_CELLS)))

    # Each level is a filtered node that takes no DC current from the core, so in lock it sits
    # at its operating point. The tank's start pulls vgm down by a few mV, which the DAC makes
    # up within about 100 ns while fast is high, as it is through the calibration.
    text += """
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vgm vgm 0 0.9
Vpair vpair 0 0.9
Vvar vvar 0 1.3
Vctrl vctrl 0 0.85

Xcore vdd 0 vctrl vgm vpair vvar band3 band2 band1 band0 outp outn vco_core
"""
    text += "Vddbuf vddbuf 0 {vdd}\n" + load_lines(env, "vddbuf")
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


class NoOscillation(measure.MeasureError):
    """The tank's swing fell below MIN_SWING; SWING is the swing found, in V."""

    def __init__(self, message, swing):
        super().__init__(message)
        self.swing = swing


def late_swing(t, outp, outn, after=SETTLE):
    """The smaller of the tank's swing after AFTER and over the run's last 5 ns."""
    return min(tank_swing(t, outp, outn, after), tank_swing(t, outp, outn, max(after, t[-1] - 5e-9)))


def tank_frequency(t, outp, outn, after=SETTLE):
    """Frequency of the differential tank voltage after AFTER.

    A swing below MIN_SWING, over the count or over its last 5 ns, is no oscillation and raises
    NoOscillation.
    """
    swing = late_swing(t, outp, outn, after)
    if swing < MIN_SWING:
        raise NoOscillation(f"differential swing {swing * 1e3:.1f} mV: no oscillation", swing)
    diff = np.asarray(outp, float) - np.asarray(outn, float)
    return measure.frequency(t, diff, 0.0, after)


def count_period(t, outp, outn):
    """Rough period from the zero crossings after COUNT_START, both edges, to size a longer run.

    A swing below MIN_SWING raises NoOscillation, as in tank_frequency.
    """
    swing = tank_swing(t, outp, outn, COUNT_START)
    if swing < MIN_SWING:
        raise NoOscillation(f"differential swing {swing * 1e3:.1f} mV: no oscillation in the count", swing)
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
        self.dac_current = {}
        self.runs = 0

    def settle(self, trims):
        """vgm, vpair and vvar from the bias and the DAC, for every code once any of TRIMS is new."""
        if set(trims) <= set(self.levels):
            return
        todo = list(TRIMS)
        log = spice.run(bias_deck(self.env, todo), self.workdir, "tuning_levels")
        names = [f"{kind}{trim}" for trim in todo for kind in ("vgm", "vpair", "vvar", "idac")]
        found = spice.measures(log, names)
        for trim in todo:
            self.levels[trim] = (found[f"vgm{trim}"], found[f"vpair{trim}"], found[f"vvar{trim}"])
            self.dac_current[trim] = found[f"idac{trim}"]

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
                except NoOscillation as error:
                    band, trim, vctrl = point
                    raise NoOscillation(f"band {band} trim {trim} vctrl {vctrl}: {error}", error.swing)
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


def find_codes(env, workdir, target_hz=LOCK_HZ, core=None, start=None):
    """lock_codes on a new core, or CORE, walked from the band and trim of START where given;
    returns band, trim, frequency in Hz and Kvco in Hz/V there."""
    core = core or Core(env, workdir)
    band, trim = walk_codes(core, start, target_hz) if start else lock_codes(core, target_hz)
    return band, trim, core.frequency(band, trim, VCTRL_MID), kvco(core, band, trim, VCTRL_MID)


class Fold(measure.MeasureError):
    pass


def walk(found, start, top, target, step=None):
    """search's code for TARGET from FOUND, a dict of code to frequency, walking from START.

    Returns (code, None) once FOUND decides it, else (None, the next code to measure). The
    next code lies on the line through the two known codes nearest TARGET, or STEP Hz a code
    from a single known one, or next to it. Where the frequency rises with the code, the walk
    ends on the code that search gives. Known codes that do not rise raise Fold.
    """
    codes = sorted(found)
    for lower, upper in zip(codes[:-1], codes[1:]):
        if found[upper] <= found[lower]:
            raise Fold(f"code {upper} is not above code {lower}")
    if not codes:
        return None, start

    slow = [c for c in codes if found[c] <= target]
    fast = [c for c in codes if found[c] > target]
    below = slow[-1] if slow else -1
    above = fast[0] if fast else top + 1
    if below == top:
        return top, None
    if above == 0:
        return 0, None
    if above == below + 1:
        # the nearer of the last slow and fast codes, the slow one on a tie, as in search
        nearer_above = found[above] - target < target - found[below]
        return (above if nearer_above else below), None

    # aim between the known codes that bracket the target
    nearest = sorted(codes, key=lambda c: abs(found[c] - target))[:2]
    if len(nearest) == 2:
        low, high = sorted(nearest)
        aim = low + (target - found[low]) * (high - low) / (found[high] - found[low])
    elif step and step > 0:
        aim = nearest[0] + (target - found[nearest[0]]) / step
    else:
        aim = nearest[0] + (1 if found[nearest[0]] <= target else -1)
    return None, min(max(int(np.floor(aim)), below + 1), above - 1)


def walk_codes(core, start, target_hz=LOCK_HZ):
    """lock_codes from the band and trim of START, walking the band at mid trim and the trim in
    the band reached so far, one point of each a run.

    A fold on the way falls back to lock_codes, since the walk then need not end where the
    search does.
    """
    band, trim = start
    for _ in range(len(BANDS) + len(TRIMS)):
        at_mid = {b: core.known[(b, MID_TRIM, VCTRL_MID)] for b in BANDS if (b, MID_TRIM, VCTRL_MID) in core.known}
        try:
            found_band, next_band = walk(at_mid, band, max(BANDS), target_hz)
            here = found_band
            if here is None:
                here = min(at_mid, key=lambda b: abs(at_mid[b] - target_hz)) if at_mid else band
            trims = {t: core.known[(here, t, VCTRL_MID)] for t in TRIMS if (here, t, VCTRL_MID) in core.known}
            found_trim, next_trim = walk(trims, trim, max(TRIMS), target_hz, trim_step(core))
        except Fold:
            return lock_codes(core, target_hz)
        if found_band is not None and found_trim is not None:
            return found_band, found_trim
        # in a band not yet decided the trim only starts or steps next to a known code
        asks = []
        if next_band is not None:
            asks.append((next_band, MID_TRIM, VCTRL_MID))
        if next_trim is not None and (found_band is not None or not trims or
                                      {next_trim - 1, next_trim + 1} & set(trims)):
            asks.append((here, next_trim, VCTRL_MID))
        core.frequencies(asks)
    raise measure.MeasureError(f"no codes for {target_hz / 1e9:g} GHz after {len(BANDS) + len(TRIMS)} steps")


def trim_step(core):
    """Mean frequency step of one trim code at vctrl 0.85 V over the adjacent codes known, or None."""
    steps = [f - core.known[(b, t - 1, v)] for (b, t, v), f in core.known.items()
             if v == VCTRL_MID and (b, t - 1, v) in core.known]
    return sum(steps) / len(steps) if steps else None


def bias_lines():
    """The bias cell as the pump sees it, with its other sinks returned to vdd."""
    return """
* bias, with the other sinks returned to vdd
Xbias vdd 0 vdd i_cp i_dac i_buf vhold vvar bias
Vdac i_dac vdd 0
Vbuf i_buf vdd 0
"""


# the core's netlist, flattened

@dataclass
class Element:
    name: str            # flat instance name
    letter: str
    nodes: list
    model: str           # subcircuit or value
    params: list
    path: str            # where it sits in the core, for the table
    terminals: dict = field(default_factory=dict)
    turned: bool = False   # drain and source swapped from the netlist's order

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Name to (ports, body lines) of every .subckt; a repeated name must repeat the body."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            name, ports, body = current
            if name in found and found[name] != (ports, body):
                raise NetlistError(f"subcircuit {name} defined twice, differently")
            found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


FET = re.compile(r"^sky130_fd_pr__[np]fet_")


def flatten(cells, cell, portmap, prefix="c", path=()):
    """Elements of CELL at the top level, its ports named by PORTMAP and inner nets PREFIX_...

    Own subcircuits are expanded; kit devices and plain R, C and L stay as they are.
    """
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    ports, body = cells[cell]
    if sorted(portmap) != sorted(ports):
        raise NetlistError(f"{cell} has ports {ports}, the bench wires {sorted(portmap)}")
    inner = "_".join([prefix, *path])

    def net(node):
        node = node.lower()
        if node in portmap:
            return portmap[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{inner}_{node}"

    elements = []
    for line in body:
        words = line.split()
        letter = words[0][0].lower()
        params = [w for w in words[1:] if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        if letter == "x":
            if len(plain) < 2:
                raise NetlistError(f"garbled instance {line!r}")
            nodes, model = plain[:-1], plain[-1].lower()
            if model in cells and not model.startswith("sky130_"):
                child_ports = cells[model][0]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{words[0]} gives {len(nodes)} nets to {model}")
                elements += flatten(cells, model, {p: net(n) for p, n in zip(child_ports, nodes)},
                                    prefix, path + (words[0].lower(),))
                continue
        elif letter in "rcl":
            if len(plain) < 3:
                raise NetlistError(f"garbled element {line!r}")
            nodes, model = plain[:2], " ".join(plain[2:])
        else:
            raise NetlistError(f"element {words[0]} of {cell}: only subcircuits, R, C and L are flattened")
        name = words[0][0] + "_".join([prefix, *path, words[0]])
        element = Element(name, letter, [net(n) for n in nodes], model, params,
                          ".".join([*path, words[0]]).lower())
        if letter == "x" and FET.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"{words[0]}: a kit FET has four terminals")
            element.terminals = dict(zip("dgsb", element.nodes))
        elements.append(element)
    return elements


@dataclass
class Tail:
    """One tail device: a schematic FET, or the fingers that an extraction lists one by one."""
    fingers: list        # Elements with the same drain, source, bulk, model and length

    @property
    def terminals(self):
        return self.fingers[0].terminals

    @property
    def path(self):
        if len(self.fingers) == 1:
            return self.fingers[0].path
        drain = self.terminals["d"].removeprefix("c_")
        return f"{drain} ({len(self.fingers)} fingers)"

    def lines(self, name, nodes):
        """Copies of the fingers as NAME_k on NODES (drain, gate, source, bulk)."""
        return "".join(" ".join([f"{name}_{k}", *nodes, finger.model, *finger.params]) + "\n"
                       for k, finger in enumerate(self.fingers))


@dataclass
class CoreNetlist:
    elements: list
    ports: dict
    tails: list          # Tails whose gate is on vgm or vpair, each on its own net here
    inner: list          # nets that are no port
    biases: list = field(default_factory=list)   # the port of each tail's gate


def core_from(netlist_text, band_pins):
    cells = subcircuits(netlist_text)
    if "vco_core" not in cells:
        raise NetlistError("no vco_core in the netlist")
    ports = cells["vco_core"][0]
    known = {"vdd", "vss", "vctrl", *BIASES, "vvar", "outp", "outn", *band_pins}
    if set(ports) != known:
        raise NetlistError(f"vco_core ports {ports} differ from {sorted(known)}")
    portmap = {p: p for p in ports}
    portmap["vss"] = "0"
    elements = flatten(cells, "vco_core", portmap)

    # split the tails' gates so that each device has its own source; fingers share it
    tails = {}
    biases = []
    for element in elements:
        bias = element.terminals.get("g")
        if bias in BIASES:
            # an extraction may list a finger with its drain and source swapped
            if element.terminals["d"] == "0" and element.terminals["s"] != "0":
                element.nodes[0], element.nodes[2] = element.nodes[2], element.nodes[0]
                element.terminals = dict(zip("dgsb", element.nodes))
                element.turned = True
            length = [p for p in element.params if p.lower().startswith("l=")]
            key = (bias, element.model, element.terminals["d"], element.terminals["s"],
                   element.terminals["b"], *length)
            if key not in tails:
                tails[key] = Tail([])
                biases.append(bias)
            gate = f"{bias}_t{list(tails).index(key)}"
            element.nodes[1] = gate
            element.terminals["g"] = gate
            tails[key].fingers.append(element)
    tails = list(tails.values())
    for bias in BIASES:
        if bias not in biases:
            raise NetlistError(f"no FET gate on {bias} in vco_core")
    inner = sorted({n for e in elements for n in e.nodes if n.startswith("c_")})
    return CoreNetlist(elements, portmap, tails, inner, biases)
