Loop logic stayed unknown under d_cosim
=======================================

What failed
-----------

The first d_cosim run of ``sscg_loop_top`` drove p[3:0] as unknown for the whole
run, while band and trim, which are plain assignments, came out right. The
dac_bridge turned the unknown into a steady level, so every p bit read 0 and the
MMD would have been given ratio 16.

Cause
-----

The Icarus shim sets every input port to 0 when the simulation starts, before any
process is waiting on it. A reset held low from time 0 therefore never makes the
negative edge that ``always_ff @(posedge ck_div or negedge rst_n)`` waits for. No
register was reset, and ``p_next`` stayed unknown because the MASH state was
unknown too.

Fix
---

d_cosim now loads a simulation wrapper, ``sscg_loop_cosim``, that pulses the core's
reset low from 1 ps to 2 ps and then passes ``rst_n`` through. p reads 4 (ratio 20)
from 2 ps plus the 300 ps output delay, whatever the deck does with ``rst_n``. The
RTL itself is unchanged, because on silicon the reset comes from a real power-on
edge.
