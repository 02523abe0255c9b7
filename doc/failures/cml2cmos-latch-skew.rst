Output latch: duty cycle skewed by the reset side's extra stage
===============================================================

What failed
-----------

The first cut of the output latch gave clk_out a duty cycle of 56.0% at typical in the gate
bench (sine drive, schematic). clk_out was taken from a cross-coupled NAND latch, set by a
low pulse after b3 rises and reset by a low pulse after a3 rises.

Cause
-----

A set edge reached q through one NAND, but a reset edge had to raise qb first and then pull
q down through the other NAND's two-high stack. That second stage took 55 ps at typical,
with both latch nodes loaded by each other's inputs. Note that the reset side always crosses
one stage more than the set side, whatever the latch. clk_out must rise an even number of
inversions after b3 rises and fall an odd number after a3 rises, so the two paths cannot be
made alike stage for stage.

Fix
---

We made the extra stage small and then matched it.

1. The latch is one node, q, raised by a wide pfet from the set pulse and pulled down by an
   nfet that a NAND2 (r) drives from the reset pulse, with a weak keeper. The extra stage is
   now r, which drives a single gate. This gave 53.2% at typical, 52.3% at fast and 54.9%
   at slow.
2. The reset side now has one pull-down more than the set side, so we slowed a pull-down on
   the set side. The set pulse's NAND3 has 1.2 um nfets against 3 um on the reset side, and
   r and the reset nfet are 3 um wide. Because the two delays are of the same kind, the
   spread over the corners fell from 2.5 to 0.5%.

Results
-------

Gate bench (sine drive) and duty bench (driven by the oscillator core at 1.0 GHz at the
search's codes), both schematic, from `signoff sim` at each corner:

=========  ==============  ==============  ===================
Corner     gate duty (%)   duty_pct (%)    gate_min_pulse (%)
=========  ==============  ==============  ===================
typical    50.06           49.77           49.74
slow       49.61           49.46           49.47
fast       50.07           50.02           49.59
=========  ==============  ==============  ===================

With the old output path the duty bench gave 49.20% at typical and 48.86% at fast. The
converter's power in the gate bench at typical rises from 1.025 to 1.335 mW.
