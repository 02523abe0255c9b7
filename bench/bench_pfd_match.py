"""PFD reset pulse at zero phase error alone, short enough to run for each mismatch sample."""

import bench_pfd
import measure
import spice


def main(env):
    vdd = spice.corner(env)["vdd"]
    workdir = spice.corner(env)["dir"]
    spice.run(bench_pfd.deck(env, [0.0] * bench_pfd.ZERO_CYCLES), workdir, "zero")
    t, (up, dn, _, _) = measure.load_wrdata(workdir / "pfd.dat", 4)
    settle = bench_pfd.START + bench_pfd.PERIOD
    width = bench_pfd.reset_pulse(t, up, dn, vdd / 2, settle)
    print(f"reset_pulse_ps = {width * 1e12:.1f}")
    return 0
