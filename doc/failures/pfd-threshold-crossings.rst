PFD phase_err threshold at the crossings
========================================

What failed
-----------

``make crossings`` ran the PFD bench at the six crossings outside CI. The
phase_err flag missed its window at two of them:

============  ===========  =========  ==========================
Crossing      Late sign    Early sign  Row missed
============  ===========  =========  ==========================
slow_cold     3.50 ns      3.25 ns
fast_hot      2.75 ns      2.50 ns
ss_low_cold   3.00 ns      2.50 ns
ss_low_hot    2.25 ns      2.00 ns    pfd_clear_at_2ns (set at 2 ns)
ff_high_cold  3.75 ns      3.50 ns    pfd_set_at_3p5ns (clear at 3.5 ns)
ff_high_hot   3.00 ns      2.75 ns
============  ===========  =========  ==========================

Each figure is the first swept offset that sets the flag, in 0.25 ns
steps, from the PFD bench's sweep run (100 ps step limit). The flags at
2.0, 3.5 and 3.75 ns at ss_low_hot and ff_high_cold were checked again
in a run at 10 ps.

Cause
-----

The same as in "PFD phase_err threshold spread over corners": the flag
times an RC of res_high_po and cap_mim_m3_1, and the detector's falling
trip with temperature offsets the RC only along the main corners, where
the passives move with the transistors. At the crossings they move against
each other. From the fast corner (ff, 1.89 V, -40 C, low R and C, 2.25 ns)
to ff_high_cold, only R and C change, and the threshold moves by 1.5 ns.
Over the crossings the first set offset spans 2.0 to 3.75 ns, 1.9 times,
while clear at 2 ns and set at 3.5 ns allow 1.75.

Fix
---

Not fixed yet, and listed in ``signoff/pending`` as ``pfd_flag_crossings``.
No RC can meet the window over the passives' corners, so the threshold
has to come from the reference period (or from the oscillator's clock)
rather than from a time constant.

Attempts
--------

None yet.
