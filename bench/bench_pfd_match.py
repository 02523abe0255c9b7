"""PFD reset pulse at zero phase error alone, short enough to run for each mismatch sample."""

import bench_pfd
import spice


def main(env):
    width = bench_pfd.reset_at_zero(env, spice.corner(env)["dir"])
    print(f"reset_pulse_ps = {width * 1e12:.1f}")
    return 0
