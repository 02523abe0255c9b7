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


# the tank's loads

def cells_env(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a\n.ends\n" for name in cells))
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8"}


def test_deck_loads_the_tank_as_the_loop_does(tmp_path):
    env = cells_env(tmp_path, ["vco_core", "cml2cmos", "bias", "mmd_cell_tspc", "sky130_fd_sc_hd__buf_1"])
    lines = core_deck.deck(env, [(3, 0.73, 0.64, 1.49, 0.85)], "loads").splitlines()
    assert not [line for line in lines if line.startswith(".include") and line.endswith(".sp")]
    assert "Xbuf vddbuf 0 i_buf outp outn en clk_out clk_fb cml2cmos" in lines
    assert any(line.startswith("Xbias vddbuf 0 en i_cp i_dac i_buf ") and line.split()[9] == "bias" for line in lines)
    assert "Xdiv0 vddbuf 0 clk_fb 0 0 div1 div_mod0 mmd_cell_tspc" in lines
    assert "Xfbbuf clk_fb 0 0 vddbuf vddbuf fbclk sky130_fd_sc_hd__buf_1" in lines
    # the core's supply current, which the tuning bench reports, is the core's alone
    assert not [line for line in lines if line.startswith("X") and not line.startswith(("Xcore", "Xband"))
                and " vdd " in f" {line} "]
    # no ideal current or capacitor stands in for a block on the converter's pins
    assert not [line for line in lines if line.split()[:1] and line.split()[0][0] in "IC"
                and set(line.split()[1:3]) & {"i_buf", "clk_fb"}]


def test_deck_reads_missing_load_cells_from_their_schematics(tmp_path):
    env = cells_env(tmp_path, ["vco_core"])
    text = core_deck.deck(env, [(3, 0.73, 0.64, 1.49, 0.85)], "loads")
    for name in core_deck.LOAD_CELLS:
        assert f"/spice/{name}.sp" in text
    assert "Cfbbuf clk_fb 0 2f" in text and "sky130_fd_sc_hd__buf_1" not in text


def test_noise_fixture_has_the_decks_loads(tmp_path):
    import noise
    env = cells_env(tmp_path, ["vco_core", "cml2cmos", "bias", "mmd_cell_tspc", "sky130_fd_sc_hd__buf_1"])
    assert core_deck.load_lines(env, "vdd") in noise.load_lines(env)


# walk from known codes

def rising(code):
    return 0.8e9 + 0.02e9 * code


def walk_to_the_end(frequency, start, top, target):
    found = {}
    while True:
        code, ask = core_deck.walk(found, start, top, target)
        if code is not None:
            return code, len(found)
        found[ask] = frequency(ask)


@pytest.mark.parametrize("target", [0.5e9, 0.85e9, 1.0e9, 1.009e9, 1.011e9, 1.01e9, 5.0e9])
def test_walk_ends_where_the_search_does_from_any_start(target):
    searched = core_deck.search(rising, 5, target)
    for start in range(32):
        assert walk_to_the_end(rising, start, 31, target)[0] == searched


def test_walk_from_the_right_code_needs_two_points():
    assert walk_to_the_end(rising, 10, 31, 1.009e9) == (10, 2)
    assert walk_to_the_end(rising, 11, 31, 1.011e9) == (11, 2)
    assert walk_to_the_end(rising, 11, 31, 1.009e9) == (10, 2)


def test_walk_aims_along_the_line_of_its_points():
    assert walk_to_the_end(rising, 0, 31, 1.009e9) == (10, 4)
    assert core_deck.walk({0: rising(0)}, 0, 31, 1.009e9, step=0.02e9) == (None, 10)
    assert core_deck.walk({0: rising(0)}, 0, 31, 1.009e9) == (None, 1)
    assert core_deck.walk({30: rising(30), 31: rising(31)}, 30, 31, 1.009e9) == (None, 10)


def test_walk_on_a_falling_line_is_a_fold():
    with pytest.raises(core_deck.Fold):
        walk_to_the_end(lambda code: 1.5e9 - 0.02e9 * code, 10, 31, 1.0e9)
    with pytest.raises(core_deck.Fold):
        core_deck.walk({4: 1.0e9, 5: 1.0e9}, 4, 15, 1.01e9)
    with pytest.raises(core_deck.Fold):
        core_deck.walk({5: 1.0e9, 9: 0.9e9}, 5, 15, 1.01e9)


class LineCore:
    """Frequencies of a core whose band and trim both raise it, counted by round."""

    def __init__(self, fold_band=None):
        self.known = {}
        self.rounds = []
        self.fold_band = fold_band

    def frequency_of(self, band, trim, vctrl):
        if band == self.fold_band:
            band += 2
        return 0.5e9 + 0.1e9 * band + 0.004e9 * trim + 0.1e9 * (vctrl - 0.85)

    def frequencies(self, points):
        todo = [p for p in dict.fromkeys(points) if p not in self.known]
        if todo:
            self.rounds.append(todo)
            self.known.update((p, self.frequency_of(*p)) for p in todo)
        return [self.known[p] for p in points]


@pytest.mark.parametrize("start", [(4, 15), (4, 20), (7, 3), (0, 0), (15, 31)])
@pytest.mark.parametrize("target", [0.963e9, 0.9e9, 1.3e9, 0.4e9, 2.0e9])
def test_walk_codes_match_the_search(start, target):
    assert core_deck.walk_codes(LineCore(), start, target) == core_deck.lock_codes(LineCore(), target)


def test_walk_codes_from_the_right_codes_take_two_rounds():
    core = LineCore()
    assert core_deck.walk_codes(core, (4, 16), 0.963e9) == (4, 16)
    assert core.rounds == [[(4, 16, 0.85)], [(3, 16, 0.85), (4, 15, 0.85)]]
    core = LineCore()
    assert core_deck.walk_codes(core, (4, 15), 0.963e9) == (4, 16)
    assert core.rounds == [[(4, 16, 0.85), (4, 15, 0.85)], [(3, 16, 0.85)]]


def test_walk_codes_take_the_trim_step_into_a_new_band():
    core = LineCore()
    assert core_deck.walk_codes(core, (5, 15), 0.963e9) == (4, 16)
    assert len(core.rounds) == 3 and sum(len(points) for points in core.rounds) == 5


def test_walk_codes_fall_back_to_the_search_on_a_fold():
    core = LineCore(fold_band=3)
    assert core_deck.walk_codes(core, (4, 16), 0.963e9) == core_deck.lock_codes(LineCore(fold_band=3), 0.963e9)
    assert (8, 16, 0.85) in core.known
