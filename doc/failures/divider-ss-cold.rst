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

Cause
-----

Not analysed yet. The pattern is the opposite of the swallow lost at the
slow corner (see "MMD lost the first cell's swallow at the slow corner"):
here the first cell still sees modin high on the input period after its
swallow, so the modin pulse from the second cell probably outlasts one
input period when the static cells are slow and cold. At ss_low_cold the
low R and C also make the oscillator fastest, so the divider needs 2.22 GHz
where it reaches about 1.9 GHz.

Fix
---

Not fixed yet, and listed in ``signoff/pending`` as ``divider_ss_cold``.

Attempts
--------

None yet.
