import math

import numpy as np
import pytest

import bench_model
import bench_pfd
import bench_vgm
import fits
import measure
from sequencer import Outcome


# loop filter impedance

def sweep():
    return np.logspace(3, 9, 61)


def test_filter_values_known_answer():
    f = sweep()
    found = bench_model.filter_values(f, bench_model.filter_impedance(f, 22.6e3, 26e-12, 2.0e-12))
    assert found["r_ohm"] == pytest.approx(22.6e3, rel=1e-3)
    assert found["c1_f"] == pytest.approx(26e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(2.0e-12, rel=1e-3)


def test_filter_values_see_a_tenth_of_the_resistor_and_swapped_caps():
    f = sweep()
    found = bench_model.filter_values(f, bench_model.filter_impedance(f, 2.26e3, 26e-12, 2.0e-12))
    assert found["r_ohm"] == pytest.approx(2.26e3, rel=1e-3)
    found = bench_model.filter_values(f, bench_model.filter_impedance(f, 22.6e3, 2.0e-12, 26e-12))
    assert found["c1_f"] == pytest.approx(2.0e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(26e-12, rel=1e-3)


def test_filter_values_fail_on_garbled_or_foreign_data():
    f = sweep()
    z = bench_model.filter_impedance(f, 22.6e3, 26e-12, 2.0e-12)
    with pytest.raises(measure.MeasureError):
        bench_model.filter_values(f[:5], z[:5])
    with pytest.raises(measure.MeasureError):
        bench_model.filter_values(f, np.where(f > 1e6, np.nan, z))
    with pytest.raises(measure.MeasureError):
        bench_model.filter_values(f[::-1], z)
    # a lone capacitor has no resistor to find
    with pytest.raises(measure.MeasureError):
        bench_model.filter_values(f, 1 / (2j * np.pi * f * 28e-12))


# code choice

class Bands:
    """A core whose band frequencies at mid trim are BANDS, 2% a trim code and 10% a volt about 0.85 V."""

    def __init__(self, bands):
        self.bands = bands
        self.known = {}
        self.asked = []

    def frequencies(self, points):
        self.asked += [p for p in points if p not in self.known]
        for band, trim, vctrl in points:
            self.known[(band, trim, vctrl)] = self.bands[band] * (1 + 0.02 * (trim - 16)) * (1 + 0.1 * (vctrl - 0.85))
        return [self.known[p] for p in points]

    def frequency(self, band, trim, vctrl):
        return self.frequencies([(band, trim, vctrl)])[0]


def test_search_takes_the_nearest_band_just_above_the_target():
    # band 4 runs 2.1% fast at mid trim, band 3 9% slow
    bands = [0.64e9, 0.75e9, 0.85e9, 0.91e9, 1.021e9] + [1.1e9 * 1.05 ** k for k in range(11)]
    core = Bands(bands)
    figures, f_codes, gains = bench_model.search_figures(core)
    assert (figures["kvco_band"], figures["kvco_trim"]) == (4, 15)
    assert f_codes == pytest.approx(1.021e9 * 0.98)
    assert figures["trim_band"] == 4 and 16 in figures["trim_codes"]
    assert {3, 4, 5} <= set(figures["band_codes"])
    assert figures["vctrl_v"] == [0.45, 0.55, 0.75, 0.85, 0.95, 1.15, 1.25]
    # 10% a volt of the codes' frequency, from centred and one-sided differences alike
    assert gains[0.85] == pytest.approx(0.1 * f_codes, rel=1e-6)
    assert gains[0.45] == pytest.approx(0.1 * f_codes, rel=1e-6)
    # the fit rebuilt from the search's own points, nothing measured twice
    assert len(core.asked) == len(set(core.asked)) == len(core.known)
    fit = fits.Fit("typical", {**fits.read_table(fits.Path(__file__).parent / "cases" / "fits_table.toml")["typical"],
                               **figures})
    assert fit.frequency(4, 15, 0.85) == pytest.approx(f_codes, rel=1e-3)


def test_search_takes_the_band_below_when_it_is_nearer():
    bands = [0.64e9, 0.75e9, 0.85e9, 0.99e9, 1.10e9] + [1.2e9 * 1.05 ** k for k in range(11)]
    figures, f_codes, _ = bench_model.search_figures(Bands(bands))
    assert figures["kvco_band"] == 3
    assert abs(f_codes / 1e9 - 1) < 0.01


# vgm filter

def vgm_waves(tau_fast=22e-9, tau_slow=15.8e-6, jump=0.35e-3, mid=0.87, step=2.86e-3):
    t = np.linspace(0, bench_vgm.STOP, 44001)
    codes = np.zeros_like(t)
    for start, code in bench_vgm.SCHEDULE:
        codes[t >= start] = code
    target = mid + step * (codes - 16)
    vgm = np.empty_like(t)
    vgm[0] = target[0]
    for n in range(1, t.size):
        tau = tau_fast if t[n] < bench_vgm.FAST_OFF else tau_slow
        previous = vgm[n - 1] + (jump if t[n - 1] < bench_vgm.FAST_OFF <= t[n] else 0.0)
        vgm[n] = target[n] + (previous - target[n]) * math.exp(-(t[n] - t[n - 1]) / tau)
    return t, vgm, target


def test_vgm_figures_known_answers():
    found = bench_model.vgm_figures(*vgm_waves())
    assert found["fast_tau_s"] == pytest.approx(22e-9, rel=0.05)
    assert found["vgm_tau_s"] == pytest.approx(15.8e-6, rel=0.03)
    assert found["fast_injection_codes"] == pytest.approx(0.35 / 2.86, rel=0.05)
    assert found["vgm_zero_code"] == pytest.approx(16 - 870 / 2.86, rel=1e-3)


def test_vgm_figures_sign_of_the_injection():
    assert bench_model.vgm_figures(*vgm_waves(jump=-0.35e-3))["fast_injection_codes"] < 0


def test_vgm_figures_fail_on_a_dead_dac():
    t, vgm, target = vgm_waves()
    with pytest.raises(measure.MeasureError):
        bench_model.vgm_figures(t, np.full_like(vgm, 0.87), target)


# PFD

def pfd_waves(up_width, dn_width, vdd=1.8):
    cycles = bench_model.PFD_ZERO
    t = np.arange(0, cycles * bench_pfd.PERIOD, 5e-12)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k in range(cycles):
        edge = bench_pfd.START + k * bench_pfd.PERIOD
        up[(t >= edge) & (t < edge + up_width)] = vdd
        dn[(t >= edge) & (t < edge + dn_width)] = vdd
    return t, up, dn, vdd


def test_pfd_reset_is_the_shorter_pulse_in_either_order():
    found = bench_model.pfd_figures(*pfd_waves(400e-12, 150e-12))
    assert found["pfd_reset_s"] == pytest.approx(150e-12, abs=10e-12)
    found = bench_model.pfd_figures(*pfd_waves(150e-12, 400e-12))
    assert found["pfd_reset_s"] == pytest.approx(150e-12, abs=10e-12)


def test_pfd_on_time_is_the_mean_of_both_pulses():
    found = bench_model.pfd_figures(*pfd_waves(400e-12, 150e-12))
    assert found["pfd_on_s"] == pytest.approx(275e-12, abs=10e-12)
    found = bench_model.pfd_figures(*pfd_waves(150e-12, 150e-12))
    assert found["pfd_on_s"] == pytest.approx(150e-12, abs=10e-12)


def counter_flags(delay, late_margin, early_margin, offset=bench_model.PFD_OFFSET):
    """Flags of the counter run for a PFD that counts from DELAY after a lone pulse starts to
    DELAY - margin after it ends, one margin for each sign."""
    steps, period = bench_model.PFD_STEPS, bench_model.PFD_FEEDBACK_PERIOD
    step = period / steps
    phases = ((bench_model.PFD_ZERO + np.arange(steps)) % steps) * step
    late = ((phases - delay) % period) <= offset - 2 * period - late_margin
    early = ((delay - early_margin - phases) % period) <= offset - 2 * period - early_margin
    return np.concatenate([np.zeros(bench_model.PFD_ZERO, int), late, early]).astype(int)


@pytest.mark.parametrize("late, early", [(0.15e-9, 0.3e-9), (0.3e-9, 0.15e-9)])
def test_counter_known_answer_takes_the_smaller_margin(late, early):
    step = bench_model.PFD_FEEDBACK_PERIOD / bench_model.PFD_STEPS
    found = bench_model.counter_figures(counter_flags(0.46e-9, late, early))
    assert found["phase_err_margin_s"] == pytest.approx(0.15e-9, abs=step)
    assert found["phase_err_delay_s"] == pytest.approx(0.46e-9, abs=step)


def test_counter_delay_wraps_round_the_period():
    step = bench_model.PFD_FEEDBACK_PERIOD / bench_model.PFD_STEPS
    found = bench_model.counter_figures(counter_flags(0.93e-9, 0.2e-9, 0.2e-9))
    assert found["phase_err_delay_s"] == pytest.approx(0.93e-9, abs=step)
    found = bench_model.counter_figures(counter_flags(1.2e-9, 0.2e-9, 0.2e-9))
    assert found["phase_err_delay_s"] == pytest.approx(1.2e-9 - bench_model.PFD_FEEDBACK_PERIOD, abs=step)


def test_counter_garbled_flags_fail():
    good = counter_flags(0.46e-9, 0.2e-9, 0.2e-9)
    with pytest.raises(measure.MeasureError):
        bench_model.counter_figures(good[:-1])
    at_zero = good.copy()
    at_zero[1] = 1
    with pytest.raises(measure.MeasureError):
        bench_model.counter_figures(at_zero)
    split = good.copy()
    first = bench_model.PFD_ZERO + int(np.nonzero(good[bench_model.PFD_ZERO:])[0][1])
    split[first] = 0
    with pytest.raises(measure.MeasureError):
        bench_model.counter_figures(split)
    never = good.copy()
    never[bench_model.PFD_ZERO:bench_model.PFD_ZERO + bench_model.PFD_STEPS] = 0
    with pytest.raises(measure.MeasureError):
        bench_model.counter_figures(never)


def test_counter_without_margin_fails():
    # a window as long as the XOR spans three edges at a whole half of the phases
    with pytest.raises(measure.MeasureError):
        bench_model.counter_figures(counter_flags(0.46e-9, -0.05e-9, -0.05e-9))


# figures, loop rows and the lock figure

def test_written_figures_load_as_a_fit(tmp_path):
    table = fits.read_table(fits.Path(__file__).parent / "cases" / "fits_table.toml")["typical"]
    path = tmp_path / "fit.toml"
    bench_model.write_figures(path, "typical", table)
    again = fits.load("typical", path)
    assert again.frequency(7, 16, 0.85) == pytest.approx(0.99e9)
    assert again.kvco_band == 7


def test_loop_figures_known_answer_and_a_small_resistor():
    fit = fits.load("typical", fits.Path(__file__).parent / "cases" / "fits_table.toml")
    gains = {0.45: 125e6, 0.85: 125e6, 1.25: 125e6}
    rows = bench_model.loop_figures(fit, gains)
    assert 55 < rows["phase_margin_deg"] < 62
    assert 0.9 < rows["crossover_low_mhz"] <= rows["crossover_high_mhz"] < 1.3
    small = fits.Fit("typical", {**fit.figures, "r_ohm": 2.26e3})
    assert bench_model.loop_figures(small, gains)["phase_margin_deg"] < 45


def test_loop_figures_span_the_gains_in_either_order():
    fit = fits.load("typical", fits.Path(__file__).parent / "cases" / "fits_table.toml")
    low = bench_model.loop_figures(fit, {0.45: 62.5e6})
    high = bench_model.loop_figures(fit, {0.45: 250e6})
    for gains in ({0.45: 62.5e6, 1.25: 250e6}, {0.45: 250e6, 1.25: 62.5e6}):
        rows = bench_model.loop_figures(fit, gains)
        assert rows["crossover_low_mhz"] == low["crossover_low_mhz"]
        assert rows["crossover_high_mhz"] == high["crossover_high_mhz"]
        assert rows["phase_margin_deg"] == min(low["phase_margin_deg"], high["phase_margin_deg"])
    with pytest.raises(measure.MeasureError):
        bench_model.loop_figures(fit, {})


def outcome(locked, lock_s):
    return Outcome(locked, not locked, lock_s, 7, 16, 12.4e-6, 0.8, 700, 1.0)


def test_slowest_takes_the_latest_lock_in_either_order():
    assert bench_model.slowest([outcome(True, 14e-6), outcome(True, 15e-6)]) == 15e-6
    assert bench_model.slowest([outcome(True, 15e-6), outcome(True, 14e-6)]) == 15e-6
    assert bench_model.slowest([outcome(True, 14e-6), outcome(False, 20e-6)]) is None
    assert bench_model.slowest([]) is None


def test_pump_curve_known_answers_and_garbled_input():
    volts = np.arange(0.05, 1.76, 0.1)
    up = np.where(volts < 1.4, 50e-6, 10e-6)
    dn = np.where(volts > 0.3, 49e-6, 5e-6)
    found = bench_model.pump_curve(volts, up, dn)
    assert found["icp_up_a"] == pytest.approx(50e-6)
    assert found["icp_dn_a"] == pytest.approx(49e-6)
    assert found["pump_up_a"][-1] == pytest.approx(10e-6)
    with pytest.raises(measure.MeasureError):
        bench_model.pump_curve(volts, -up, dn)
    with pytest.raises(measure.MeasureError):
        bench_model.pump_curve(volts[::-1], up, dn)
    with pytest.raises(measure.MeasureError):
        bench_model.pump_curve(volts[:2], up[:2], dn[:2])
    with pytest.raises(measure.MeasureError):
        bench_model.pump_curve(volts, np.where(volts > 1, np.nan, up), dn)


def test_print_jitter_lists_figures_and_writes_spectra(tmp_path, capsys):
    figures = {"jitter_ps": 7.28, "share_oscillator_pct": 73.5, "corners_hz": [1e4, 2.5e7],
               "spectra": {"offsets": [1e4, 1e5], "oscillator": [1e-30, 2e-31]},
               "sources": [("oscillator", "xmxt", 60.0), ("tails", "xmt", 20.0)]}
    bench_model.print_jitter(tmp_path, figures, top=1)
    out = capsys.readouterr().out.splitlines()
    assert "jitter_ps = 7.28" in out
    assert "share_oscillator_pct = 73.5" in out
    assert any(line.startswith("# xmxt: 60.0%") for line in out)
    assert not any("xmt:" in line for line in out)
    assert all(line.startswith("#") for line in out if "corners_hz" in line)
    rows = (tmp_path / "noise_spectra.csv").read_text().splitlines()
    assert rows[0] == "offset_hz,oscillator" and len(rows) == 3


def test_write_spread_keeps_the_span_about_the_nominal(tmp_path):
    offsets = np.array([-20e6, -10e6, -1e6, 0.0, 15e6])
    spectra = {"spread": (offsets, np.array([0.1, 0.2, 0.3, 0.3, 0.1])),
               "integer": (offsets, np.array([0.0, 0.0, 0.0, 1.0, 0.0]))}
    bench_model.write_spread(tmp_path, (np.array([-1e-6, 2e-6]), np.array([1e9, 0.995e9])), spectra)
    rows = (tmp_path / "spread_profile.csv").read_text().splitlines()
    assert rows == ["time_s,frequency_hz", "-1.000000e-06,1000000000.0", "2.000000e-06,995000000.0"]
    rows = (tmp_path / "spread_spectrum.csv").read_text().splitlines()
    assert rows[0] == "mode,offset_hz,power_share" and len(rows) == 7
    assert rows[1] == "spread,-10000000.0,2.0000e-01"
    assert rows[-1] == "integer,0.0,1.0000e+00"
