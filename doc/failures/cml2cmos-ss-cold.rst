Output converter gives no clock at ss and -40 C
===============================================

What failed
-----------

``make crossings`` ran the gate bench at the six crossings outside CI. At
slow_cold and ss_low_cold (ss, 1.71 V, -40 C, nominal and low R and C) the
first duty run, a 0.2 V differential sine at 1.0 GHz and 0.9 V common mode
through 200 ohm, gave fewer than two rising edges on clk_out, so the bench
stopped with no figure. At the other four crossings the shortest gated pulse
is 48.3 to 49.5% of the period.

Cause
-----

Not analysed yet. Both failing crossings have slow transistors at the cold
end, where the self-biased first stages have the least gain at 1 GHz.

Fix
---

Not fixed yet, and listed in ``signoff/pending`` as ``cml2cmos_ss_cold``.

Attempts
--------

None yet.
