MMD lost the first cell's swallow at the slow corner
====================================================

What failed
-----------

At the slow corner the divider bench passed at 1.92 GHz and failed from
2.00 GHz. Every odd ratio came out one short (17 divided as 16, 19 as 18), so
the first cell never divided by 3. The typical corner reached 2.56 GHz.

Cause
-----

The first cell samples modin from the second cell one input period after its
own output edge. In that period the edge goes through the first cell's flop,
its fout inverter, the second cell's two clock inverters, its end-of-cycle flop
and modout inverter, and then back through a modin inverter and a three-high
pfet stack in the first cell's end-of-cycle flop. At ss, 1.71 V and 125 C this
took about 0.5 ns, one whole period at 2 GHz, so the end-of-cycle flop missed
modin and the cell skipped its swallow.

Fix
---

The first cell's end-of-cycle flop now takes nand(modin, fout), so a late modin
only has to pull its first node down through two nfets, which needs no clock
phase, and the modin inverter is gone. The flop gives modout inverted, and the
state flop takes it through an OAI gate, which also removes the swallow NAND
from the swallow path. In the static cells the modout slave and inverter and
the local clock inverter were doubled. With the first stages also reordered
against charge sharing (see the note on the first cell toggling twice), the
divider bench at the slow corner passes every ratio at 2.24 GHz and fails at
2.32 GHz.
