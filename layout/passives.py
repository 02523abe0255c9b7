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

GRID = 0.005

# head contacts per width: licon slots, mcon columns and met1 width
HEADS = {
    0.35: ([0.0], [0.0], 0.25),
    1.41: ([-0.355, 0.355], [-0.54, -0.18, 0.18, 0.54], 1.31),
}
HEAD = 2.0
MCON_ROWS = 6
GAP = 0.4
MIN_GAP = 0.21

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


def _chain(cell, w, length, count, x, gap):
    """count bodies in series from x to the right, linked on li1, returning the two free heads."""
    pitch = w + gap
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
def res_high_po(w, l, segments=1, gap=GAP):
    """sky130_fd_pr__res_high_po_0p35 or _1p41 of body length l, in straight segments gap apart."""
    length = _split(w, l, segments)
    if gap < MIN_GAP:
        raise ValueError(f"segments {gap} um apart, under the {MIN_GAP} um of P+ poly resistor spacing")
    name = f"res_high_po_{number(w)}_l{number(l)}" + (f"_s{segments}" if segments > 1 else "")
    name += f"_g{number(gap)}" if gap != GAP else ""
    cell = gdstk.Cell(unique(name))
    first, last = _chain(cell, w, length, segments, 0, gap)
    pins = {"a": _terminal(cell, w, first), "b": _terminal(cell, w, last)}
    _implants(cell, -w / 2, (segments - 1) * (w + gap) + w / 2, length + HEAD + 0.08)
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
