"""Top of the drawn core's range: top band and trim at vctrl 1.25 V, loaded by the output converter."""

import core_deck
import spice


def main(env):
    core = core_deck.Core(env, spice.corner(env)["dir"])
    band, trim = max(core_deck.BANDS), max(core_deck.TRIMS)
    high = core.frequency(band, trim, core_deck.VCTRL_HIGH)
    print(f"range_high_ghz = {high / 1e9:.4f}")
    print(f"swing_mv = {core.swing[(band, trim, core_deck.VCTRL_HIGH)] * 1e3:.1f}")
    return 0
