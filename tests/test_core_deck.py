import pytest

import core_deck

NETLIST = """
* a two-level cell
.subckt leaf vdd vss g d
XM1 d g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XR1 vdd d vss sky130_fd_pr__res_high_po_1p41 l=2.1
.ends leaf
.subckt vco_core vdd vss vctrl vgm vpair vvar band1 band0 outp outn
Xa vdd vss vgm outp leaf
Xp vdd vss vpair outn leaf
Xb vdd vss outp inner leaf
Cw inner vss 5f
+ $ wire load
.ends vco_core
.subckt leaf vdd vss g d
XM1 d g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XR1 vdd d vss sky130_fd_pr__res_high_po_1p41 l=2.1
.ends leaf
"""


def test_flatten_names_nets_and_finds_the_tail():
    core = core_deck.core_from(NETLIST, ("band1", "band0"))
    lines = [e.line() for e in core.elements]
    assert "Xc_xa_XM1 outp vgm_t0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" in lines
    assert "Xc_xp_XM1 outn vpair_t1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" in lines
    assert "Xc_xb_XM1 c_inner outp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" in lines
    assert "Cc_Cw c_inner 0 5f" in lines
    assert [t.path for t in core.tails] == ["xa.xm1", "xp.xm1"]
    assert core.biases == ["vgm", "vpair"]
    assert core.inner == ["c_inner"]


# an extraction lists each finger as a device of its own, on the schematic's net names
EXTRACTED = """
.subckt vco_core vdd vss vctrl vgm vpair vvar band1 band0 outp outn
X0 xa_tail vgm vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=5 l=0.5
X1 xtail vpair vss vss sky130_fd_pr__nfet_01v8 w=32 l=2
X2 vss vgm xa_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X3 xb_tail vgm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X4 xtail vpair vss vss sky130_fd_pr__nfet_01v8 w=32 l=2
X5 outp xtail vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
C0 outp vss 4.2f
.ends
"""


def test_fingers_of_one_tail_share_a_gate_and_a_label():
    core = core_deck.core_from(EXTRACTED, ("band1", "band0"))
    assert [t.path for t in core.tails] == ["xa_tail (2 fingers)", "xtail (2 fingers)", "x3"]
    lines = {e.name: e.line() for e in core.elements}
    assert lines["Xc_X1"].split()[2] == lines["Xc_X4"].split()[2] == "vpair_t1"
    # a finger listed with its drain and source swapped joins its device, turned round
    assert lines["Xc_X2"].split()[1:5] == ["c_xa_tail", "vgm_t0", "0", "0"]
    assert lines["Xc_X3"].split()[2] == "vgm_t2"
    assert core.biases == ["vgm", "vpair", "vgm"]
    copies = core.tails[1].lines("Xload1", ["vdd", "vpair", "0", "0"])
    assert copies.splitlines() == ["Xload1_0 vdd vpair 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2",
                                   "Xload1_1 vdd vpair 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2"]


def test_flatten_rejects_a_changed_port_list():
    with pytest.raises(core_deck.NetlistError):
        core_deck.core_from(NETLIST, ("band2", "band1", "band0"))
    with pytest.raises(core_deck.NetlistError):
        core_deck.core_from(NETLIST.replace(" vpair vvar", " vvar"), ("band1", "band0"))


def test_flatten_rejects_unknown_elements_and_broken_cells():
    with pytest.raises(core_deck.NetlistError):
        core_deck.core_from(NETLIST.replace("Cw inner vss 5f", "Bw inner vss v=1"), ("band1", "band0"))
    with pytest.raises(core_deck.NetlistError):
        core_deck.core_from(NETLIST.replace(".ends vco_core", ""), ("band1", "band0"))
    with pytest.raises(core_deck.NetlistError):
        core_deck.subcircuits(NETLIST + NETLIST.replace("l=2.1", "l=3").split(".ends vco_core")[1])
    with pytest.raises(core_deck.NetlistError):
        core_deck.core_from(NETLIST.replace("Xa vdd vss vgm outp leaf", "Xa vdd vss outp outp leaf"),
                        ("band1", "band0"))
    with pytest.raises(core_deck.NetlistError):
        core_deck.core_from(NETLIST.replace("Xp vdd vss vpair outn leaf", "Xp vdd vss outn outn leaf"),
                        ("band1", "band0"))
