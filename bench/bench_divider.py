"""MMD bench: every ratio 16 to 31 on the fly, highest input frequency and margin."""

import numpy as np

import measure
import spice
from core_deck import VCTRL_HIGH, Core

# SSCG_DIVIDER_REFINE sets the bisection steps for a finer fmax outside CI.
TOP_CODES = ((15, 31), (15, 24), (14, 31))   # the top trims of the top bands, where the maximum lies

BAR = 1.10                            # the first cell must work 10% above the VCO
GRID = (BAR,)                         # the row needs the bar alone; a step above it only raised the lower bound
REFINE = 1                            # bisection steps after the first failure
STEPS_PER_CYCLE = 20                  # at 10 the ck_div edges came 18 ps late, at 5 ratios went wrong
WARM_UP = 2                           # output cycles skipped after reset
SETTLE_NS = 3.0                       # counter release after the start
SEQUENCE = sum(range(16, 32))         # input cycles in one pass through every ratio


def vco_max_hz(env, workdir):
    """Highest oscillator frequency at this corner, measured again on the core."""
    core = Core(env, workdir / "vco")
    return max(core.frequencies([(band, trim, VCTRL_HIGH) for band, trim in TOP_CODES]))


def deck(env, f_in, data="mmd.dat"):
    """The MMD with its next stage as load and a kit counter on ck_div setting p.

    The counter steps p through 0 to 15 once an output cycle, right after
    ck_div rises, as the MASH will.
    """
    vdd = spice.corner(env)["vdd"]
    period = 1 / f_in
    # the first edge comes within 16 input cycles, and the skipped ones divide by 17 and 18
    stop = SETTLE_NS * 1e-9 + (SEQUENCE + (WARM_UP + 1) * 18) * period
    text = spice.head(env, f"mmd bench, input {f_in / 1e9:.3f} GHz", parents=("mmd",))
    text += f"""
Vdd vdd 0 {{vdd}}
Vmmd vddmmd 0 {{vdd}}

* input clock, a sine as from the tank, squared by kit inverters
* A pulse source cost twice the time points, because ngspice cuts its step at each of its corners.
Vin src 0 sin({vdd / 2} {vdd / 2} {f_in:.6g} 0 0 0)
Rin src in 50
Xdrv1 in 0 0 vdd vdd in1 sky130_fd_sc_hd__inv_2
Xdrv2 in1 0 0 vdd vdd fin sky130_fd_sc_hd__inv_4
Cwfin fin 0 5f    $ wire load estimate

Xdut vddmmd 0 fin p3 p2 p1 p0 ckdiv mmd

* ck_div loads: PFD flop and XOR, the bridge buffer, route
Xpfd ckdiv 0 vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
Xxor ckdiv 0 0 0 vdd vdd xorq sky130_fd_sc_hd__xor2_1
Xbridge ckdiv 0 0 vdd vdd logicclk sky130_fd_sc_hd__buf_1
Cwdiv ckdiv 0 10f    $ wire load estimate

* ratio counter on ck_div, ripple from bit 0
Vrst rstsrc 0 pwl(0 0 {SETTLE_NS * 1e-9:.4g} 0 {SETTLE_NS * 1e-9 + 100e-12:.4g} {vdd})
Rrst rstsrc rstn 50
Xc0 ckdiv q0b rstn 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
Xi0 q0 0 0 vdd vdd q0b sky130_fd_sc_hd__inv_1
Xc1 q0b q1b rstn 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xi1 q1 0 0 vdd vdd q1b sky130_fd_sc_hd__inv_1
Xc2 q1b q2b rstn 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
Xi2 q2 0 0 vdd vdd q2b sky130_fd_sc_hd__inv_1
Xc3 q2b q3b rstn 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
Xi3 q3 0 0 vdd vdd q3b sky130_fd_sc_hd__inv_1

* p from the logic through kit buffers
Xb3 q3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_1
Xb2 q2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
Xb1 q1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
Xb0 q0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1

.save v(fin) v(ckdiv) v(p3) v(p2) v(p1) v(p0) i(Vmmd)
.options method=trap klu bypass=1
.control
set num_threads=1
set wr_singlescale
tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g}
wrdata {data} v(fin) v(ckdiv) v(p3) v(p2) v(p1) v(p0)
meas tran idd avg i(Vmmd) from={stop / 2:.6g} to={stop:.6g}
.endc
.end
"""
    return text


def ratio_check(t, fin, ckdiv, bits, vdd, skip=WARM_UP):
    """Measured and expected ratio of each output cycle.

    The ratio written right after a rising edge of ck_div must set the cycle
    that this edge starts, so the expected ratio is 16 + p sampled half an
    input period before the cycle ends. BITS holds p3 to p0. Returns (measured, expected) arrays,
    whose measured values are NaN where a cycle is not a whole number of input
    periods.
    """
    level = vdd / 2
    input_period = float(np.median(np.diff(measure.crossings(t, fin, level, "rise"))))
    edges = measure.crossings(t, ckdiv, level, "rise")[skip:]
    if edges.size < 2:
        raise measure.MeasureError(f"only {edges.size} output edges after the warm-up: the divider does not run")
    if len(bits) != 4:
        raise measure.MeasureError("p needs four bits")
    cycles = np.diff(edges) / input_period
    measured = np.round(cycles)
    measured[np.abs(cycles - measured) > 0.25] = np.nan
    late = edges[1:] - input_period / 2
    code = np.zeros(late.size, dtype=int)
    for bit in bits:
        level_now = np.interp(late, t, bit)
        if np.any(np.abs(level_now - level) < 0.3 * vdd):
            raise measure.MeasureError("a p bit is between levels at the end of a cycle")
        code = 2 * code + (level_now > level)
    return measured, 16 + code


def passes(measured, expected):
    """True if every cycle divides by its ratio and every ratio 16 to 31 was seen."""
    if measured.size != expected.size or measured.size == 0:
        raise measure.MeasureError("no cycles to judge")
    return bool(np.all(measured == expected) and set(expected.tolist()) >= set(range(16, 32)))


def trial(env, f_in, workdir):
    """Run the bench at one input frequency.

    Returns True if every ratio divides, and the MMD's own power.
    """
    name = f"mmd_{f_in / 1e6:.0f}mhz"
    log = spice.run(deck(env, f_in, f"{name}.dat"), workdir, name)
    vdd = spice.corner(env)["vdd"]
    t, (fin, ckdiv, *bits) = measure.load_wrdata(workdir / f"{name}.dat", 6)
    power = -spice.measures(log, ["idd"])["idd"] * vdd

    # a divider that stops or garbles ck_div fails this frequency only
    try:
        measured, expected = ratio_check(t, fin, ckdiv, bits, vdd)
    except measure.MeasureError as error:
        print(f"# {f_in / 1e9:.3f} GHz: FAIL, {error}")
        return False, power
    ok = passes(measured, expected)
    bad = np.count_nonzero(measured != expected)
    print(f"# {f_in / 1e9:.3f} GHz: {'pass' if ok else 'FAIL'}, {measured.size} cycles, {bad} wrong, "
          f"MMD {power * 1e3:.2f} mW")
    return ok, power


def search(passes_at, grid=GRID, refine=REFINE, low=0.5):
    """Highest passing share of the oscillator maximum: the grid, then bisection.

    PASSES_AT(factors) tells for each factor whether the divider works there, and is given
    the whole grid at once. A grid step past the first failure does not count. Returns the
    last factor that passed and the first that failed, which is None when every grid step
    passed (the result is then a lower bound).
    """
    def check(factors):
        results = list(passes_at(list(factors)))
        if len(results) != len(factors):
            raise measure.MeasureError(f"{len(results)} results for {len(factors)} trials")
        return results

    passed, failed = None, None
    for factor, ok in zip(grid, check(grid)):
        if not ok:
            failed = factor
            break
        passed = factor
    if passed is None:
        if not check([low])[0]:
            raise spice.SpiceError(f"the divider fails even at {low:.2f} of the oscillator maximum")
        passed = low
    if failed is not None:
        for _ in range(refine):
            middle = (passed + failed) / 2
            if check([middle])[0]:
                passed = middle
            else:
                failed = middle
    return passed, failed


def main(env):
    corner = spice.corner(env)
    workdir = corner["dir"]
    vco_max = vco_max_hz(env, workdir)
    refine = int(env.get("SSCG_DIVIDER_REFINE", REFINE))

    powers = {}

    # grid steps after the first failure do not count, so they are not run
    def passes_at(factors):
        results = []
        for factor in factors:
            ok, powers[factor] = trial(env, factor * vco_max, workdir)
            results.append(ok)
            if not ok:
                break
        return results + [False] * (len(factors) - len(results))

    passed, failed = search(passes_at, refine=refine)
    if failed is None:
        print("# every grid step passed, so fmax is a lower bound")
    print(f"vco_max_ghz = {vco_max / 1e9:.4f}")
    print(f"fmax_ghz = {passed * vco_max / 1e9:.4f}")
    print(f"margin_pct = {(passed - 1) * 100:.2f}")
    print(f"power_mw = {powers[GRID[0]] * 1e3:.3f}")
    return 0
