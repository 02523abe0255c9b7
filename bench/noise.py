"""Random jitter estimate: the core's ISF from charge kicks, device noise from .noise, loop shaping.

Every figure here is an estimate from simulated sensitivities and device noise. ngspice has no
periodic noise analysis and its devices are silent in transient, so nothing below is a noisy run.
"""

import dataclasses
import math
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import core_deck
import measure
import phase_noise
import spice
from core_deck import BIASES

TARGET_HZ = 1.0e9

# kicks into outp through a kit capacitor from a 50 ohm staircase source
KICKS = 32
CHECK_KICKS = 8          # kicks of each check: twice the size into outp, then into outn
KICK_STEP_V = 0.1
KICK_EDGE = 10e-12
KICK_GAP_CYCLES = 5      # cycles between kicks, for the amplitude to settle
SLIP = (math.sqrt(5) - 1) / 2
START = 12e-9            # first kick, after the swing has settled (by 10 ns at slow)
STEP = 5e-12             # 200 steps a cycle
LOOK = 2                 # cycles averaged just before the next kick
SETTLED = 0.01           # swing drift allowed over the unkicked run

BIAS_POINTS = 8
VGM_STEP = 0.01          # V, for df/dvgm
FREQUENCY_PART = 3       # runs of the slope cases in one deck, so that the decks can go side by side
HOLD_HENRY = 1e9         # DC hold of an inner node that is open from 1 kHz up
NOISE_PER_DECADE = 6
NOISE_FREQS = 10 ** (4 + np.arange(4 * NOISE_PER_DECADE + 1) / NOISE_PER_DECADE)   # 10 kHz to 100 MHz
PUMP_WHITE_HZ = 100e6     # well above the pump's flicker corner
IDLE_VDS = 0.01           # V, a tail leg whose band switch is open




class NoiseError(RuntimeError):
    pass


# decks

@dataclass(frozen=True)
class Setting:
    """Where the core runs: codes, levels, vctrl and the tank's common mode to start from."""
    core: core_deck.CoreNetlist
    band: int
    vgm: float
    vpair: float
    vvar: float
    vctrl: float
    band_pins: tuple
    common: float


def levels(env, workdir, trim):
    """vgm, vpair and vvar that the bias and the trim DAC settle to at TRIM."""
    core = core_deck.Core(env, workdir)
    core.settle([trim])
    return core.levels[trim]


def bias_level(at, bias):
    return {"vgm": at.vgm, "vpair": at.vpair}[bias]


def core_lines(at, vdd):
    text = (f"Vdd vdd 0 {vdd}\nVgm vgm 0 {at.vgm:.6f}\nVpair vpair 0 {at.vpair:.6f}\n"
            f"Vvar vvar 0 {at.vvar:.6f}\nVctrl vctrl 0 {at.vctrl:.6f}\n")
    for index, bias in enumerate(at.core.biases):
        text += f"V{bias}_t{index} {bias}_t{index} 0 {bias_level(at, bias):.6f}\n"
    for name, level in zip(at.band_pins, core_deck.bits(at.band, len(at.band_pins))):
        text += f"V{name} {name} 0 {vdd * level:.3f}\n"
    text += "\n".join(e.line() for e in at.core.elements) + "\n"
    return text


def load_lines(env):
    return "Ven en 0 {vdd}\n" + core_deck.load_lines(env, "vdd")


def kick_times(period, count=KICKS):
    """Kick instants KICK_GAP_CYCLES and a golden-ratio fraction of a cycle apart.

    The fraction spreads the kicks over the cycle even when the frequency under the kicks is a
    percent or so off PERIOD, where an even 1/KICKS slip would stall at one phase.
    """
    gap = (KICK_GAP_CYCLES + SLIP) * period
    return START + gap * np.arange(count), gap


def staircase(times, step):
    points = [(0.0, 0.0)]
    for k, at in enumerate(times):
        points += [(at - KICK_EDGE / 2, k * step), (at + KICK_EDGE / 2, (k + 1) * step)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


QUIET = "0 0 1 0"


def fixture(env, at, kicks_p=QUIET, kicks_n=QUIET):
    """The core with its load and a kick capacitor on each side, started with a kick of its own.

    KICKS_P and KICKS_N are the PWLs of the two sides' 50 ohm sources.
    """
    vdd = spice.corner(env)["vdd"]
    common = at.common
    return core_lines(at, vdd) + load_lines(env) + f"""
* kicks: a 50 ohm source into each side through 4 um2 of MIM
Vkick ksrc 0 pwl({kicks_p})
Rkick ksrc kin 50
XCkick outp kin sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Vkickn ksrcn 0 pwl({kicks_n})
Rkickn ksrcn kinn 50
XCkickn outn kinn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ic v(outp)={common + core_deck.KICK / 2:.3f} v(outn)={common - core_deck.KICK / 2:.3f}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
"""


def isf_deck(env, at, stop, save=None, kicks_p=QUIET, kicks_n=QUIET):
    text = spice.head(env, "vco_core ISF, kicks through a kit capacitor on each side",
                      core_deck.absent(env, core_deck.LOAD_CELLS))
    text += fixture(env, at, kicks_p, kicks_n)
    text += f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}\nwrdata kick.dat v(outp) v(outn) i(Vkick) i(Vkickn)\n"
    if save:
        text += "wrdata nodes.dat " + " ".join(f"v({n})" for n in save) + "\n"
    return text + ".endc\n.end\n"


def frequency_deck(env, at, cases, first=0):
    """Short runs at the gate offsets of CASES, one list of tail offsets a run, their files
    numbered from FIRST."""
    text = spice.head(env, "vco_core, frequency against the gate of each tail",
                      core_deck.absent(env, core_deck.LOAD_CELLS))
    text += fixture(env, at)
    for index, offsets in enumerate(cases, first):
        for tail, (bias, offset) in enumerate(zip(at.core.biases, offsets)):
            text += f"alter V{bias}_t{tail} dc = {bias_level(at, bias) + offset:.6f}\n"
        text += f"tran {core_deck.STEP:.3g} {core_deck.STOP:.3g} 0 {core_deck.STEP:.3g}\n"
        text += f"wrdata freq{index}.dat v(outp) v(outn)\n"
    return text + ".endc\n.end\n"


def sensitivity_cases(biases, idle=()):
    """No offset, the tails of each bias port in BIASES up by VGM_STEP, then each tail alone
    except the IDLE ones (indices), whose slope no source uses."""
    tails = len(biases)
    cases = [[0.0] * tails]
    cases += [[VGM_STEP if b == bias else 0.0 for b in biases] for bias in BIASES]
    return cases + [[VGM_STEP if k == j else 0.0 for k in range(tails)] for j in range(tails) if j not in idle]


def noise_sweep(output, source, name, sweep):
    """One .noise run onto OUTPUT, its density curves written to NAME.raw.

    Clearing the plots after each run makes the next run's curves noise1 again.
    """
    return f"noise v({output}) {source} {sweep} 1\nsetplot noise1\nwrite {name}.raw\ndestroy all\n"


def offset_sweep():
    return f"dec {NOISE_PER_DECADE} {NOISE_FREQS[0]:.6g} {NOISE_FREQS[-1]:.6g}"


NOISE_START = ".control\nset num_threads=1\nset sqrnoise\nset filetype=ascii\n"


def core_noise_deck(env, at, point, f0):
    """The core frozen at one bias point of the cycle: tank held and sensed, inner nets held at DC only.

    The sense sources short the tank, so each source gives its noise current into the tank.
    Each inner net is held by a source behind 1 GH, so it sits where the transient had it and
    is free at every analysed frequency.
    """
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "vco_core frozen at a bias point of the cycle, noise into the tank")
    text += core_lines(at, vdd)
    text += f"Vsp outp 0 dc {point['outp']:.6f} ac 1\nVsn outn 0 {point['outn']:.6f}\n"
    text += "Hdm dm 0 poly(2) Vsp Vsn 0 0.5 -0.5\nHcm cm 0 poly(2) Vsp Vsn 0 0.5 0.5\n"
    for index, net in enumerate(at.core.inner):
        text += f"Vh{index} h{index} 0 {point[net]:.6f}\nLh{index} h{index} {net} {HOLD_HENRY:g}\n"
    text += NOISE_START
    for mode in ("dm", "cm"):
        text += noise_sweep(mode, "Vsp", f"{mode}_low", offset_sweep())
        text += noise_sweep(mode, "Vsp", f"{mode}_carrier", f"lin 1 {f0:.6g} {f0:.6g}")
    text += ".endc\n.end\n"
    return text


def idle(tail, point, vdd):
    """True for a tail with next to no drain-source voltage at POINT, such as a band leg whose
    switch is open: it carries no current, and its gate-referred noise would be noise over nothing."""
    level = {"0": 0.0, "vdd": vdd, **point}
    return abs(level[tail.terminals["d"]] - level[tail.terminals["s"]]) < IDLE_VDS


def tail_noise_deck(env, at, point):
    """Each tail device that carries current alone, at the cycle's mean bias, its noise referred to its gate."""
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "vco_core tails, gate-referred noise")
    text += f"Vdd vdd 0 {vdd}\n"
    control = NOISE_START
    for index, (tail, bias) in enumerate(zip(at.core.tails, at.core.biases)):
        if idle(tail, point, vdd):
            continue
        nets = {}
        for pin in "dsb":
            net = tail.terminals[pin]
            if net == "0":
                nets[pin] = "0"
            elif net == "vdd":
                nets[pin] = "vdd"
            else:
                nets[pin] = f"t{index}{pin}"
                text += f"Vt{index}{pin} t{index}{pin} 0 {point[net]:.6f}\n"
        text += f"Vg{index} g{index} 0 dc {bias_level(at, bias):.6f} ac 1\n"
        if nets["d"] in ("0", "vdd"):
            raise NoiseError(f"tail {tail.path} has its drain on a supply")
        text += f"Ht{index} sense{index} 0 Vt{index}d 1\n"
        text += tail.lines(f"X{index}tail", [nets["d"], f"g{index}", nets["s"], nets["b"]])
        control += noise_sweep(f"sense{index}", f"Vg{index}", f"tail{index}", offset_sweep())
    return text + control + ".endc\n.end\n"


def vgm_noise_deck(env, trim, core):
    """Bias and trim DAC with the filters in (fast low), loaded by copies of the core's tails: noise on vgm and vpair."""
    vdd = spice.corner(env)["vdd"]
    text = spice.head(env, "vgm path noise")
    text += f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vfast fast 0 dc 0 ac 1
Xbias vdd 0 en i_cp i_dac i_buf vhold vvar bias
Xcpload i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbufload i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdac vdd 0 i_dac trim4 trim3 trim2 trim1 trim0 fast vgm vpair vgm_dac
"""
    for name, level in zip(core_deck.TRIM_PINS, core_deck.bits(trim, 5)):
        text += f"V{name} {name} 0 {vdd * level:.3f}\n"
    for index, (tail, bias) in enumerate(zip(core.tails, core.biases)):
        text += tail.lines(f"Xload{index}", ["vdd", bias, "0", "0"])
    control = "".join(noise_sweep(bias, "Vfast", bias, offset_sweep()) for bias in BIASES)
    return text + NOISE_START + control + ".endc\n.end\n"


def pump_noise_deck(env, vctrl, on):
    """Bias, pump and filter with vctrl held and sensed; both currents steered to vctrl or both away."""
    vdd = spice.corner(env)["vdd"]
    up, upb, dn, dnb = (vdd, 0, vdd, 0) if on else (0, vdd, 0, vdd)
    text = spice.head(env, "pump and filter noise into vctrl")
    text += f"""
Vdd vdd 0 {{vdd}}
{core_deck.bias_lines()}
Vup up 0 {up}
Vupb upb 0 {upb}
Vdn dn 0 {dn}
Vdnb dnb 0 {dnb}
Xcp vdd 0 i_cp up upb dn dnb vdd 0 vhold vctrl cp
Xlpf vctrl 0 lpf
Vsense vctrl 0 dc {vctrl:.6f} ac 1
Hsense sense 0 Vsense 1
"""
    high = f"lin 1 {PUMP_WHITE_HZ:.6g} {PUMP_WHITE_HZ:.6g}"
    return (text + NOISE_START + noise_sweep("sense", "Vsense", "pump", offset_sweep())
            + noise_sweep("sense", "Vsense", "pump_high", high) + ".endc\n.end\n")


# reading ngspice's results

def read_raw(path):
    """Vectors of an ASCII rawfile written by ngspice's `write`: name to real array."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        plot = next(l for l in lines if l.startswith("Plotname:"))
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII rawfile")
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: not a number in {line!r}")
    if "Noise Spectral Density" not in plot:
        raise NoiseError(f"{path}: holds {plot.split(':', 1)[1].strip()}, not noise densities")
    if len(numbers) != count * points or points < 1:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


GENERATOR = (
    re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__\w+$"),       # kit FET, all its sources
    re.compile(r"^onoise_r\.(.+)\.x\d+\.r[a-z]+$"),               # kit resistor, body and heads
    re.compile(r"^onoise_(?!r\.)([\w.]+)$"),                       # plain element
)


def by_device(vectors):
    """Output noise of each device, summing its parts; frequency and the total come along."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("noise results without frequency or onoise_spectrum")
    devices = {}
    for name, values in vectors.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        if name.endswith(("_1overf", "_thermal")):
            continue
        for pattern in GENERATOR:
            match = pattern.match(name)
            if match:
                device = match.group(1)
                devices[device] = devices.get(device, 0) + values
                break
    if not devices:
        raise NoiseError("no device noise in the results")
    total = sum(devices.values())
    spectrum = vectors["onoise_spectrum"]
    if not np.allclose(total, spectrum, rtol=0.02, atol=1e-40):
        raise NoiseError("device noise does not add up to the output noise")
    return vectors["frequency"], devices


def offset_devices(path):
    """Device noise of a sweep that must lie on NOISE_FREQS."""
    frequency, devices = by_device(read_raw(path))
    if frequency.shape != NOISE_FREQS.shape or not np.allclose(frequency, NOISE_FREQS, rtol=1e-6):
        raise NoiseError(f"{path}: the sweep is not on the offset grid")
    return devices


def carrier_devices(path):
    """Device noise at the one frequency of a sweep."""
    frequency, devices = by_device(read_raw(path))
    if frequency.size != 1:
        raise NoiseError(f"{path}: {frequency.size} frequencies, expected one")
    return {device: float(value[0]) for device, value in devices.items()}


# measurements on the kicked runs

def zero_crossings(t, outp, outn):
    """Both edges of outp - outn, in time order."""
    diff = np.asarray(outp, float) - np.asarray(outn, float)
    return np.sort(np.concatenate([measure.crossings(t, diff, 0.0, "rise"),
                                   measure.crossings(t, diff, 0.0, "fall")]))


def phase_steps(ref_edges, kicked_edges, times, frequency, look=LOOK):
    """Phase step of each kick, in rad: advance of the kicked edges over the reference edges.

    Both runs are the same deck until the first kick, so their edges pair by count. The shift
    is read over LOOK cycles just before the next kick (or the run's end), and the step of a
    kick is its shift less the one before it.
    """
    ref_edges = np.asarray(ref_edges, float)
    kicked_edges = np.asarray(kicked_edges, float)
    period = 1 / frequency
    count = min(ref_edges.size, kicked_edges.size)
    if count < 4:
        raise measure.MeasureError("too few zero crossings")
    ref_edges, delay = ref_edges[:count], kicked_edges[:count] - ref_edges[:count]
    before = ref_edges < times[0] - period / 4
    if not before.any() or np.max(np.abs(delay[before])) > 1e-3 * period:
        raise measure.MeasureError("the runs differ before the first kick")

    def shift(stop):
        window = (ref_edges > stop - look * period) & (ref_edges <= stop)
        if window.sum() < 2:
            raise measure.MeasureError(f"no zero crossings before {stop:g} s")
        return float(np.mean(delay[window]))

    times = np.asarray(times, float)
    ends = list(times[1:] - period / 4) + [ref_edges[-1]]
    shifts = [shift(times[0] - period / 4)] + [shift(end) for end in ends]
    steps = np.diff(shifts)
    if np.any(np.abs(steps) > period / 4):
        raise measure.MeasureError("a kick moved the phase by more than a quarter cycle")
    return -2 * math.pi * frequency * steps


def kick_phases(ref_edges, times, frequency):
    """Phase of each kick in the cycle, 0 to 2 pi from a rising zero crossing of outp - outn."""
    rises = np.asarray(ref_edges, float)
    phases = []
    for at in times:
        earlier = rises[rises <= at]
        if earlier.size == 0:
            raise measure.MeasureError(f"no rising crossing before the kick at {at:g} s")
        phases.append(2 * math.pi * ((at - earlier[-1]) * frequency % 1.0))
    return np.array(phases)


def kick_charges(t, ref_current, kicked_current, times, period):
    """Charge each kick put into the tank, C: the extra source current over one cycle about it.

    Over a whole cycle the tank's own displacement current through the kick capacitor sums to
    nothing in either run, so a phase shift between the runs does not leak into the charge.
    """
    t = np.asarray(t, float)
    extra = np.asarray(kicked_current, float) - np.interp(t, *ref_current)
    charges = []
    for at in times:
        charges.append(-measure.average(t, extra, at - period / 2, at + period / 2) * period)
    return np.array(charges)


def run_kicks(env, at, workdir, frequency, save):
    """The reference run, the 32 kicks, and one check run: CHECK_KICKS kicks of twice the
    size into outp, then as many of the normal size into outn, each at the times of the
    kicks run so that both read against the same reference."""
    period = 1 / frequency
    times, gap = kick_times(period)
    stop = times[-1] + gap
    check_p = times[:CHECK_KICKS]
    check_n = times[CHECK_KICKS:2 * CHECK_KICKS]
    check_stop = check_n[-1] + gap
    decks = {
        "isf_ref": isf_deck(env, at, stop, save),
        "isf_kick": isf_deck(env, at, stop, kicks_p=staircase(times, KICK_STEP_V)),
        "isf_check": isf_deck(env, at, check_stop, kicks_p=staircase(check_p, 2 * KICK_STEP_V),
                              kicks_n=staircase(check_n, KICK_STEP_V)),
    }
    spice.run_many([(deck, workdir / name, name) for name, deck in decks.items()])
    runs = {name: measure.load_wrdata(workdir / name / "kick.dat", 4) for name in decks}
    t_ref, (outp, outn, current_p, current_n) = runs["isf_ref"]
    ref_edges = zero_crossings(t_ref, outp, outn)
    diff = outp - outn
    rises = measure.crossings(t_ref, diff, 0.0, "rise")
    settled = rises[(rises > times[0] - 6 * period) & (rises < times[0])]
    f_ref = (settled.size - 1) / (settled[-1] - settled[0])

    early = measure.average(t_ref, np.abs(diff), settled[-4], settled[-1])
    late = measure.average(t_ref, np.abs(diff), rises[-4], rises[-1])
    if abs(late - early) > SETTLED * late:
        raise measure.MeasureError(f"the swing moves from {early:.4f} to {late:.4f} V: not settled before the kicks")
    result = {"frequency": f_ref, "rises": rises, "times": times}

    t, (kp, kn, kc_p, kc_n) = runs["isf_kick"]
    steps = phase_steps(ref_edges, zero_crossings(t, kp, kn), times, f_ref)
    charges = kick_charges(t, (t_ref, current_p), kc_p, times, 1 / f_ref)
    result["isf_kick"] = (kick_phases(rises, times, f_ref), steps, charges)

    t, (kp, kn, kc_p, kc_n) = runs["isf_check"]
    both = np.concatenate([check_p, check_n])
    steps = phase_steps(ref_edges, zero_crossings(t, kp, kn), both, f_ref)
    for name, kicks, part, ref_current, current in (
            ("isf_check", check_p, slice(0, CHECK_KICKS), current_p, kc_p),
            ("isf_mirror", check_n, slice(CHECK_KICKS, None), current_n, kc_n)):
        charges = kick_charges(t, (t_ref, ref_current), current, kicks, 1 / f_ref)
        result[name] = (kick_phases(rises, kicks, f_ref), steps[part], charges)

    if save:
        result["nodes"] = measure.load_wrdata(workdir / "isf_ref" / "nodes.dat", len(save))
    return result


def bias_points(t, columns, names, rises, before, count=BIAS_POINTS):
    """Node voltages at COUNT even phases of the last whole cycle before BEFORE."""
    rises = np.asarray(rises, float)
    cycle = rises[rises < before][-2:]
    if cycle.size < 2:
        raise measure.MeasureError("no whole cycle before the first kick")
    instants = cycle[0] + (cycle[1] - cycle[0]) * np.arange(count) / count
    points = []
    for at in instants:
        points.append({name: float(np.interp(at, t, column)) for name, column in zip(names, columns)})
    mean = {name: measure.average(t, column, cycle[0], cycle[1]) for name, column in zip(names, columns)}
    return points, mean


def common_mode(workdir, span=5e-9):
    """Mean of outp and outn over the last SPAN of the first run of a frequency deck."""
    t, (outp, outn) = measure.load_wrdata(workdir / "freq0.dat", 2)
    return measure.average(t, (outp + outn) / 2, t[-1] - span, t[-1])


def frequencies(workdir, count):
    """Tank frequency of each run of a frequency deck."""
    found = []
    for index in range(count):
        t, (outp, outn) = measure.load_wrdata(workdir / f"freq{index}.dat", 2)
        found.append(core_deck.tank_frequency(t, outp, outn))
    return found


def vgm_sensitivity(freqs, tails, idle=()):
    """df/dV of each bias port's tails together (by port), and of each tail alone (None for
    the IDLE ones), in Hz/V, from the runs of sensitivity_cases."""
    if len(freqs) != 1 + len(BIASES) + tails - len(set(idle)):
        raise measure.MeasureError(f"{len(freqs)} runs for {tails} tails, {len(set(idle))} of them idle")
    base = freqs[0]
    together = {bias: (f - base) / VGM_STEP for bias, f in zip(BIASES, freqs[1:])}
    alone = iter(freqs[1 + len(BIASES):])
    each = [None if j in idle else (next(alone) - base) / VGM_STEP for j in range(tails)]
    if together["vgm"] <= 0:
        raise measure.MeasureError("the frequency does not rise with vgm")
    if together["vpair"] == 0:
        raise measure.MeasureError("the frequency does not move with vpair")
    return together, each


def isf_harmonics(phases, most=phase_noise.HARMONICS):
    """Harmonics the kicks can pin down: none shorter than twice the widest gap between them."""
    phases = np.sort(np.mod(np.asarray(phases, float), 2 * math.pi))
    gap = np.max(np.diff(np.append(phases, phases[0] + 2 * math.pi)))
    harmonics = min(most, int(math.pi / gap))
    if harmonics < 3:
        raise measure.MeasureError(f"the kicks leave a gap of {gap:.2f} rad in the cycle")
    return harmonics


def estimate(env, band, trim, params, on_time):
    """Integer-mode random jitter at the corner of ENV at codes BAND and TRIM, as an estimate.

    PARAMS is the loop's LoopParams (pump current and Kvco), and ON_TIME the pump's mean
    on-time a cycle in lock, as the PFD run of the model bench measured it. Returns a dict
    of figures.
    """
    started = cpu_seconds()
    workdir = spice.corner(env)["dir"] / "noise"
    band_pins = core_deck.BAND_PINS
    core = core_deck.core_from(Path(spice.corner(env)["netlist"]).read_text(), band_pins)

    # vctrl at lock, from the frequency at mid vctrl and the loop's Kvco
    vgm, vpair, vvar = levels(env, workdir, trim)
    vdd = spice.corner(env)["vdd"]
    at = Setting(core, band, vgm, vpair, vvar, core_deck.VCTRL_MID, band_pins, vdd / 2 + 0.35)
    spice.run(frequency_deck(env, at, [[0.0] * len(core.tails)]), workdir / "mid", "mid")
    f_mid = frequencies(workdir / "mid", 1)[0]
    vctrl = float(np.clip(core_deck.VCTRL_MID + (TARGET_HZ - f_mid) / params.kvco,
                          core_deck.VCTRL_LOW, core_deck.VCTRL_HIGH))
    at = dataclasses.replace(at, vctrl=vctrl, common=common_mode(workdir / "mid"))

    # kicks, and the bias points of the unkicked cycle
    save = ["outp", "outn", *core.inner]
    f_lock = f_mid + params.kvco * (vctrl - core_deck.VCTRL_MID)
    kicks = run_kicks(env, at, workdir, f_lock, save)
    f0 = kicks["frequency"]
    phases, steps, charges = kicks["isf_kick"]
    h = steps / charges
    _, check_steps, check_charges = kicks["isf_check"]
    linearity = phase_noise.linearity(h[:CHECK_KICKS], check_steps / check_charges)
    t, columns = kicks["nodes"]
    points, mean = bias_points(t, columns, save, kicks["rises"], kicks["times"][0])

    # df/dvgm, then .noise at each bias point, the tails, the vgm path and the pump
    idle_tails = {k for k, tail in enumerate(core.tails) if idle(tail, mean, vdd)}
    cases = sensitivity_cases(core.biases, idle_tails)
    parts = range(0, len(cases), FREQUENCY_PART)
    jobs = [(frequency_deck(env, at, cases[k:k + FREQUENCY_PART], k), workdir / "freq", f"freq{k // FREQUENCY_PART}")
            for k in parts]
    jobs += [(core_noise_deck(env, at, point, f0), workdir / f"bias{k}", f"bias{k}") for k, point in enumerate(points)]
    jobs += [(tail_noise_deck(env, at, mean), workdir / "tails", "tails"),
             (vgm_noise_deck(env, trim, core), workdir / "vgm", "vgm"),
             (pump_noise_deck(env, vctrl, True), workdir / "pump_on", "pump_on"),
             (pump_noise_deck(env, vctrl, False), workdir / "pump_off", "pump_off")]
    spice.side_by_side([lambda job=job: spice.run(*job) for job in jobs])
    k_bias, k_tails = vgm_sensitivity(frequencies(workdir / "freq", len(cases)), len(core.tails), idle_tails)

    # oscillator: noise into the tank at each bias point, differential and common
    tails = {e.name.lower() for tail in core.tails for e in tail.fingers}
    offsets = NOISE_FREQS
    low = {"dm": [], "cm": []}
    carrier = {"dm": [], "cm": []}
    for k in range(len(points)):
        for mode in ("dm", "cm"):
            low[mode].append(offset_devices(workdir / f"bias{k}" / f"{mode}_low.raw"))
            carrier[mode].append(carrier_devices(workdir / f"bias{k}" / f"{mode}_carrier.raw"))
    isf = phase_noise.Isf(phases, h, harmonics=isf_harmonics(phases))
    mirror_phases, mirror_steps, mirror_charges = kicks["isf_mirror"]
    symmetry = phase_noise.mirror_error(isf, mirror_phases, mirror_steps / mirror_charges)
    oscillator = phase_noise.oscillator_phase_noise(isf, low, carrier, offsets, f0, exclude_low=tails)

    # bias paths: the DAC and filters through df/dvgm and df/dvpair, each tail through its own
    bias_noise = {}
    for bias in BIASES:
        devices = offset_devices(workdir / "vgm" / f"{bias}.raw")
        bias_noise[bias] = {f"{bias} {d}": phase_noise.frequency_to_phase(k_bias[bias], s, offsets)
                            for d, s in devices.items()}
    for index, (tail, bias, k_tail) in enumerate(zip(core.tails, core.biases, k_tails)):
        if index in idle_tails:
            continue
        offset_devices(workdir / "tails" / f"tail{index}.raw")
        density = read_raw(workdir / "tails" / f"tail{index}.raw")["inoise_spectrum"]
        bias_noise[bias][f"tail {tail.path}"] = phase_noise.frequency_to_phase(k_tail, density, offsets)

    # pump and filter resistor, on for the reset pulse of each cycle
    share = on_time * params.ref_hz
    on = offset_devices(workdir / "pump_on" / "pump.raw")
    on_high = carrier_devices(workdir / "pump_on" / "pump_high.raw")
    off = offset_devices(workdir / "pump_off" / "pump.raw")
    off_high = carrier_devices(workdir / "pump_off" / "pump_high.raw")
    if set(on) != set(off):
        raise NoiseError("the pump's two states list different devices")
    pump = {d: phase_noise.gated_current(share, on[d], on_high[d], off[d], off_high[d]) for d in on}

    names = {e.name.lower(): e.path for e in core.elements}
    groups = {
        "oscillator": {f"core {names.get(d, d)}": v for d, v in oscillator.items()},
        **bias_noise,
        "pump": {f"pump {d}": v for d, v in pump.items()},
    }
    result = phase_noise.jitter(params, offsets, groups)
    for bias in BIASES:
        tails_share = sum(share for group, device, share in result["sources"]
                          if group == bias and device.startswith("tail "))
        result[f"share_{bias}_tails_pct"] = tails_share
        result[f"share_{bias}_dac_pct"] = result[f"share_{bias}_pct"] - tails_share
    at_1mhz = int(np.argmin(np.abs(offsets - 1e6)))
    for group in ("oscillator", *BIASES):
        free = sum(groups[group].values())
        result["spectra"][f"{group}_free"] = free
        result[f"{group}_free_dbc_1mhz"] = 10 * math.log10(free[at_1mhz] / 2)
    result.update({
        "f0_ghz": f0 / 1e9,
        "vctrl_v": vctrl,
        "kvgm_ghz_per_v": k_bias["vgm"] / 1e9,
        "kvpair_ghz_per_v": k_bias["vpair"] / 1e9,
        "kvgm_tails_ghz_per_v": [k / 1e9 for k in k_tails if k is not None],
        "isf_rms_rad_per_fc": isf.rms * 1e-15,
        "isf_dc_rad_per_fc": isf.dc * 1e-15,
        "isf_linearity_pct": linearity,
        "isf_symmetry_pct": symmetry,
        "idle_tails": len(idle_tails),
        "kick_charge_fc": float(np.mean(charges)) * 1e15,
        "pump_on_ps": on_time * 1e12,
        "kicks": len(h),
        "bias_points": len(points),
        "cpu_s": cpu_seconds() - started,
    })
    return result


def cpu_seconds():
    """CPU of this process and of the ngspice runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
