First MMD cell toggled twice in one clock
=========================================

What failed
-----------

After the first cell's state flop was given an OAI first stage, the divider
bench failed at the slow corner at every frequency down to 0.8 GHz. The first
cell's output showed one period of a single input period in each output cycle,
so most ratios came out one or two short.

Cause
-----

The clocked pfet of the TSPC first stage was placed at vdd, with the logic
pfets between it and the stage output ra. While the clock is low the node
between them charges to vdd. When r fell just after a rising edge, its pfet
connected that node to ra, which was low and should have stayed low until the
clock fell. Charge sharing lifted ra to about 1.3 V, the second stage, which
evaluates while the clock is high, saw it as high, and r rose again in the same
clock. The larger pfets of the OAI stage made that node big enough to do this.

Fix
---

The clocked pfet of both first stages now sits next to the output node, with
the logic pfets towards vdd, so no precharged node can reach ra or ea while the
clock is high. A ratio-sweep run at the slow corner at 1.76 GHz then divides
17, 18, 19 and 20 correctly.
