MMD too slow for the oscillator at ss and -40 C
===============================================

What failed
-----------

``make crossings`` ran the divider bench at the six crossings outside CI.
With ss transistors at 1.71 V and -40 C, the MMD ran out of speed at or just
above the oscillator's maximum:

============  ===============  ====================  =============
Crossing      Oscillator max   Last pass, first fail  Margin
============  ===============  ====================  =============
slow_cold     1.717 GHz        1.889, 2.232 GHz      10% (bound)
ss_low_cold   2.020 GHz        1.616, 2.222 GHz      -20% (bound)
ss_low_hot    1.797 GHz        1.977, 2.337 GHz      10% (bound)
============  ===============  ====================  =============

The other three crossings pass 1.5 times the maximum. In every failing
trial the odd ratios came out one long (19 divided as 20, 23 as 24), so the
first cell swallowed twice in an output cycle.

The bench feeds the MMD from a sine squared by kit inverters, which gives
fin a duty cycle of about 54% at ss and -40 C. To rule the stimulus out,
the first 193 input cycles at ss_low_cold and 2.222 GHz were run again with
the earlier 50 ohm pulse source (52% duty) at 50 steps a cycle. Two of the
six cycles were one long there too (19 as 20, 23 as 24).

A later run of the divider bench at ss_low_cold on the same cells, after the
oscillator had changed, measured a maximum of 2.268 GHz and gave the same
-20% (fails at 2.494 GHz with 8 of 16 cycles one long, passes at 1.814 GHz,
0.509 mW, 4.0 CPU minutes).

Cause
-----

We ran the bench's deck alone at ss_low_cold and 2.494 GHz with the nodes of
the first two cells saved. The second cell's modout (mod1) fell 216 ps after
its input f1 rose, and f1 rose 120 ps after fin, so modin fell 0.84 of an
input period after the fin edge that started it. In the first cell, modin
falling must lift ea through two pfets in series, and only while fin is low.
With about 60 ps left before fin rose again, ea reached only 0.37 V, the
cell still saw modin high at the next edge and swallowed a second time.

Of the 216 ps, 127 ps were the two local clock inverters from f1 to ck, and
the rest went through the slave latch and the separate modout inverter. The
rising edge of modin only has to pull ea down through two nfets (35 ps), so
it was not the limit.

Fix
---

The end-of-cycle slave of the static cell now drives modout directly from
meb, and the nfet of its pull-down stack is clocked by fin instead of ck.
modout now falls one stage after fin rises, 47 ps after f1 at ss_low_cold,
and rises through the pfet stack once ckb falls, 194 ps after f1 (226 ps
before). The old output inverter became the keeper's small inverter, and
the meb inverter was doubled to drive the larger slave stacks.

Note that the slave now opens before the master closes, because the master
is still transparent until ck rises. This is safe because de changes only
after ck has risen, so no new value can race through.

Results of the divider bench after the fix (``signoff sim``, schematic):

=============  ===============  ============  =========
Corner         Oscillator max   Margin        MMD power
=============  ===============  ============  =========
typical        2.019 GHz        50% (bound)   0.544 mW
slow           1.419 GHz        50% (bound)   0.358 mW
fast           2.628 GHz        50% (bound)   0.761 mW
=============  ===============  ============  =========

The loop bench at typical still gives 20 for loop_count_min and
loop_count_max with the new cells.

``make crossings`` was run again for the divider on the new cells:

============  ===============  ============  =========
Crossing      Oscillator max   Margin        MMD power
============  ===============  ============  =========
slow_cold     1.891 GHz        30%           0.436 mW
fast_hot      1.957 GHz        50% (bound)   0.512 mW
ss_low_cold   2.268 GHz        10%           0.517 mW
ss_low_hot    1.922 GHz        50% (bound)   0.483 mW
ff_high_cold  1.788 GHz        50% (bound)   0.518 mW
ff_high_hot   1.729 GHz        50% (bound)   0.569 mW
============  ===============  ============  =========

At ss_low_cold every ratio divides at 2.494 GHz and the odd ratios come out
one short at 2.948 GHz. The rising edge of modin, which still waits for ckb,
is now the limit there.

Attempts
--------

Each attempt was run on the divider bench's deck alone at ss_low_cold and
2.494 GHz (1.10 times the oscillator maximum), schematic, with the first two
cells' nodes saved.

1. Local clock inverter of the static cell doubled (XMc1 to 3.36 and
   1.68 um). f1 to ck fell from 127 to 100 ps and modin fell 0.79 instead of
   0.84 periods after fin, but 8 of 16 cycles were still one long.
2. First cell's ea pull-up widened (XMep1 and XMep2 to 2.52 um). 8 of 16
   cycles were one long.
3. Both changes together. 8 of 16 cycles were one long.
4. Slave driving modout with a pull-down clocked by fin (the fix). Every
   ratio passes at 2.494 GHz (17 cycles, 0.517 mW). At 2.948 GHz (1.3 times
   the maximum) the odd ratios come out one short, because the rising edge
   of modin is now the slower one.
