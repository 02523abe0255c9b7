import math
from pathlib import Path

import numpy as np
import pytest

import gmid
import measure

CASES = Path(__file__).resolve().parent / "cases"

SLOPE = 0.04  # n kT/q of the synthetic device, so gm/ID = 25


def subthreshold(sign=+1, gm_scale=1.0):
    vgs = np.arange(0, 0.5, 0.005)
    drain_current = 1e-9 * np.exp(vgs / SLOPE)
    gm = gm_scale * drain_current / SLOPE
    gds = drain_current / 2.0
    cgg = np.full(vgs.size, 2e-15)
    vdsat = np.full(vgs.size, 0.05)
    return [sign * vgs, sign * drain_current, gm, gds, cgg, sign * vdsat]


# gm/ID columns

def test_exponential_current_gives_its_known_gm_id():
    table = gmid.gmid_columns(*subthreshold(), width=2.0)
    assert np.allclose(table["gm_id"], 25.0, rtol=1e-9)
    assert np.allclose(table["gm_gds"], 50.0, rtol=1e-9)
    assert table["id_per_w"][0] == pytest.approx(0.5e-9)
    assert table["ft_hz"][0] == pytest.approx(1e-9 * 25 / (2 * math.pi * 2e-15))


def test_pfet_signs_give_the_same_table():
    nfet = gmid.gmid_columns(*subthreshold(+1), width=2.0)
    pfet = gmid.gmid_columns(*subthreshold(-1), width=2.0)
    for name in nfet:
        assert np.allclose(nfet[name], pfet[name])


def test_gm_twice_the_current_slope_is_refused():
    with pytest.raises(gmid.TableError, match="dID/dVGS"):
        gmid.gmid_columns(*subthreshold(gm_scale=2.0), width=2.0)


def test_short_or_broken_vectors_are_refused():
    columns = subthreshold()
    with pytest.raises(gmid.TableError):
        gmid.gmid_columns(columns[0][:-1], *columns[1:], width=2.0)
    columns[3][7] = np.nan
    with pytest.raises(gmid.TableError, match="not finite"):
        gmid.gmid_columns(*columns, width=2.0)


# Lookup at a gm/ID

def strong_inversion_table():
    vgs = np.arange(0, 1.8001, 0.01)
    gm_id = 25 - 12 * vgs
    # a low-current bump and dip, as in the pfets
    gm_id[:20] = 30 - 60 * vgs[:20]
    return {"vgs": vgs, "gm_id": gm_id, "id_per_w": 1e-6 * vgs, "ft_hz": 1e10 * vgs}


def test_lookup_interpolates_on_the_strong_inversion_branch():
    point = gmid.at_gm_id(strong_inversion_table(), 10.0)
    assert point["vgs"] == pytest.approx(1.25)
    assert point["id_per_w"] == pytest.approx(1.25e-6)
    assert point["ft_hz"] == pytest.approx(12.5e9)


def test_lookup_above_the_branch_is_not_reached():
    # the bump reaches 24 but the branch tops out at 22.6
    assert gmid.at_gm_id(strong_inversion_table(), 24.0) is None
    assert gmid.at_gm_id(strong_inversion_table(), 1.0) is None


# Delays

def ramp_pair(inverting):
    """Input edges at 1 ns (rise) and 3 ns (fall); the output answers 50 ps and 80 ps later."""
    t = np.arange(0, 5e-9, 1e-12)
    vin = np.interp(t, [0, 0.95e-9, 1.05e-9, 2.95e-9, 3.05e-9, 5e-9], [0, 0, 1.8, 1.8, 0, 0])
    high = np.interp(t, [0, 1.0e-9, 1.1e-9, 3.04e-9, 3.12e-9, 5e-9], [0, 0, 1.8, 1.8, 0, 0])
    return t, vin, 1.8 - high if inverting else high


def test_inverter_delays_from_a_ramp_pair():
    t, vin, vout = ramp_pair(inverting=True)
    # output falls 50 ps after the input rise, rises 80 ps after the input fall
    assert gmid.delay(t, vin, vout, 0.9, "fall") == pytest.approx(50e-12, abs=0.5e-12)
    assert gmid.delay(t, vin, vout, 0.9, "rise") == pytest.approx(80e-12, abs=0.5e-12)


def test_buffer_delays_from_a_ramp_pair():
    t, vin, vout = ramp_pair(inverting=False)
    assert gmid.delay(t, vin, vout, 0.9, "rise") == pytest.approx(50e-12, abs=0.5e-12)
    assert gmid.delay(t, vin, vout, 0.9, "fall") == pytest.approx(80e-12, abs=0.5e-12)


def test_clocked_delay_counts_only_the_clock_edge():
    t, vin, vout = ramp_pair(inverting=False)
    # output fall at 3.08 ns measured from the clock rise at 1 ns
    assert gmid.delay(t, vin, vout, 0.9, "fall", in_edge="rise") == pytest.approx(2.08e-9, abs=0.5e-12)


def test_transition_times_from_a_ramp_pair():
    t, _, vout = ramp_pair(inverting=False)
    assert gmid.transition(t, vout, 1.8, "rise") == pytest.approx(60e-12, abs=0.5e-12)
    assert gmid.transition(t, vout, 1.8, "fall") == pytest.approx(48e-12, abs=0.5e-12)


def test_a_flat_output_has_no_delay():
    t, vin, _ = ramp_pair(inverting=True)
    with pytest.raises(gmid.TableError):
        gmid.delay(t, vin, np.zeros_like(t), 0.9, "rise")
    with pytest.raises(gmid.TableError):
        gmid.transition(t, np.zeros_like(t), 1.8, "fall")


# ngspice output files

def test_missing_sweep_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        gmid.read_sweep(tmp_path / "sweep_n.txt", +1)


def test_garbled_sweep_raises():
    with pytest.raises(measure.MeasureError):
        gmid.read_sweep(CASES / "gmid_garbled.txt", +1)


def test_sweep_with_too_few_columns_raises():
    with pytest.raises(measure.MeasureError, match="fields"):
        gmid.read_sweep(CASES / "gmid_short_row.txt", -1)


def test_missing_or_garbled_delays_raise(tmp_path):
    with pytest.raises(measure.MeasureError):
        gmid.read_delays(tmp_path / "delays.txt", 1.8)
    with pytest.raises(measure.MeasureError):
        gmid.read_delays(CASES / "gmid_garbled.txt", 1.8)
