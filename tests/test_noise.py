import math
from pathlib import Path

import numpy as np
import pytest

import core_deck
import measure
import noise
from test_core_deck import NETLIST

CASES = Path(__file__).resolve().parent / "cases"
F0 = 1.0e9
T0 = 1 / F0


# ngspice noise results

def test_raw_file_by_device():
    frequency, devices = noise.by_device(noise.read_raw(CASES / "noise_good.txt"))
    assert np.allclose(frequency, [1e3, 1e9])
    assert sorted(devices) == ["xm1", "xr1"]
    assert np.allclose(devices["xm1"], [4.0e-22, 1.0e-24])
    assert np.allclose(devices["xr1"], [3.0e-24, 3.0e-24])


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "no_such.txt"])
def test_raw_file_garbled_or_missing(name):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / name)


def test_devices_must_add_up():
    vectors = noise.read_raw(CASES / "noise_good.txt")
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(noise.NoiseError):
        noise.by_device(vectors)


# kicks

def edges(count, shifts=()):
    """Both zero crossings a cycle; after each (time, shift) the edges move by shift."""
    t = np.arange(count) * T0 / 2 + 0.1 * T0
    for at, shift in shifts:
        t[t > at] += shift
    return t


def test_phase_step_sign_and_size():
    times = [20e-9, 30e-9]
    ref = edges(100)
    kicked = edges(100, [(20e-9, -2e-12), (30e-9, 1e-12)])    # first kick advances, second retards
    steps = noise.phase_steps(ref, kicked, times, F0)
    assert steps[0] == pytest.approx(2 * math.pi * F0 * 2e-12, rel=1e-6)
    assert steps[1] == pytest.approx(-2 * math.pi * F0 * 1e-12, rel=1e-6)


def test_phase_step_needs_equal_starts():
    ref = edges(100)
    kicked = edges(100, [(1e-9, -5e-12)])
    with pytest.raises(measure.MeasureError):
        noise.phase_steps(ref, kicked, [20e-9], F0)


def test_kick_phase_from_the_rising_crossing():
    rises = np.arange(40) * T0
    phases = noise.kick_phases(rises, [10.25 * T0, 20.75 * T0], F0)
    assert phases == pytest.approx([math.pi / 2, 3 * math.pi / 2])
    with pytest.raises(measure.MeasureError):
        noise.kick_phases(rises + 5 * T0, [2 * T0], F0)


def test_kick_charge_ignores_a_shifted_tank_current():
    t = np.arange(0, 30e-9, 1e-12)
    tank = 17e-6 * np.sin(2 * math.pi * F0 * t)
    kicked = 17e-6 * np.sin(2 * math.pi * F0 * (t + 3e-12))
    # 1 fC into the tank at 10 ns and 2 fC at 20 ns: the source current is negative
    for at, q in ((10e-9, 1e-15), (20e-9, 2e-15)):
        kicked = kicked - q / 5e-12 * ((t >= at) & (t < at + 5e-12))
    charges = noise.kick_charges(t, (t, tank), kicked, [10e-9, 20e-9], T0)
    assert charges == pytest.approx([1e-15, 2e-15], rel=0.03)


def test_kicks_cover_the_cycle_off_frequency():
    for error in (1.0, 0.99, 1.01):
        times, _ = noise.kick_times(T0)
        phases = np.sort(2 * math.pi * (((times - times[0]) * F0 * error) % 1))
        assert np.max(np.diff(np.append(phases, phases[0] + 2 * math.pi))) < 2 * math.pi / 7


def test_isf_harmonics_follow_the_widest_gap():
    even = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    assert noise.isf_harmonics(even) == 8
    clustered = np.concatenate([np.linspace(0, 0.4, 8), np.linspace(1.2, 1.6, 8), np.linspace(2.4, 5.9, 16)])
    assert noise.isf_harmonics(clustered) == 3
    with pytest.raises(measure.MeasureError):
        noise.isf_harmonics(np.linspace(0, 1.0, 16))


# bias points and sensitivity

def test_bias_points_at_even_phases():
    t = np.arange(0, 10e-9, 1e-12)
    node = 0.9 + 0.2 * np.sin(2 * math.pi * F0 * t)
    rises = np.arange(10) * T0
    points, mean = noise.bias_points(t, [node], ["n"], rises, 8.5e-9, count=4)
    assert [p["n"] for p in points] == pytest.approx([0.9, 1.1, 0.9, 0.7], abs=1e-4)
    assert mean["n"] == pytest.approx(0.9, abs=1e-4)


def write_tank(path, freq):
    t = np.arange(0, 30e-9, 10e-12)
    diff = 0.3 * np.sin(2 * math.pi * freq * t)
    rows = np.column_stack([t, 1.25 + diff / 2, 1.25 - diff / 2])
    path.write_text("\n".join(" ".join(f"{x: .9e}" for x in row) for row in rows) + "\n")


def test_vgm_sensitivity_of_each_tail(tmp_path):
    for index, freq in enumerate([1.00e9, 1.02e9, 0.99e9, 1.008e9, 0.996e9]):
        write_tank(tmp_path / f"freq{index}.dat", freq)
    together, each = noise.vgm_sensitivity(noise.frequencies(tmp_path, 5), 2)
    assert together["vgm"] == pytest.approx(0.02e9 / noise.VGM_STEP, rel=1e-2)
    assert together["vpair"] == pytest.approx(-0.01e9 / noise.VGM_STEP, rel=2e-2)
    assert each == pytest.approx([0.008e9 / noise.VGM_STEP, -0.004e9 / noise.VGM_STEP], rel=2e-2)


def test_sensitivity_cases_step_each_port_then_each_tail():
    cases = noise.sensitivity_cases(["vgm", "vpair", "vgm"])
    step = noise.VGM_STEP
    assert cases == [[0, 0, 0], [step, 0, step], [0, step, 0],
                     [step, 0, 0], [0, step, 0], [0, 0, step]]
    assert noise.sensitivity_cases(["vgm", "vpair", "vgm"], {1}) == cases[:4] + cases[5:]


def test_idle_tail_has_no_slope_and_the_others_keep_their_order(tmp_path):
    for index, freq in enumerate([1.00e9, 1.02e9, 0.99e9, 0.996e9]):
        write_tank(tmp_path / f"freq{index}.dat", freq)
    _, each = noise.vgm_sensitivity(noise.frequencies(tmp_path, 4), 2, {0})
    assert each[0] is None
    assert each[1] == pytest.approx(-0.004e9 / noise.VGM_STEP, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        noise.vgm_sensitivity(noise.frequencies(tmp_path, 4), 2)


def test_common_mode_of_the_tank(tmp_path):
    write_tank(tmp_path / "freq0.dat", 1e9)
    assert noise.common_mode(tmp_path) == pytest.approx(1.25, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        noise.common_mode(tmp_path / "nothing")


def test_vgm_sensitivity_needs_every_run_and_a_rising_frequency(tmp_path):
    write_tank(tmp_path / "freq0.dat", 1e9)
    with pytest.raises(measure.MeasureError):
        noise.frequencies(tmp_path, 2)
    with pytest.raises(measure.MeasureError):
        noise.vgm_sensitivity([1e9, 1.01e9, 0.99e9, 1.005e9], 2)
    with pytest.raises(measure.MeasureError):
        noise.vgm_sensitivity([1e9, 0.99e9, 1.01e9, 1e9], 1)
    with pytest.raises(measure.MeasureError):
        noise.vgm_sensitivity([1e9, 1.01e9, 1e9, 1e9], 1)


# decks

ENV = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
       "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.71"}


def setting():
    core = core_deck.core_from(NETLIST, ("band1", "band0"))
    return noise.Setting(core, 2, 0.85, 0.62, 1.5, 0.9, ("band1", "band0"), 1.2)


def test_frozen_core_deck_holds_every_inner_net_and_senses_the_tank():
    at = setting()
    point = {"outp": 1.3, "outn": 1.1, "c_inner": 0.7}
    deck = noise.core_noise_deck(ENV, at, point, 1e9)
    assert "Vsp outp 0 dc 1.300000 ac 1" in deck and "Vsn outn 0 1.100000" in deck
    assert "Vh0 h0 0 0.700000" in deck and f"Lh0 h0 c_inner {noise.HOLD_HENRY:g}" in deck
    assert "Vband1 band1 0 1.710" in deck and "Vband0 band0 0 0.000" in deck
    assert "Vvgm_t0 vgm_t0 0 0.850000" in deck and "Vvpair_t1 vpair_t1 0 0.620000" in deck
    for mode in ("dm", "cm"):
        assert f"noise v({mode}) Vsp dec {noise.NOISE_PER_DECADE}" in deck
        assert f"write {mode}_carrier.raw" in deck


def test_noise_decks_never_use_klu():
    at = setting()
    decks = [noise.core_noise_deck(ENV, at, {"outp": 1.3, "outn": 1.1, "c_inner": 0.7}, 1e9),
             noise.tail_noise_deck(ENV, at, {"outp": 1.3, "outn": 1.1, "c_inner": 0.7}),
             noise.vgm_noise_deck(ENV, 16, at.core),
             noise.pump_noise_deck(ENV, 0.9, True), noise.pump_noise_deck(ENV, 0.9, False)]
    for deck in decks:
        assert "klu" not in deck.lower()
        assert "set num_threads=1" in deck


def test_staircase_steps_once_a_kick():
    text = noise.staircase([20e-9, 30e-9], 0.1).split()
    values = [float(v) for v in text[1::2]]
    assert values == pytest.approx([0, 0, 0.1, 0.1, 0.2])


def test_tail_and_bias_decks_follow_each_tail_port():
    at = setting()
    tails = noise.tail_noise_deck(ENV, at, {"outp": 1.3, "outn": 1.1})
    assert "Vg0 g0 0 dc 0.850000 ac 1" in tails and "Vg1 g1 0 dc 0.620000 ac 1" in tails
    bias = noise.vgm_noise_deck(ENV, 16, at.core)
    assert "fast vgm vpair vgm_dac" in bias
    assert "Xload0_0 vdd vgm 0 0" in bias and "Xload1_0 vdd vpair 0 0" in bias
    assert "write vgm.raw" in bias and "write vpair.raw" in bias
    runs = noise.frequency_deck(ENV, at, [[0.0, 0.0], [0.0, noise.VGM_STEP]])
    assert "wrdata freq1.dat" in runs
    assert "alter Vvgm_t0 dc = 0.850000" in runs and "alter Vvpair_t1 dc = 0.630000" in runs


def test_slope_decks_split_keep_the_file_numbers():
    at = setting()
    part = noise.frequency_deck(ENV, at, [[0.0, noise.VGM_STEP], [noise.VGM_STEP, 0.0]], 3)
    assert "wrdata freq3.dat" in part and "wrdata freq4.dat" in part and "freq0.dat" not in part
    assert "alter Vvpair_t1 dc = 0.630000" in part and "alter Vvgm_t0 dc = 0.860000" in part


def test_transient_decks_use_klu():
    at = setting()
    for deck in (noise.isf_deck(ENV, at, 50e-9), noise.frequency_deck(ENV, at, [[0.0, 0.0]])):
        assert ".options method=trap klu" in deck


def test_tail_with_an_open_switch_is_left_out():
    at = setting()
    tails = noise.tail_noise_deck(ENV, at, {"outp": 1.3, "outn": 0.004})
    assert "Vg0 g0 0 dc 0.850000 ac 1" in tails and "Vg1 " not in tails
    assert noise.idle(at.core.tails[1], {"outn": 0.004}, 1.71)
    assert not noise.idle(at.core.tails[1], {"outn": 0.02}, 1.71)
    with pytest.raises(KeyError):
        noise.idle(at.core.tails[1], {}, 1.71)
