Spread profile too slow for the shortest ck_div period
======================================================

What failed
-----------

The first run of the stock flow on the control logic ended with -1.73 ns of setup slack
at the slow corner (``flow`` bench figures, routed netlist, stock flow, run on the RTL
before this fix). Every failing endpoint was a register of the spread profile, the worst
being the top bit of the ratio code. The fast corner met setup and hold, and the route
was clean.

Cause
-----

The profile stepped the ratio code with one 29-bit add or subtract, chosen by the slope
register, and counted the half period with an increment and a 16-bit compare whose result
selected the next code. In the flow's synthesis the adder became a ripple of full and half
adder cells, and the whole path took 11.3 ns at the slow corner before placement, against
the 8.4 ns of ck_div. The MASH, with one 24-bit adder a stage, met the same period.

Fix
---

The profile keeps two more registers, so that nothing but the sum lies in front of the
ratio code. ``left`` counts down to the next turn of the triangle, so the turn is a test
for zero, and ``delta`` holds the signed step of the current slope. The low 16 bits are
summed by a Kogge-Stone carry tree, and the high 13 bits are chosen from the high half,
one more and one less by the low carry and the sign of delta. The registers change on
exactly the edges that they did, so the profile is unchanged bit for bit
(``tests/test_spread_profile.py`` against the Python model).

The flow also runs without its full-adder cells (``ADDER_MAP_FILE`` empty). With them,
yosys found the sum of every bit as a three-input XOR, put a full adder there, and merged
the carry tree into the adders' carry outputs, so the carry tree became a ripple again.

Attempts
--------

Each attempt is a whole run of the flow (``flow/run.sh``), with the figures of its own
reports at the slow corner after the final extraction.

1. The RTL as it was: slack -1.73 ns, the top bits of the ratio code (the first run
   above, 547 flops).
2. ``left`` and ``delta`` as above, with the whole 29-bit sum by a Kogge-Stone carry
   tree: -0.19 ns at the top bit of the ratio code. The full-adder extraction had turned
   part of the carry tree back into a ripple.
3. As the fix, with the flow's full-adder cells still on: -5.2 ns after the repair that
   follows the clock tree, where the run was stopped. The carry tree of the low half had
   become a ripple of full adders.
4. As the fix, without the full-adder cells: setup slack +0.39 ns and hold +0.25 ns at
   the slow corner, +1.36 and +0.08 ns at the fast corner, no routing violation and 564
   flops. The worst setup path is now in the MASH, and the profile's ratio code has more
   than 0.5 ns to spare.

The flow's own choice of adder architectures (``SYNTH_WRAPPED_OPERATORS``) was tried too,
but the flow refuses it unless it runs hierarchically, and the constraints name flat pins.
