vgm filter too slow at the slow corner
======================================

What failed
-----------

The vgm filter's time constant with ``fast`` low is 15.79 us at typical,
22.03 us at slow and 12.08 us at fast (``vgm`` bench, 63% of a 4-code
step). The tracking logic ignores the monitor for 4000 reference cycles
after a step, which is five time constants only up to 16 us. At slow the
hold-off ends after 3.6 time constants, with 2.7% of the step still to
come, so a second step can be taken on a frequency that has not settled.

Cause
-----

The filter is 5.6 MOhm of res_high_po and 2.5 pF of MIM, sized for 16 us
at typical. Both rise at the slow corner (the resistor by about 13% for
the corner and 5% for 125 C, the capacitor by about 11%), so the time
constant spreads by 1.4 up and 0.77 down. A filter centred on the plan's
16 us cannot keep all three corners within the hold-off.

Fix
---

Open, and listed as pending. Either the filter is centred near 11.5 us at
typical (about 8.8 us at fast, still far above the 1.44 us that the
tracking step allows), or the hold-off grows to about 5500 cycles. The
first raises the filter's corner frequency and so its share of the vgm
noise, which the jitter estimate must then confirm.

Status: superseded by "vgm filter time constant under the real load", whose 2.1 MOhm filter closed this note, and since by the 1.05 MOhm filter into 8 pF of "Noise on vpair".
