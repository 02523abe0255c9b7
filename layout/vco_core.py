#!/usr/bin/env python3
"""Layout of the oscillator core vco_core, drawn with gdstk on the sky130 layer rules."""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import passives  # noqa: E402

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
NAME = {number: name for name, number in LAYER.items()}
METALS = ["li", "met1", "met2", "met3", "met4"]
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut, its size, landing pads below and above; met3 and met4 pads are 0.5 for their minimum area
CUT = {
    "met1": ("mcon", 0.17, 0.33, 0.32),
    "met2": ("via1", 0.15, 0.32, 0.32),
    "met3": ("via2", 0.2, 0.37, 0.5),
    "met4": ("via3", 0.2, 0.5, 0.5),
}

SD = 0.29
DEVICES = {}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1, layer)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with as many cuts as fit, centred."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, x, y, low, high):
        """A stack of single cuts from metal low up to metal high, centred on (x, y)."""
        x, y = snap(x), snap(y)
        for lower, upper in zip(METALS[METALS.index(low):], METALS[METALS.index(low) + 1:METALS.index(high) + 1]):
            cut, size, pad_low, pad_high = CUT[upper]
            self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for layer, pad in ((lower, pad_low), (upper, pad_high)):
                self.rect(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def wire(self, layer, points, width):
        """Manhattan path of rectangles through points, square ends reaching past each point by width/2."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, layer, text, x, y):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def place(self, cell, x, y, mirror=False):
        """Reference cell with its origin at (x, y), mirrored about its own vertical axis if asked."""
        turn = {"rotation": math.pi, "x_reflection": True} if mirror else {}
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), **turn))


def moved(pin, x, y, mirror=False):
    """A pin of a cell placed at (x, y), mirrored about its own vertical axis if asked."""
    x0, y0, x1, y1, layer = pin
    layer = NAME.get(layer, layer)
    if mirror:
        x0, x1 = -x1, -x0
    return (snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y), layer)


def centre(pin):
    return ((pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)


# devices

def mos(name, kind, finger, length, fingers, split=False):
    """Multi-finger MOS with shared diffusion: sources on a met1 bus below, drains above, gate pads on li at both ends.

    With split, met1 covers each source strip over the lower half of the finger and each drain strip
    over the upper half, so that no source strap faces a drain strap on met1.
    Returns (cell, pins, box) with the diffusion's lower left corner at the origin.
    """
    if name in DEVICES:
        return DEVICES[name]
    draw = Drawing(name)
    pitch = length + SD
    width = fingers * length + (fingers + 1) * SD
    draw.rect("diff", 0, 0, width, finger)
    implant = "psdm" if kind == "pfet" else "nsdm"
    draw.rect(implant, -0.125, -0.125, width + 0.125, finger + 0.125)
    if kind == "lvt":
        draw.rect("lvtn", -0.18, -0.18, width + 0.18, finger + 0.18)
    if kind == "pfet":
        draw.rect("nwell", -0.2, -0.2, width + 0.2, finger + 0.2)

    # gates and their bar
    bar = finger + 0.25
    for index in range(fingers):
        x = SD + index * pitch
        draw.rect("poly", x, -0.13, x + length, bar + 0.37)
    draw.rect("poly", -0.3, bar, width + 0.3, bar + 0.37)
    draw.rect("npc", -0.4, bar - 0.05, width + 0.4, bar + 0.42)
    draw.cuts("licon", -0.22, bar + 0.1, width + 0.22, bar + 0.27, 0.17, 0.17)
    draw.rect("li", -0.8, bar + 0.1, width + 0.8, bar + 0.27)
    pins = {}
    for side, x in (("gl", -0.63), ("g", width + 0.63)):
        draw.via(x, bar + 0.185, "li", "met1")
        pins[side] = (snap(x - 0.16), snap(bar + 0.025), snap(x + 0.16), snap(bar + 0.345), "met1")

    # diffusion strips, sources down and drains up
    rows = int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    low = snap((finger - (rows - 1) * 0.34 - 0.17) / 2)
    source_bus = (-0.85, -0.35)
    drain_bus = (bar + 0.6, bar + 1.1)
    for index in range(fingers + 1):
        x = index * pitch + SD / 2
        for row in range(rows):
            draw.rect("licon", x - 0.085, low + row * 0.34, x + 0.085, low + row * 0.34 + 0.17)
        top = low + (rows - 1) * 0.34 + 0.17
        draw.rect("li", x - 0.085, low - 0.08, x + 0.085, top + 0.08)
        lower, upper = low - 0.08, top + 0.08
        if split:
            middle = low + (rows // 2) * 0.34 - 0.085
            lower, upper = (lower, middle - 0.1) if index % 2 == 0 else (middle + 0.1, upper)
        draw.cuts("mcon", x - 0.085, lower, x + 0.085, upper, 0.17, 0.19)
        if index % 2 == 0:
            draw.rect("met1", x - 0.115, source_bus[0], x + 0.115, upper + 0.06)
        else:
            draw.rect("met1", x - 0.115, lower - 0.06, x + 0.115, drain_bus[1])
    last_source = (fingers // 2 * 2) * pitch + SD / 2
    last_drain = ((fingers - 1) // 2 * 2 + 1) * pitch + SD / 2
    pins["s"] = draw.rect("met1", SD / 2 - 0.115, source_bus[0], last_source + 0.115, source_bus[1])
    pins["d"] = draw.rect("met1", pitch + SD / 2 - 0.115, drain_bus[0], last_drain + 0.115, drain_bus[1])
    box = (-0.8 - 0.2, source_bus[0], width + 1.0, drain_bus[1])
    DEVICES[name] = (draw.cell, pins, box)
    return DEVICES[name]


def tap(draw, kind, x0, y0, x1, y1):
    """Substrate (ptap) or nwell (ntap) contact strip with its met1 cover; returns the met1 box."""
    draw.rect("tap", x0, y0, x1, y1)
    draw.rect("psdm" if kind == "ptap" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "ntap":
        draw.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    draw.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    draw.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    draw.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
    return draw.rect("met1", x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)


def mirror_pair(draw, cell, pins, x, y, width=None):
    """Place cell at x (left half) and its mirror image at -x; returns the pins of both.

    Given its width, the left copy is the mirrored one instead, over the same span.
    """
    if width is None:
        draw.place(cell, x, y)
        draw.place(cell, -x, y, mirror=True)
        return ({name: moved(pin, x, y) for name, pin in pins.items()},
                {name: moved(pin, -x, y, mirror=True) for name, pin in pins.items()})
    draw.place(cell, x + width, y, mirror=True)
    draw.place(cell, -x - width, y)
    return ({name: moved(pin, x + width, y, mirror=True) for name, pin in pins.items()},
            {name: moved(pin, -x - width, y) for name, pin in pins.items()})


def join(draw, layer, a, b):
    """Rectangle spanning two boxes."""
    return draw.rect(layer, min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def finished(draw, pins):
    """Label a block's pins, so that the block can be checked on its own; returns (cell, pins)."""
    for name, box in pins.items():
        x, y = centre(box)
        draw.label(box[4], name, x, y)
    return draw.cell, pins


# blocks

def ota(outputs="top"):
    """Resistor-loaded differential pair of the gyrator, symmetric about x = 0, input gates on met2 at the sides.

    The drains leave on met3, either up through the top edge or out at the sides.
    """
    draw = Drawing(f"vco_ota_{outputs}")
    tail, tail_pins, tail_box = mos("ota_tail", "nfet", 7.0, 0.5, 25)
    pair, pair_pins, _ = mos("ota_pair", "lvt", 10.0, 0.15, 8)
    load, load_pins, load_size = passives.res_high_po(1.41, 1.40)
    pins = {}

    # tail halves on a ptap strip
    edge = 23.0
    ground = tap(draw, "ptap", -edge, -0.2, edge, 0.21)
    left, right = mirror_pair(draw, tail, tail_pins, -(0.3 + tail_box[2]), 1.5)
    draw.rect("met1", -edge + 0.03, ground[1], edge - 0.03, left["s"][3])
    join(draw, "met1", left["d"], right["d"])
    vgm = join(draw, "met1", left["g"], right["g"])
    draw.via(0, centre(vgm)[1], "met1", "met2")
    pins["vgm"] = draw.rect("met2", -0.16, -0.5, 0.16, centre(vgm)[1] + 0.16)
    pins["vss"] = ground

    # input pair on the tail's drain bus
    pair_y = left["d"][1] + 0.85
    inputs = mirror_pair(draw, pair, pair_pins, -5.5, pair_y)
    load_y = inputs[0]["d"][3] - 0.15
    for device, gate, drain, sign in ((inputs[0], "inp", "outn", -1), (inputs[1], "inn", "outp", 1)):
        x, y = centre(device["gl"])
        draw.via(x, y, "met1", "met2")
        pins[gate] = draw.rect("met2", x, y - 0.16, sign * edge, y + 0.16)
        if outputs == "top":
            x = sign * 2.3
            draw.via(x, centre(device["d"])[1], "met1", "met3")
            pins[drain] = draw.rect("met3", x - 0.25, centre(device["d"])[1], x + 0.25, 28.0)
        else:
            x = device["d"][0] + 0.2 if sign < 0 else device["d"][2] - 0.2
            draw.via(x, centre(device["d"])[1], "met1", "met3")
            draw.rect("met3", x - 0.25, centre(device["d"])[1], x + 0.25, 22.75)
            pins[drain] = draw.rect("met3", x, 22.25, sign * edge, 22.75)

        # load from the drain up to the vdd bar
        bus_x = centre(device["d"])[0]
        draw.place(load, bus_x - load_size[0] / 2, load_y + 0.3)
        anchor = moved(load_pins["a"], bus_x - load_size[0] / 2, load_y + 0.3)
        join(draw, "met1", device["d"], anchor)

        # ptap beside the input device
        outer = sign * (abs(centre(device["gl"])[0]) + 1.0)
        tap(draw, "ptap", outer - 0.205, pair_y, outer + 0.205, pair_y + 10.0)
        draw.via(outer, pair_y + 0.5, "met1", "met2")
        draw.via(outer, 0.0, "met1", "met2")
        draw.rect("met2", outer - 0.16, 0.0, outer + 0.16, pair_y + 0.5)
    top_pin = moved(load_pins["b"], 0, load_y + 0.3)
    pins["vdd"] = draw.rect("met1", -edge, top_pin[1] + 0.5, edge, top_pin[3])
    return finished(draw, pins)


def inverter(draw, nmos, pmos, x, top):
    """nfet under a flipped pfet whose drain bus lands on the nfet's; top is the pfet's source (vdd) bus top.

    Returns the pins of the pair: in, out, vss, vdd.
    """
    (ncell, npins, _), nwidth = nmos
    (pcell, ppins, _), pwidth = pmos
    pfet_y = top - 0.85
    nfet_y = pfet_y - nwidth - pwidth - 2.2
    draw.place(ncell, x, nfet_y)
    draw.cell.add(gdstk.Reference(pcell, (snap(x), snap(pfet_y)), x_reflection=True))
    n = {name: moved(pin, x, nfet_y) for name, pin in npins.items()}
    p = {name: (pin[0] + x, pfet_y - pin[3], pin[2] + x, pfet_y - pin[1], pin[4]) for name, pin in ppins.items()}
    gate = join(draw, "met1", n["gl"], p["gl"])
    return {"in": gate, "out": n["d"], "vss": n["s"], "vdd": p["s"]}


def rf_bank():
    """One side's feedback resistor: fixed leg, and four legs each through a pfet switch to the tank.

    Columns run from the band inverter at the bottom through the switch to the leg's resistor; the legs
    meet on the a bar at the top, the switches' sources on the b bar. Origin at the lower left, the
    inner side (fixed leg) at the right.
    """
    draw = Drawing("vco_rf_bank")
    legs = [(0, 9.65, 2, 1, 1.0, 0.5), (1, 4.35, 4, 1, 1.0, 0.5), (2, 1.655, 4, 2, 1.0, 0.5), (3, 0.725, 5, 4, 2.0, 1.0)]
    pins = {}
    pfet_top = 7.5
    switch_y = pfet_top + 0.5 + 0.41 + 0.3 + 0.85
    resistor_top = switch_y + 9.6 + 22.69
    x = 0.0
    tops, sources, columns = [], [], []
    for bit, length, finger, fingers, pwidth, nwidth in legs:
        switch = mos(f"rf_switch{bit}", "pfet", finger, 0.15, fingers, split=True)
        nmos = (mos(f"rf_driver_n{bit}", "nfet", nwidth, 0.15, 1), nwidth)
        pmos = (mos(f"rf_driver_p{bit}", "pfet", pwidth, 0.15, 1), pwidth)
        resistor = passives.res_high_po(1.41, length)
        width = max(switch[2][2] - switch[2][0], 2.73, resistor[2][0])
        left = x + 1.0
        columns.append(left)

        # band inverter
        driver = inverter(draw, nmos, pmos, left, pfet_top)
        draw.rect("met1", driver["vss"][0], 0.2, driver["vss"][2], driver["vss"][3])
        pins[f"band{bit}"] = draw.rect("met2", driver["in"][0], 0.0, driver["in"][2], driver["in"][1] + 0.32)
        draw.via(centre(driver["in"])[0], driver["in"][1] + 0.16, "met1", "met2")

        # switch, gate from the inverter on met2
        draw.place(switch[0], left, switch_y)
        device = {name: moved(pin, left, switch_y) for name, pin in switch[1].items()}
        out_x, out_y = centre(driver["out"])
        gate_x, gate_y = centre(device["gl"])
        draw.via(out_x, out_y, "met1", "met2")
        draw.via(gate_x, gate_y, "met1", "met2")
        draw.wire("met2", [(out_x, out_y), (out_x, gate_y), (gate_x, gate_y)], 0.32)
        sources.append(device["s"])

        # leg resistor above its switch
        resistor_x = left + (switch[2][2] - switch[2][0]) / 2 - 1.0 - resistor[2][0] / 2
        resistor_y = resistor_top - resistor[2][1]
        draw.place(resistor[0], resistor_x, resistor_y)
        join(draw, "met1", device["d"], moved(resistor[1]["a"], resistor_x, resistor_y))
        tops.append(moved(resistor[1]["b"], resistor_x, resistor_y))
        x += width + 0.8

    # fixed leg at the inner side, down to the b bar
    fixed = passives.res_high_po(1.41, 7.1)
    fixed_x, fixed_y = x + 0.8, resistor_top - fixed[2][1]
    draw.place(fixed[0], fixed_x, fixed_y)
    bottom = moved(fixed[1]["a"], fixed_x, fixed_y)
    tops.append(moved(fixed[1]["b"], fixed_x, fixed_y))
    pins["b"] = draw.rect("met1", sources[0][0], sources[0][1], bottom[2], sources[0][3])
    draw.rect("met1", bottom[0], sources[0][1], bottom[2], bottom[3])
    pins["a"] = draw.rect("met1", tops[0][0], tops[0][1] + 0.6, tops[-1][2], tops[0][3])

    # supplies: ptap under the inverters, ntap over their pfets in the switches' nwell
    pins["vss"] = tap(draw, "ptap", 0.3, 0.0, x, 0.41)
    well = tap(draw, "ntap", 0.5, pfet_top + 0.5, x - 0.5, pfet_top + 0.91)
    draw.rect("nwell", 0.3, pfet_top - 3.25, x - 0.3, switch_y + 8.2)
    for left in columns:
        draw.rect("met1", left + SD / 2 - 0.115, pfet_top - 0.5, left + SD / 2 + 0.115, well[3])
    pins["vdd"] = well
    return finished(draw, pins)


def row(draw, devices, y):
    """Devices side by side, centred on x = 0, with a ptap strip in every gap and at both ends.

    The strips keep every n-diffusion within 15 um of a substrate tap (LU.2). The sources and the
    strips share a met1 bar at the source buses. Returns each device's pins, the strips' x and the bar.
    """
    gap = 1.2
    width = sum(box[2] - box[0] for _, _, box in devices) + gap * (len(devices) + 1)
    height = max(box[3] for _, _, box in devices) - 1.35
    x = -width / 2 + gap
    placed, strips = [], []
    for cell, pins, box in devices:
        origin = x - box[0]
        draw.place(cell, origin, y)
        placed.append({name: moved(pin, origin, y) for name, pin in pins.items()})
        strips.append(x - gap / 2)
        x += box[2] - box[0] + gap
    strips.append(x - gap / 2)
    for strip in strips:
        tap(draw, "ptap", strip - 0.205, y, strip + 0.205, y + height)
        draw.rect("met1", strip - 0.175, y - 0.85, strip + 0.175, y + 0.1)
    bar = draw.rect("met1", strips[0] - 0.175, y - 0.85, strips[-1] + 0.175, y - 0.35)
    return placed, strips, bar


def pair_tail():
    """Tail of the cross-coupled pair: 20 units on vpair, and four band legs each behind its switch to xtail."""
    draw = Drawing("pair_tail")
    unit = mos("tail_unit", "nfet", 32.0, 2.0, 10)
    legs = [unit, mos("tail_leg2", "nfet", 32.0, 2.0, 5), mos("tail_leg1", "nfet", 20.0, 2.0, 4),
            mos("tail_leg0", "nfet", 20.0, 2.0, 2)]
    switches = [mos("tail_switch3", "nfet", 4.0, 0.15, 4), mos("tail_switch2", "nfet", 4.0, 0.15, 2),
                mos("tail_switch1", "nfet", 4.0, 0.15, 1), mos("tail_switch0", "nfet", 2.0, 0.15, 1)]
    pins = {}

    # units below, legs above, each row with its own vss bar and vpair bar on met2
    units, unit_strips, unit_bar = row(draw, [unit, unit], 0.0)
    leg_y = 32.0 + 1.35 + 0.5 + 0.85
    leg_pins, leg_strips, leg_bar = row(draw, legs, leg_y)
    edge = min(unit_strips[0], leg_strips[0]) - 0.5
    for placed in (units, leg_pins):
        pads = [device[side] for device in placed for side in ("gl", "g")]
        level = max(centre(pad)[1] for pad in pads)
        for pad in pads:
            x, y = centre(pad)
            draw.via(x, y, "met1", "met2")
            draw.rect("met2", x - 0.16, y, x + 0.16, level)
        draw.rect("met2", edge - 0.16, level - 0.16, pads[-1][2], level + 0.16)
    pins["vpair"] = draw.rect("met2", edge - 0.16, centre(units[0]["g"])[1] - 0.16, edge + 0.16, leg_y + 32.6)
    draw.rect("met1", min(unit_strips[0], leg_strips[0]) - 0.175, unit_bar[1], unit_strips[0] + 0.175, unit_bar[3])
    draw.rect("met1", leg_strips[0] - 0.175, unit_bar[1], leg_strips[0] + 0.175, leg_bar[3])
    pins["vss"] = leg_bar

    # units' drains joined, then lifted to the xtail bar on met3
    drains = join(draw, "met1", units[0]["d"], units[1]["d"])

    # switches on their legs' drains
    top = leg_y + 32.0 + 1.35 + 0.85 + 4.0 + 1.35
    switch_pins = []
    for (cell, spins, box), leg in zip(switches, leg_pins):
        x = centre(leg["d"])[0] - (box[0] + box[2]) / 2
        y = leg["d"][3] + 0.85
        draw.place(cell, x, y)
        switch = {name: moved(pin, x, y) for name, pin in spins.items()}
        join(draw, "met1", switch["s"], leg["d"])
        draw.rect("met1", switch["d"][0], switch["d"][1], switch["d"][2], top)
        switch_pins.append(switch)
    xtail = draw.rect("met1", switch_pins[0]["d"][0], top - 0.5, switch_pins[-1]["d"][2], top)
    for x in (-12.0, 12.0):
        draw.via(x, centre(drains)[1], "met1", "met3")
        draw.rect("met3", x - 0.25, centre(drains)[1], x + 0.25, top - 0.25)
        draw.via(x, top - 0.25, "met1", "met3")
    pins["xtail"] = xtail

    # band gates up past the xtail bar
    for bit, switch in zip((3, 2, 1, 0), switch_pins):
        x, y = centre(switch["g"])
        draw.via(x, y, "met1", "met3")
        pins[f"band{bit}"] = draw.rect("met3", x - 0.25, y, x + 0.25, top + 1.0)
    return finished(draw, pins)


def cross_pair():
    """Cross-coupled pair with its load resistors; the left device drives outp, the right one outn."""
    draw = Drawing("cross_pair")
    device, device_pins, device_box = mos("pair_nfet", "nfet", 10.0, 0.15, 4)
    load, load_pins, load_size = passives.res_high_po(1.41, 4.4)
    pins = {}
    left, right = mirror_pair(draw, device, device_pins, -(device_box[2] - 1.0 + 1.6), 0.0)
    pins["xtail"] = join(draw, "met1", left["s"], right["s"])

    # gates crossed: outn to the left gate on met2, outp to the right gate on met3
    jog = left["g"][1] - 0.7
    (lx, ly), (rx, ry) = centre(left["g"]), centre(right["g"])
    (ldx, ldy), (rdx, rdy) = centre(left["d"]), centre(right["d"])
    draw.via(lx, ly, "met1", "met2")
    draw.via(rdx, rdy, "met1", "met2")
    draw.wire("met2", [(lx, ly), (lx, jog), (rdx, jog), (rdx, rdy)], 0.32)
    draw.via(rx, ry, "met1", "met3")
    draw.via(ldx, ldy, "met1", "met3")
    draw.wire("met3", [(rx, ry), (rx, jog), (ldx, jog), (ldx, ldy)], 0.4)

    # loads over the drains
    tops = []
    for side, drain in (("outp", left["d"]), ("outn", right["d"])):
        x, y = centre(drain)[0] - load_size[0] / 2, drain[3] + 0.5
        draw.place(load, x, y)
        join(draw, "met1", drain, moved(load_pins["a"], x, y))
        tops.append(moved(load_pins["b"], x, y))
        pins[side] = drain
    edge = abs(left["gl"][0]) + 1.4
    pins["vdd"] = draw.rect("met1", -edge, tops[0][1] + 0.6, edge, tops[0][3])

    # ptap strips at the sides, joined under the tail bus
    for x in (-edge + 0.4, edge - 0.4):
        tap(draw, "ptap", x - 0.205, 0.0, x + 0.205, 10.0)
        draw.rect("met1", x - 0.175, -1.6, x + 0.175, 0.1)
    pins["vss"] = draw.rect("met1", -edge + 0.225, -1.6, edge - 0.225, -1.2)
    return finished(draw, pins)


def switched_cap(bit, w, l, finger, fingers, segments):
    """One switched capacitor over its nfet switch and bottom-plate resistor; the row below supplies the ptap.

    Origin at the lower left; the gate leaves on met3 at the bottom, the top plate is the met4 pin.
    The resistor is an even number of 5 um segments, so that both of its ends are at the bottom.
    """
    draw = Drawing(f"switched_cap{bit}")
    switch, switch_pins, switch_box = mos(f"cap_switch{bit}", "nfet", finger, 0.15, fingers)
    bleed, bleed_pins, bleed_size = passives.res_high_po(0.35, 5 * segments, segments, gap=0.25)
    cap, cap_pins, cap_size = passives.mim(w, l)
    width = max(cap_size[0], 6.6)
    pins = {}

    draw.place(switch, 1.2, 1.6)
    device = {name: moved(pin, 1.2, 1.6) for name, pin in switch_pins.items()}
    draw.rect("met1", device["s"][0], 0.03, device["s"][2], device["s"][3])
    gate_x, gate_y = centre(device["gl"])
    draw.via(gate_x, gate_y, "met1", "met3")
    pins["gate"] = draw.rect("met3", gate_x - 0.25, 0.0, gate_x + 0.25, gate_y)

    bleed_x = width - 0.3 - bleed_size[0]
    draw.place(bleed, bleed_x, 1.0)
    ends = {name: moved(pin, bleed_x, 1.0) for name, pin in bleed_pins.items()}
    draw.rect("met1", ends["a"][0], 0.03, ends["a"][2], ends["a"][3])

    # bottom plate node: switch drain, resistor head and the plate's strip
    cap_y = 11.2
    draw.place(cap, width - cap_size[0], cap_y)
    plate = moved(cap_pins["bottom3"], width - cap_size[0], cap_y)
    drain_x, drain_y = centre(device["d"])
    head_x = centre(ends["b"])[0]
    draw.via(drain_x, drain_y, "met1", "met2")
    draw.via(head_x, 2.8, "met1", "met2")
    draw.via(width - 0.25, 2.8, "met2", "met3")
    draw.wire("met2", [(drain_x, drain_y), (drain_x, 2.8), (width - 0.25, 2.8)], 0.32)
    draw.rect("met3", plate[0], 2.55, plate[2], plate[1] + 0.5)
    pins["top"] = moved(cap_pins["top"], width - cap_size[0], cap_y)
    return draw.cell, pins, (width, cap_y + cap_size[1])


def band_caps():
    """Gyrator capacitor Cb and the switched capacitors to vss on bp (left) and bn (right).

    OTA1's drains arrive crossed from below on met4 (bn at the left, bp at the right): bp lands on Cb's
    top plate and bn on its met3 bottom plate, so that Cb itself makes the crossing.
    """
    draw = Drawing("band_caps")
    # tall in the lower row, wide and short in the upper one, which sits under OTA2
    # The outer one is kept to l=3.65 so that its plates clear the bp and bn vias at the turn.
    # bleeds of eight segments, six in the narrow bit 0 cell
    units = {3: switched_cap(3, 9.2, 18.4, 5.0, 2, 8), 2: switched_cap(2, 6.5, 13.0, 5.0, 1, 8),
             1: switched_cap(1, 9.2, 4.6, 2.5, 1, 8), 0: switched_cap(0, 5.6, 3.65, 1.3, 1, 6)}
    gap = 1.5
    pins = {}
    tracks = {3: -1.0, 2: -1.8, 1: 32.0, 0: 32.8}
    upper_y = 34.6
    edge = 29.5

    # gyrator capacitor at the centre of the upper row
    cb, cb_pins, cb_size = passives.mim(10.5, 10.5)
    cb_x = -(cb_pins["top"][0] + cb_pins["top"][2]) / 2
    draw.place(cb, cb_x, upper_y)
    cb_top = moved(cb_pins["top"], cb_x, upper_y)
    cb_bottom = moved(cb_pins["bottom"], cb_x, upper_y)
    inner = {0: 8.1, 1: cb_x + cb_size[0] + gap}

    # two rows of switched capacitors, mirrored, gates down to their tracks
    tops = {"bp": [], "bn": []}
    for level, (y, bits) in enumerate(((0.0, (3, 2)), (upper_y, (1, 0)))):
        x = inner[level]
        for bit in bits:
            cell, unit_pins, size = units[bit]
            # the outer one turned, so that no met4 strap crosses a bottom-plate strip
            left, right = mirror_pair(draw, cell, unit_pins, -x - size[0], y, size[0] if bit in (2, 0) else None)
            for side, placed in (("bp", left), ("bn", right)):
                tops[side].append(placed["top"])
                gate_x = centre(placed["gate"])[0]
                draw.rect("met3", gate_x - 0.25, tracks[bit], gate_x + 0.25, y + 0.1)
                draw.via(gate_x, tracks[bit], "met2", "met3")
            x += size[0] + gap
        tap(draw, "ptap", -edge, y, edge, y + 0.41)
    for x in (-edge + 0.2, edge - 0.2):
        draw.rect("met1", x - 0.2, 0.03, x + 0.2, upper_y + 0.38)

    # band inverters between the lower row's capacitors
    nmos = (mos("cap_driver_n", "nfet", 0.5, 0.15, 1), 0.5)
    pmos = (mos("cap_driver_p", "pfet", 1.0, 0.15, 1), 1.0)
    for bit, left in zip((3, 2, 1, 0), (-6.3, -2.7, 0.9, 4.5)):
        driver = inverter(draw, nmos, pmos, left, 6.15)
        draw.rect("met1", driver["vss"][0], 0.03, driver["vss"][2], driver["vss"][3])
        draw.rect("met1", driver["vdd"][0], driver["vdd"][1], driver["vdd"][0] + 0.23, 6.88)
        in_x, in_y = centre(driver["in"])
        draw.via(in_x, in_y, "met1", "met3")
        pins[f"band{bit}"] = draw.rect("met3", in_x - 0.25, -3.0, in_x + 0.25, in_y)
        out_x, out_y = centre(driver["out"])
        draw.via(out_x, out_y, "met1", "met3")
        draw.rect("met3", out_x - 0.25, min(out_y, tracks[bit]), out_x + 0.25, max(out_y, tracks[bit]))
        draw.via(out_x, tracks[bit], "met2", "met3")
    pins["vdd"] = tap(draw, "ntap", -6.6, 6.5, 6.0, 6.91)
    draw.rect("nwell", -7.6, 4.1, 7.0, 7.3)
    for bit, y in tracks.items():
        draw.rect("met2", -edge + 1.0, y - 0.16, edge - 1.0, y + 0.16)
    pins["vss"] = draw.rect("met1", -edge, 0.03, -edge + 0.4, upper_y + 0.38)

    # bp and bn: top plates joined on met4, OTA1's drains brought up the middle
    for side, sign, anchor in (("bp", -1, cb_top), ("bn", 1, cb_bottom)):
        lower_inner, lower_outer, upper_inner, upper_outer = tops[side]
        spine = (sign * 10.5, sign * 12.0)
        for inner_top, outer_top in ((lower_inner, lower_outer), (upper_inner, upper_outer)):
            draw.rect("met4", min(inner_top[0], outer_top[0]), inner_top[1] + 0.4,
                      max(inner_top[2], outer_top[2]), inner_top[1] + 2.4)
        draw.rect("met4", min(spine), lower_inner[1] + 0.4, max(spine), upper_inner[1] + 2.4)
        draw.rect("met4", min(anchor[0], spine[0]), upper_y + 4.0, max(anchor[2], spine[0]), upper_y + 6.0)
        pins[side] = upper_outer
    pins["bp_in"] = draw.rect("met4", 2.05, -3.0, 2.55, cb_top[1] + 1.0)
    draw.rect("met4", -2.55, -3.0, -2.05, upper_y - 0.8)
    draw.via(-2.3, upper_y - 1.05, "met3", "met4")
    draw.rect("met3", -2.55, upper_y - 1.3, -2.05, upper_y + 0.3)
    pins["bn_in"] = (-2.55, -3.0, -2.05, -2.5, "met4")
    return finished(draw, pins)


def low_bias():
    """Bias of the low varactor group: the 120/180 um divider in 15 um segments under its MIM filter."""
    draw = Drawing("low_bias")
    upper = passives.res_high_po(0.35, 120, 8)
    lower = passives.res_high_po(0.35, 180, 12)
    cap, cap_pins, cap_size = passives.mim(20, 20)
    pins = {"vss": tap(draw, "ptap", 0.2, 0.0, cap_size[0] - 0.2, 0.41)}

    upper_x, lower_x = 0.5, 0.5 + upper[2][0] + 2.5
    draw.place(upper[0], upper_x, 1.0)
    draw.place(lower[0], lower_x, 1.0)
    top_end = {name: moved(pin, upper_x, 1.0) for name, pin in upper[1].items()}
    bottom_end = {name: moved(pin, lower_x, 1.0) for name, pin in lower[1].items()}
    pins["vdd"] = top_end["a"]
    draw.rect("met1", bottom_end["b"][0], 0.03, bottom_end["b"][2], bottom_end["b"][3])
    vlow = join(draw, "met1", top_end["b"], bottom_end["a"])

    # filter: top plate to vlow down the gap, bottom plate to the ptap at the right
    cap_y = 1.0 + max(upper[2][1], lower[2][1]) + 0.6
    draw.place(cap, 0, cap_y)
    plate = moved(cap_pins["bottom3"], 0, cap_y)
    gap_x = lower_x - 1.25
    draw.via(gap_x, centre(vlow)[1], "met1", "met4")
    draw.rect("met4", gap_x - 0.25, centre(vlow)[1], gap_x + 0.25, cap_y + 2.0)
    plate_x = centre(plate)[0]
    draw.rect("met3", plate[0], 1.0, plate[2], plate[1] + 0.5)
    draw.via(plate_x, 1.5, "met1", "met3")
    draw.rect("met1", plate_x - 0.16, 0.03, plate_x + 0.16, 1.66)
    pins["vlow"] = vlow
    return finished(draw, pins)


def varactor():
    """Coupling MIM over a row of the nfet varactor and its gate bias resistor; origin at the lower left."""
    draw = Drawing("vco_varactor")
    device, device_pins, device_box = mos("varactor_nfet", "nfet", 2.0, 0.5, 7)
    bias, bias_pins, bias_size = passives.res_high_po(0.35, 30, 4)
    coupling, coupling_pins, coupling_size = passives.mim(15.5, 15.5)
    width = coupling_size[0]
    pins = {"vss": tap(draw, "ptap", 0.2, 0.0, width - 0.2, 0.41)}

    # nfet with source and drain tied
    x, y = 1.8, 1.6
    draw.place(device, x, y)
    nfet = {name: moved(pin, x, y) for name, pin in device_pins.items()}
    outside = x - 1.25
    draw.rect("met1", outside - 0.15, nfet["s"][1], nfet["s"][2], nfet["s"][3])
    draw.rect("met1", outside - 0.15, nfet["d"][1], nfet["d"][0], nfet["d"][3])
    pins["vctrl"] = draw.rect("met1", outside - 0.15, nfet["s"][1], outside + 0.15, nfet["d"][3])

    # bias resistor in four straight segments
    bias_x, bias_y = 10.0, 1.0
    draw.place(bias, bias_x, bias_y)
    ends = {name: moved(pin, bias_x, bias_y) for name, pin in bias_pins.items()}
    draw.via(centre(ends["a"])[0], 1.5, "met1", "met3")
    pins["bias"] = draw.rect("met3", 0.0, 1.3, centre(ends["a"])[0], 1.7)

    # gate: nfet, resistor head and the MIM's bottom plate on met2
    coupling_y = bias_y + bias_size[1] + 0.6
    draw.place(coupling, 0, coupling_y)
    plate = moved(coupling_pins["bottom3"], 0, coupling_y)
    route = 2.4
    gate_x, gate_y = centre(nfet["g"])
    head_x = centre(ends["b"])[0]
    plate_x = centre(plate)[0]
    draw.via(gate_x, gate_y, "met1", "met2")
    draw.via(head_x, route, "met1", "met2")
    draw.via(plate_x, route, "met2", "met3")
    draw.wire("met2", [(gate_x, gate_y), (gate_x, route), (plate_x, route)], 0.32)
    draw.rect("met3", plate[0], route - 0.25, plate[2], plate[1] + 0.5)
    pins["tank"] = moved(coupling_pins["top"], 0, coupling_y)
    return finished(draw, pins)


def guard_ring(draw, x0, y0, x1, y1, width=0.41):
    """ptap ring with continuous li1 and met1; each side holds its own contacts, clear of the corners."""
    for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        draw.rect("tap", *box)
        draw.rect("psdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        draw.rect("li", box[0] + 0.04, box[1] + 0.04, box[2] - 0.04, box[3] - 0.04)
        draw.rect("met1", box[0] + 0.03, box[1] + 0.03, box[2] - 0.03, box[3] - 0.03)
    for cut, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
        for box in ((x0 + 0.6, y0, x1 - 0.6, y0 + width), (x0 + 0.6, y1 - width, x1 - 0.6, y1),
                    (x0, y0 + 0.6, x0 + width, y1 - 0.6), (x1 - width, y0 + 0.6, x1, y1 - 0.6)):
            draw.cuts(cut, box[0] + 0.12, box[1] + 0.12, box[2] - 0.12, box[3] - 0.12, size, space)


def placed(draw, block, x, y):
    """Place a block made by one of the functions above; returns its pins in the top's coordinates."""
    cell, pins = block[0], block[1]
    draw.place(cell, x, y)
    return {name: moved(pin, x, y) for name, pin in pins.items()}


def core():
    """The core: the shared tail and the gyrator in the centre column, varactors and Rf banks at the sides."""
    draw = Drawing("vco_core")
    ports = {}

    # centre column, bottom to top
    tail = placed(draw, pair_tail(), 0.0, 0.0)
    pair = placed(draw, cross_pair(), 0.0, 81.0)
    ota1 = placed(draw, ota("top"), 0.0, 104.0)
    caps_y = 139.0
    caps = placed(draw, band_caps(), 0.0, caps_y)
    ota2 = placed(draw, ota("side"), 0.0, 192.2)

    # side columns: varactors stacked under the Rf banks, the low bias at the bottom left
    # each bank's inner edge at x = 31.03, where cp and the tank spine land
    bank_cell, bank_pins = rf_bank()
    bank_y = 173.83
    banks = mirror_pair(draw, bank_cell, bank_pins, -31.03 - bank_cell.bounding_box()[1][0], bank_y)
    varactor_cell, varactor_pins = varactor()
    varactors = [mirror_pair(draw, varactor_cell, varactor_pins, -50.7, 36.0 + 30.0 * level) for level in range(4)]
    low = placed(draw, low_bias(), -55.0, -8.0)

    # side lines on met3, 1.5 um apart, joined under the core on met2 tracks 1.2 um apart
    names = ["vctrl", "vlow", "vvar", "vdd", "band0", "band1", "band2", "band3"]
    line = {name: 57.5 + 1.5 * index for index, name in enumerate(names)}
    side = line["band3"] + 2.5
    order = ["vctrl", "vvar", "vlow", "band3", "band2", "band1", "band0", "vgm", "vpair"]
    track = {name: -10.0 - 1.2 * index for index, name in enumerate(order)}
    bottom = {name: track[name] for name in order[:7]}
    reach = {name: [y, y] for name, y in bottom.items()}
    reach["vdd"] = [127.5, 221.1]

    def stub(net, sign, x, y):
        """met2 from (x, y) out to the net's line on one side."""
        draw.rect("met2", x, y - 0.16, sign * line[net], y + 0.16)
        draw.via(sign * line[net], y, "met2", "met3")
        reach[net][0] = min(reach[net][0], y)
        reach[net][1] = max(reach[net][1], y)

    for net, y in bottom.items():
        draw.rect("met2", -line[net], y - 0.16, line[net], y + 0.16)
        for sign in (-1, 1):
            draw.via(sign * line[net], y, "met2", "met3")
        if net != "vlow":
            ports[net] = ("met2", -line[net] + 0.5, y)

    # varactor pins: vctrl and the bias out to the lines, the top plate up and over to the tank spine
    biases = ["vlow", "vlow", "vvar", "vdd"]
    for level, pair_of in enumerate(varactors):
        for sign, pins in zip((-1, 1), pair_of):
            vctrl_x, _ = centre(pins["vctrl"])
            y = pins["vss"][1] - 0.03
            draw.via(vctrl_x, y + 2.8, "met1", "met2")
            stub("vctrl", sign, vctrl_x, y + 2.8)
            edge = sign * 50.7
            draw.rect("met3", edge + sign * 1.0, y + 1.3, edge, y + 1.7)
            draw.via(edge + sign * 0.75, y + 1.5, "met2", "met3")
            stub(biases[level], sign, edge + sign * 0.75, y + 1.5)
            plate = pins["tank"]
            middle = (plate[0] + plate[2]) / 2
            draw.rect("met4", middle - 0.3, plate[3] - 0.2, middle + 0.3, y + 30.4)
            draw.rect("met4", middle, y + 29.8, sign * 31.5, y + 30.4)
            draw.rect("met1", sign * (side + 0.2), pins["vss"][1], pins["vss"][0] if sign < 0 else pins["vss"][2], pins["vss"][3])

    # tank spines from the pair's drains past OTA1's gates and the varactors to the banks' b bars
    for sign, name, gate, drain, bank in ((-1, "outp", "inp", "outp", banks[0]), (1, "outn", "inn", "outn", banks[1])):
        spine = sign * 31.8
        top = centre(bank["b"])[1]
        draw.rect("met4", spine - 0.3, 65.8, spine + 0.3, top)
        draw.via(spine, top, "met1", "met4")
        x, y = centre(pair[drain])
        draw.via(x, y, "met1", "met4")
        draw.rect("met4", x, y - 0.3, spine, y + 0.3)
        x, y = centre(ota1[gate])
        draw.rect("met2", spine, y - 0.16, sign * 23.0, y + 0.16)
        draw.via(spine, y, "met2", "met4")

        # the output buffer's pin at the side, between the top varactor and the bank's band tracks
        draw.rect("met4", spine, 158.7, sign * (side + 0.41), 159.3)
        ports[name] = ("met4", sign * (side + 0.2), 159.0)

    # xtail from the tail's bar up to the pair
    draw.via(0.0, 74.0, "met1", "met3")
    draw.rect("met3", -0.25, 74.0, 0.25, 80.4)
    draw.via(0.0, 80.4, "met1", "met3")

    # band lines: the tail's switches, the band caps' inverters and the banks' drivers
    for bit, y in ((3, 76.2), (2, 77.0), (1, 77.8), (0, 78.6)):
        pin = tail[f"band{bit}"]
        x = centre(pin)[0]
        sign = -1 if bit > 1 else 1
        draw.rect("met3", pin[0], pin[3] - 0.1, pin[2], y)
        draw.via(x, y, "met2", "met3")
        stub(f"band{bit}", sign, x, y)
    for bit, y in ((0, 135.5), (1, 134.7), (2, 133.9), (3, 133.1)):
        pin = caps[f"band{bit}"]
        x = centre(pin)[0]
        draw.rect("met3", pin[0], y, pin[2], pin[1] + 0.1)
        draw.via(x, y, "met2", "met3")
        stub(f"band{bit}", -1, x, y)
    for sign, bank in zip((-1, 1), banks):
        for bit, y in ((0, 173.0), (1, 172.2), (2, 171.4), (3, 170.6)):
            pin = bank[f"band{bit}"]
            x = centre(pin)[0]
            draw.rect("met2", pin[0], y, pin[2], pin[1] + 0.1)
            stub(f"band{bit}", sign, x, y)

    # bp and bn: OTA1's drains into the band caps, the outer top plates to OTA2's gates
    for sign, net, gate in ((-1, "bn_in", None), (1, "bp_in", None)):
        draw.via(sign * 2.3, 131.75, "met3", "met4")
        draw.rect("met4", sign * 2.3 - 0.25, 131.5, sign * 2.3 + 0.25, caps_y - 2.5)
    for sign, net, gate in ((-1, "bp", "inp"), (1, "bn", "inn")):
        x, y = centre(caps[net])
        turn = 190.4
        draw.wire("met4", [(x, y), (x, turn), (sign * 24.5, turn)], 1.0)
        draw.via(sign * 24.5, turn, "met3", "met4")
        gate_y = centre(ota2[gate])[1]
        draw.rect("met3", sign * 24.5 - 0.25, turn, sign * 24.5 + 0.25, gate_y)
        draw.via(sign * 24.5, gate_y, "met2", "met3")
        draw.rect("met2", sign * 23.0, gate_y - 0.16, sign * 24.5, gate_y + 0.16)

    # cp and cn: OTA2's drains to the banks' a bars
    for sign, net, bank in ((-1, "outn", banks[0]), (1, "outp", banks[1])):
        y = centre(ota2[net])[1]
        draw.rect("met3", sign * 23.0, y - 0.25, sign * 23.85, y + 0.25)
        draw.via(sign * 23.6, y, "met2", "met3")
        draw.rect("met2", sign * 23.6, y - 0.16, sign * 31.6, y + 0.16)
        draw.via(sign * 31.6, y, "met1", "met2")

    # vgm to both OTAs' tails on a line at the right
    for ota_pins in (ota1, ota2):
        pin = ota_pins["vgm"]
        y = pin[1] - 0.7
        draw.rect("met2", pin[0], y, pin[2], pin[1] + 0.1)
        draw.rect("met2", pin[0], y - 0.16, 30.6, y + 0.16)
        draw.via(30.6, y, "met2", "met3")
    draw.rect("met3", 30.35, track["vgm"], 30.85, ota2["vgm"][1] - 0.7)

    # vgm and vpair down to the bottom edge beside the other inputs
    x = centre(tail["vpair"])[0]
    draw.via(x, tail["vpair"][1] + 0.3, "met2", "met3")
    draw.rect("met3", x - 0.25, track["vpair"], x + 0.25, tail["vpair"][1] + 0.3)
    for net, x, y in (("vgm", 30.6, track["vgm"]), ("vpair", x, track["vpair"])):
        draw.via(x, y, "met2", "met3")
        draw.rect("met2", -line["band3"], y - 0.16, x, y + 0.16)
        ports[net] = ("met2", -line["band3"] + 0.5, y)

    # vlow from the divider; the divider's vdd
    vlow_x, vlow_y = -47.0, low["vlow"][1] + 0.47
    draw.via(vlow_x, vlow_y, "met1", "met2")
    stub("vlow", -1, vlow_x, vlow_y)
    vdd_x, vdd_y = centre(low["vdd"])[0], low["vdd"][1] + 1.47
    draw.via(vdd_x, vdd_y, "met1", "met2")
    stub("vdd", -1, vdd_x, vdd_y)

    for net, (low_y, high_y) in reach.items():
        for sign in (-1, 1):
            draw.rect("met3", sign * line[net] - 0.2, low_y, sign * line[net] + 0.2, high_y)

    # vdd: a rail over the top, OTA1's bar by the left, the pair and the band caps' inverters by a met4 spine
    draw.rect("met3", -line["vdd"] - 0.2, 220.7, line["vdd"] + 0.2, 221.5)
    ports["vdd"] = ("met3", -line["vdd"], 221.1)
    for x in (-10.0, 10.0):
        draw.via(x, 218.8, "met1", "met3")
        draw.rect("met3", x - 0.25, 218.8, x + 0.25, 221.1)
    bar = ota1["vdd"]
    draw.rect("met1", -30.85, bar[1], bar[0], bar[3])
    draw.via(-30.6, 130.6, "met1", "met3")
    draw.rect("met3", -30.85, 130.6, -30.35, 221.1)
    for y in (100.85, 130.6, caps_y + 6.7):
        draw.via(-4.3, y, "met1", "met4")
    draw.rect("met4", -4.55, 100.85, -4.05, caps_y + 6.7)
    for sign, bank in zip((-1, 1), banks):
        well = bank["vdd"]
        x = well[0] + 0.3 if sign < 0 else well[2] - 0.3
        draw.via(x, centre(well)[1], "met1", "met2")
        stub("vdd", sign, x, centre(well)[1])

    # vss: a ptap ring, with every block's taps joined to it or to a neighbour
    ring = (-side - 0.41, track["vpair"] - 2.41, side + 0.41, 223.61)
    guard_ring(draw, *ring)
    ports["vss"] = ("met1", 0.0, ring[1] + 0.2)
    for sign, bank in zip((-1, 1), banks):
        ground = bank["vss"]
        draw.rect("met1", sign * (side + 0.2), ground[1], ground[0] if sign < 0 else ground[2], ground[3])
    draw.rect("met1", -45.0, ring[1] + 0.2, -44.6, low["vss"][3])
    for x in (-20.0, 20.0):
        draw.rect("met1", x - 0.2, ring[1] + 0.2, x + 0.2, -0.6)
    ground = ota1["vss"]
    draw.rect("met1", -33.1, ground[1], ground[0], ground[3])
    draw.rect("met1", -33.7, 96.03, -32.7, 96.38)
    draw.rect("met1", -33.1, 96.03, -32.7, ground[3])
    draw.rect("met1", -7.1, pair["vss"][1], pair["vss"][0], pair["vss"][3])
    draw.rect("met1", -7.1, pair["vss"][1], -6.7, ground[3])
    draw.rect("met1", 29.1, 126.03, 29.5, caps_y + 0.1)
    draw.rect("met1", 29.1, 126.03, 33.7, 126.38)
    ground = ota2["vss"]
    for sign in (-1, 1):
        draw.rect("met1", sign * 29.5, ground[1], sign * 22.9, ground[3])
        draw.rect("met1", sign * 29.5, caps_y + 34.9, sign * 29.1, ground[3])

    for name, (layer, x, y) in ports.items():
        draw.label(layer, name, x, y)
    return draw.cell


def main():
    library = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    top = core()
    library.add(top, *top.dependencies(True))
    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
