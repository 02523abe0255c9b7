Noise on vpair
==============

The redesigned core biases the cross-coupled pair's tail from ``vpair``, an untrimmed
output of the Vgm DAC, so that the pair's gm tracks the OTAs' over the corners. The jitter
estimate at slow (``model`` bench, schematic, model estimate) rose from 7.3 ps on the
first-cut core to 44.1 ps, against the specification's 10 ps.

Cause: the frequency moves with vpair by -9.2 GHz/V at the locking codes, and vpair is
filtered by a single RC with its pole near 400 kHz. Below that pole the filter passes the
full thermal noise of its resistor (XRp, 49.9% of the jitter power) and the noise of the
DAC's output device (XMpd, 29.4%). The loop suppresses oscillator-like noise only well
below its crossover of about 1 MHz, so the band from a few hundred kHz to a few MHz reaches
the output. The vgm slope also rose, from 1.14 to 7.3 GHz/V, and without the vpair group
the estimate would still be about 11 ps (arithmetic from the shares, not simulated).

Fix: not made yet. The candidates are a smaller resistor with a larger capacitor, a
vpair filter shorted by ``fast`` during the search (as vgm's is) so that its pole can sit
far below the loop's crossover without slowing the start, and a pair tail that moves the
frequency less per volt. Each must keep vgm_settle, lock_time and the tails' margin.
