import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import passives  # noqa: E402


def shapes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    return found


def drawn(cell, pin):
    x0, y0, x1, y1, layer = pin
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (a, b), (c, d) = polygon.bounding_box()
        if a <= x0 + 1e-6 and b <= y0 + 1e-6 and x1 <= c + 1e-6 and y1 <= d + 1e-6:
            return True
    return False


def inside(pin, size):
    x0, y0, x1, y1, layer = pin
    return 0 <= x0 < x1 <= size[0] and 0 <= y0 < y1 <= size[1]


@pytest.mark.parametrize("w, l, segments", [(0.35, 20, 1), (1.41, 4.4, 1), (1.41, 1.4, 1), (0.35, 120, 4)])
def test_resistor_body(w, l, segments):
    cell, pins, size = passives.res_high_po(w, l, segments)
    assert shapes(cell, passives.POLY_RES) == [(w, l / segments)] * segments
    assert set(pins) == {"a", "b"}
    assert all(pin[4] == passives.MET1 and inside(pin, size) and drawn(cell, pin) for pin in pins.values())


def test_resistor_gap():
    cell, pins, size = passives.res_high_po(0.35, 30, 6, gap=0.25)
    left = sorted(round(polygon.bounding_box()[0][0], 3)
                  for polygon in cell.get_polygons(layer=passives.POLY_RES[0], datatype=passives.POLY_RES[1]))
    assert [round(b - a, 3) for a, b in zip(left, left[1:])] == [0.6] * 5
    assert pins["a"][1] == pins["b"][1] and pins["b"][0] - pins["a"][0] == pytest.approx(3.0)
    wide = passives.res_high_po(0.35, 30, 6)[2]
    assert wide[0] - size[0] == pytest.approx(5 * 0.15)
    with pytest.raises(ValueError):
        passives.res_high_po(0.35, 30, 6, gap=0.2)


def test_resistor_ends():
    single = passives.res_high_po(0.35, 20)[1]
    assert single["a"][3] < single["b"][1]
    even = passives.res_high_po(0.35, 120, 4)[1]
    assert even["a"][1] == even["b"][1] and even["a"][0] < even["b"][0]


@pytest.mark.parametrize("w", [3.2, 10.5, 20])
def test_mim_plates(w):
    cell, pins, size = passives.mim(w, w)
    assert shapes(cell, passives.CAPM) == [(w, w)]
    top, bottom = pins["top"], pins["bottom"]
    assert top[4] == passives.MET4 and bottom[4] == passives.MET4
    assert 0.2 < top[0] and top[2] < 0.2 + w < bottom[0]
    assert inside(top, size) and inside(bottom, size) and inside(pins["bottom3"], size)
    assert all(drawn(cell, pin) for pin in pins.values())


def test_rejects():
    with pytest.raises(ValueError):
        passives.res_high_po(0.69, 10)
    with pytest.raises(ValueError):
        passives.res_high_po(0.35, 10.001, 2)


def test_cells_shared():
    assert passives.res_high_po(0.35, 20) is passives.res_high_po(0.35, 20, 1)
    names = [passives.res_high_po(1.41, l)[0].name for l in (4.4, 1.4)]
    assert names[0] != names[1]
