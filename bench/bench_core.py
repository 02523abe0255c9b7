"""Top of the drawn core's range: top band and trim at vctrl 1.25 V, loaded by the output converter."""

import bench_tuning as tuning
import spice


def main(env):
    core = tuning.Core(env, spice.corner(env)["dir"])
    band, trim = max(tuning.BANDS), max(tuning.TRIMS)
    high = core.frequency(band, trim, tuning.VCTRL_HIGH)
    print(f"range_high_ghz = {high / 1e9:.4f}")
    print(f"swing_mv = {core.swing[(band, trim, tuning.VCTRL_HIGH)] * 1e3:.1f}")
    return 0
