Second d_cosim instance of the logic would not run
==================================================

What failed
-----------

The d_cosim check was to gain a second case, the fraction 0x555555, as a second
``loop_logic`` instance in the same deck. With two instances of the Icarus image,
ngspice printed "This VVP simulation has already run and can not be reused" for
each and neither instance drove its outputs.

Cause
-----

The Icarus shim runs the simulation engine of libvvp, and one ngspice process can
hold one such simulation only. A second ``tran`` in the same run meets the same
limit.

Fix
---

The deck keeps one instance and runs the two cases one after the other. The
fraction presets of ``loop_logic`` are PWL sources that change from ``frac`` to
``frac2`` at ``frac2_at``, and the deck pulls ``rst_n`` low over that instant, so
the MASH starts the second case from cleared registers. The loop benches leave
``frac2_at`` at its default of 1 s, after every run ends.

A first try shifted the second case by 1.05 us, which is not a whole number of
reference cycles, and its samples fell mid-cycle and one code early; the shift is
now 1.06 us (53 cycles).
