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

The flag now counts clk_fb, the oscillator's CMOS clock from ``cml2cmos``,
so its threshold comes from the oscillator's period and no longer from an
RC. The XOR of qup and qdnn (both outputs carry a pair of output drivers,
so the two signs see alike loads) enables three dfrtp_1 in a chain on
clk_fb, and the third one's rising edge sets the phase_err flip-flop until
the clear pulse. The enable is a nor2 of the XOR and the XOR through a
clkdlybuf4s15_1, so it rises one delay cell after the XOR and falls with
it. The counter therefore sees the XOR shortened by a margin m, and sets
the flag when the shortened window holds three rising edges.

With the oscillator at period T, a window of W - m holds three edges at
some clk_fb phase once W > 2T + m, and at every phase once W >= 3T + m. The
window of the rows is met at every phase as long as 0 < m < 0.485 ns, the
upper end being the 3.5 ns row at the spread's lowest frequency, 0.995 GHz.
The model bench measures m with clk_fb slipping a 40th of a period each
reference cycle and takes the smaller of the two signs. Its runs for the
fit table (``model/make_fits.py`` at 9e61390, schematic PFD) give
0.197 ns at typical, 0.222 ns at slow, 0.122 ns at fast, 0.172 ns at hot
and 0.122 ns at cold. The other sign's margin is up to 0.05 ns larger
(0.27 ns late against 0.22 ns early at slow).

The PFD bench now drives clk_fb at 1.0 GHz from a pulse source through
50 ohm and a buf_2, at eight phases an eighth of a period apart, and sweeps
both signs from 2.0 to 3.5 ns in 0.125 ns steps at each. Its figures are the
rows, the worst over phases and signs, and the lowest and highest offset
that first sets the flag. The first-set offsets lie on the sweep's grid
and the phases are 0.125 ns apart, so each can read up to 0.25 ns above
2T + m or 3T + m.

============  ====================  =====================  ===========
Corner        Lowest first set      Highest first set      Rows
============  ====================  =====================  ===========
typical       2.38 ns               3.25 ns                met
slow          2.38 ns               3.38 ns                met
fast          2.25 ns               3.13 ns                met
slow_cold     2.25 ns               3.25 ns                met
fast_hot      2.38 ns               3.25 ns                met
ss_low_cold   2.25 ns               3.25 ns                met
ss_low_hot    2.38 ns               3.38 ns                met
ff_high_cold  2.25 ns               3.13 ns                met
ff_high_hot   2.25 ns               3.13 ns                met
============  ====================  =====================  ===========

The three corners come from ``signoff sim signoff/sscg.toml pfd`` at
9e61390, and the crossings from ``scripts/crossings.py --bench pfd`` at the
same commit (schematic, "Corner crossings"). Every run keeps the flag clear
at zero and at 2.0 ns and sets it at 3.5 ns, at every phase and in both
signs. The PFD has no resistor or MIM left in the flag, so the R and C
corners move nothing but its wire estimates, and the crossings follow the
transistor corners.

The logic bench's ``dr2_spread_held`` runs the plant with the lowest of the
crossings' thresholds. The sweep steps by 0.125 ns, so the lowest reading of
2.25 ns means the flag may first set just above 2.125 ns, and the case takes
2.125 ns, a counter margin of 0.125 ns. That is about the smallest margin the
model bench measures (0.122 ns at fast and cold), and lock holds.

Attempts
--------

We sized the margin with hand decks of the PFD (ngspice, schematic) whose
clk_fb slipped a 20th of a period each reference cycle, at 2.5 ns of phase
error. A buf_1 as the delay cell, with the old xnor2 of qup and qdn, left a
margin of about 0 ns early and 0.19 ns late at fast, because qup carries
the up drivers and qdn does not. A dlygate4sd1_1 gave 0.35 ns late already
at typical, too close to 0.485 ns at slow. Taking the XOR from qup and
qdnn with the clkdlybuf4s15_1 gave 0.14 to 0.19 ns at fast and 0.24 to
0.29 ns at slow in those runs.
