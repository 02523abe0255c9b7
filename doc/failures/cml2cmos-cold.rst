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
slow_cold and found the first stage turning 0.2 V peak-to-peak at a1 into only 0.36 V at
a2, a gain of 1.9 at 1 GHz. The second stage then could not overdrive the cross-coupled
pair, which held a3 high and b3 low for the whole run. Note that this pair is bistable on
its own at DC and relies on the stages to flip it every half period.

Fix
---

Both devices of the first two stages are lvt at the same widths, the nfet at L=0.15 and
the pfet at L=0.35, its shortest. We got there in two steps:

1. lvt nfets alone raised the first stage's gain at slow_cold to 3.2, and the gate bench
   passed at every corner and crossing (47.57% at slow_cold). Driven by the oscillator core
   at the lock codes of slow_cold (band 3, trim 18, vctrl 0.85 V, 188 mV differential peak),
   the converter made a clean clock at 0.995 GHz. At band 8 with mid trim, the first step
   of the band search (1.23 GHz, 168 mV), clk_fb stayed stuck, so the search would have
   read no count there. Weakening the cross-coupled pair (minimum pfet, or twice the
   length) left a3 and b3 short of full swing at band 8.
2. lvt pfets as well give full-swing a3 and b3 at band 8 (clk_fb duty 47.4%).

The runs driven by the core are one-off decks outside CI. They use the tuning bench's
core, band buffers and levels at slow_cold and ss_low_cold, with 100 fF on clk_out and the
first MMD cell on clk_fb, over 30 ns. At ss_low_cold the converter follows band 8 (1.52 GHz,
158 mV) and the lock codes (band 1, trim 17, 1.002 GHz) with clk_fb duty cycles of 46.1%
and 48.2%. At ff_high_cold the same runs at band 8 (1.097 GHz, 157 mV) and the lock codes
(band 5, trim 16, 1.004 GHz) gave 50.0% at clk_fb and 48.8% at clk_out.

The converter's input loads the tank, so the change moves the core's frequency. At the
slow_cold lock codes the tank ran at 0.9901 GHz with the old converter (latched there),
0.9953 GHz with lvt nfets and 1.0011 GHz with the final stages. The oscillator fits were
measured again with the final stages (``model/fits_table.toml``).

Results
-------

Gate bench, schematic, shortest pulse with en toggling (gate_min_pulse_pct, at least 45%):

============  ===========  ==========
Where         Before (%)   After (%)
============  ===========  ==========
typical       49.25        48.95
slow          49.03        49.89
fast          48.33        48.38
slow_cold     no clock     47.11
ss_low_cold   no clock     46.98
fast_hot      49.24        49.28
ss_low_hot    49.01        49.93
ff_high_cold  48.30        48.43
ff_high_hot   49.48        49.53
============  ===========  ==========

The corners come from `signoff sim` on the main configuration and the crossings from
`scripts/crossings.py --bench gate`, before and after this change. In the same runs the
worst duty cycle at clk_out is 47.2% at ss_low_cold, against 48.6 to 50.1% elsewhere. The
converter's power at typical rises from 0.886 to 1.025 mW.

Driven by the core at slow_cold, clk_out has a duty cycle of 47.5% at the lock codes
(shortest cycle 47.1%). That is close to the 47% edge of the duty row, which waits for the
extracted core and the output latch.
