from pathlib import Path

import numpy as np
import pytest

import bench_tuning as tuning
import core_deck
import measure
import spice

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
    assert core_deck.tank_frequency(t, outp, outn) == pytest.approx(1.0e9, rel=1e-3)


def test_frequency_tells_apart_twice_the_rate():
    t, outp, outn = tank(1.6e9, 0.3)
    assert core_deck.tank_frequency(t, outp, outn) == pytest.approx(1.6e9, rel=1e-3)
    t, outp, outn = tank(0.8e9, 0.3)
    assert core_deck.tank_frequency(t, outp, outn) == pytest.approx(0.8e9, rel=1e-3)


def test_swapped_outputs_give_the_same_frequency():
    t, outp, outn = tank(1.2e9, 0.3)
    assert core_deck.tank_frequency(t, outn, outp) == pytest.approx(1.2e9, rel=1e-3)


def test_a_dying_ring_is_no_oscillation():
    t, outp, outn = tank(1.0e9, 0.3, decay=2e-9)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        core_deck.tank_frequency(t, outp, outn)


def test_a_latched_core_is_no_oscillation():
    t = np.linspace(0, 30e-9, 3001)
    with pytest.raises(measure.MeasureError):
        core_deck.tank_frequency(t, np.full_like(t, 1.45), np.full_like(t, 1.05))


@pytest.mark.parametrize("name", ["tuning_garbled.txt", "tuning_short_row.txt", "tuning_missing.txt"])
def test_bad_data_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / name, 3)


# search

def line(code):
    return 0.8e9 + 0.02e9 * code


def test_search_lands_on_the_known_code():
    assert core_deck.search(line, 5, 1.0e9) == 10


@pytest.mark.parametrize("target, code", [(1.009e9, 10), (1.011e9, 11)])
def test_search_takes_the_nearer_neighbour(target, code):
    assert core_deck.search(line, 5, target) == code


def test_search_stops_at_the_end_codes():
    assert core_deck.search(line, 5, 0.5e9) == 0
    assert core_deck.search(line, 5, 5.0e9) == 31


def test_bits_are_msb_first():
    assert core_deck.bits(6, 3) == [1, 1, 0]
    assert core_deck.bits(9, 4) == [1, 0, 0, 1]
    assert core_deck.bits(1, 5) == [0, 0, 0, 0, 1]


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
    assert core_deck.kvco(FakeCore(slope), 2, 16, 0.85) == pytest.approx(slope)


@pytest.mark.parametrize("vctrl", [0.45, 1.25])
def test_kvco_stays_inside_the_window(vctrl):
    seen = []

    class Recorder(FakeCore):
        def frequencies(self, points):
            seen.extend(v for _, _, v in points)
            return super().frequencies(points)

    assert core_deck.kvco(Recorder(80e6), 2, 16, vctrl) == pytest.approx(80e6)
    assert min(seen) >= 0.45 and max(seen) <= 1.25


# folds, coverage, range and tail margin

def test_a_fold_is_not_overlap():
    curves = {0: (0.95e9, 1.05e9), 1: (0.94e9, 1.04e9)}
    assert tuning.overlap_pct(curves) == pytest.approx(100 * (0.94 / 0.95 - 1))


def rising(codes, band=0, vctrl=0.85, start=0.9e9, step=0.01e9):
    return {(band, code, vctrl): start + step * code for code in codes}


def test_no_folds_on_rising_codes():
    known = rising(range(32))
    known.update(rising(range(0, 32, 8), band=3, vctrl=0.45))
    assert tuning.trim_folds(known) == 0


def test_a_fold_is_counted_once_in_either_order():
    known = rising(range(32))
    known[(0, 31, 0.85)] = known[(0, 24, 0.85)] - 1e6
    assert tuning.trim_folds(known) == 1
    known = rising(range(32))
    known[(0, 1, 0.85)] = known[(0, 0, 0.85)] - 1e6
    assert tuning.trim_folds(known) == 1


def test_equal_codes_count_as_a_fold():
    known = rising((8, 16))
    known[(0, 16, 0.85)] = known[(0, 8, 0.85)]
    assert tuning.trim_folds(known) == 1


def test_folds_keep_bands_and_vctrl_apart():
    # a lower band above a higher one is no trim fold
    known = rising((0, 31), band=0, start=1.2e9)
    known.update(rising((0, 31), band=1, start=0.8e9))
    known.update(rising((0, 31), band=0, vctrl=0.45, start=0.5e9))
    assert tuning.trim_folds(known) == 0


@pytest.mark.parametrize("bad", [{(0, 40, 0.85): 1e9}, {(0, 3, 0.85): float("nan")}, {(0, 2.5, 0.85): 1e9},
                                 {(0, 3): 1e9}])
def test_garbled_points_fail_the_fold_count(bad):
    with pytest.raises(measure.MeasureError):
        tuning.trim_folds(bad)


def test_coverage_known_share():
    targets = [0.90e9, 1.00e9, 1.10e9, 1.20e9]
    codes = [(2, 10), (2, 14), (3, 9), (3, 9)]
    curves = {(2, 10): (0.85e9, 0.95e9), (2, 14): (0.96e9, 1.05e9), (3, 9): (1.05e9, 1.15e9)}
    assert tuning.coverage_pct(targets, codes, curves) == pytest.approx(75.0)


def test_coverage_needs_the_target_inside_the_window():
    curves = {(0, 0): (1.01e9, 1.10e9)}
    assert tuning.coverage_pct([1.00e9], [(0, 0)], curves) == 0.0
    assert tuning.coverage_pct([1.01e9], [(0, 0)], curves) == 100.0


@pytest.mark.parametrize("codes, curves", [([], {}), ([(0, 0)], {(0, 0): (1.1e9, 1.0e9)}),
                                           ([(0, 0)], {(0, 0): (float("nan"), 1.0e9)})])
def test_garbled_coverage_fails(codes, curves):
    with pytest.raises(measure.MeasureError):
        tuning.coverage_pct([1.0e9] if codes else [], codes, curves)


def test_range_takes_the_extremes_of_every_point():
    known = {(0, 0, 0.45): 0.61e9, (7, 31, 1.25): 1.38e9, (7, 24, 1.25): 1.41e9, (0, 5, 0.45): 0.60e9}
    assert tuning.extremes(known) == (pytest.approx(0.60e9), pytest.approx(1.41e9))


@pytest.mark.parametrize("known", [{}, {(0, 0, 0.45): float("nan")}, {(0, 0, 0.45): 0.0}])
def test_garbled_range_fails(known):
    with pytest.raises(measure.MeasureError):
        tuning.extremes(known)


def margin_log(values):
    names = [f"margin_{label}{band}" for band in core_deck.BANDS for label, _ in tuning.TAILS]
    return "\n".join(f"{name} = {value:.6e}" for name, value in zip(names, values))


def test_tail_margin_takes_the_least_in_either_order():
    count = len(core_deck.BANDS) * len(tuning.TAILS)
    values = [0.2] * count
    values[5] = 0.061
    assert tuning.margin_from_log(margin_log(values)) == pytest.approx(0.061)
    values = [0.2] * count
    values[-1] = -0.03
    assert tuning.margin_from_log(margin_log(values)) == pytest.approx(-0.03)


def test_a_missing_tail_margin_fails():
    count = len(core_deck.BANDS) * len(tuning.TAILS)
    log = margin_log([0.2] * count).rsplit("\n", 1)[0]
    with pytest.raises(spice.SpiceError, match="missing"):
        tuning.margin_from_log(log)


def test_search_side_by_side_matches_one_at_a_time():
    targets = [0.85e9, 1.009e9, 1.011e9, 5.0e9]
    codes = core_deck.search_codes(lambda asks: [line(code) for _, code in asks], 5, targets)
    assert codes == [core_deck.search(line, 5, target) for target in targets] == [2, 10, 11, 31]


def test_a_ring_that_dies_late_is_no_oscillation():
    t, outp, outn = tank(1.0e9, 1.0, decay=6e-9)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        core_deck.tank_frequency(t, outp, outn)


# count by periods

def test_count_period_of_a_known_tank():
    for freq in (0.5e9, 1.0e9):
        t, outp, outn = tank(freq, 0.3, stop=7e-9, steps_per_cycle=100)
        assert core_deck.count_period(t, outp, outn) == pytest.approx(1 / freq, rel=1e-2)


def test_count_period_of_a_flat_tank_fails():
    t = np.linspace(0, 7e-9, 701)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        core_deck.count_period(t, np.full_like(t, 1.3), np.full_like(t, 1.3))


def fake_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core vdd vss\n.ends\n.subckt cml2cmos a\n.ends\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8"}


def fake_runs(frequency, seen, longest=None):
    """Stands in for spice.run_many: writes a tank at FREQUENCY(vctrl) for each point of a deck."""
    def run_many(jobs):
        for text, workdir, name in jobs:
            stop = float(text.split("\ntran ")[1].split()[1])
            seen.append(stop)
            vctrls = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("alter Vctrl")]
            for index, vctrl in enumerate(vctrls):
                t, outp, outn = tank(frequency(vctrl), 0.3, stop=min(stop, longest or stop), steps_per_cycle=100)
                write_wrdata(Path(workdir) / f"{name}_{index}.dat", t, outp, outn, np.full_like(t, -3e-3))
        return ["" for _ in jobs]
    return run_many


def test_a_slow_point_runs_again_for_its_periods(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "run_many", fake_runs(lambda v: 0.3e9 if v < 0.5 else 1.0e9, seen))
    core = core_deck.Core(fake_env(tmp_path), tmp_path)
    core.levels = {trim: (0.7, 0.7, 1.5) for trim in core_deck.TRIMS}
    found = core.frequencies([(0, 0, 0.45), (3, 19, 0.85)])
    assert found == [pytest.approx(0.3e9, rel=1e-3), pytest.approx(1.0e9, rel=1e-3)]
    assert len(seen) == 2 and seen[1] > seen[0]
    assert (seen[1] - core_deck.COUNT_START) * 0.3e9 >= core_deck.COUNT_CYCLES


def test_a_point_still_short_after_its_rerun_fails(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "run_many", fake_runs(lambda v: 0.3e9, seen, longest=7e-9))
    core = core_deck.Core(fake_env(tmp_path), tmp_path)
    core.levels = {trim: (0.7, 0.7, 1.5) for trim in core_deck.TRIMS}
    with pytest.raises(measure.MeasureError, match="periods"):
        core.frequencies([(0, 0, 0.45)])


TAIL_NETLIST = """
.subckt vco_core vdd vss vctrl vgm vpair vvar band3 band2 band1 band0 outp outn
X0 vss vgm xota1_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X1 xota2_tail vgm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X2 xtail vpair vss vss sky130_fd_pr__nfet_01v8 w=32 l=2
X3 xd0 vpair vss vss sky130_fd_pr__nfet_01v8 w=32 l=2
.ends
"""


def test_tail_devices_are_found_by_their_drain_in_an_extraction():
    assert tuning.tail_devices(TAIL_NETLIST.replace("X0 vss vgm xota1_tail", "X0 xota1_tail vgm vss")) == \
        {"ota1": "x0", "ota2": "x1", "pair": "x2"}
    # only a turned finger on OTA1's tail: no device whose vds reads the right way
    with pytest.raises(measure.MeasureError):
        tuning.tail_devices(TAIL_NETLIST)
    with pytest.raises(measure.MeasureError):
        tuning.tail_devices(TAIL_NETLIST.replace("X2 xtail", "X2 xd1"))


def test_tuning_points_written_in_order_of_band_trim_and_vctrl(tmp_path):
    known = {(3, 16, 1.25): 1.1e9, (3, 16, 0.45): 0.95e9, (2, 31, 0.85): 1.02e9}
    tuning.write_points(tmp_path / "points.csv", known, (3, 16))
    assert (tmp_path / "points.csv").read_text().splitlines() == [
        "band,trim,vctrl_v,frequency_hz,lock", "2,31,0.8500,1.020000e+09,0", "3,16,0.4500,9.500000e+08,1",
        "3,16,1.2500,1.100000e+09,1"]


# the swing that a failed start leaves

def test_a_dying_ring_gives_its_late_swing():
    t, outp, outn = tank(1.0e9, 0.3, decay=4e-9)
    with pytest.raises(core_deck.NoOscillation) as caught:
        core_deck.tank_frequency(t, outp, outn)
    late = 0.3 * np.exp(-(t[-1] - 5e-9) / 4e-9)
    assert caught.value.swing == pytest.approx(late, rel=0.15)


def test_a_steady_ring_keeps_its_swing_either_way():
    t, outp, outn = tank(1.0e9, 0.24)
    assert core_deck.late_swing(t, outp, outn) == pytest.approx(0.24, rel=1e-2)
    assert core_deck.late_swing(t, outn, outp) == pytest.approx(0.24, rel=1e-2)


def test_a_flat_count_gives_a_zero_swing():
    t = np.linspace(0, 7e-9, 701)
    with pytest.raises(core_deck.NoOscillation) as caught:
        core_deck.count_period(t, np.full_like(t, 1.3), np.full_like(t, 1.3))
    assert caught.value.swing == 0


def test_a_point_that_does_not_start_stops_the_search_with_its_swing(tmp_path, monkeypatch):
    def run_many(jobs):
        for text, workdir, name in jobs:
            t, outp, outn = tank(1.0e9, 0.05, stop=7e-9, steps_per_cycle=100)
            write_wrdata(Path(workdir) / f"{name}_0.dat", t, outp, outn, np.full_like(t, -3e-3))
        return ["" for _ in jobs]
    monkeypatch.setattr(spice, "run_many", run_many)
    core = core_deck.Core(fake_env(tmp_path), tmp_path)
    core.levels = {trim: (0.7, 0.7, 1.5) for trim in core_deck.TRIMS}
    with pytest.raises(core_deck.NoOscillation, match="band 4 trim 16") as caught:
        core.frequencies([(4, 16, 0.85)])
    assert caught.value.swing == pytest.approx(0.05, rel=0.05)


def test_the_levels_deck_probes_the_dac_current_and_can_turn_mismatch_off(tmp_path):
    env = fake_env(tmp_path)
    sample = core_deck.bias_deck(env, [16])
    nominal = core_deck.bias_deck(env, [16], nominal=True)
    assert "MC_MM_SWITCH" not in sample
    assert nominal.index(".param MC_MM_SWITCH=0") > nominal.index(".include header.spice")
    assert 'echo "idac16 = $&idac16"' in sample
