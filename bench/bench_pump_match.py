"""Pump up and dn currents alone, short enough to run for each mismatch sample."""

import bench_pump
import spice


def main(env):
    up, dn = bench_pump.currents(env, spice.corner(env)["dir"])
    print(f"icp_ua = {(up[1] + dn[1]) / 2 * 1e6:.2f}")
    print(f"mismatch_pct = {bench_pump.worst_mismatch(up, dn):.2f}")
    return 0
