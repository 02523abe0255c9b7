"""High-resistance poly resistors and MIM capacitors of the oscillator core, drawn with gdstk."""

import functools
import inspect
import math

import gdstk

POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# head contacts per width: licon slots, mcon columns and met1 width
HEADS = {
    0.35: ([0.0], [0.0], 0.25),
    1.41: ([-0.355, 0.355], [-0.54, -0.18, 0.18, 0.54], 1.31),
}
HEAD = 2.0
MCON_ROWS = 6
GAP = 0.4
BUS = 0.5

# Unrelated met3 must keep 1.34 um from a capm (capm.11), so plates 0.2 um around their
# capm stay 1.2 um apart.
MIM_GAP = 1.2

_names = {}


def cached(function):
    """Draw each set of arguments once, so that repeated calls share one cell."""
    results = {}
    signature = inspect.signature(function)

    @functools.wraps(function)
    def wrapper(*args, **kwargs):
        bound = signature.bind(*args, **kwargs)
        bound.apply_defaults()
        key = repr(bound.arguments)
        if key not in results:
            results[key] = function(*args, **kwargs)
        return results[key]
    return wrapper


def unique(name):
    count = _names.get(name, 0)
    _names[name] = count + 1
    return name if count == 0 else f"{name}_{count}"


def number(value):
    return str(value).replace(".", "p")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))
    return (snap(x0), snap(y0), snap(x1), snap(y1), layer)


def label_pins(cell, pins):
    """Put a text label on each pin, on the pin's metal."""
    for name, (x0, y0, x1, y1, layer) in pins.items():
        text = LABELS[layer]
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text[0], texttype=text[1]))


def place(cell, unit, pins, x, y, mirror=False):
    """Reference unit with its lower left at (x, y), mirrored left to right if asked, and return its pins there."""
    width = unit.bounding_box()[1][0]
    if mirror:
        cell.add(gdstk.Reference(unit, (x + width, y), rotation=math.pi, x_reflection=True))
        return {name: (snap(x + width - x1), snap(y + y0), snap(x + width - x0), snap(y + y1), layer)
                for name, (x0, y0, x1, y1, layer) in pins.items()}
    cell.add(gdstk.Reference(unit, (x, y)))
    return {name: (snap(x + x0), snap(y + y0), snap(x + x1), snap(y + y1), layer)
            for name, (x0, y0, x1, y1, layer) in pins.items()}


def via_stack(cell, x, y, top):
    """Single vias from met1 up to met3 or met4, centred at (x, y)."""
    box(cell, MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == MET4:
        box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def _head(cell, w, head):
    """Contact slots and li1 of a head given as (x, body edge y, +1 up or -1 down)."""
    x, y, sign = head
    slots, columns, metal = HEADS[w]
    y0, y1 = sorted((y, y + sign * HEAD))
    for slot in slots:
        box(cell, LICON, x + slot - 0.095, y0, x + slot + 0.095, y1)
    box(cell, LI, x - w / 2, y0 - 0.08, x + w / 2, y1 + 0.08)


def _terminal(cell, w, head):
    """mcon and met1 over a head, returned as the pin."""
    x, y, sign = head
    slots, columns, metal = HEADS[w]
    for row in range(MCON_ROWS):
        near = y + sign * (0.01 + 0.36 * row)
        y0, y1 = sorted((near, near + sign * 0.17))
        for column in columns:
            box(cell, MCON, x + column - 0.085, y0, x + column + 0.085, y1)
    y0, y1 = sorted((y - sign * 0.055, y + sign * 2.05))
    return box(cell, MET1, x - metal / 2, y0, x + metal / 2, y1)


def _chain(cell, w, length, count, x):
    """count bodies in series from x to the right, linked on li1, returning the two free heads."""
    pitch = w + GAP
    for index in range(count):
        centre = x + index * pitch
        box(cell, POLY, centre - w / 2, -HEAD - 0.08, centre + w / 2, length + HEAD + 0.08)
        box(cell, POLY_RES, centre - w / 2, 0, centre + w / 2, length)
        _head(cell, w, (centre, length, 1))
        _head(cell, w, (centre, 0, -1))

    # links, alternately at the top and at the bottom
    for index in range(count - 1):
        x0 = x + index * pitch - w / 2
        y = length + HEAD - 0.42 if index % 2 == 0 else -HEAD - 0.08
        box(cell, LI, x0, y, x0 + pitch + w, y + 0.5)

    last = x + (count - 1) * pitch
    return (x, 0, -1), ((last, length, 1) if count % 2 else (last, 0, -1))


def _implants(cell, x0, x1, top):
    """npc, psdm and rpm over resistor poly that spans x0 to x1 and rises to top."""
    y0 = -HEAD - 0.08
    box(cell, NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, top + 0.095)
    box(cell, PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, top + 0.11)
    extra = max(0.0, 1.27 - (x1 - x0 + 0.4)) / 2
    box(cell, RPM, x0 - 0.2 - extra, y0 - 0.2, x1 + 0.2 + extra, top + 0.2)


def _split(w, l, segments):
    if w not in HEADS:
        raise ValueError(f"res_high_po width {w} is not drawn here (0.35 or 1.41)")
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-6:
        raise ValueError(f"l={l} does not split into {segments} segments on the {GRID} um grid")
    return length


def _origin(cell, pins):
    """Move the drawing so that its outline starts at the origin."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    moved = gdstk.Cell(cell.name)
    for polygon in cell.polygons:
        moved.add(polygon.translate(-x0, -y0))
    for reference in cell.references:
        origin = (reference.origin[0] - x0, reference.origin[1] - y0)
        moved.add(gdstk.Reference(reference.cell, origin, reference.rotation, reference.magnification,
                                  reference.x_reflection))
    pins = {name: (snap(a - x0), snap(b - y0), snap(c - x0), snap(d - y0), layer)
            for name, (a, b, c, d, layer) in pins.items()}
    return moved, pins, (snap(x1 - x0), snap(y1 - y0))


@cached
def res_high_po(w, l, segments=1):
    """sky130_fd_pr__res_high_po_0p35 or _1p41 of body length l, in straight segments."""
    length = _split(w, l, segments)
    name = f"res_high_po_{number(w)}_l{number(l)}" + (f"_s{segments}" if segments > 1 else "")
    cell = gdstk.Cell(unique(name))
    first, last = _chain(cell, w, length, segments, 0)
    pins = {"a": _terminal(cell, w, first), "b": _terminal(cell, w, last)}
    _implants(cell, -w / 2, (segments - 1) * (w + GAP) + w / 2, length + HEAD + 0.08)
    return _origin(cell, pins)


@cached
def res_row(w, legs, segments=1):
    """Resistors side by side from legs of (bottom net, top net, l), with the heads of one net joined on met1."""
    if segments % 2 == 0:
        raise ValueError("res_row needs an odd number of segments, so that each leg ends at the top")
    cell = gdstk.Cell(unique(f"res_row_{number(w)}"))
    pitch = segments * (w + GAP)
    ends = {}
    for index, (bottom, top, l) in enumerate(legs):
        first, last = _chain(cell, w, _split(w, l, segments), segments, index * pitch)
        ends.setdefault(bottom, []).append((-1, _terminal(cell, w, first)))
        ends.setdefault(top, []).append((1, _terminal(cell, w, last)))
    high = max(l for bottom, top, l in legs) + HEAD + 0.08

    # one bus at most on each side, below or above every head
    pins = {}
    sides = []
    for net, heads in ends.items():
        if len(heads) == 1:
            pins[net] = heads[0][1]
            continue
        sign = heads[0][0]
        if any(side != sign for side, rect in heads) or sign in sides:
            raise ValueError(f"net {net}: joined heads must all be at one end, one net per end")
        sides.append(sign)
        edge = -HEAD - 0.055 - 0.3 if sign < 0 else high + 0.27
        y0, y1 = sorted((edge, edge + sign * BUS))
        for x0, head_y0, x1, head_y1, layer in (rect for side, rect in heads):
            box(cell, MET1, x0, min(head_y0, edge), x1, max(head_y1, edge))
        pins[net] = box(cell, MET1, min(r[0] for s, r in heads), y0, max(r[2] for s, r in heads), y1)

    _implants(cell, -w / 2, (len(legs) * segments - 1) * (w + GAP) + w / 2, high)
    return _origin(cell, pins)


def _via3_array(cell, x0, y0, x1, y1):
    """Centred via3 array inside a rectangle that already holds the enclosures."""
    columns = max(1, math.floor((x1 - x0 + 0.2) / 0.4))
    rows = max(1, math.floor((y1 - y0 + 0.2) / 0.4))
    left = (x0 + x1) / 2 - (columns * 0.4 - 0.2) / 2
    bottom = (y0 + y1) / 2 - (rows * 0.4 - 0.2) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * 0.4)
            y = snap(bottom + row * 0.4)
            box(cell, VIA3, x, y, x + 0.2, y + 0.2)


@cached
def mim(w, l):
    """sky130_fd_pr__cap_mim_m3_1 with a capm of w by l."""
    cell = gdstk.Cell(unique(f"cap_mim_m3_1_{number(w)}x{number(l)}"))
    right = 0.2 + w

    # bottom plate, dielectric and top plate
    box(cell, MET3, 0, 0, right + 1.66, l + 0.4)
    box(cell, CAPM, 0.2, 0.2, right, l + 0.2)
    top = box(cell, MET4, 0.395, 0.395, right - 0.195, l + 0.005)
    _via3_array(cell, top[0] + 0.155, top[1] + 0.155, top[2] - 0.155, top[3] - 0.155)

    # bottom plate brought up to met4 at the right
    bottom = box(cell, MET4, right + 1.16, 0.06, right + 1.64, l + 0.34)
    _via3_array(cell, right + 1.3, 0.16, right + 1.5, l + 0.24)

    pins = {"top": top, "bottom": bottom, "bottom3": (bottom[0], 0.0, snap(right + 1.66), snap(l + 0.4), MET3)}
    return cell, pins, (snap(right + 1.66), snap(l + 0.4))


def _top_bus(cell, plates, y):
    """Join met4 plates by stubs to a bus above them at y."""
    for x0, y0, x1, y1, layer in plates:
        box(cell, MET4, x0, y1, x1, y + BUS)
    return box(cell, MET4, min(p[0] for p in plates), y, max(p[2] for p in plates), y + 2 * BUS)


@cached
def cap_bank():
    """Cb in the middle, the switched capacitors of bp mirrored to its left and those of bn to its right."""
    cell = gdstk.Cell(unique("cap_bank"))
    switched = [("cs3", 9.2), ("cs2", 6.5), ("cs1", 4.6), ("cs0", 3.2)]
    height = 10.5 + 0.4
    pins = {}
    tops = {"bp": [], "bn": []}
    x = 0.0

    # bp side, outermost first, bottom-plate strips facing out
    for net, size in reversed(switched):
        unit, unit_pins, (width, unit_height) = mim(size, size)
        moved = place(cell, unit, unit_pins, x, height - unit_height, mirror=True)
        pins[net + "p"] = moved["bottom3"]
        tops["bp"].append(moved["top"])
        x += width + MIM_GAP

    # Cb, its top on bp and its bottom on bn
    unit, unit_pins, (width, unit_height) = mim(10.5, 10.5)
    moved = place(cell, unit, unit_pins, x, 0)
    tops["bp"].append(moved["top"])
    tops["bn"].append(moved["bottom"])
    x += width + MIM_GAP

    for net, size in switched:
        unit, unit_pins, (width, unit_height) = mim(size, size)
        moved = place(cell, unit, unit_pins, x, height - unit_height)
        pins[net + "n"] = moved["bottom3"]
        tops["bn"].append(moved["top"])
        x += width + MIM_GAP

    pins["bp"] = _top_bus(cell, tops["bp"], height + 0.3)
    pins["bn"] = _top_bus(cell, tops["bn"], height + 0.3)
    return _origin(cell, pins)


@cached
def coupler():
    """Coupling MIM of a varactor with its bias resistor beside it; the gate joins them inside."""
    cell = gdstk.Cell(unique("coupler"))
    unit, unit_pins, (width, height) = mim(15.5, 15.5)
    pins = {"tank": place(cell, unit, unit_pins, 0, 0)["top"]}

    # bias resistor, 3 x 10 um, first head on the gate
    resistor = gdstk.Cell(unique("coupler_bias"))
    first, last = _chain(resistor, 0.35, 10, 3, 0)
    gate = _terminal(resistor, 0.35, first)
    bias = _terminal(resistor, 0.35, last)
    _implants(resistor, -0.175, 2 * 0.75 + 0.175, 10 + HEAD + 0.08)
    x = width + 0.5 + 0.375
    y = HEAD + 0.28
    cell.add(gdstk.Reference(resistor, (x, y)))
    pins["bias"] = (snap(bias[0] + x), snap(bias[1] + y), snap(bias[2] + x), snap(bias[3] + y), MET1)
    pins["gate"] = (snap(gate[0] + x), snap(gate[1] + y), snap(gate[2] + x), snap(gate[3] + y), MET1)

    # gate joined to the bottom plate by a met3 tongue
    box(cell, MET3, width - 0.1, 0.9, x + 0.25, 1.4)
    via_stack(cell, x, 1.15, MET3)
    return _origin(cell, pins)


@cached
def coupler_row(count):
    """count couplers side by side with their tanks joined on a met4 bus above."""
    cell = gdstk.Cell(unique(f"coupler_row{count}"))
    unit, unit_pins, (width, height) = coupler()
    pins = {}
    tanks = []
    for index in range(count):
        moved = place(cell, unit, unit_pins, index * (width + MIM_GAP), 0)
        tanks.append(moved["tank"])
        pins[f"gate{index}"] = moved["gate"]
        pins[f"bias{index}"] = moved["bias"]
    pins["tank"] = _top_bus(cell, tanks, height + 0.3)
    return _origin(cell, pins)


@cached
def low_divider():
    """Rlt (l=120) and Rlb (l=180) as 8 and 12 segments of 15 um, with Clow beside them."""
    cell = gdstk.Cell(unique("low_divider"))
    w = 0.35
    pitch = w + GAP
    upper = _chain(cell, w, 15, 8, 0)
    lower = _chain(cell, w, 15, 12, 8 * pitch)
    pins = {"vdd": _terminal(cell, w, upper[0])}
    vss = _terminal(cell, w, lower[1])
    ends = (_terminal(cell, w, upper[1]), _terminal(cell, w, lower[0]))
    _implants(cell, -w / 2, 19 * pitch + w / 2, 15 + HEAD + 0.08)

    # Clow, mirrored so that its bottom-plate strip faces the resistors
    unit, unit_pins, (width, height) = mim(20, 20)
    x = 19 * pitch + w / 2 + 0.2 + 0.5
    bottom = -HEAD - 0.28
    plate = place(cell, unit, unit_pins, x, bottom, mirror=True)

    # vss to the bottom plate
    box(cell, MET1, vss[0], -1.2, x + 0.9, -0.8)
    via_stack(cell, x + 0.9, -1.0, MET3)

    # vlow from the two heads across to the top plate, which leaves Clow at the bottom
    low = bottom - 1.34 - 0.6
    box(cell, MET1, ends[0][0], ends[0][1], ends[1][2], ends[0][1] + 0.4)
    top = plate["top"]
    stub = top[0] + 1.0
    box(cell, MET4, stub - 0.5, low - 0.25, stub + 0.5, top[1])
    via_stack(cell, stub, low, MET4)
    box(cell, MET1, ends[0][0], low - 0.2, stub, low + 0.2)
    pins["vlow"] = box(cell, MET1, ends[0][0], low - 0.2, ends[1][2], ends[0][1] + 0.4)
    pins["vss"] = vss
    return _origin(cell, pins)
