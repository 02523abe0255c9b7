"""Noise bench: codes and loop gain measured here, then the random jitter estimate."""

import csv

import bench_pump
import bench_tuning as tuning
import noise
import spice
from loop import LoopParams

TOP = 12                 # sources listed


def pump_current(env, workdir):
    """Mean of the up and dn currents at vctrl 0.85 V."""
    up, dn = bench_pump.currents(env, workdir)
    return (up[1] + dn[1]) / 2


def write_spectra(path, spectra):
    groups = [name for name in spectra if name != "offsets"]
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["offset_hz", *groups])
        for k, f in enumerate(spectra["offsets"]):
            out.writerow([f"{f:.6e}", *(f"{spectra[g][k]:.6e}" for g in groups)])


def main(env):
    where = spice.corner(env)["dir"]
    band, trim, _, kvco = tuning.find_codes(env, where / "codes")
    icp = pump_current(env, where / "icp")
    params = LoopParams(icp=icp, kvco=kvco)
    figures = noise.estimate(env, band, trim, params)
    write_spectra(where / "noise_spectra.csv", figures.pop("spectra"))

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print("# random jitter estimate from simulated sensitivities and device noise (schematic), not a noisy run")
    for group, device, share in figures.pop("sources")[:TOP]:
        print(f"# {device}: {share:.1f}% of the jitter power ({group})")
    for name, value in figures.items():
        if isinstance(value, list):
            print(f"# {name} = {', '.join(f'{v:.4g}' for v in value)}")
        else:
            print(f"{name} = {value:.4g}")
    return 0
