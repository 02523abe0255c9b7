import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import logic_reset
import mash

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "tests" / "tb" / "sscg_mash_tb.sv", ROOT / "rtl" / "sscg_divider.sv", ROOT / "rtl" / "sscg_mash.sv"]
HALF = 1 << 23
THIRD = 0x555555
CYCLES = 4096
FRACTIONS = [0, 1, 2097, HALF, THIRD, mash.MODULUS - 1]


def fractions(frac, cycles, step=0):
    return (frac + step * np.arange(cycles, dtype=np.int64)) % mash.MODULUS


def expected(frac, ratio, cycles, step=0, hold_from=None, hold_cycles=0):
    """Model rows (mash output, phase error, p) for the testbench, with the enable low over a hold."""
    codes = fractions(frac, cycles, step)
    if hold_from is None:
        out, phase = mash.mash111(codes), mash.phase_error(codes)
    else:
        resumed = slice(hold_from + hold_cycles, cycles)
        gap = np.zeros(hold_cycles, np.int64)
        out = np.concatenate([mash.mash111(codes[:hold_from]), gap, mash.mash111(codes[resumed])])
        phase = np.concatenate([mash.phase_error(codes[:hold_from]), gap, mash.phase_error(codes[resumed])])
    return np.column_stack([out, phase, mash.divider_code_from(ratio, out)])


def compare_dump(path, frac, ratio, cycles, **options):
    rows = mash.read_dump(path, columns=3)
    assert rows.shape == (cycles, 3), f"{path}: {rows.shape[0]} rows for {cycles} cycles"
    want = expected(frac, ratio, cycles, **options)
    bad = np.flatnonzero(np.any(rows != want, axis=1))
    assert bad.size == 0, f"{path}: first mismatch at cycle {bad[:1]}: {rows[bad[:1]]} against {want[bad[:1]]}"
    return rows


def compile_bench(work, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = work / "sscg_mash_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True, timeout=60)
    return work, image


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("mash"), SOURCES)


def simulate(testbench, frac, cycles=CYCLES, ratio=20, step=0, hold_from=None, hold_cycles=0, extra=()):
    work, image = testbench
    dump = work / f"dump_{frac}_{ratio}_{step}_{hold_from}_{len(extra)}.txt"
    args = ["vvp", "-n", str(image), f"+frac={frac}", f"+cycles={cycles}", f"+ratio={ratio}",
            f"+step={step}", f"+dump={dump}", *extra]
    if hold_from is not None:
        args += [f"+hold_from={hold_from}", f"+hold_cycles={hold_cycles}"]
    run = subprocess.run(args, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and "FATAL" not in run.stdout + run.stderr, run.stdout + run.stderr
    return dump


# model against hand-worked answers

def test_half_repeats_by_hand():
    assert mash.mash111(HALF, 12).tolist() == [0, 0, 0, 0, 2, -1, 1, 0, 2, -1, 1, 0]
    assert (mash.phase_error(HALF, 8) / mash.MODULUS).tolist() == [0, 0, 0, -0.5, 1, -0.5, 0, -0.5]


def test_zero_fraction_never_dithers():
    assert not mash.mash111(0, 1000).any()
    assert not mash.phase_error(0, 1000).any()
    assert set(mash.divider_code(20, 0, 1000).tolist()) == {4}


def test_phase_error_is_the_running_sum():
    # the output's running sum less the fraction's, both taken LATENCY edges late
    for frac in [2097, HALF, 12345678]:
        out = mash.mash111(frac, 20000)
        phase = mash.phase_error(frac, 20000)
        fed = np.maximum(np.arange(1, 20001) - mash.LATENCY, 0) * frac
        assert np.array_equal(phase, mash.MODULUS * np.cumsum(out) - fed)
        assert np.abs(phase).max() < 2 * mash.MODULUS


def test_changing_fraction_reaches_the_output_three_edges_late():
    codes = np.zeros(64, np.int64)
    codes[20:] = HALF
    out = mash.mash111(codes)
    assert not out[:23].any() and out[23:27].tolist() == [0, 2, -1, 1]


def test_code_follows_output_one_cycle_late():
    out = mash.mash111(HALF, 10)
    assert mash.divider_code(20, HALF, 10).tolist() == [4, *(4 + out[:9]).tolist()]
    # the ratio reaches p as late as the fraction does, after a line that starts at 20
    assert mash.divider_code(19, HALF, 10).tolist() == [4, 4, 4, 4, *(3 + out[3:9]).tolist()]


def test_code_is_held_to_the_divider_range():
    assert mash.divider_code(16, HALF, 12).min() == 0
    assert mash.divider_code(31, HALF, 12).max() == 15


def test_fraction_out_of_range_is_refused():
    with pytest.raises(ValueError):
        mash.mash111(mash.MODULUS, 4)
    with pytest.raises(ValueError):
        mash.phase_error(-1, 4)
    with pytest.raises(ValueError):
        mash.mash111(HALF)


# RTL against the model

@pytest.mark.parametrize("frac", FRACTIONS)
def test_rtl_matches_model(testbench, frac):
    rows = compare_dump(simulate(testbench, frac), frac, 20, CYCLES)
    out = rows[:, 0]
    assert out.min() >= -3 and out.max() <= 4
    assert np.abs(rows[:, 1]).max() < 2 * mash.MODULUS
    # sum of y telescopes to floor(N frac / M) plus at most two carries of the upper stages
    assert abs(out.mean() - frac / mash.MODULUS) <= (3 + mash.LATENCY) / CYCLES


def test_rtl_matches_model_below_twenty(testbench):
    compare_dump(simulate(testbench, THIRD, ratio=19), THIRD, 19, CYCLES)


def test_rtl_matches_model_with_a_ramping_fraction(testbench):
    # a new code every cycle, as the triangle profile gives
    compare_dump(simulate(testbench, 1234567, step=2097), 1234567, 20, CYCLES, step=2097)


def test_rtl_clears_while_disabled(testbench):
    dump = simulate(testbench, 2097 * 37, cycles=600, hold_from=200, hold_cycles=50)
    rows = compare_dump(dump, 2097 * 37, 20, 600, hold_from=200, hold_cycles=50)
    assert not rows[200:250, :2].any()


def test_mean_over_a_long_run_is_the_fraction():
    for frac in FRACTIONS + [12345678]:
        out = mash.mash111(frac, 1 << 16)
        assert out.min() >= -3 and out.max() <= 4
        assert abs(out.mean() - frac / mash.MODULUS) <= (3 + mash.LATENCY) / (1 << 16)


def test_full_output_range_is_reached():
    out = mash.mash111(12345678, 1 << 14)
    assert out.min() == -3 and out.max() == 4


# integer and fraction switched together (design review L2)

SWITCH_AT, SWITCH_BACK, SWITCH_CYCLES = 100, 400, 700
BELOW_TWENTY = (19 << mash.WIDTH) + mash.MODULUS - 1

# One VCO period, and 2^-12 of one for the MASH itself: after 300 cycles at 1 - 2^-24 its
# residue keeps its phase error up to 300 LSB past one period. A path step is 4 periods.
ONE_PERIOD = mash.MODULUS + (1 << 12)


def switched_codes():
    codes = np.full(SWITCH_CYCLES, 20 << mash.WIDTH, dtype=np.int64)
    codes[SWITCH_AT:SWITCH_BACK] = BELOW_TWENTY
    return codes


def switch_run(testbench):
    extra = [f"+switch_at={SWITCH_AT}", f"+switch_back={SWITCH_BACK}", "+ratio2=19",
             f"+frac2={mash.MODULUS - 1}"]
    rows = mash.read_dump(simulate(testbench, 0, SWITCH_CYCLES, extra=extra), columns=3)
    assert rows.shape == (SWITCH_CYCLES, 3)
    return rows[:, 2]


def test_switch_below_twenty_makes_no_phase_step(testbench):
    """20 + 0 to 19 + (1 - 2^-24) and back on the RTL divider.

    The divided clock's running phase (the sum of 16 + p) stays within one VCO period of
    the ratio asked for, lined up by the path's latency, at every cycle. It catches an
    integer that reaches p on another edge than its fraction: the divider that added the
    integer as it arrived left a lasting step of -4 VCO periods here, and +4 on the way back.
    """
    p = switch_run(testbench)
    error = mash.divider_error(p, switched_codes())
    assert np.abs(error).max() <= ONE_PERIOD, f"phase error up to {np.abs(error).max() / mash.MODULUS:.3f} VCO periods"

    divider = mash.Divider()
    model = [divider.tick(int(code) >> mash.WIDTH, int(code) % mash.MODULUS) for code in switched_codes()]
    assert p.tolist() == model


def test_switch_catches_an_undelayed_integer(tmp_path):
    rtl = logic_reset.faulty_copy(ROOT / "tests" / "faults" / "divider_ratio_undelayed.patch", tmp_path)
    faulty = compile_bench(tmp_path, [SOURCES[0], rtl / "sscg_divider.sv", rtl / "sscg_mash.sv"])
    error = mash.divider_error(switch_run(faulty), switched_codes())
    assert np.abs(error).max() > ONE_PERIOD
    assert error[SWITCH_BACK - 1] == pytest.approx(-4 * mash.MODULUS, abs=2 * mash.MODULUS)


# the reader and the comparison on known and broken dumps

def test_known_dump_compares():
    compare_dump(CASES / "mash_half.txt", HALF, 20, 8)


def test_swapped_rows_fail():
    with pytest.raises(AssertionError):
        compare_dump(CASES / "mash_half_swapped.txt", HALF, 20, 8)


def test_wrong_fraction_fails():
    with pytest.raises(AssertionError):
        compare_dump(CASES / "mash_half.txt", HALF >> 1, 20, 8)


def test_short_dump_fails():
    with pytest.raises(AssertionError):
        compare_dump(CASES / "mash_half.txt", HALF, 20, 9)


@pytest.mark.parametrize("name", ["mash_garbled.txt", "mash_short_row.txt", "mash_empty.txt"])
def test_broken_dump_fails(name):
    with pytest.raises(ValueError):
        compare_dump(CASES / name, HALF, 20, 8)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compare_dump(tmp_path / "mash_missing.txt", HALF, 20, 8)


def test_short_runs_start_like_long_ones():
    long = mash.mash111(HALF, 8)
    for cycles in range(6):
        assert mash.mash111(HALF, cycles).tolist() == long[:cycles].tolist()
        assert mash.divider_code(20, HALF, cycles).tolist() == mash.divider_code(20, HALF, 8)[:cycles].tolist()
