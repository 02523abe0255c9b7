import copy
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import mash
import spread_profile as spread

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "tb" / "sscg_spread_tb.sv", ROOT / "rtl" / "sscg_spread_profile.sv",
           ROOT / "rtl" / "sscg_divider.sv", ROOT / "rtl" / "sscg_mash.sv"]
TOP = 20 << mash.WIDTH
TRIANGLE = 1600

# One VCO period, and 2^-12 of one for the MASH itself: after 300 cycles at 1 - 2^-24 its
# residue keeps its phase error up to 300 LSB past one period. A path step is 4 periods.
ONE_PERIOD = mash.MODULUS + (1 << 12)


def running(model, cycles):
    """p and the ratio code asked for before each of the next edges."""
    p, codes = [], []
    for _ in range(cycles):
        codes.append(model.code)
        p.append(model.tick())
    return np.array(p), np.array(codes)


def stopped(model, limit=5000):
    """Ticks until the MASH stops, with run cleared."""
    model.run = False
    for cycle in range(limit):
        if not model.spreading:
            return cycle
        model.tick()
    pytest.fail(f"the spread did not stop within {limit} cycles")


# stepwise MASH and divider against the vectorised model

def test_modulator_steps_like_the_vectorised_model():
    codes = np.random.default_rng(7).integers(0, mash.MODULUS, 3000)
    modulator = mash.Modulator()
    out, phase = [], []
    for code in codes:
        modulator.step(int(code))
        out.append(modulator.out)
        phase.append(modulator.phase)
    assert np.array_equal(out, mash.mash111(codes))
    assert np.array_equal(phase, mash.phase_error(codes))


def test_modulator_refuses_a_fraction_out_of_range():
    with pytest.raises(ValueError):
        mash.Modulator().step(mash.MODULUS)


def test_divider_lines_up_integer_and_fraction():
    # 20 + 0 to 19 + (1 - 2^-24): p sees both on the same edge, so no lasting step
    divider = mash.Divider()
    codes = np.full(600, TOP)
    codes[100:400] = TOP - 1
    p = np.array([divider.tick(int(code) >> mash.WIDTH, int(code) % mash.MODULUS) for code in codes])
    error = mash.divider_error(p, codes)
    assert error[99] == 0 and np.abs(error).max() <= ONE_PERIOD


def test_divider_error_known_answers():
    codes = np.full(10, TOP)
    assert not mash.divider_error(np.full(10, 4), codes).any()
    high = mash.divider_error(np.full(10, 5), codes)
    assert high.tolist() == [mash.MODULUS * (k + 1) for k in range(10)]
    late = np.full(10, 4)
    late[6] = 5
    assert mash.divider_error(late, codes)[5:8].tolist() == [0, mash.MODULUS, mash.MODULUS]


def test_divider_error_refuses_unequal_runs():
    with pytest.raises(ValueError):
        mash.divider_error(np.full(4, 4), np.full(5, TOP))


# triangle

def test_triangle_starts_at_the_top_and_repeats():
    model = spread.SpreadDivider()
    model.run = True
    model.tick()
    _, codes = running(model, 2 * TRIANGLE)
    assert codes[0] == TOP and codes[1] == TOP - 2097
    assert codes.min() == codes[800] == TOP - 800 * 2097
    assert np.array_equal(codes[:TRIANGLE], codes[TRIANGLE:])
    assert np.array_equal(codes[1:800], codes[1599:800:-1])
    depth = (TOP - codes.min()) / TOP
    assert depth == pytest.approx(0.0049996, abs=1e-7)


def test_mean_ratio_and_phase_over_triangles():
    model = spread.SpreadDivider()
    model.run = True
    p, codes = running(model, 4 * TRIANGLE)
    assert (16 + p).mean() == pytest.approx(19.95, abs=2e-3)
    assert p.min() >= 0 and p.max() <= 15
    assert np.abs(mash.divider_error(p, codes)).max() <= 2 * mash.MODULUS


def test_settings_taken_at_the_top():
    model = spread.SpreadDivider()
    model.run = True
    running(model, 401)
    model.step, model.half, model.ratio = 1000, 500, 21
    _, codes = running(model, TRIANGLE - 401 + 3)
    assert codes[-3] == TOP - 2097 and codes[-2] == 21 << mash.WIDTH and codes[-1] == (21 << mash.WIDTH) - 1000
    _, codes = running(model, 1000)
    assert codes.min() == (21 << mash.WIDTH) - 500 * 1000


def test_turn_off_runs_to_the_top_then_waits_on_the_feed():
    model = spread.SpreadDivider()
    model.run = True
    running(model, 1200)
    model.run = False
    _, codes = running(model, 401)
    assert codes[-1] == TOP - 2097 and model.mode == spread.WAIT
    waiting = []
    while model.spreading:
        waiting.append(model.divider.mash.phase)
        assert model.code == TOP - (1 << 14)
        model.tick()
    # stopped on the first edge whose phase error was within 1/32
    assert all(abs(phase) > spread.STOP_WINDOW for phase in waiting[:-1])
    assert abs(waiting[-1]) <= spread.STOP_WINDOW
    assert model.stop_wait == len(waiting)


def test_stop_leaves_p_at_the_ratio_with_no_phase_step():
    model = spread.SpreadDivider()
    model.run = True
    p, codes = running(model, 2 * TRIANGLE + 700)
    model.run = False
    rest, rest_codes = running(model, TRIANGLE + 2000)
    assert not model.spreading
    error = mash.divider_error(np.concatenate([p, rest]), np.concatenate([codes, rest_codes]))
    # the stop edge discards four requests within 2^-10 of the ratio
    assert abs(error[-1]) <= spread.STOP_WINDOW + 4 * spread.STOP_FEED
    assert np.all(rest[-100:] == 4) and np.all(error[-100:] == error[-1])


def test_spread_waits_for_both_run_and_the_top_after_a_stop():
    model = spread.SpreadDivider()
    assert set(running(model, 50)[0].tolist()) == {4} and not model.spreading
    model.run = True
    model.tick()
    assert model.spreading and model.code == TOP
    model.run = False
    running(model, TRIANGLE - 1)
    assert model.mode == spread.RUN
    model.tick()
    assert model.mode == spread.WAIT


def test_ratios_follow_run():
    model = spread.SpreadDivider()
    ratios = model.ratios()
    assert [next(ratios) for _ in range(20)] == [20] * 20
    model.run = True
    seen = {next(ratios) for _ in range(TRIANGLE)}
    assert len(seen) >= 3 and min(seen) >= 16
    assert model.spreading


def test_phase_is_in_vco_periods():
    model = spread.SpreadDivider()
    model.run = True
    running(model, 900)
    assert model.phase == model.divider.mash.phase / 2 ** 24
    assert 0 < abs(model.phase) <= 2


# design-review case 12, model part: the wait after 86 triangles, and over 200 (P5)

def turn_off_waits(triangles):
    model = spread.SpreadDivider()
    model.run = True
    waits = []
    for _ in range(triangles):
        running(model, TRIANGLE)
        trial = copy.deepcopy(model)
        stopped(trial)
        waits.append(trial.stop_wait)
    return waits


def test_stop_wait_over_200_triangles():
    waits = turn_off_waits(200)
    print(f"\nstop wait after 86 triangles: {waits[85]} cycles; over 200 triangles: "
          f"mean {np.mean(waits):.1f}, most {max(waits)}")
    assert max(waits) <= 1024 + 8
    assert 200 <= np.mean(waits) <= 600


# RTL against the model: p, phase, ratio code and spreading after every edge

ON_AT = 10


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    work = tmp_path_factory.mktemp("spread")
    image = work / "sscg_spread_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    return work, image


def rtl_rows(testbench, cycles, **settings):
    work, image = testbench
    dump = work / ("dump_" + "_".join(f"{key}{value}" for key, value in sorted(settings.items())) + ".txt")
    args = ["vvp", "-n", str(image), f"+cycles={cycles}", f"+on_at={ON_AT}", f"+dump={dump}"]
    args += [f"+{key}={value}" for key, value in settings.items()]
    run = subprocess.run(args, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and "FATAL" not in run.stdout + run.stderr, run.stdout + run.stderr
    rows = mash.read_dump(dump, columns=4)
    assert rows.shape == (cycles, 4), f"{rows.shape[0]} rows for {cycles} cycles"
    return rows


def model_rows(cycles, off_at=None, step=2097, half=800, change_at=None, step2=None, half2=None):
    model = spread.SpreadDivider(step=step, half=half)
    rows = []
    for cycle in range(cycles):
        model.run = ON_AT <= cycle < (cycles if off_at is None else off_at)
        if change_at is not None and cycle >= change_at:
            model.step, model.half = step2, half2
        model.tick()
        rows.append((model.p, model.divider.mash.phase, model.code, int(model.spreading)))
    return np.array(rows, dtype=np.int64), model


def assert_rows_equal(rtl, model):
    bad = np.flatnonzero(np.any(rtl != model, axis=1))
    assert bad.size == 0, f"first mismatch after edge {bad[0]}: RTL {rtl[bad[0]]}, model {model[bad[0]]}"


def stop_edge(rows):
    falls = np.flatnonzero(np.diff(rows[:, 3]) == -1) + 1
    assert falls.size == 1, f"spreading fell {falls.size} times"
    return int(falls[0])


@pytest.mark.parametrize("step, half", [(2097, 800), (3355, 500)])
def test_rtl_matches_model_over_triangles_and_a_turn_off(testbench, step, half):
    # two whole triangles, then run cleared half way through the third
    off_at = ON_AT + 5 * half
    top = ON_AT + 6 * half
    cycles = top + 1300
    rtl = rtl_rows(testbench, cycles, off_at=off_at, step=step, half=half)
    want, model = model_rows(cycles, off_at=off_at, step=step, half=half)
    assert_rows_equal(rtl, want)

    codes = rtl[:, 2]
    assert codes[ON_AT] == TOP and codes.min() == TOP - half * step
    assert codes[top - 1] == TOP - step and codes[top] == TOP - spread.STOP_FEED
    stop = stop_edge(rtl)
    assert stop - top == model.stop_wait
    assert abs(rtl[stop - 1, 1]) <= spread.STOP_WINDOW
    assert np.all(np.abs(rtl[top:stop - 1, 1]) > spread.STOP_WINDOW)
    assert np.all(rtl[stop + 1:, 0] == 4) and np.all(rtl[stop:, 1] == 0)


def test_rtl_takes_new_settings_at_the_top(testbench):
    cycles = ON_AT + 2 * 1600 + 1000
    settings = dict(change_at=ON_AT + 1000, step2=3355, half2=500)
    rtl = rtl_rows(testbench, cycles, **settings)
    want, _ = model_rows(cycles, **settings)
    assert_rows_equal(rtl, want)
    codes = rtl[:, 2]
    assert codes[ON_AT + 1599] == TOP - 2097 and codes[ON_AT + 1601] == TOP - 3355
    assert codes[ON_AT + 1600 + 500] == TOP - 500 * 3355


def test_rtl_case_12_turn_off_after_86_triangles(testbench, capsys):
    """Design-review case 12 (logic part): the spread cleared in its 86th triangle.

    The RTL and the model agree at every edge, and the MASH stops within 1024 cycles (and a
    few) of the top, since the 2^-10 feed sweeps the first accumulator in 1024 cycles (P5).
    """
    top = ON_AT + 86 * 1600
    cycles = top + 1300
    rtl = rtl_rows(testbench, cycles, off_at=top - 800)
    want, model = model_rows(cycles, off_at=top - 800)
    assert_rows_equal(rtl, want)
    wait = stop_edge(rtl) - top
    with capsys.disabled():
        print(f"\ncase 12: the MASH stopped {wait} ck_div cycles after the top that ended triangle 86 "
              f"(model stop_wait {model.stop_wait})")
    assert wait == model.stop_wait
    assert wait <= 1024 + 8, f"the MASH stopped {wait} cycles after the top"
