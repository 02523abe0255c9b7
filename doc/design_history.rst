Design history
==============

How the figures are made
------------------------

The oscillator core is drawn, and every bench that simulates it runs on its extracted
layout. That is Magic's capacitance-only extraction, with each transistor's fingers merged
into one instance, and those figures are marked "extracted". The other blocks are still
schematics (transistor circuits with junction areas and estimated wire loads). Model
figures are marked "model".

The loop rows come from the two runs of the ``loop`` bench described in the design notes,
section "Closing the loop". The settling run has a behavioural oscillator and divider
fitted at that corner. The ten-cycle run has every block on transistors, the extracted core
among them, with the control logic through d_cosim. The whole loop on transistors, settling
from a 1 ns step, takes 24 to 71 minutes of CPU a corner, too long for CI's 30 minutes, so
it runs outside CI (``make loop-transistors``) and its figures are recorded in "Whole
transistor loop at every corner". The model rows come from the ``model`` bench, which
measures the blocks at its corner and runs the loop model from reset (see "Loop model").

The model bench's fits of the extracted core were refitted after the tuning deck took the
loop's loads, and the fresh fits of the clean-clone CI run at 96487e2 match them at every
corner.

The divider bench runs only the bar of divider_margin (1.10 times the extracted core's
maximum), so its 10% is a lower bound. A second step at 1.50 times the former 2.376 GHz
also passed at every corner at 2491905.

Jitter
------

The jitter estimate comes from 32 charge kicks and ``.noise`` at eight points of the cycle
(see "Noise"). On the extracted core it is 10.60 ps at slow at the search's codes (band 13,
trim 16), against the specification's 10 ps, so the row stands in ``signoff/pending``. It
was 10.36 ps before the route from the core to the output converter was estimated at 11 fF
a side, and 11.73 ps on the schematic. The oscillator's own devices give 46.4% of the
jitter power, the vgm path 24.6%, the vpair path 28.1% and the pump 0.9%. The vpair
filter, which gave most of the 44.1 ps of the redesigned core's first estimate, now has
its pole at a few kHz and is shorted by ``fast`` during the search (design failure "Noise
on vpair", which lists the five attempts on the schematic).

Oscillator gain
---------------

The extraction first took half of Kvco, through the coupling of the Rf bank's switches to
the tank and the tank's wiring to vss. Narrower switches and larger switched gyrator
capacitors won it back in four recorded attempts (design failure "Oscillator: the
extracted core lost half of its Kvco").

At the hot crossing 1.0 GHz falls in band 2, whose curve flattens at both ends of the
vctrl window. Kvco there is 59.1 and 66.0 MHz/V at 0.45 and 1.25 V, below the project's
own 80, and the rows stand in ``signoff/pending`` (design failure "Oscillator: Kvco at the
hot crossing"). The loop still keeps 57.5 degrees of margin there in the model.

The band capacitors' bleeds are 40 um of res_high_po in eight segments. They load the tank
by 5.6% of OTA1's load in band 15, where the 23 kOhm bleeds took 9.2% (design failure "Band
capacitor bleeds: a longer bleed barely lowers the load").

Corner crossings
----------------

The shortest benches also ran at six more crossings outside CI (``make crossings``),
recorded in "Corner crossings", on the extracted core with its route load and the output
converter with its latch (scripts/crossings.py at a5e1a21). Every row is met there. The
tails keep at least 87.7 mV, the gate's shortest pulse is 48.42 to 49.67%, and the divider
keeps its 10%. The phase_err flag, now counted from three clk_fb edges, is clear at 2 ns
and set at 3.5 ns at every phase of clk_fb.

Logic flow
----------

The control logic goes through the stock OpenROAD flow on sky130hd (see "Logic flow"),
with ck_div at 8.4 ns. That is 20 periods of the extracted core's top at fast, 2.376 GHz
before the route load (2.342 GHz with it). The slow and fast Liberty are timed in one run.
The spread profile's add was rebuilt to meet that period (design failure "Spread profile
too slow for the shortest ck_div period"). The logic's power of 4.30 mW assumes every net
at half the clock rate, which is an upper bound.

The last clean-clone run
------------------------

The clean-clone run of ``.ci/run`` at commit 19b2927, with an empty HOME and a copy of the
locked limits beside the clone, ended SIGNOFF PASS for the drawn core. The main
configuration and the crossings ended SIGNOFF OPEN, because every failure there is on the
pending list (the jitter, and Kvco at the hot crossing). The four planted faults were caught
and the 782 unit tests passed. The run took 23.9 minutes of wall time on 8 cores and 151.8 CPU
minutes, within the plan's 25 minutes and over its 120 CPU minutes. The run before it, on
almost the same tree, took 26.1 minutes (design failure "CI ran over its time").
