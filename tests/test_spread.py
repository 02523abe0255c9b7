import numpy as np
import pytest
from scipy.special import jv

import spread

NOMINAL = 1e9
STEP = 20e-9


def clock(frequency, stop, step=STEP):
    """Times and the clock's cycles for FREQUENCY(t) in Hz, integrated at each step's middle."""
    t = np.arange(0, stop + step / 2, step)
    cycles = np.concatenate([[0.0], np.cumsum(frequency((t[1:] + t[:-1]) / 2) * np.diff(t))])
    return t, cycles


def triangle(depth=0.005, period=32e-6, start_low=False):
    """NOMINAL at the top, NOMINAL (1 - DEPTH) at the bottom, starting at the top (or bottom)."""
    def frequency(t):
        x = np.mod(t / period + (0.5 if start_low else 0.0), 1.0)
        return NOMINAL * (1 - depth * (1 - np.abs(1 - 2 * x)))
    return frequency


# 1 us averages

def test_averages_of_a_steady_and_a_ramping_clock():
    t, cycles = clock(lambda t: np.full_like(t, NOMINAL), 5e-6)
    _, found = spread.window_averages(t, cycles, 0, 5e-6)
    assert found == pytest.approx(NOMINAL, rel=1e-12)
    slope = 1e6 / 1e-6          # 1 MHz a us
    t, cycles = clock(lambda t: NOMINAL + slope * t, 5e-6)
    starts, found = spread.window_averages(t, cycles, 1e-6, 4e-6)
    assert found == pytest.approx(NOMINAL + slope * (starts + 0.5e-6), rel=1e-9)
    assert starts[0] == pytest.approx(1e-6) and starts[-1] + 1e-6 == pytest.approx(4e-6)


@pytest.mark.parametrize("times, cycles", [
    ([0, 1e-6], [0, 1000]),                              # too short for a window inside [0, 2 us]
    ([0, 1e-6, 0.5e-6, 3e-6], [0, 1000, 1500, 3000]),    # time runs back
    ([0, 1e-6, 2e-6, 3e-6], [0, 1000, np.nan, 3000]),
    ([0, 1e-6, 2e-6], [0, 1000]),
])
def test_averages_of_a_garbled_record_fail(times, cycles):
    with pytest.raises(spread.SpreadError):
        spread.window_averages(times, cycles, 0, 2e-6)


# depth and excess

def test_depth_of_a_known_triangle():
    # 1 us about the bottom of a 16 us slope of 5 MHz is 78.125 kHz above it
    t, cycles = clock(triangle(), 64e-6)
    _, found = spread.window_averages(t, cycles, 0, 64e-6)
    assert spread.depth_pct(found, NOMINAL) == pytest.approx(0.5 - 0.0078125, abs=1e-5)
    t, cycles = clock(triangle(depth=0.0025), 64e-6)
    _, found = spread.window_averages(t, cycles, 0, 64e-6)
    assert spread.depth_pct(found, NOMINAL) == pytest.approx(0.25 - 0.0078125 / 2, abs=1e-5)
    assert spread.excess_pct(found, NOMINAL) < 0


def bump_and_dip(bump_first):
    def frequency(t):
        f = np.full_like(t, NOMINAL)
        bump, dip = (2e-6, 5e-6) if bump_first else (5e-6, 2e-6)
        f[(t >= bump) & (t < bump + 0.5e-6)] *= 1.001
        f[(t >= dip) & (t < dip + 0.5e-6)] *= 0.998
        return f
    return frequency


@pytest.mark.parametrize("bump_first", [True, False])
def test_excess_and_depth_of_a_short_bump_and_dip_in_either_order(bump_first):
    # 0.1% for half a microsecond is 0.05% over 1 us, and -0.2% is -0.1%
    t, cycles = clock(bump_and_dip(bump_first), 8e-6)
    _, found = spread.window_averages(t, cycles, 0, 8e-6)
    assert spread.excess_pct(found, NOMINAL) == pytest.approx(0.05, abs=1e-4)
    assert spread.depth_pct(found, NOMINAL) == pytest.approx(0.1, abs=1e-4)


def test_excess_and_depth_of_nothing_fail():
    for measure in (spread.excess_pct, spread.depth_pct):
        with pytest.raises(spread.SpreadError):
            measure([], NOMINAL)
        with pytest.raises(spread.SpreadError):
            measure([NOMINAL, np.nan], NOMINAL)


# rate

@pytest.mark.parametrize("start_low", [False, True])
def test_rate_of_a_known_triangle_from_top_or_bottom(start_low):
    t, cycles = clock(triangle(start_low=start_low), 64e-6)
    starts, found = spread.window_averages(t, cycles, 0, 64e-6)
    assert spread.triangle_rate(starts, found) == pytest.approx(31.25e3, rel=1e-3)
    t, cycles = clock(triangle(period=64e-6, start_low=start_low), 128e-6)
    starts, found = spread.window_averages(t, cycles, 0, 128e-6)
    assert spread.triangle_rate(starts, found) == pytest.approx(15.625e3, rel=1e-3)


def test_rate_counts_a_rippled_crossing_once():
    ripple = lambda t: triangle()(t) * (1 + 2e-4 * np.sin(2 * np.pi * 0.7e6 * t))
    t, cycles = clock(ripple, 64e-6)
    starts, found = spread.window_averages(t, cycles, 0, 64e-6, window=0.2e-6)
    assert spread.triangle_rate(starts, found) == pytest.approx(31.25e3, rel=5e-3)


def test_rate_of_one_triangle_or_a_flat_clock_fails():
    t, cycles = clock(triangle(), 32e-6)
    starts, found = spread.window_averages(t, cycles, 0, 32e-6)
    with pytest.raises(spread.SpreadError):
        spread.triangle_rate(starts, found)
    with pytest.raises(spread.SpreadError):
        spread.triangle_rate(starts, np.full_like(starts, NOMINAL))
    with pytest.raises(spread.SpreadError):
        spread.triangle_rate(starts[:-1], found)


# peak power in 100 kHz

def test_a_pure_tone_keeps_its_power_in_one_bandwidth():
    t, cycles = clock(lambda t: np.full_like(t, NOMINAL + 1.234e6), 64e-6)
    share = spread.peak_power_share(t, cycles, 0, 64e-6, NOMINAL)
    assert share == pytest.approx(1.0, abs=2e-3)
    assert spread.reduction_db(share, share) == 0.0


def test_sinusoidal_fm_gives_its_largest_bessel_line():
    # index 2.405 empties the carrier; the largest lines are the first pair, J1^2 each
    index, rate = 2.405, 1e6
    t = np.arange(0, 64e-6, STEP / 4)
    cycles = NOMINAL * t + index / (2 * np.pi) * np.sin(2 * np.pi * rate * t)
    share = spread.peak_power_share(t, cycles, 0, 64e-6 - STEP, NOMINAL)
    assert share == pytest.approx(jv(1, index) ** 2, rel=0.02)
    assert spread.reduction_db(share, 1.0) == pytest.approx(-10 * np.log10(jv(1, index) ** 2), abs=0.1)


def test_triangle_fm_spreads_its_power_over_the_deviation():
    # The lines of a triangle at 31.25 kHz, from its Fourier series, put the most power in
    # 3 or 4 neighbours (100 kHz) near the band's edges: 13.8 to 14.6 dB below the carrier
    # at 0.5%, 11.1 to 12.0 dB at 0.25%. The flat first-order bound would be 17 and 14 dB.
    for depth, low, high in ((0.005, 13.8, 14.6), (0.0025, 11.1, 12.0)):
        t, cycles = clock(triangle(depth=depth), 64e-6)
        share = spread.peak_power_share(t, cycles, 0, 64e-6, NOMINAL)
        assert low - 0.4 < spread.reduction_db(share, 1.0) < high + 0.4


def test_peak_power_of_a_short_or_garbled_record_fails():
    t, cycles = clock(lambda t: np.full_like(t, NOMINAL), 64e-6)
    with pytest.raises(spread.SpreadError):
        spread.peak_power_share(t, cycles, 0, 30e-6, NOMINAL)
    with pytest.raises(spread.SpreadError):
        spread.peak_power_share(t, cycles, 0, 70e-6, NOMINAL)
    with pytest.raises(spread.SpreadError):
        spread.peak_power_share(t[::-1], cycles, 0, 64e-6, NOMINAL)
    with pytest.raises(spread.SpreadError):
        spread.reduction_db(0.0, 1.0)
    with pytest.raises(spread.SpreadError):
        spread.reduction_db(0.5, 2.0)


@pytest.mark.parametrize("offset", [1.234e6, -3.1e6])
def test_spectrum_of_a_tone_peaks_at_its_offset_on_its_own_side(offset):
    t, cycles = clock(lambda t: np.full_like(t, NOMINAL + offset), 64e-6)
    offsets, power = spread.power_spectrum(t, cycles, 0, 64e-6, NOMINAL)
    assert np.all(np.diff(offsets) > 0) and offsets.size == power.size == 3200
    assert offsets[np.argmax(power)] == pytest.approx(offset, abs=offsets[1] - offsets[0])
    assert power.sum() == pytest.approx(1.0)
    assert spread.peak_share(power) == pytest.approx(spread.peak_power_share(t, cycles, 0, 64e-6, NOMINAL))


def test_spectrum_of_a_garbled_or_short_record_fails():
    t, cycles = clock(lambda t: np.full_like(t, NOMINAL), 64e-6)
    with pytest.raises(spread.SpreadError):
        spread.power_spectrum(t, cycles[::-1], 0, 64e-6, NOMINAL)
    with pytest.raises(spread.SpreadError):
        spread.power_spectrum(t, cycles, 0, 100e-9, NOMINAL)
    with pytest.raises(spread.SpreadError):
        spread.peak_share(spread.power_spectrum(t, cycles, 0, 30e-6, NOMINAL)[1])


# the spread's figures from the runs' traces

EDGE = 20e-9
SPREAD_ON = 3449
TRIANGLE = 1600


def trace(off_at, bump_at=None, triangles=2):
    """A locked clock: 1 GHz in integer mode, TRIANGLES triangles from the top at edge SPREAD_ON,
    then 1 GHz again, with a 0.1% bump 0.5 us long BUMP_AT after edge OFF_AT."""
    on = (SPREAD_ON + 1) * EDGE
    end = on + triangles * TRIANGLE * EDGE

    def frequency(t):
        f = np.where((t >= on) & (t < end), triangle()(t - on), NOMINAL)
        if bump_at is not None:
            start = (off_at + 1) * EDGE + bump_at
            f = np.where((t >= start) & (t < start + 0.5e-6), f * 1.001, f)
        return f

    times, cycles = clock(frequency, end + 10e-6, EDGE)
    return spread.Trace(times[1:], cycles[1:], SPREAD_ON, off_at, off_at + 10, 5)


@pytest.mark.parametrize("bump_in_top", [True, False])
def test_spread_figures_take_the_worse_turn_off_in_either_order(bump_in_top):
    bottom_off = SPREAD_ON + TRIANGLE + TRIANGLE // 2
    top_off = SPREAD_ON + TRIANGLE - 10
    # the bump comes after the spread's two triangles in the bottom run
    bottom = trace(bottom_off, None if bump_in_top else 20e-6)
    top = trace(top_off, 1e-6 if bump_in_top else None, triangles=1)
    found = spread.spread_figures(SPREAD_ON - 1, bottom, top, NOMINAL)
    assert found.down_pct == pytest.approx(0.5 - 0.0078125, abs=1e-4)
    assert found.rate_khz == pytest.approx(31.25, rel=1e-3)
    assert 13.0 < found.reduction_db < 15.0
    bumped, clean = (found.off_top_pct, found.off_bottom_pct) if bump_in_top else (found.off_bottom_pct, found.off_top_pct)
    assert bumped == pytest.approx(0.05, abs=1e-3)
    assert clean == pytest.approx(0.0, abs=1e-6)
    assert found.up_pct == pytest.approx(0.05, abs=1e-3)


def test_spectra_behind_the_reduction_lie_below_the_nominal_in_spread():
    bottom = trace(SPREAD_ON + TRIANGLE + TRIANGLE // 2)
    found = spread.spread_figures(SPREAD_ON - 1, bottom, bottom, NOMINAL)
    assert set(found.spectra) == {"spread", "integer"}
    offsets, power = found.spectra["integer"]
    assert offsets[np.argmax(power)] == 0.0
    offsets, power = found.spectra["spread"]
    assert power[(offsets > -5.1e6) & (offsets < 0.1e6)].sum() > 0.99
    shares = [spread.peak_share(found.spectra[mode][1]) for mode in ("spread", "integer")]
    assert spread.reduction_db(*shares) == found.reduction_db


def test_profile_starts_in_integer_mode_and_reaches_the_bottom_half_a_triangle_on():
    bottom = trace(SPREAD_ON + TRIANGLE + TRIANGLE // 2)
    times, frequencies = spread.profile(bottom, before=10e-6)
    end = bottom.times[-1] - bottom.times[SPREAD_ON] - 0.5e-6
    assert times[0] == pytest.approx(-9.5e-6) and times[-1] == pytest.approx(end, abs=0.1e-6)
    assert np.all(frequencies[times < -0.5e-6] == pytest.approx(NOMINAL))
    first = times < TRIANGLE * EDGE
    assert times[first][np.argmin(frequencies[first])] == pytest.approx(TRIANGLE * EDGE / 2, abs=0.2e-6)
    # a 1 us average at the bottom of a 32 us triangle lies 1/64 of the depth above it
    assert frequencies.min() == pytest.approx(NOMINAL * (1 - 0.005 * (1 - 1 / 64)), rel=1e-6)


def test_spread_figures_of_a_short_trace_fail():
    short = trace(SPREAD_ON + 100)
    short.times, short.cycles = short.times[:SPREAD_ON + 1000], short.cycles[:SPREAD_ON + 1000]
    with pytest.raises((spread.SpreadError, IndexError)):
        spread.spread_figures(SPREAD_ON - 1, short, short, NOMINAL)


# turn-off after many triangles, on the profile alone

def test_stop_after_triangles_waits_and_returns_to_the_integer_ratio():
    from spread_profile import SpreadDivider

    divider = SpreadDivider(step=2097 * 100, half=8)
    wait, stopped = spread.stop_after(divider, triangles=86)
    assert stopped and 0 <= wait <= 1024 + 4
    assert not divider.spreading and divider.tick() == 4


class Stuck:
    """A divider whose MASH never stops, or stops with p off the integer ratio."""

    def __init__(self, stops=False):
        self.half, self.ratio, self.run, self.stops = 8, 20, False, stops
        self.spreading = True
        self.stop_wait = None

    def tick(self):
        if self.stops and not self.run:
            self.spreading = False
            self.stop_wait = 0
        return 5


def test_stop_after_reports_a_mash_that_never_stops_or_stops_off_ratio():
    wait, stopped = spread.stop_after(Stuck(), triangles=2)
    assert not stopped and wait == 16 + spread.STOP_LIMIT
    assert spread.stop_after(Stuck(stops=True), triangles=2) == (0, False)


# the runs on the loop model, with short triangles

def case_fit():
    import fits
    from pathlib import Path
    return fits.load("typical", Path(__file__).parent / "cases" / "fits_table.toml")


def test_spread_cases_turn_off_at_the_bottom_and_just_before_the_top():
    from spread_profile import SpreadDivider

    # band 7, trim 16 runs 0.99 GHz at 0.85 V and 125 MHz/V, so 1.0 GHz at 0.93 V
    divider = SpreadDivider(step=2097 * 10, half=40)
    integer_end, bottom, top = spread.spread_cases(case_fit(), divider, 7, 16, 0.93, integer_cycles=300)
    assert 290 < integer_end <= 300 and bottom.spread_on == top.spread_on == integer_end + 1
    assert bottom.off_at == bottom.spread_on + 80 + 40
    assert top.off_at == top.spread_on + 80 - spread.TOP_EARLY
    # the bottom's profile climbs back to the top before the stop rule starts, the top's at once
    assert abs(bottom.stopped_at - bottom.off_at - bottom.stop_wait - 40) <= 2
    assert abs(top.stopped_at - top.off_at - top.stop_wait - spread.TOP_EARLY) <= 2
    for run in (bottom, top):
        assert run.times[-1] - run.times[run.stopped_at] >= spread.SETTLE_S - 3 * 20e-9


def test_spread_cases_fail_when_integer_mode_has_not_locked():
    from spread_profile import SpreadDivider

    with pytest.raises(spread.SpreadError):
        spread.spread_cases(case_fit(), SpreadDivider(half=40), 7, 16, 0.5, integer_cycles=30)
