Pump charge at zero phase error
===============================

What failed
-----------

With the reference and divider in phase and vctrl held at 0.85 V, the
pump removed 7 fC a cycle from vctrl at typical. In a closed loop that
is a static phase offset of about 150 ps, which alone exceeds the 100 ps
lock row. After a longer reset delay (see "PFD reset pulse too short at the fast corner") it was
still 5 fC, or -103 ps at typical and -121 ps at slow.

Cause
-----

The PFD drove each complementary pair from an inverter and a buffer, so
the complement led by 70 ps. The up side made before it broke and the dn
side broke before it made. Each transition disturbs the common source
node of the switch pair, which is loaded by the drains of five large
current devices, and the node then recovers through the switch in about
300 ps. The up side's recovery takes charge from the up current and the
dn side's takes charge from vctrl, so both errors removed charge.

Drivers from one XOR cell, with B tied low or high, brought the pairs to
within 80 ps but left the same sign on each side.

Fix
---

Three changes, in the order they were made:

1. Both outputs of each pair come from one XOR cell with B tied low or
   high.
2. Every unit device of the pump has four fingers, which halves the drain
   area on the common nodes and removes most of the drain sidewall.
3. The PFD flip-flops are dfrbp, and dn is taken from Q_N through the
   XOR's inverting path, so both output switches turn on before their
   dummies turn off. The two common nodes then give errors of opposite
   sign.

The pump bench prints the remaining offset as static_offset_ps:

========  =================
Corner    static_offset_ps
========  =================
typical   -39.6
slow      -24.6
fast      -59.8
========  =================

Mismatch samples have not been run. Matching the inverting and
non-inverting delays of the drivers, or a bleed that holds the common
nodes at the dummy voltage, should reduce the rest.
