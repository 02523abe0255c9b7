import re
from pathlib import Path

import numpy as np

import mash

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "cosim" / "loop_logic_check.sp").read_text()
RESET_CODES = 2     # samples before the first edge with the MASH running
SUBCIRCUIT = (ROOT / "cosim" / "loop_logic.sp").read_text()


def listed(name):
    found = re.findall(rf"^compose {name} values ([\d ]+)$", DECK, re.MULTILINE)
    assert len(found) == 1, name
    return [int(code) for code in found[0].split()]


def deck_parameter(name):
    found = re.findall(rf"\b{name}=(\d+)\b", DECK)
    assert len(found) == 1, name
    return int(found[0])


def model_codes(frac, samples=48):
    return [4] * RESET_CODES + mash.divider_code(20, frac, samples - RESET_CODES).tolist()


def reversed_bits(frac):
    return int(f"{frac:024b}"[::-1], 2)


def test_deck_lists_follow_the_model():
    assert listed("want_half") == model_codes(deck_parameter("frac"))
    assert listed("want_third") == model_codes(deck_parameter("frac2"))


def test_deck_fractions_are_the_planned_ones():
    assert deck_parameter("frac") == 1 << 23
    assert deck_parameter("frac2") == 0x555555


def swapped(frac, bit):
    low, high = (frac >> bit) & 1, (frac >> (bit + 1)) & 1
    return frac & ~(3 << bit) | low << (bit + 1) | high << bit


def test_second_case_shows_a_slipped_or_reversed_bus():
    # 48 codes show the upper bits only: a slip below bit 10 can take 2^(24 - bit) cycles
    third = listed("want_third")
    wrong = [reversed_bits(0x555555), (0x555555 << 1) % mash.MODULUS, 0x555555 >> 1]
    wrong += [swapped(0x555555, bit) for bit in range(10, 23)]
    for frac in wrong:
        assert model_codes(frac) != third, hex(frac)


def test_fraction_bus_crosses_msb_first():
    # the bridge and the d_cosim inputs both list frac bit 23 first and bit 0 last
    for prefix in ("frac_set", "frac_d"):
        order = [int(bit) for bit in re.findall(rf"\b{prefix}(\d+)\b", SUBCIRCUIT.split("Apreset")[1])]
        runs = [order[i:i + 24] for i in range(0, len(order), 24)]
        assert runs and all(run == list(range(23, -1, -1)) for run in runs), prefix


def test_half_case_repeats_with_period_four():
    codes = np.array(listed("want_half")[8:])
    assert np.array_equal(codes[:-4], codes[4:])


def subcircuit_ports():
    header = re.search(r"^\.subckt loop_logic ([^\n]+)$", SUBCIRCUIT, re.MULTILINE)
    return header.group(1).split()


def instance_nodes(text):
    line = re.search(r"^xlogic ([^\n]+) loop_logic$", text, re.MULTILINE)
    assert line, text
    return line.group(1).split()


def test_loop_bench_instance_matches_the_subcircuit():
    import bench_loop
    nodes = instance_nodes(bench_loop.logic(6, 19))
    assert len(nodes) == len(subcircuit_ports())
    assert nodes[2:5] == ["ref_clk", "ck_div", "rst_n"]


def test_check_deck_instance_matches_the_subcircuit():
    # the deck's ground is node 0, the subcircuit's vss
    nodes = ["vss" if node == "0" else node for node in instance_nodes(DECK)]
    assert nodes == subcircuit_ports()
