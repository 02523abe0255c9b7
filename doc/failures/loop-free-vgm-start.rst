Whole loop's oscillator ran 2 to 3% below the tuning fit
========================================================

What failed
-----------

The loop bench's run with the pump off measured the whole loop's oscillator at 0.9706 GHz at
typical (band 4, trim 15, vctrl 0.8753 V), where the tuning bench's fit gives 1.0000 GHz:
cycles_offset_pct was -2.94% at typical, -2.02% at slow and -2.45% at fast in the clean-clone
CI run at 31e3e17 (extracted core). The ten-cycle run then needed vctrl 1.131 V at typical
to reach 1.0 GHz, near the top of the window.

Cause
-----

The tank's start pulls vgm and vpair down, and the loop bench drops ``fast`` 5 ns into its
run, before the DAC has made that up. From then on vgm sits behind its 1.05 MOhm filter
(about 11 us) and vpair behind a slower one, so the run with the pump off sees vgm about
3 mV low at typical and vpair 0.25 mV low. vgm moves the frequency by about 1.1% a mV
there, so vgm alone takes 3.4% off, and the low vpair gives 0.4% back.

Nothing else in the deck matters at this level. We took the loop bench's ``free`` deck at
typical and changed one thing at a time towards the tuning deck, each run of 25 ns counted
over its last 15 ns as the bench does. The levels are the loop's averages over that window.
All runs are on the extracted core, outside CI, on the commit above.

.. list-table:: Frequency shift against the loop bench's ``free`` run (0.97064 GHz, typical)
   :header-rows: 1

   * - Run
     - Change
     - Shift (%)
   * - ``fast_high``
     - ``fast`` held high through the run
     - +1.30
   * - ``ideal_vgm``
     - vgm from a source at the DAC's operating point (0.73126 V) against the loop's 0.72820 V
     - +3.41
   * - ``ideal_vpair``
     - vpair from a source at 0.64432 V against the loop's 0.64407 V
     - -0.42
   * - ``ideal_vvar``
     - vvar from a source at 1.49416 V against the loop's 1.49413 V
     - -0.002
   * - ``ideal_dac_bias``
     - vgm, vpair and vvar all from sources
     - +2.86
   * - ``tuning_fb_load``
     - clk_fb into 10 fF and a kit buf_1, in place of the MMD and the PFD
     - +0.04
   * - ``ideal_ibuf``
     - converter on an ideal 10 uA, in place of the bias cell's i_buf
     - 0.000
   * - ``ideal_vctrl``
     - vctrl from a source, in place of the pump and filter
     - -0.05
   * - ``current_kick``
     - the tuning deck's 0.3 mA current kick, in place of the ``.ic`` on the tank
     - +1.71
   * - ``step10``
     - 10 ps step limit, in place of 30 ps
     - +0.20
   * - ``trtol1``
     - trtol 1, in place of 7
     - +0.09

The converter is self-biased and i_buf only terminates the bias mirror, so its source makes
no difference at all. The clk_fb load and vctrl's source move the frequency by less than the
loop deck's own time step does. The current kick pulls vgm down by 0.9 mV against the
``.ic`` kick's 3.1 mV, so it takes back part of the offset, for the same reason.

The runs that matter, at all three corners:

.. list-table:: The ``free`` run, its levels against the DAC's, and the shifts (extracted, outside CI)
   :header-rows: 1

   * - Corner
     - ``free`` (GHz)
     - vgm, vpair against the DAC (mV)
     - ``ideal_vgm``
     - ``ideal_dac_bias``
     - ``fast_high_long``
   * - typical
     - 0.97064
     - -3.06, -0.25
     - +3.41%
     - +2.86%
     - +3.03% (1.00006 GHz)
   * - slow
     - 0.97984
     - -2.16, +0.39
     - +1.89%
     - +1.99%
     - +1.79% (0.99736 GHz)
   * - fast
     - 0.97551
     - -2.40, -0.57
     - +3.48%
     - +2.31%
     - +2.57% (1.00058 GHz)

In ``fast_high_long`` ``fast`` stays high for 150 ns and the count is taken from 120 to
150 ns. By then vgm is back at the DAC's level within 0.01 mV at every corner, and the whole
loop's oscillator runs within 0.3% of the fit's 1.0000 GHz (+0.01% at typical, -0.26% at
slow and +0.06% at fast). With ``fast`` falling at 120 ns instead (run ``fast_off_120``,
counted from 130 to 160 ns) it ran at 1.00166 GHz at typical: the fall lifts vgm by 0.08 mV
and vpair was still 0.13 mV low.

The tuning deck's core already sees what the whole loop's core sees in lock. The DAC's
outputs take no DC current from the core, so once the start is made up their averages are
the operating points, and the sequencer holds ``fast`` high through the calibration, some
microseconds after the tank starts. At the loop bench's codes and vctrl the tuning deck gave
1.000007 GHz counted from 3 to 7 ns and 0.999963 GHz from 10 to 25 ns.

Fix
---

The tuning deck now loads the tank as the whole loop does: the converter on the bias cell's
i_buf, and clk_fb into the MMD's first cell and the PFD's clock buffer, all on the converter's
supply so that the core's current stays its own. At the loop bench's codes the frequency did
not move by 1 ppm, and with the whole MMD and PFD on clk_fb it did not either. The
deck keeps vgm, vpair and vvar at the operating points, which are the levels in lock. The
noise bench's fixture takes the same loads.

The tuning bench at typical gave the same figures as before to the last printed digit, except
core_ma at 3.418 mA against 3.439 (the PFD's buffer had been on the core's supply). Its
ngspice CPU rose from 180 s to 264 s, mostly for the MMD cell's edges (``signoff sim``,
tuning bench at 31e3e17 and at e4d48e8, extracted core, on a shared machine). The model
bench's refit moved no frequency of the fits table by more than 0.1 ppm, and the jitter
estimate at slow stayed at 10.6 ps with the same shares.

The offset is the loop bench's own start, and the loop bench at typical still prints
cycles_offset_pct = -2.94 with free_running_ghz = 0.9706 (``signoff sim``, loop bench at
e4d48e8, extracted core). To compare its oscillator with the tuning fit, the run with the pump
off must hold ``fast`` high until the start is made up (about 100 ns) and count after that, as
``fast_off_120`` did. The loop bench's scaled fit already takes the offset into the ten
cycles' preset, so their figures stand as they are.
