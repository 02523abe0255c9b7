Settling run started with a slipped PFD
=======================================

What failed
-----------

step_agreement, the largest difference between the settling run's phase error and the
model's, came to 1015% of the 1 ns step at slow in the clean-clone run at a5b1de3, and to
20.15% at typical and 20.06% at fast (limit 20%).

Cause
-----

The settling run started its behavioural divider at phase 0, with its output high, so its
first rising edge came about 20 ns into the run, while the reference rose at 1 ns with the
pump already on. The PFD saw a reference edge with no divider edge behind it and pumped up
for 19 ns. Whether it then paired each reference edge with the next divider edge depended on
the state that the operating point left in its flip-flops. At slow it did: vctrl rose from
0.83 V to 1.40 V in the first 60 ns, the first compared error was -2.53 ns instead of -1 ns,
and the loop slipped a whole reference cycle before it settled (120 cycles to come within
100 ps). The model started from a clean 1 ns step, so the two responses differed by half a
period. At typical and fast the flip-flops started with dn set, which the first reference
edge cleared, and the run started within 40 ps of the intended step.

The divider edge was also a hard step of the behavioural source. ngspice placed it at the
next time point, up to the 50 ps step limit late, which put a quantisation of up to 50 ps
into every phase-error sample.

Fix
---

The settling run now starts the divider three quarters into its period, so its first edge
comes at 5 ns. Two short reference pulses at 1 and 3 ns set up, and that divider edge clears
it, which leaves the PFD cleared whatever state it started in (a lone pair of edges cannot:
from up set it leaves up set again). The pump turns on at 15 ns, the divider's next edge at
25 ns is the first compared one, and the reference is 1 ns late from there on. The bench
fails if the first compared error is more than 0.3 ns off the step. The divider's output now
rises through a tanh about 70 ps wide, which the time step control resolves.

The model is now given the step that the PFD first saw in the run (about 1.11 ns, because
the divider's start from the logic's reset state and the two buffers' delays differ) and the
reset pulse measured on the run's own up and dn outputs over its last ten cycles, instead of
1 ns and a separate PFD bench. The agreement is still taken as a share of the 1 ns step.
Over the first 400 ns at typical the measured step alone took the agreement from 11.4% to
2.9%. What is left is mostly the static offset, which the run holds at 40 to 60 ps and the
model, whose only source of it is the pumps' up and dn mismatch over the reset pulse, at
about 20 ps.

Figures of the ``loop`` bench (settling run against the model, schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - typical
     - slow
     - fast
   * - clean-clone run at a5b1de3
     - 20.15%
     - 1015%
     - 20.06%
   * - new start, 1.6 us settling run, at f4ca9b9
     - 4.15%
     - 4.64%
     - 8.19%
   * - the same with a 2 us settling run, at 6543fd5, with main merged at 7eaf000
     - 4.61%
     - 4.48%
     - 8.27%
