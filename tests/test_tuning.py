from pathlib import Path

import numpy as np
import pytest

import bench_tuning as tuning
import measure

CASES = Path(__file__).resolve().parent / "cases"


def tank(freq, swing, stop=30e-9, steps_per_cycle=50, decay=None):
    t = np.arange(0, stop, 1 / (freq * steps_per_cycle))
    envelope = swing if decay is None else swing * np.exp(-t / decay)
    diff = envelope * np.sin(2 * np.pi * freq * t)
    return t, 1.25 + diff / 2, 1.25 - diff / 2


def write_wrdata(path, t, *columns):
    rows = np.column_stack([t, *columns])
    path.write_text("\n".join(" ".join(f"{x: .9e}" for x in row) for row in rows) + "\n")


# tank frequency

def test_frequency_of_a_known_tank(tmp_path):
    t, outp, outn = tank(1.0e9, 0.3)
    write_wrdata(tmp_path / "point0.dat", t, outp, outn, np.full_like(t, -3.3e-3))
    t, (outp, outn, _) = measure.load_wrdata(tmp_path / "point0.dat", 3)
    assert tuning.tank_frequency(t, outp, outn) == pytest.approx(1.0e9, rel=1e-3)


def test_frequency_tells_apart_twice_the_rate():
    t, outp, outn = tank(1.6e9, 0.3)
    assert tuning.tank_frequency(t, outp, outn) == pytest.approx(1.6e9, rel=1e-3)
    t, outp, outn = tank(0.8e9, 0.3)
    assert tuning.tank_frequency(t, outp, outn) == pytest.approx(0.8e9, rel=1e-3)


def test_swapped_outputs_give_the_same_frequency():
    t, outp, outn = tank(1.2e9, 0.3)
    assert tuning.tank_frequency(t, outn, outp) == pytest.approx(1.2e9, rel=1e-3)


def test_a_dying_ring_is_no_oscillation():
    t, outp, outn = tank(1.0e9, 0.3, decay=2e-9)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        tuning.tank_frequency(t, outp, outn)


def test_a_latched_core_is_no_oscillation():
    t = np.linspace(0, 30e-9, 3001)
    with pytest.raises(measure.MeasureError):
        tuning.tank_frequency(t, np.full_like(t, 1.45), np.full_like(t, 1.05))


@pytest.mark.parametrize("name", ["tuning_garbled.txt", "tuning_short_row.txt", "tuning_missing.txt"])
def test_bad_data_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / name, 3)


# search

def line(code):
    return 0.8e9 + 0.02e9 * code


def test_search_lands_on_the_known_code():
    assert tuning.search(line, 5, 1.0e9) == 10


@pytest.mark.parametrize("target, code", [(1.009e9, 10), (1.011e9, 11)])
def test_search_takes_the_nearer_neighbour(target, code):
    assert tuning.search(line, 5, target) == code


def test_search_stops_at_the_end_codes():
    assert tuning.search(line, 5, 0.5e9) == 0
    assert tuning.search(line, 5, 5.0e9) == 31


def test_bits_are_msb_first():
    assert tuning.bits(6, 3) == [1, 1, 0]
    assert tuning.bits(9, 4) == [1, 0, 0, 1]
    assert tuning.bits(1, 5) == [0, 0, 0, 0, 1]


# overlap of adjacent trim curves

def test_overlap_known_value():
    curves = {0: (0.90e9, 1.00e9), 1: (0.98e9, 1.08e9)}
    assert tuning.overlap_pct(curves) == pytest.approx(100 * 0.02 / 0.98)


def test_overlap_takes_the_least_in_either_order():
    wide = {0: (0.90e9, 1.00e9), 1: (0.95e9, 1.05e9), 2: (1.04e9, 1.10e9)}
    narrow = {0: (0.90e9, 0.96e9), 1: (0.95e9, 1.05e9), 2: (1.00e9, 1.10e9)}
    assert tuning.overlap_pct(wide) == pytest.approx(100 * 0.01 / 1.04)
    assert tuning.overlap_pct(narrow) == pytest.approx(100 * 0.01 / 0.95)


def test_a_gap_is_negative_overlap():
    curves = {0: (0.90e9, 0.95e9), 1: (0.97e9, 1.02e9)}
    assert tuning.overlap_pct(curves) < 0


def test_overlap_ignores_pairs_outside_the_window():
    curves = {0: (0.50e9, 0.55e9), 1: (0.60e9, 0.66e9), 2: (0.65e9, 0.90e9), 3: (0.88e9, 1.00e9)}
    assert tuning.overlap_pct(curves) == pytest.approx(100 * 0.02 / 0.88)


def test_overlap_needs_adjacent_codes_and_the_window():
    with pytest.raises(measure.MeasureError):
        tuning.overlap_pct({0: (0.90e9, 1.00e9), 2: (0.98e9, 1.08e9)})
    with pytest.raises(measure.MeasureError):
        tuning.overlap_pct({0: (0.30e9, 0.40e9), 1: (0.38e9, 0.48e9)})
    with pytest.raises(measure.MeasureError):
        tuning.overlap_pct({})


# Kvco

class FakeCore:
    def __init__(self, slope):
        self.slope = slope

    def frequencies(self, points):
        return [1.0e9 + self.slope * (vctrl - 0.85) for _, _, vctrl in points]


@pytest.mark.parametrize("slope", [120e6, -120e6])
def test_kvco_keeps_its_sign(slope):
    assert tuning.kvco(FakeCore(slope), 2, 16, 0.85) == pytest.approx(slope)


@pytest.mark.parametrize("vctrl", [0.45, 1.25])
def test_kvco_stays_inside_the_window(vctrl):
    seen = []

    class Recorder(FakeCore):
        def frequencies(self, points):
            seen.extend(v for _, _, v in points)
            return super().frequencies(points)

    assert tuning.kvco(Recorder(80e6), 2, 16, vctrl) == pytest.approx(80e6)
    assert min(seen) >= 0.45 and max(seen) <= 1.25


# trims that reach the overlap window

def test_window_trims_from_a_linear_sweep():
    low = {t: 0.70e9 + 0.02e9 * t for t in (0, 8, 16, 24, 31)}
    high = {t: f + 0.08e9 for t, f in low.items()}
    # curves reach 0.85 GHz from code 4 (0.86 to 0.94) and start above 1.10 GHz from code 21
    assert tuning.window_trims(low, high, margin=0) == list(range(4, 21))
    assert tuning.window_trims(low, high, margin=2) == list(range(2, 23))


def test_window_trims_of_a_band_that_misses_the_window():
    low = {0: 1.3e9, 31: 1.9e9}
    high = {0: 1.4e9, 31: 2.0e9}
    assert tuning.window_trims(low, high) == []


def test_window_trims_take_every_code_when_the_sweep_falls():
    low = {0: 0.9e9, 16: 1.0e9, 31: 0.95e9}
    high = {0: 1.0e9, 16: 1.1e9, 31: 1.05e9}
    assert tuning.window_trims(low, high) == list(range(32))


def test_window_trims_need_matching_sweeps():
    with pytest.raises(measure.MeasureError):
        tuning.window_trims({0: 0.9e9, 31: 1.5e9}, {0: 1.0e9})


def test_a_ring_that_dies_late_is_no_oscillation():
    t, outp, outn = tank(1.0e9, 1.0, decay=6e-9)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        tuning.tank_frequency(t, outp, outn)
