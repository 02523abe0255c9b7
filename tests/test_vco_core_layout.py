import subprocess
import sys
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "vco_core.py"
PORTS = "vdd vss vctrl vgm vpair vvar band3 band2 band1 band0 outp outn".split()


def build(tmp_path):
    path = tmp_path / "vco_core.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(path)], check=True)
    return gdstk.read_gds(str(path))


def on_metal(cell, label):
    x, y = label.origin
    for polygon in cell.get_polygons(layer=label.layer, datatype=20):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 <= x <= x1 and y0 <= y <= y1 and polygon.contain(label.origin):
            return True
    return False


def test_top_cell_and_ports(tmp_path):
    library = build(tmp_path)
    (top,) = library.top_level()
    assert top.name == "vco_core"
    labels = {label.text: label for label in top.labels}
    assert sorted(labels) == sorted(PORTS)
    flat = top.copy("flat").flatten()
    for name, label in labels.items():
        assert 67 <= label.layer <= 71 and label.texttype == 5, name
        assert on_metal(flat, label), name


def test_mirrored_halves(tmp_path):
    # the side columns above the low bias divider, which sits at the left alone
    flat = build(tmp_path).top_level()[0].copy("flat").flatten()
    for layer in (66, 71):
        boxes = [p.bounding_box() for p in flat.get_polygons(layer=layer, datatype=20)]
        left = sorted((round(a[0], 3), round(a[1], 3)) for a, b in boxes if b[0] < -33 and a[1] > 35)
        right = sorted((round(-b[0], 3), round(a[1], 3)) for a, b in boxes if a[0] > 33 and a[1] > 35)
        assert left and left == right


def test_needs_an_output_path():
    assert subprocess.run([sys.executable, str(SCRIPT)], capture_output=True).returncode != 0


def test_bank_switch_straps_never_face(tmp_path):
    # a source strap beside a drain strap over a finger couples the tank to the leg's inner node
    switches = [cell for cell in build(tmp_path).cells if cell.name.startswith("rf_switch")]
    assert len(switches) == 4
    for cell in switches:
        (_, bottom), (_, top) = cell.get_polygons(layer=65, datatype=20)[0].bounding_box()
        straps = []
        for polygon in cell.get_polygons(layer=68, datatype=20):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x1 - x0 < 0.3 and y0 < top and y1 > bottom:
                straps.append((x0, max(y0, bottom), min(y1, top)))
        straps.sort()
        assert len(straps) >= 2, cell.name
        for (_, low_a, high_a), (_, low_b, high_b) in zip(straps, straps[1:]):
            assert min(high_a, high_b) <= max(low_a, low_b), cell.name
