import math

import pytest

from loop import LoopFilter, LoopParams, crossover, open_loop


def test_crossover_of_the_plan():
    # 50 uA and 120 MHz/V give the plan's 1 MHz crossover with about 60 degrees
    f, margin = crossover(LoopParams(icp=50e-6, kvco=120e6))
    assert 0.95e6 < f < 1.15e6
    assert 55 < margin < 65


def test_crossover_moves_with_gain():
    low, _ = crossover(LoopParams(icp=50e-6, kvco=80e6))
    high, _ = crossover(LoopParams(icp=50e-6, kvco=160e6))
    assert 0.6e6 < low < 0.8e6
    assert 1.2e6 < high < 1.4e6


def test_open_loop_falls_at_40_db_a_decade_below_the_zero():
    p = LoopParams(icp=50e-6, kvco=120e6)
    ratio = abs(open_loop(1e3, p)) / abs(open_loop(1e4, p))
    assert ratio == pytest.approx(100, rel=0.02)


def test_filter_charge_and_final_voltage():
    lpf = LoopFilter(22.6e3, 26e-12, 2e-12, 0.8)
    lpf.step(50e-6, 1e-9)
    # 50 fC lands on C2 first, so vctrl jumps by almost 25 mV
    assert 0.8 + 0.020 < lpf.vctrl < 0.8 + 0.025
    lpf.step(0.0, 1e-6)
    # then shares with C1: 50 fC over 28 pF
    assert lpf.vctrl == pytest.approx(0.8 + 50e-15 / 28e-12, rel=1e-6)


def test_filter_steps_add_up():
    one = LoopFilter(22.6e3, 26e-12, 2e-12, 0.5)
    many = LoopFilter(22.6e3, 26e-12, 2e-12, 0.5)
    one.step(-20e-6, 200e-9)
    for _ in range(200):
        many.step(-20e-6, 1e-9)
    assert one.vctrl == pytest.approx(many.vctrl, abs=1e-9)
    assert one.vctrl < 0.5


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        crossover(LoopParams(icp=50e-6, kvco=120e6), low=1e8, high=1e9)
    assert math.isfinite(abs(open_loop(1e6, LoopParams(icp=1e-6, kvco=1e6))))
