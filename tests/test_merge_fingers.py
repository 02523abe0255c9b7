import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

EXTRACTED = """* vco_core, extracted by Magic
.subckt vco_core vdd vss tail g out
X0 tail g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3.0 w=5 l=0.5
X1 vss g tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.0 as=0.2 ps=1.0 w=5 l=0.5
X2 out tail vdd vss sky130_fd_pr__res_high_po_1p41 l=4.4
X3 tail g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X4 tail g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=2
C0 out vss 4.2f
.ends
"""


def device(text, name):
    words = next(line for line in text.splitlines() if line.startswith(name + " ")).split()
    return words[1:6], dict(w.split("=") for w in words[6:])


def test_fingers_on_the_same_nets_become_one_device():
    merged = merge_fingers.merge(EXTRACTED)
    nets, params = device(merged, "X0")
    assert nets == ["tail", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(params["w"]) == 15 and params["nf"] == "3" and params["l"] == "0.5"
    # X1 is listed turned round: its source area goes to the drain side
    assert float(params["ad"]) == pytest.approx(0.3 + 0.2)
    assert float(params["as"]) == pytest.approx(0.5 + 0.7)
    assert float(params["pd"]) == pytest.approx(2.6 + 1.0)
    assert float(params["ps"]) == pytest.approx(3.0 + 4.0)
    assert not any(line.startswith(("X1 ", "X3 ")) for line in merged.splitlines())


def test_other_lengths_and_other_elements_stay_apart():
    merged = merge_fingers.merge(EXTRACTED)
    _, params = device(merged, "X4")
    assert params["nf"] == "1" and params["l"] == "2" and float(params["w"]) == 5
    assert "X2 out tail vdd vss sky130_fd_pr__res_high_po_1p41 l=4.4" in merged
    assert "C0 out vss 4.2f" in merged
    lines = merged.splitlines()
    assert lines.index(next(l for l in lines if l.startswith("X0 "))) < lines.index("C0 out vss 4.2f")


def test_a_garbled_or_merged_transistor_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace(" w=5 l=2", " l=2"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace("X3 tail g vss vss sky130_fd_pr__nfet_01v8 w=5",
                                              "X3 tail g vss vss sky130_fd_pr__nfet_01v8 nf=2 w=5"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace("ad=1 pd=1", "ad=big pd=1"))


def test_a_missing_or_empty_input_fails(tmp_path):
    script = ROOT / "scripts" / "merge_fingers.py"
    out = tmp_path / "out.spice"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", out], capture_output=True)
    assert missing.returncode != 0 and not out.exists()
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    assert subprocess.run([sys.executable, script, empty, out], capture_output=True).returncode != 0
