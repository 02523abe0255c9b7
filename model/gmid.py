#!/usr/bin/env python3
"""gm/ID and gate delay tables of the SKY130 devices for sizing."""

import argparse
import csv
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sscg.limits.toml"

DEVICES = {
    "nfet_01v8": +1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8": -1,
}
LENGTHS = (0.15, 0.3, 0.5, 1.0)
WIDTH = 2.0
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.005
GM_ID_POINTS = (5, 10, 15, 20)
OP_VECTORS = ("id", "gm", "gds", "cgg", "vdsat")

PERIOD = 4e-9
EDGE = 100e-12
SETTLE = 10e-9
STOP = 20e-9
MAX_STEP = 1e-12


class TableError(RuntimeError):
    pass


# Corners

def corners():
    with open(LIMITS, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TableError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A"


def header(corner):
    """The same model includes that signoff writes for CORNER."""
    combined = kit() / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.exists():
            raise TableError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"


# gm/ID

def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def instance(device, length):
    return f"x{device}_{length:g}".replace(".", "p")


def vector(device, length, name):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}[{name}]"


def gmid_deck(corner):
    """One DC sweep for each polarity. The pfets have their source at ground and see negative VGS and VDS."""
    lines = [f"* gm/ID sweep, {corner['name']} corner", header(corner),
             "vgn gn 0 0", f"vdn dn 0 {VDS}", "vgp gp 0 0", f"vdp dp 0 {-VDS}"]
    for device, sign in DEVICES.items():
        gate, drain = ("gn", "dn") if sign > 0 else ("gp", "dp")
        for length in LENGTHS:
            lines.append(f"{instance(device, length)} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")

    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for sign, source, name in ((+1, "vgn", "n"), (-1, "vgp", "p")):
        names = [vector(device, length, op) for device, s in DEVICES.items() if s == sign
                 for length in LENGTHS for op in OP_VECTORS]
        lines.append("save " + " ".join(names))
        lines.append(f"dc {source} {min(0, sign * VGS_STOP)} {max(0, sign * VGS_STOP)} {VGS_STEP}")
        lines.append(f"wrdata sweep_{name}.txt " + " ".join(names))
        lines.append("reset")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_columns(vgs, drain_current, gm, gds, cgg, vdsat, width):
    """Table columns from the operating-point vectors of one sweep, by magnitude.

    The model's gm is checked against the slope of its own current, which catches a wrong
    vector or a swapped polarity before the table is written.
    """
    arrays = [np.abs(np.asarray(a, float)) for a in (vgs, drain_current, gm, gds, cgg, vdsat)]
    vgs, drain_current, gm, gds, cgg, vdsat = arrays
    if len({a.size for a in arrays}) != 1 or vgs.size < 10:
        raise TableError("sweep vectors differ in length or are too short")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise TableError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("VGS does not rise through the sweep")
    if np.any(drain_current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError("drain current, gds or cgg is zero somewhere in the sweep")

    # The model's gm is taken inside the source and drain resistance, so it reads up to 5 %
    # above the terminal slope of a short device at high current.
    slope = np.gradient(drain_current, vgs)
    checked = drain_current > 1e-3 * drain_current.max()
    mismatch = np.abs(gm[checked] / slope[checked] - 1)
    if np.median(mismatch) > 0.15:
        raise TableError(f"model gm differs from dID/dVGS by {100 * np.median(mismatch):.0f}% (median)")

    return {
        "vgs": vgs,
        "id_per_w": drain_current / width,
        "gm_id": gm / drain_current,
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * math.pi * cgg),
        "vdsat": vdsat,
    }


def at_gm_id(table, target):
    """Interpolate the table at gm/ID = TARGET on its strong-inversion branch.

    The branch runs down from the top of the sweep for as long as gm/ID keeps rising. Short
    pfets have a second bump in deep subthreshold, at currents no design uses, which this skips.
    Returns None where the branch never reaches TARGET.
    """
    gm_id = table["gm_id"]
    start = gm_id.size - 1
    while start > 0 and gm_id[start - 1] >= gm_id[start]:
        start -= 1
    branch = gm_id[start:]
    if not (branch.min() <= target <= branch.max()):
        return None

    # np.interp needs a rising abscissa
    return {name: float(np.interp(target, branch[::-1], values[start:][::-1]))
            for name, values in table.items()}


def read_sweep(path, sign):
    """Tables of every device of one polarity from its wrdata file, keyed by (device, length)."""
    devices = [(device, length) for device, s in DEVICES.items() if s == sign for length in LENGTHS]
    vgs, data = measure.load_wrdata(path, len(devices) * len(OP_VECTORS))
    if sign < 0:
        vgs, data = vgs[::-1], [values[::-1] for values in data]
    width = len(OP_VECTORS)
    return {key: gmid_columns(vgs, *data[width * index: width * (index + 1)], WIDTH)
            for index, key in enumerate(devices)}


def gmid_tables(corner, out):
    """Write one CSV a device and length, and the summary at the usual gm/ID points."""
    log = spice.run(gmid_deck(corner), out, "gmid")
    summary = []
    for sign, name in ((+1, "n"), (-1, "p")):
        for (device, length), table in read_sweep(out / f"sweep_{name}.txt", sign).items():
            write_csv(out / f"gmid_{device}_l{length:g}.csv", table.keys(), zip(*table.values()))
            for target in GM_ID_POINTS:
                point = at_gm_id(table, target)
                summary.append([device, length, target] +
                               ([point["vgs"], point["id_per_w"], point["ft_hz"], point["gm_gds"]]
                                if point else ["", "", "", ""]))
    write_csv(out / "gmid_summary.csv", ["device", "l_um", "gm_id", "vgs", "id_per_w", "ft_hz", "gm_gds"],
              summary)
    return log, summary


# Delays

KIT_CELLS = ("inv_1", "inv_4", "buf_2")
HAND_INVERTER = """.subckt inv_hand a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 {n}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 {p}
.ends
""".format(n=junctions(1), p=junctions(2))


def gate(name, cell, inp, out):
    if cell == "inv_hand":
        return f"x{name} {inp} {out} vdd 0 inv_hand"
    return f"x{name} {inp} 0 0 vdd vdd {out} sky130_fd_sc_hd__{cell}"


def fo4_chain(cell):
    """Two shaping stages and the measured stage, each driving four copies of CELL."""
    lines = [f"r{cell}_source pulse {cell}_in 50"]
    nodes = [f"{cell}_in", f"{cell}_a", f"{cell}_b", f"{cell}_y"]
    for stage, (inp, out) in enumerate(zip(nodes, nodes[1:])):
        lines.append(gate(f"{cell}_stage{stage}", cell, inp, out))
        for load in range(3 if stage < 2 else 4):
            lines.append(gate(f"{cell}_load{stage}_{load}", cell, out, f"{cell}_dummy{stage}_{load}"))
    return lines


def flop_chain():
    """Toggle flop: the clock is shaped by inv_1 stages and Q drives four inv_1, one of which closes the loop."""
    lines = ["rclk_source pulse clk_in 50", gate("clk_stage0", "inv_1", "clk_in", "clk_a"),
             gate("clk_stage1", "inv_1", "clk_a", "clk")]
    for load in range(3):
        lines.append(gate(f"clk_load0_{load}", "inv_1", "clk_a", f"clk_dummy0_{load}"))
        lines.append(gate(f"clk_load1_{load}", "inv_1", "clk", f"clk_dummy1_{load}"))
    lines.append("xdff clk d reset_b 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1")
    lines.append(gate("toggle", "inv_1", "q", "d"))
    for load in range(3):
        lines.append(gate(f"q_load{load}", "inv_1", "q", f"q_dummy{load}"))
    return lines


def delay_deck(corner):
    vdd = corner["vdd"]
    lines = [f"* gate delays, {corner['name']} corner", header(corner),
             f".include {kit() / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}",
             HAND_INVERTER,
             f"vdd vdd 0 {vdd}",
             f"vpulse pulse 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             f"vreset reset_source 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4g} {vdd})",
             "rreset reset_source reset_b 50"]
    for cell in KIT_CELLS + ("inv_hand",):
        lines += fo4_chain(cell)
    lines += flop_chain()
    probes = [f"v({cell}_b) v({cell}_y)" for cell in KIT_CELLS + ("inv_hand",)] + ["v(clk) v(q)"]
    lines += [".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}",
              "wrdata delays.txt " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay(t, vin, vout, level, out_edge, in_edge=None, after=0.0):
    """Time from the last input crossing to the first OUT_EDGE output crossing after AFTER.

    IN_EDGE limits the input to one direction (a clock); by default either one counts,
    so inverting and non-inverting gates are measured alike.
    """
    outputs = measure.crossings(t, vout, level, out_edge)
    outputs = outputs[outputs > after]
    if outputs.size == 0:
        raise TableError(f"no {out_edge} output edge after {after:g} s")
    edges = ("rise", "fall") if in_edge is None else (in_edge,)
    inputs = np.concatenate([measure.crossings(t, vin, level, edge) for edge in edges])
    inputs = inputs[inputs < outputs[0]]
    if inputs.size == 0:
        raise TableError(f"no input edge before the output edge at {outputs[0]:g} s")
    return float(outputs[0] - inputs.max())


def transition(t, v, vdd, edge, after=0.0):
    """20 to 80 % transition time of the first EDGE after AFTER."""
    low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    starts = measure.crossings(t, v, low, edge)
    starts = starts[starts > after]
    if starts.size == 0:
        raise TableError(f"no {edge} edge after {after:g} s")
    ends = measure.crossings(t, v, high, edge)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise TableError(f"{edge} edge at {starts[0]:g} s never completes")
    return float(ends[0] - starts[0])


DELAY_ROWS = [(f"sky130_fd_sc_hd__{cell}", f"4 x {cell}", None) for cell in KIT_CELLS] + [
    ("inv_hand n 1/0.15 p 2/0.15", "4 x inv_hand", None),
    ("sky130_fd_sc_hd__dfrtp_1 clock to Q", "4 x inv_1", "rise"),
]


def read_delays(path, vdd):
    """Delay rows from the wrdata file, one input and output pair a row."""
    t, signals = measure.load_wrdata(path, 2 * len(DELAY_ROWS))
    rows = []
    for index, (name, load, in_edge) in enumerate(DELAY_ROWS):
        vin, vout = signals[2 * index], signals[2 * index + 1]
        figures = [delay(t, vin, vout, vdd / 2, "rise", in_edge, SETTLE),
                   delay(t, vin, vout, vdd / 2, "fall", in_edge, SETTLE),
                   transition(t, vout, vdd, "rise", SETTLE),
                   transition(t, vout, vdd, "fall", SETTLE)]
        rows.append([name, load, vdd] + [round(1e12 * f, 2) for f in figures])
    return rows


def delay_table(corner, out):
    log = spice.run(delay_deck(corner), out, "delays")
    rows = read_delays(out / "delays.txt", corner["vdd"])
    write_csv(out / "delays.csv", ["cell", "load", "vdd", "tpd_rise_ps", "tpd_fall_ps", "tr_ps", "tf_ps"], rows)
    return log, rows


def write_csv(path, names, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(list(names))
        for row in rows:
            writer.writerow([f"{x:.5g}" if isinstance(x, (float, np.floating)) else x for x in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(corners()))
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args(argv)
    corner = corners()[args.corner]
    out = Path(args.out).resolve() / args.corner
    out.mkdir(parents=True, exist_ok=True)

    _, summary = gmid_tables(corner, out)
    _, delays = delay_table(corner, out)

    print(f"{args.corner}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C")
    print(f"{'device':15} {'L':>5} {'gm/ID':>5} {'VGS':>6} {'ID/W uA/um':>10} {'fT GHz':>7} {'gm/gds':>7}")
    for device, length, target, vgs, id_per_w, ft, gain in summary:
        if vgs == "":
            print(f"{device:15} {length:5} {target:5}    not reached")
        else:
            print(f"{device:15} {length:5} {target:5} {vgs:6.3f} {1e6 * id_per_w:10.4g} {ft / 1e9:7.2f} {gain:7.1f}")
    print(f"{'cell':36} {'tpLH':>6} {'tpHL':>6} {'tr':>6} {'tf':>6}  ps")
    for name, load, vdd, rise, fall, tr, tf in delays:
        print(f"{name:36} {rise:6.1f} {fall:6.1f} {tr:6.1f} {tf:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
