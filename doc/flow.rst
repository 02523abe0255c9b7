Logic flow
==========

The control logic (``rtl/``, top ``sscg_logic``) is placed and routed by the stock
OpenROAD-flow-scripts on the sky130hd platform. The flow runs on the real top, whose
fraction comes from the spread profile, so the MASH stays in the netlist. With the fraction
tied to zero, synthesis folds the MASH away and leaves 242 flops, which is why the bench
prints the flop count beside the slack and the ``flow_flops`` row asks for at least 400.

The flow
--------

``flow/config.mk`` is the whole ORFS configuration, and ``flow/run.sh WORK_FOLDER`` runs
it from a folder of its own, writes everything there, and then reads the routed design for
power:

.. code-block:: sh

   flow/run.sh build/flow

Both corners are timed and repaired in one run (``CORNERS = slow fast``):

==========  =====================================  ==========================
Corner      Liberty                                Against the specification
==========  =====================================  ==========================
slow        ``sky130_fd_sc_hd__ss_100C_1v60``      ss, 1.71 V, 125 C
fast        ``sky130_fd_sc_hd__ff_n40C_1v95``      ff, 1.89 V, -40 C
==========  =====================================  ==========================

The kit has no ss view at 1.71 V and 125 C, so the slow corner takes ss at 1.60 V and
100 C, where the design review timed the MASH (finding R9). Parasitics come from the flow's own extraction
at the end, with the same nominal RC at both corners, and the SDC's 5% derate, early and
late, covers cells and nets.

Some settings are not the flow's defaults, because the stock flow and our figures disagree
without them:

- ``SKIP_CTS_REPAIR_TIMING = 1`` with ``POST_CTS_TCL = flow/post_cts.tcl``. The hook sets
  ``::clock_tree_built``, reads the SDC again so that the clocks are propagated, repairs
  setup and hold at both corners and legalises. The flow drops ``SDC_FILE`` before the
  tree is built, so the hook finds the SDC under ``SSCG_SDC``.
- ``HOLD_SLACK_MARGIN`` and ``SETUP_SLACK_MARGIN`` of 0.05 ns.
- conb_1 next to some cells breaks npc.2, so ``flow/padding.tcl`` pads it by one site
  either side before every legalisation (detailed placement, the tree, the repair after
  it and global routing).
- ``flow/corner_slack.tcl`` runs after the final extraction and writes the worst setup and
  hold slack at each corner to ``6_corner_slack.rpt``, with the slack of the stop rule's
  path (see below).
- ``ADDER_MAP_FILE`` is empty, so synthesis uses no full-adder cells. With them, yosys
  rebuilt the spread profile's carry tree as a ripple of full adders, and ABC now maps the
  adders of the profile and the MASH within the ck_div period (design failure note "Spread
  profile too slow for the shortest ck_div period").
- ``NUM_CORES = 1``, because signoff gives each bench one core.

Constraints
-----------

``flow/sscg_logic.sdc`` names ports and leaf pins only. The synthesis names most flops
after their register and numbers the rest, so ``flow/flop_pins.tcl`` finds a register's
flops by name, on the flop itself or on its output net.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Ports or paths
     - Constraint
     - Reason
   * - ref_clk
     - 20 ns
     - the 50 MHz reference
   * - ck_div
     - 8.4 ns
     - 20 periods of the fastest extracted oscillator, 2.376 GHz at the fast corner,
       during the band search at ratio 20
   * - both clocks
     - uncertainty 0.10 ns for setup and 0.05 ns for hold, 5% derate early and late
     - the derate that sign-off asks for
   * - reg_addr, reg_wdata, reg_we
     - input delay 6 ns max, 0 min, on ref_clk
     - the SoC drives the bus from its own flops and keeps 6 ns for them and its wiring
   * - reg_rdata
     - output delay 6 ns max, 0 min, on ref_clk
     - the SoC samples on the next edge, which leaves 8 ns through the combinational read
   * - bias_en, fast, hold, cp_en, band, trim, locked
     - output delay 4 ns max, 0 min, on ref_clk
     - the analog blocks settle over many reference cycles, and 4 ns cover the route and
       the kit buffers at their inputs
   * - ck_div to cp_en and locked
     - max delay 8.4 ns without clock latency, no hold
     - the watchdog drops both at once from ck_div
   * - p[3:0]
     - output delay 2.7 ns max, 0 min, on ck_div
     - the MMD reads p late in its cycle (see below)
   * - pfd_clear, from clear_en
     - output delay 0 ns on the falling edge of ref_clk, 0 min on the rising edge
     - clear_en must settle while ref_clk is high, or the gate glitches
   * - ref_clk to pfd_clear
     - max delay 2 ns, min 0 ns
     - the clear rises soon after the falling edge, and the PFD's 0.6 to 0.8 ns clear
       pulse ends long before the next rising edge
   * - phase_err
     - input delay 6 ns max on the rising edge, 0.2 ns min on the falling edge
     - set within 6 ns of the reference edge, sampled on the falling edge, and cleared
       no earlier than 0.2 ns after it
   * - Gray count, alarm, spreading and the settings acknowledge into ck_ref, and the
       watchdog toggle and acknowledge, spread_allowed and the settings request into ck_div
     - max delay 8.4 ns without clock latency, no hold
     - a Gray code and a toggle arrive within one period of the source
   * - settings word into ck_div
     - max delay 8.4 ns without clock latency, no hold
     - the word arrives before the request that follows it through two flops
   * - vctrl_high and vctrl_low into their synchroniser, and rst_n
     - max delay 2 ns, no hold
     - asynchronous inputs keep a bound

The MMD's reading of p was taken from a transient of the MMD schematic alone in ngspice,
with the kit's ff models at 1.89 V and -40 C, 2.376 GHz in and ratio 20. The first three cells read p0 to p2 on the input edge about
five input periods before the edge of ck_div that ends the cycle (5.1 periods for p0, one
more when the first cell swallows), and the last cell reads p3 a third of a period before
that edge. So p must settle within 20 - 6.1 periods of the edge that launched it, which
gives the 2.7 ns output delay with 0.1 ns for the cell's first stage. p changes only after
the next edge, when every cell has read it, so it has no hold time to keep.

The stop rule of the spread is combinational from the MASH's phase register through the
window compare to the clear of the MASH and the ratio's delay line. Every register on that
path is clocked by ck_div and no exception touches it, so it is timed at 8.4 ns like the
MASH itself. ``flow/corner_slack.tcl`` reports the worst path from the phase register to
the delay line at each corner and stops the flow if that path is missing or not timed on
ck_div at both ends.

The timer infers no clock-gating check on the pfd_clear gate, so the two output delays on
pfd_clear do that job. The phase_err hold is real. The sample flop sees ref_clk 1.58 ns
after the port at the slow corner, while the clear can reset the PFD's flag earlier, so
the repair after the tree puts two delay cells on phase_err. In the run below they leave
0.73 ns of hold slack at slow and 0.31 ns at fast, and note that this margin rests on the
0.2 ns assumed for the PFD's own clear path.

Power
-----

``flow/power.tcl`` reads the routed design with the typical Liberty (tt, 1.80 V, 25 C) and
the extracted parasitics, sets both clocks to 50 MHz as in lock, and sets every other net to
switch at half the clock rate, as random data does. The MASH's accumulators come close to
that with the spread on while the rest of the logic holds still in lock, so the figure is an
upper bound.

Bench
-----

``python3 bench/sscg.py flow`` runs ``flow/run.sh`` into ``$SIGNOFF_DIR`` and prints its
figures from the flow's own reports. Any failure of the flow, or a report that is missing
or cannot be read, ends the bench with no figure.

==================  =========================================================  ========
Figure              Source                                                     Row
==================  =========================================================  ========
slack_slow_ns       worse of setup and hold at slow, ``6_corner_slack.rpt``    >= 0
slack_fast_ns       worse of setup and hold at fast, ``6_corner_slack.rpt``    >= 0
route_violations    last count of detailed routing, ``5_2_route.log``          0
power_mw            total of ``6_power_typical.rpt``                           <= 24
flops               flip-flops in ``6_final.v``                                >= 400
==================  =========================================================  ========

Results
-------

The bench at commit 8180e7a (``signoff sim signoff/sscg.toml flow``, routed netlist,
stock flow) gave:

=========================  ========  ========
Figure                     slow      fast
=========================  ========  ========
setup slack (ns)           +0.386    +1.363
hold slack (ns)            +0.254    +0.080
stop rule slack (ns)       +2.076    +6.398
=========================  ========  ========

So slack_slow_ns is 0.254 and slack_fast_ns 0.080, both set by hold. The worst setup path
at the slow corner is in the MASH, and the profile's ratio code has more than 0.5 ns to
spare. Detailed routing ended with no violation, the routed netlist holds 564 flops, and
the power at typical is 4.30 mW against the architecture's budget of 1.0 mW for the logic.
That figure is the upper bound described above, and the clock tree alone takes 1.17 mW
of it.

The run took 11.9 minutes of wall time and 11.9 minutes of CPU on one core, 7.3 minutes of
it in detailed routing and 2.1 in the pin access of global routing.
