"""Loop gain bench: phase margin and crossover over the whole Kvco window, from the pump and filter at this corner."""

import numpy as np

import bench_model
import bench_pump
import loop
import measure
import spice
from core_deck import VCTRL_HIGH, VCTRL_LOW

WINDOW = np.linspace(VCTRL_LOW, VCTRL_HIGH, 9)     # vctrl every 0.1 V, the pump sweep's own points


def loop_span(volts, up, dn, r, c1, c2, kvco_range=bench_pump.KVCO_RANGE, window=WINDOW):
    """Least phase margin and the lowest and highest crossover of the loop model.

    The up and dn currents are each taken in turn at every vctrl of WINDOW, because a
    mismatched pump gives the loop a different gain for each sign of phase error. Kvco takes
    both ends of KVCO_RANGE: the crossover rises with the gain and the margin peaks between
    the ends, so the ends hold the worst cases.
    """
    volts, up, dn = (np.asarray(x, float) for x in (volts, up, dn))
    if volts.size < 2 or volts.shape != up.shape or volts.shape != dn.shape or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the pump sweep is short, garbled or does not rise")
    if volts[0] > window[0] + 1e-9 or volts[-1] < window[-1] - 1e-9:
        raise measure.MeasureError(f"the pump sweep {volts[0]:g} to {volts[-1]:g} V misses the window")
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"filter values must be positive: R {r:g}, C1 {c1:g}, C2 {c2:g}")
    currents = np.concatenate([np.interp(window, volts, up), np.interp(window, volts, dn)])
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise measure.MeasureError("a pump current in the window is zero, not finite or flows the wrong way")

    found = []
    for icp in currents:
        for kvco in kvco_range:
            try:
                found.append(loop.crossover(loop.LoopParams(icp=icp, kvco=kvco, r=r, c1=c1, c2=c2)))
            except ValueError as error:
                raise measure.MeasureError(f"{icp * 1e6:.1f} uA at {kvco / 1e6:g} MHz/V: {error}")
    return {
        "phase_margin_deg": min(margin for _, margin in found),
        "crossover_low_mhz": min(f for f, _ in found) / 1e6,
        "crossover_high_mhz": max(f for f, _ in found) / 1e6,
        "icp_low_ua": currents.min() * 1e6,
        "icp_high_ua": currents.max() * 1e6,
    }


def main(env):
    where = spice.corner(env)["dir"]
    pump = bench_model.pump_currents(env, where / "pump")
    lpf = bench_model.measure_filter(env, where / "lpf")
    figures = loop_span(pump["pump_v"], pump["pump_up_a"], pump["pump_dn_a"], lpf["r_ohm"], lpf["c1_f"], lpf["c2_f"])

    print(f"r_kohm = {lpf['r_ohm'] / 1e3:.3f}")
    print(f"c1_pf = {lpf['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {lpf['c2_f'] * 1e12:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0
