PFD phase_err threshold spread over corners
===========================================

What failed
-----------

The first phase_err detector let the XOR of up and dn charge an RC of
res_high_po and cap_mim_m3_1, read by a kit inverter at half the supply,
with the ramp emptied at the end of each XOR pulse. The threshold moved
from under 2.0 ns at the fast corner to between 3.5 and 3.75 ns at the
slow corner, so phase_err stayed clear at 3.5 ns at slow. Centring it
instead set the flag at 2.0 ns at fast, inside the MASH phase error.

A second try read the ramp with a ratioed inverter in weak inversion, but
still emptied the ramp when the XOR fell. The detector then had only the
last few hundred picoseconds of the pulse to pull its output down, and
it did not trip even at 4.5 ns.

Cause
-----

The RC time constant rises about 1.8 times from the fast to the slow
corner (resistor +14% and +5% from temperature, MIM capacitance +11%, and
the same the other way at fast). The window we need, clear at 2 ns and
set at 3.5 ns, allows a ratio of 1.75. A half-supply threshold does
nothing to offset it.

Fix
---

The ramp now holds its charge until clear, so the detector has the rest
of the cycle to respond. The detector is an nfet of W/L 40 against a
weak pfet load, and trips at 0.39, 0.49 and 0.55 V at the slow, typical
and fast corners, because its threshold falls with temperature. That
cuts the spread to about 1.5 times.

Measured with the PFD bench (0.25 ns steps, both signs):

========  ==================  ==================
Corner    Last clear offset   First set offset
========  ==================  ==================
typical   2.75 ns             3.00 ns
slow      3.25 ns             3.50 ns
fast      2.00 ns             2.25 ns
========  ==================  ==================

The slow corner sets at exactly 3.5 ns and the fast corner clears at
exactly 2.0 ns, so there is no margin left at either end. Mismatch and
the cold and hot crossings have not been run yet. A threshold taken from
the reference period, rather than from an RC, would remove the spread.

Status: superseded by "PFD phase_err threshold at the crossings", where a counter of clk_fb edges replaced this RC detector.
