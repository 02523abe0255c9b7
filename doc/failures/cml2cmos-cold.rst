Output buffer: no clock at ss and -40 C
=======================================

What failed
-----------

The gate bench gave no clock at clk_out or clk_fb at the crossings slow_cold (ss, 1.71 V,
-40 C) and ss_low_cold (the same with low R and C), so gate_pulse had no figure there. The
three corners and the other four crossings gave 48.3 to 49.5%.

Cause
-----

The first two stages are self-biased inverters, so their overdrive is what the supply
leaves after both thresholds. At ss, 1.71 V and -40 C the trip point sat at 0.79 V with
little overdrive on either device. We probed the bench's 0.9 V common-mode run at
slow_cold and found the first stage turning the 0.2 V peak-to-peak at a1 into only 0.36 V
at a2, a gain of 1.9 at 1 GHz. The second stage then could not overdrive the cross-coupled
pair, which held a3 high and b3 low for the whole run. Note that this pair is bistable on
its own at DC and relies on the stages to flip it every half period.

Fix
---

The nfets of the first two stages are nfet_01v8_lvt at the same size. The trip point
drops to about 0.74 V, both devices gain overdrive, and the first stage's gain at
slow_cold rises to 3.2 (0.62 V peak-to-peak at a2). In the same probe runs the converter
still made a full-swing clock with the bench's source at 0.07 V amplitude on each side
(0.7 of the smallest tank swing) and stopped at 0.06 V. Making the cross-coupled pair's
devices twice as long without the lvt stages left a3 latched.

The input stages keep their widths, so the load on the tank hardly changes.

Results
-------

Gate bench, schematic, shortest pulse with en toggling (gate_min_pulse_pct, at least 45%):

============  ===========  ==========
Where         Before (%)   After (%)
============  ===========  ==========
typical       49.25        49.30
slow          49.03        49.23
fast          48.33        48.37
slow_cold     no clock     47.57
ss_low_cold   no clock     47.53
fast_hot      49.24        49.49
ss_low_hot    49.01        49.20
ff_high_cold  48.30        48.28
ff_high_hot   49.48        49.79
============  ===========  ==========

The corners come from `signoff sim` on the main configuration and the crossings from
`scripts/crossings.py --bench gate`, before and after this change. The worst duty cycle
at clk_out in the same runs is 47.7% at slow_cold and ss_low_cold, against 48.5 to 50.9%
elsewhere. The converter's power rises by 2 to 10% (0.886 to 0.927 mW at typical, 1.244
to 1.372 mW at ff_high_hot).
