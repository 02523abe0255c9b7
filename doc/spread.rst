Spread
======

With CTRL.spread_en set, the divider ratio follows a triangle from 20.000 down to 19.900
and back, so the clock sweeps from 1.000 GHz down by 0.5% and never runs above it. The
triangle is 1600 divider cycles long (800 down, 800 up), which is 31.25 kHz while the loop
is locked. The fabric is timed at one period of 1.000 GHz, and the spread only ever
lengthens it.

Profile and divider path
------------------------

``rtl/sscg_spread_profile.sv`` runs on ck_div. It keeps one registered ratio code, RATIO x
2^24 less the triangle's offset, and walks the offset up by SPREAD_STEP for SPREAD_HALF
cycles and back down again. The defaults, a step of 2097 and a half period of 800, give a
depth of 800 x 2097 / 2^24 = 0.099993 of a ratio step, 0.49996%. The top five bits of the
code are the integer and the lower 24 the MASH's fraction, so 20 + 0 becomes 19 + (1 -
2^-24) on the first cycle down.

The integer and the fraction must reach p on the same edge. The MASH takes four edges from
its input to its output register, so ``rtl/sscg_divider.sv`` passes the integer through a
four-stage delay line beside it. When the integer reached p four edges ahead of the
fraction, the first cycle down divided by 19 for four cycles and left a lasting phase step
of four VCO periods. ``tests/test_mash.py`` switches 20 + 0 to 19 + (1 - 2^-24) and back and holds the
divider's accumulated phase against the requested ratio within one VCO period at every
cycle, and a copy with the undelayed integer fails it.

Step, half period and ratio are taken at the top of each triangle. The registers can be
written at any time, but a change reaches the divider only at the next top, so a triangle
never changes shape half way.

Turning it on and off
---------------------

The profile runs while spread_en and the sequencer's spread_allowed are both set.
spread_allowed is high in LOCKED only and crosses to ck_div through two flops, so the
spread starts at the top of the triangle once lock is declared and is never on during a
search.

Clearing run takes effect at the next top. At 20.000 the MASH still holds the residue of
its accumulators, and the running phase error is whatever that residue leaves, up to two
VCO periods. Stopping the MASH there would step the clock's phase, and the loop would
answer with a frequency kick above 1.000 GHz. So at the top the profile feeds 2^-10 below
the ratio (19 + (1 - 2^-10)) and stops the MASH on the first edge whose running phase
error is within 1/32 of a VCO period. Stopping clears the MASH and the integer delay line
together, with every stage at the rounded ratio. The feed moves the first accumulator's
residue by 2^-10 a cycle, so the wait is at most about 1024 cycles (20 us). Without it a
turn-off after 6 to 167 triangles never completed, because a triangle moves the residue by
only 0.0058.

spread_idle returns to ck_ref through two flops, and START holds after its 100 cycles
until it is set. A relock after lost lock, or enable written 0 then 1, therefore lets the
spread finish its triangle and stop by the same rule before the band search counts edges
at ratio 20. STATUS bit 6 reads the spread as active from its start until the MASH stops.

``model/spread_profile.py`` is the same profile, stop rule, MASH and divider code in
Python, one ck_div edge at a time. ``tests/test_spread_profile.py`` compares it with the
RTL at every edge over two triangles and a turn-off, at the default settings and at a step
of 3355 and a half period of 500.

Results
-------

The ``model`` bench runs the spread on the loop model at each corner's fit (see the loop
model's note, section "The spread"). The figures below come from ``signoff sim`` of the
model bench in the clean-clone CI run at ea5a2a8 (hot and cold from its crossings
configuration), model on the fits of the extracted core with its route load and the counted
phase_err flag.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - hot
     - cold
   * - spread_down (%)
     - 0.45 to 0.55
     - 0.5012
     - 0.5017
     - 0.5012
     - 0.5017
     - 0.4998
   * - spread_up (%)
     - at most 0.05
     - 0.0043
     - 0.0039
     - 0.0048
     - 0.0042
     - 0.0050
   * - spread_rate (kHz)
     - 31.0 to 31.5
     - 31.244
     - 31.244
     - 31.234
     - 31.241
     - 31.268
   * - Peak power in 100 kHz against integer mode (dB)
     -
     - 13.52
     - 13.53
     - 13.48
     - 13.50
     - 13.56
   * - Stop rule's wait after 86 triangles (cycles)
     - at most 1028
     - 483
     - 483
     - 483
     - 483
     - 483

The peak power falls by 13.5 dB, less than the 17 dB that an even spread of the power
over 5 MHz would give. A triangle's lines crowd towards the edges of its band, so the
largest 100 kHz holds 3.5 to 4.2% of the power. Hwang et al. (IEEE Journal of Solid-State
Circuits, 2012) report 19.1 dB at 0.5% and 31 kHz from a measured spectrum.

Over 200 triangles the profile model's stop rule waits at most 961 cycles, 398.6 on
average (``tests/test_spread_profile.py``). In the logic bench, dr2_spread_held holds lock
over two triangle periods with no lost_lock, and the drift cases of design review case 8
run with the spread on (see the design review).
