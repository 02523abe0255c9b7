"""High-resistance poly resistors and MIM capacitors of the oscillator core, drawn with gdstk."""

import math

import gdstk

POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), (69, 20): (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# head contacts per width: licon slots, mcon columns and met1 width
HEADS = {
    0.35: ([0.0], [0.0], 0.25),
    1.41: ([-0.355, 0.355], [-0.54, -0.18, 0.18, 0.54], 1.31),
}
HEAD = 2.0
MCON_ROWS = 6
SEGMENT_GAP = 0.4

_cache = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def grow(bounds, margin):
    (x0, y0), (x1, y1) = bounds
    return x0 - margin, y0 - margin, x1 + margin, y1 + margin


def label_pins(cell, pins):
    """Put a text label on each pin, on the pin's metal."""
    for name, (x0, y0, x1, y1, layer) in pins.items():
        text = LABELS[layer]
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text[0], texttype=text[1]))


def _head(cell, x, y, w, up, terminal):
    """Contact head of one body at x, starting at y and reaching 2 um up or down."""
    slots, columns, metal = HEADS[w]
    sign = 1 if up else -1
    end = y + sign * HEAD

    for slot in slots:
        box(cell, LICON, x + slot - 0.095, min(y, end), x + slot + 0.095, max(y, end))
    box(cell, LI, x - w / 2, min(y, end) - 0.08, x + w / 2, max(y, end) + 0.08)
    if not terminal:
        return None

    for row in range(MCON_ROWS):
        near = y + sign * (0.01 + 0.36 * row)
        far = near + sign * 0.17
        for column in columns:
            box(cell, MCON, x + column - 0.085, min(near, far), x + column + 0.085, max(near, far))
    y0, y1 = sorted((y - sign * 0.055, y + sign * 2.05))
    box(cell, MET1, x - metal / 2, y0, x + metal / 2, y1)
    return (snap(x - metal / 2), snap(y0), snap(x + metal / 2), snap(y1), MET1)


def res_high_po(w, l, segments=1):
    """sky130_fd_pr__res_high_po_0p35 or _1p41 of body length l, in straight segments."""
    key = ("res", w, l, segments)
    if key in _cache:
        return _cache[key]
    if w not in HEADS:
        raise ValueError(f"res_high_po width {w} is not drawn here (0.35 or 1.41)")
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-6:
        raise ValueError(f"l={l} does not split into {segments} segments on the {GRID} um grid")

    name = f"res_high_po_{str(w).replace('.', 'p')}_l{str(l).replace('.', 'p')}"
    if segments > 1:
        name += f"_s{segments}"
    cell = gdstk.Cell(name)
    pitch = w + SEGMENT_GAP
    pins = {}

    # bodies and heads, joined alternately at the top and at the bottom
    for index in range(segments):
        x = index * pitch
        box(cell, POLY, x - w / 2, -HEAD - 0.08, x + w / 2, length + HEAD + 0.08)
        box(cell, POLY_RES, x - w / 2, 0, x + w / 2, length)
        last = index == segments - 1
        top = _head(cell, x, length, w, True, last and segments % 2 == 1)
        bottom = _head(cell, x, 0, w, False, index == 0 or (last and segments % 2 == 0))
        if index == 0:
            pins["a"] = bottom
        if last:
            pins["b"] = top if segments % 2 else bottom

    # series links on li1 between neighbouring heads
    for index in range(segments - 1):
        x0 = index * pitch - w / 2
        x1 = (index + 1) * pitch + w / 2
        if index % 2 == 0:
            box(cell, LI, x0, length + HEAD - 0.5, x1, length + HEAD + 0.08)
        else:
            box(cell, LI, x0, -HEAD - 0.08, x1, -HEAD + 0.5)

    # implants over the whole group
    bounds = cell.bounding_box()
    box(cell, NPC, *grow(bounds, 0.095))
    box(cell, PSDM, *grow(bounds, 0.11))
    x0, y0, x1, y1 = grow(bounds, 0.2)
    extra = max(0.0, 1.27 - (x1 - x0)) / 2
    box(cell, RPM, x0 - extra, y0, x1 + extra, y1)

    result = _place(cell, pins)
    _cache[key] = result
    return result


def _place(cell, pins):
    """Move the drawing so that its outline starts at the origin."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    moved = gdstk.Cell(cell.name)
    for polygon in cell.polygons:
        moved.add(polygon.translate(-x0, -y0))
    pins = {name: (snap(a - x0), snap(b - y0), snap(c - x0), snap(d - y0), layer)
            for name, (a, b, c, d, layer) in pins.items()}
    return moved, pins, (snap(x1 - x0), snap(y1 - y0))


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


def mim(w, l):
    """sky130_fd_pr__cap_mim_m3_1 with a capm of w by l."""
    key = ("mim", w, l)
    if key in _cache:
        return _cache[key]
    name = f"cap_mim_m3_1_{str(w).replace('.', 'p')}x{str(l).replace('.', 'p')}"
    cell = gdstk.Cell(name)
    right = 0.2 + w

    # bottom plate, dielectric and top plate
    box(cell, MET3, 0, 0, right + 1.66, l + 0.4)
    box(cell, CAPM, 0.2, 0.2, right, l + 0.2)
    top = (snap(0.395), snap(0.395), snap(right - 0.195), snap(l + 0.005), MET4)
    box(cell, MET4, *top[:4])
    _via3_array(cell, top[0] + 0.155, top[1] + 0.155, top[2] - 0.155, top[3] - 0.155)

    # bottom plate brought up to met4 at the right
    bottom = (snap(right + 1.16), 0.06, snap(right + 1.64), snap(l + 0.34), MET4)
    box(cell, MET4, *bottom[:4])
    _via3_array(cell, right + 1.3, 0.16, right + 1.5, l + 0.24)

    pins = {"top": top, "bottom": bottom, "bottom3": (bottom[0], 0.0, snap(right + 1.66), snap(l + 0.4), MET3)}
    result = (cell, pins, (snap(right + 1.66), snap(l + 0.4)))
    _cache[key] = result
    return result
