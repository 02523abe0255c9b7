Ten transistor cycles against the loop model
============================================

What failed
-----------

cycles_agreement compares the ten reference cycles of the whole loop on transistors with
the loop model's first ten cycles. Both start from the same preset vctrl and the same 1 ns
step. The model has the tuning bench's centred-difference Kvco at the loop's codes and that
vctrl, the measured pump and filter, and the settling run's PFD reset. As first built, the
model's oscillator ran exactly at 1.0 GHz at the preset, because the run's preset is chosen
for it (design failure "Ten transistor cycles did not start in lock"). The figure then
missed its 20% at typical and fast (``signoff sim signoff/sscg.toml loop``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Kvco at the preset (MHz/V)
     - Phase error, first and last (ps)
     - cycles_agreement (%)
   * - typical
     - 122.6 at 1.108 V
     - -1105 / -358
     - 25.20
   * - slow
     - 148.0 at 0.977 V
     - -1122 / +35
     - 13.54
   * - fast
     - 114.2 at 1.077 V
     - -1077 / -493
     - 26.58

The typical and slow figures were printed by the bench. The fast run already had the fix
below, so its first figure was computed from that run's saved waveforms.

Cause
-----

At typical the difference grew by about 42 ps a cycle over the first four cycles, and the
transistor loop pulled in more slowly than the model. Two things add up to that.

* The whole loop's oscillator did not run at 1.0 GHz at the preset. Over the last 12 ns
  before the step, with the pump still idle, it ran 0.097% fast at typical, 0.064% at slow
  and 0.107% at fast. The preset comes from the tuning fit scaled through the run with
  the pump off, 0.23 V away at typical, and the whole loop's curve is not exactly the fit
  times a constant. At 0.1% the divider gains 20 ps a cycle on the reference.
* Each correction moves vctrl less than the pump's DC current predicts. The first
  correction of the same runs is 0.844, 0.841 and 0.870 of the predicted fall
  (loop_correction_ratio). The model's pump switches its measured DC currents exactly with
  the PFD's up and dn, so its loop gain is some 15% higher than the transistors'.

Note that the clock into the divider alternates between a short and a long period, about
0.4% apart, so the frequency before the step is taken over an even number of periods.

Attempts
--------

1. The model starts at the frequency that the transistor run measured at the preset, so
   both start equally far from lock and the comparison shows the slope and the dynamics.
   The free-running offset is still printed beside the figure (cycles_offset_pct, -2.80%,
   -2.12% and -2.41%), and the preset's own offset as cycles_preset_offset_pct. This gave
   13.65% at typical and 8.37% at slow, recomputed from the runs above, and 12.54% at fast
   from the bench. The bench at commit 0087e10 gave the figures below (``signoff sim
   signoff/sscg.toml loop``, extracted core). The fast run was made just before that commit,
   with the same bench code.

.. list-table::
   :header-rows: 1

   * - Corner
     - cycles_offset_pct
     - cycles_preset_offset_pct
     - cycles_agreement (%)
     - loop_correction_ratio
   * - typical
     - -2.80
     - 0.097
     - 13.66
     - 0.844
   * - slow
     - -2.12
     - 0.064
     - 8.36
     - 0.841
   * - fast
     - -2.41
     - 0.107
     - 12.54
     - 0.870

The row now holds at every corner. The two Kvco points at the preset added 5.5, 4.1 and
3.8 s of CPU at typical, slow and fast, and they run beside the settling run, so the wall
time is unchanged.

With the pump currents of the model scaled by the runs' own correction ratios, the figure
falls to 3.5% at typical and 4.1% at fast (and rises from 8.4 to 9.4% at slow), recomputed
from the same waveforms. What is left at typical and fast is therefore mostly the pump's
charge per pulse. We did not put that into the bench, because a factor taken from the run
that the model is compared with would hide the very difference that the row must show.
A pump model with the switches' turn-on belongs in the model bench's fits, where the loop's
crossover and phase margin would also see it.
