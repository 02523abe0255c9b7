import math

import numpy as np
import pytest

import phase_noise as shaping
from loop import LoopParams
OFFSETS = np.logspace(4, math.log10(25e6), 19)


# ISF fit

def test_isf_of_a_sinusoid_with_offset():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 32))
    isf = shaping.Isf(phases, 0.3 + 2.0 * np.cos(phases - 0.4))
    assert isf.dc == pytest.approx(0.3, abs=1e-9)
    assert isf.rms == pytest.approx(math.sqrt(0.3 ** 2 + 2.0 ** 2 / 2), rel=1e-9)
    assert isf(np.array([0.4]))[0] == pytest.approx(2.3, rel=1e-9)


def test_isf_sign_follows_the_kicks():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    assert shaping.Isf(phases, -np.ones(16)).dc == pytest.approx(-1.0)


def test_isf_rejects_garbled_input():
    with pytest.raises(ValueError):
        shaping.Isf([0.0, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        shaping.Isf([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0])
    with pytest.raises(ValueError):
        shaping.Isf([0.0, 1.0], [1.0, 2.0])


def test_modes_split_odd_and_even_harmonics():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    theta = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    odd = shaping.modes(shaping.Isf(phases, np.cos(phases)), theta)
    assert np.allclose(odd["dm"], 2 * np.cos(theta)) and np.allclose(odd["cm"], 0, atol=1e-12)
    even = shaping.modes(shaping.Isf(phases, 1 + np.cos(2 * phases)), theta)
    assert np.allclose(even["cm"], 2 + 2 * np.cos(2 * theta)) and np.allclose(even["dm"], 0, atol=1e-12)


def test_mirror_error_of_a_symmetric_and_a_lopsided_tank():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    isf = shaping.Isf(phases, np.cos(phases))
    kicked = np.array([0.3, 1.7, 4.0])
    assert shaping.mirror_error(isf, kicked, -np.cos(kicked)) == pytest.approx(0, abs=1e-9)
    # the same shape, not shifted: off by up to twice the peak
    assert shaping.mirror_error(isf, kicked, np.cos(kicked)) > 100
    with pytest.raises(ValueError):
        shaping.mirror_error(isf, kicked, [1.0])


# Hajimiri's rule

def flat(points, value, offsets=OFFSETS):
    return [{"m1": np.full(len(offsets), value)} for _ in range(points)]


def test_white_noise_through_the_isf_rms():
    # differential noise S into the tank, ISF cos: dm ISF 2 cos, mean square 2
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    isf = shaping.Isf(phases, 1e12 * np.cos(phases))
    s = 1e-22
    low = {"dm": flat(8, s), "cm": flat(8, s)}
    carrier = {"dm": [{"m1": s}] * 8, "cm": [{"m1": s}] * 8}
    phase = shaping.oscillator_phase_noise(isf, low, carrier, OFFSETS, 1e9)["m1"]
    expected = 2 * 1e24 * s / (2 * math.pi * OFFSETS) ** 2
    assert np.allclose(phase, expected, rtol=1e-6)


def test_flicker_through_the_isf_dc_only():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    isf = shaping.Isf(phases, np.full(32, 1e12))     # common ISF 2e12, differential zero
    corner = 1e-18 / OFFSETS
    low = {"dm": [{"m1": corner}] * 8, "cm": [{"m1": corner}] * 8}
    carrier = {"dm": [{"m1": 0.0}] * 8, "cm": [{"m1": 0.0}] * 8}
    phase = shaping.oscillator_phase_noise(isf, low, carrier, OFFSETS, 1e9)["m1"]
    assert np.allclose(phase, 4e24 * corner / (2 * math.pi * OFFSETS) ** 2, rtol=1e-6)
    # the slow part of a source counted elsewhere is left out
    left = shaping.oscillator_phase_noise(isf, low, carrier, OFFSETS, 1e9, exclude_low={"m1"})["m1"]
    assert np.allclose(left, 0)


def test_noise_on_at_half_the_cycle():
    # white noise present only where the ISF is 1, absent where it is -1: counts like DC
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    isf = shaping.Isf(phases, np.cos(phases), harmonics=1)
    at = [1e-22 if k in (0, 1, 7) else 0.0 for k in range(8)]
    carrier = {"dm": [{"m1": v} for v in at], "cm": [{"m1": 0.0}] * 8}
    low = {"dm": [{"m1": np.full(OFFSETS.size, v)} for v in at], "cm": flat(8, 0.0)}
    phase = shaping.oscillator_phase_noise(isf, low, carrier, OFFSETS, 1e9)["m1"]
    assert np.all(phase > 0)
    with_slow = phase[0] * (2 * math.pi * OFFSETS[0]) ** 2
    only_carrier = shaping.oscillator_phase_noise(isf, flat_zero(), carrier, OFFSETS, 1e9)["m1"][0]
    assert with_slow > only_carrier * (2 * math.pi * OFFSETS[0]) ** 2


def flat_zero():
    return {"dm": flat(8, 0.0), "cm": flat(8, 0.0)}


def test_bias_points_must_agree():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    isf = shaping.Isf(phases, np.cos(phases))
    low = flat_zero()
    low["dm"][3] = {"m2": np.zeros(OFFSETS.size)}
    carrier = {"dm": [{"m1": 0.0}] * 8, "cm": [{"m1": 0.0}] * 8}
    with pytest.raises(ValueError):
        shaping.oscillator_phase_noise(isf, low, carrier, OFFSETS, 1e9)


# frequency noise, gating, integration

def test_frequency_noise_to_phase_noise():
    density = np.full(OFFSETS.size, 1e-16)
    phase = shaping.frequency_to_phase(2e9, density, OFFSETS)
    assert phase[0] == pytest.approx(4e18 * 1e-16 / 1e8)
    assert phase[-1] == pytest.approx(4e18 * 1e-16 / 25e6 ** 2)


def test_gated_pump_folds_white_and_averages_slow():
    white = shaping.gated_current(0.02, np.full(3, 1e-24), 1e-24, np.zeros(3), 0.0)
    assert np.allclose(white, 0.02e-24)
    slow = shaping.gated_current(0.02, np.full(3, 3e-24), 1e-24, np.zeros(3), 0.0)
    assert np.allclose(slow, 0.02e-24 + 0.02 ** 2 * 2e-24)
    with pytest.raises(ValueError):
        shaping.gated_current(1.5, np.zeros(3), 0.0, np.zeros(3), 0.0)


def test_integral_of_a_power_law():
    f = np.logspace(3, 8, 11)
    assert shaping.integrate(f, 1 / f ** 2) == pytest.approx(1 / 10e3 - 1 / 25e6, rel=1e-9)
    assert shaping.integrate(f, 1 / f) == pytest.approx(math.log(25e6 / 10e3), rel=1e-9)
    assert shaping.integrate(f, np.full(f.size, 2.0)) == pytest.approx(2 * (25e6 - 10e3), rel=1e-9)


def test_integral_rejects_bad_input():
    f = np.logspace(3, 8, 11)
    with pytest.raises(ValueError):
        shaping.integrate(f[::-1], 1 / f[::-1])
    with pytest.raises(ValueError):
        shaping.integrate(np.logspace(5, 8, 5), np.ones(5))
    with pytest.raises(ValueError):
        shaping.integrate(f, -np.ones(11))


# loop shaping and the sum

def test_shaping_in_and_out_of_the_loop_band():
    params = LoopParams(icp=50e-6, kvco=120e6)
    transfer = shaping.shaping(params, np.array([1e3, 1e9]))
    assert transfer["oscillator"][0] < 1e-4
    assert transfer["oscillator"][1] == pytest.approx(1, rel=1e-3)
    k_pd = 50e-6 / (2 * math.pi)
    assert transfer["pump"][0] == pytest.approx((20 / k_pd) ** 2, rel=1e-3)
    assert transfer["pump"][1] < 1e-3 * (20 / k_pd) ** 2


def test_jitter_of_flat_phase_noise_with_no_loop():
    params = LoopParams(icp=1e-18, kvco=1.0)
    flat_phase = np.full(OFFSETS.size, 1e-14)
    result = shaping.jitter(params, OFFSETS, {"oscillator": {"m1": flat_phase}})
    sigma = math.sqrt(1e-14 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert result["jitter_ps"] == pytest.approx(sigma * 1e12, rel=1e-6)
    assert result["share_oscillator_pct"] == pytest.approx(100)


@pytest.mark.parametrize("order", [("oscillator", "vgm"), ("vgm", "oscillator")])
def test_shares_follow_the_sources_in_either_order(order):
    params = LoopParams(icp=1e-18, kvco=1.0)
    size = {"oscillator": 3e-14, "vgm": 1e-14}
    groups = {name: {"x": np.full(OFFSETS.size, size[name])} for name in order}
    result = shaping.jitter(params, OFFSETS, groups)
    assert result["share_oscillator_pct"] == pytest.approx(75)
    assert result["share_vgm_pct"] == pytest.approx(25)
    assert result["sources"][0][0] == "oscillator"


def test_jitter_rejects_an_unknown_group_or_nothing():
    params = LoopParams(icp=50e-6, kvco=120e6)
    with pytest.raises(ValueError):
        shaping.jitter(params, OFFSETS, {"divider": {"x": np.ones(OFFSETS.size)}})
    with pytest.raises(ValueError):
        shaping.jitter(params, OFFSETS, {"oscillator": {}})
    with pytest.raises(ValueError):
        shaping.jitter(params, OFFSETS, {"oscillator": {"x": np.zeros(OFFSETS.size)}})


def test_linearity_of_two_readings():
    assert shaping.linearity([1.0, -1.0], [1.1, -1.0]) == pytest.approx(10)
    with pytest.raises(ValueError):
        shaping.linearity([1.0], [1.0, 2.0])
