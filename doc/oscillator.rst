Oscillator core
===============

The oscillator is a differential gyrator-C active inductor resonating with the tank
capacitance, after the topology of "An Active Inductor-Based VCO With Wide Tuning Range and
High DC-to-RF Power Efficiency" (Xu, Saavedra and Chen, Section II.B, Fig. 4, and Section III,
Fig. 9). OTA1 senses the tank (outp, outn) and drives the gyrator capacitor Cb. OTA2 senses
Cb and drives the tank back, crossed, through the feedback resistor Rf, so that Rf sits at
the gyrator's input as in the reference's Fig. 4. A cross-coupled NMOS pair on the tank
cancels the losses, and MOS varactors on the tank close the loop.

We tune it three ways. The band bits (band[3:0], 16 bands) switch Rf legs in and part of Cb
out, the OTA tail current (vgm, set by trim[4:0]) sets the fine band, and the varactors
follow vctrl inside the loop. A higher band or trim code is always faster.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Contents
   * - ``vco_core``
     - vdd vss vctrl vgm vpair vvar band3 band2 band1 band0 outp outn
     - two OTAs, Cb with its switched part, two Rf banks, cross-coupled pair and its tail, eight varactors, low varactor bias
   * - ``vco_ota``
     - vdd vss vgm inp inn outp outn
     - nfet_01v8_lvt pair W=80 L=0.15, tail of 70 vgm units (W=5 L=0.5), 600 ohm loads
   * - ``vco_rf_bank``
     - vdd vss a b band3 band2 band1 band0
     - one side of Rf: a fixed 2.0 kOhm leg and four binary legs with pfet switches
   * - ``vco_varactor``
     - tank vctrl bias vss
     - 0.49 pF coupling capacitor, 31 kOhm gate bias resistor, nfet_01v8 W=14 L=0.5
   * - ``vgm_dac``
     - vdd vss i_dac trim4..trim0 fast vgm vpair
     - 32-step mirror of i_dac into a diode of two tail units, the switched vgm filter, and the untrimmed pair bias vpair with its switched filter
   * - ``bias``
     - vdd vss en i_cp i_dac i_buf vhold vvar
     - constant-gm beta multiplier, three current sinks, the vhold and vvar dividers

Frequency over corners
----------------------

The core's frequency goes as the transconductances over the capacitances. The bias is a
beta multiplier whose gm-setting device is the OTA input device itself (nfet_01v8_lvt,
L=0.15, 2 um fingers) at the input pairs' current density at mid trim (8.75 uA/um). Its gm is
set by the res_high_po resistor, and every current that reaches the OTAs and the pair is a fixed
mirror ratio of it, so all three pairs' gm goes as 1/R. The current goes as the threshold
offset between the two sides over the resistor's drop, so Mn1 is twelve fingers at 210 uA and
the other side eight times as wide (K = 8), which keeps the current's mismatch sigma at 3 to
5.5% (design failure "Bias: the current's spread under mismatch stopped the oscillator"). The
resistor drops only about 70 mV, so both short devices of the multiplier sit under lvt cascodes
that hold their drains within that drop of each other. The resistor is one wide unit, whose
value spreads less over the process corners than a narrow one.

With the earlier bias of 2 um devices at K = 4 and a narrow resistor, gm times the resistor's
corner factor stayed within 6% over the three corners and the two CI crossings (operating points
of the bias with its three loads, schematic, runs outside signoff), while the current ran from
7.1 uA (cold) to 15.6 uA (ss, 1.71 V, 125 C, low R and C) because gm/ID falls with temperature.
Against that bias the present one gives the same output current at typical, 2.7% less at slow,
3.0% more at fast, 1.7% more at hot and 3.5% more at cold (the bias bench, ``signoff sim`` of
both).

The cross-coupled pair matters as much as the OTAs. The gyrator is lossy (OTA1's load and
Cb put a pole near the oscillation frequency), so a weaker pair runs faster. Its tail is therefore made of
units on vpair, the mid-trim unit current without the trim, and grows with the band. A pair
on vgm cancelled the trim. Each unit is W=32 L=2, long for low flicker noise (design failure
"Noise on vpair").

What is left after gm tracking is the spread of the passives (res_high_po and cap_mim_m3_1
move together, -15% to +14% and -11% to +11%) and the device capacitances. The bands cover it.
Each band bit switches in an Rf leg (0.185 mS times 2^k) and takes 2^k units of 42 fF a side
off Cb, so both move in step with the code and the code stays monotonic. The large Cb of the
low bands keeps the gyrator's Q up where the fast corner locks: with one fixed 0.26 pF Cb the
low bands there stopped following the tank below vctrl 0.65 V (Kvco of 6 MHz/V at 0.45 V in
the tuning bench before 8d67ffd, which still started from an ``.ic``). The extracted core did
the same in band 0 with units of 21 fF, which is why the units are now twice as large (design
failure "Oscillator: the extracted core lost half of its Kvco").

Headroom
--------

The constant-gm bias holds gm times the load, but the load drop is that over gm/ID, which
falls about 25% from 27 C to 125 C. At the slow corner the top trim code drops 0.68 V across
the 600 ohm OTA1 load from 1.71 V. The tails are W/L = 10 units (Vdsat near 0.18 V there), and
the trim spans 0.75 to 1.23 of the mid current. The tuning bench prints the least Vds over
Vdsat of the OTA and pair tails at trim 31 in every band (tail_margin_mv).

The tightest case is ss, 1.71 V, 125 C with low R and C, where the bias current is highest
(2.65 mA in an OTA tail at trim 31) and the thresholds are high. OTA1 drops 0.71 V there, so
OTA2's tail is the one that runs short, in band 0. In band 15 the pair's largest current
through its 1.3 kOhm loads takes the tank down to 1.03 V, and the pair's own tail and OTA1's
are the ones to watch. With 660 ohm OTA loads and 1.5 kOhm pair loads this case had 16 mV
(design failure "Oscillator: tails short of headroom at ss, 1.71 V, 125 C with low R and C").
The lower loads cost about a tenth of the swing.

Layout
------

The core is drawn by ``layout/vco_core.py`` with gdstk, and ``make layout`` writes
``build/gds/vco_core.gds``. The centre column holds, from the bottom, the pair's tail with its
band legs, the cross-coupled pair, OTA1, Cb with the switched capacitors, and OTA2. The
capacitors of bits 3 and 2 stand tall in the lower row, and those of bits 1 and 0 lie wide
and short beside Cb in the upper row, under OTA2. The varactors are stacked in the two side
columns under the Rf banks, and each bank sits level with OTA2, so cp and cn run about 8 um
from OTA2's drains to the bank's resistors. The two halves mirror each other about the
centre line. Only the tail, the low varactor bias divider at the bottom left and the input
lines are shared. A ptap ring around the core is the one vss, and every pfet sits in an nwell
tied to vdd.

The tank runs on met4. A spine at each side joins the pair's drain, OTA1's gate, the four
coupling capacitors and the bank's switches, and it leaves at the side edge for the output
buffer. bp and bn cross once, in Cb itself. OTA1's drains come up the middle with bn at the
left, and bp lands on Cb's top plate and bn on its met3 bottom plate, so the switched
capacitors of bp sit at the left and those of bn at the right, next to OTA2's gates. The
inputs (vctrl, vvar, vgm, vpair and the band bits) enter at the bottom edge and vdd along the
top.

The Rf banks' pfet switches have split straps. met1 covers each source strip over the lower
half of the finger and each drain strip over the upper half, so no strap on the tank faces a
strap on a leg's inner node. Full straps coupled the tank to the inner nodes by 20 fF a side,
which put an RC across Rf whenever a leg was off and halved Kvco (design failure
"Oscillator: the extracted core lost half of its Kvco"). For the same reason the switches are
a quarter of the width that their on-resistance would ask for, with shorter leg resistors.

The schematic no longer carries estimated wire loads, because the extracted core replaces
them. The table compares the extraction with the estimates it replaced (fF a side). The
figures are typed in from the extracted layout (Magic, capacitance only) that ``make layout
extraction`` (``signoff extract signoff/vco_core.toml vco_core``) wrote at commit 9e3815a,
summed over the capacitors between each pair of nets in ``build/extracted/vco_core.spice``.

.. list-table::
   :header-rows: 1

   * - Nets
     - Former estimate to vss
     - Extracted to vss
     - Largest couplings
   * - outp, outn
     - 20
     - 27.1, 27.1
     - 22.4 to 23.5 to each coupling capacitor's gate node, 7.3 to xtail, 3.0 to its bank's
       switch drains, 5.2 to vdd (outp) or 3.4 to vdd and 2.9 to vgm (outn)
   * - bp, bn
     - 8
     - 11.9, 14.6
     - 13.2 to OTA1's tail, 11.8 between them, 32.2 (bp) or 32.5 (bn) to the switched
       capacitors' bottom plates
   * - cp, cn
     - 15
     - 7.1, 7.1
     - 13.2 to OTA2's tail, 1.6 to bp or bn

Magic adds about 0.094 fF/um2 between a MIM's met4 top and its met3 plate beside the device
itself, which gives most of the coupling to the gate nodes and between bp and bn. The
couplings to the tails and to the switch drains are the devices' own interleaved source and
drain strips, and the tank's 27 fF to vss is mostly the fringe of its met4 routes.
Capacitance on cp/cn costs about twice as much frequency per fF as on the tank, so the core
bench on the extracted netlist decides core_range_high.

The extraction stops at the core's edge, where the tank leaves at the two sides. We place the
output converter above the core on its centre line, so both of its inputs get a route of about
140 um of met4 (71 um up the side and 68 um across the top). Magic's sky130A rules give
0.078 fF/um for a 0.6 um met4 line over field, so every deck that follows the extracted core
with the converter (``sscg_analog``, the core deck of the tuning, noise and duty benches, and
the core bench) adds 11 fF from each tank side to vss. The route's 11 ohm is left out.

Each switched capacitor's bottom plate floats while its switch is off, and a res_high_po bleed
to vss holds its DC level. The bleeds are 40 um long (30 um in bit 0's narrow cell), drawn as
5 um segments 0.25 um apart beside the switch. In band 15 the four bleeds of a side load bp or
bn with 94 uS at 1 GHz, 5.6% of OTA1's 600 ohm load, where the earlier 20 um bleeds took
153 uS. Longer bleeds would not help much, because the poly's capacitance to the substrate
makes a long bleed look like an RC line whose input conductance stays near 20 uS at 1 GHz.
The largest plate settles with 18 ns at typical and 24 ns at slow, against the 160 ns that
the sequencer waits before each band count. These figures come from AC and operating-point
runs of the kit's models on each switched capacitor with its segmented bleed, outside signoff.

Varactors
---------

Each varactor is an nfet_01v8 with source and drain on vctrl and its gate AC-coupled to the
tank through cap_mim_m3_1 and biased through its own res_high_po. Raising vctrl lowers the
gate-to-channel voltage and the capacitance, so Kvco is positive. One varactor turns over
within about 0.35 V of vctrl, so they are split into three groups biased from 0.6 vdd (a
local res_high_po divider with a MIM filter), from vvar and from vdd. Their C-V midpoints
fall near vctrl = 0.45, 0.85 and 1.15 V, and the low group is doubled because it has no
neighbour below it. vvar should sit near 1.5 V for this. At 125 C each curve is about 1.6
times as wide as at -40 C, which costs Kvco at the ends of the window at the hot crossing
(design failure "Oscillator: Kvco at the hot crossing").

Results
-------

The figures come from the tuning bench (``python3 bench/sscg.py tuning``, and ``--short`` at
the crossings) run by ``signoff sim`` on the extracted core (Magic, capacitance only, fingers merged), with
the output buffer and its 11 fF routes as the load and the kit buffers driving the band bits,
one bench at one corner at commit 34c8f46. The bench
gets vgm, vpair and vvar from an operating point of the bias and the trim DAC at each code,
because the DAC's 170 devices make each transient ten times slower and all three nodes are
filtered to DC.

Each point starts from its operating point, and a 0.3 ns differential current pulse into
the tank starts the oscillation. The frequency is counted from 3 to 7 ns, or over three
periods where these take longer. We do not start from an ``.ic`` on the tank, because its
common mode is then wrong and the varactor gates take tens of ns to recover (design failure
"Tuning bench read the oscillator before it had settled"). The bench first searches all
coverage targets side by side, 1.0 GHz among them, as the logic would, with the band at mid
trim and then the trim, at vctrl 0.85 V. One batch then runs the extremes (band 0 and trim 0
at vctrl 0.45 V, band 15 at trims 24 and 31 at 1.25 V), every searched code and its two
neighbours at both ends of the window, and the Kvco points of the codes for 1.0 GHz. The
crossings run the short mode, without the overlap and with targets at 0.85, 0.975 and
1.10 GHz. Its Kvco points add six points, about 5 s of CPU at hot (69.1 s against 63.9 s).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - hot
     - cold
   * - Codes nearest 1.0 GHz at vctrl 0.85 V (band, trim)
     - 4, 15
     - 13, 16
     - 1, 17
     - 2, 18
     - 5, 16
   * - Kvco at vctrl 0.45, 0.85, 1.25 V (MHz/V)
     - 134, 120, 96
     - 142, 150, 97
     - 123, 93, 109
     - 59, 82, 66 (see below)
     - 150, 107, 118 (see below)
   * - Lowest and highest frequency over every point (GHz)
     - 0.431 to 1.762
     - 0.305 to 1.227
     - 0.577 to 2.342
     - 0.491 to 1.840
     - 0.379 to 1.743
   * - Least overlap of adjacent trim curves at the searched codes (%)
     - 8.60
     - 10.38
     - 6.36
     - not run
     - not run
   * - Coverage of the targets by the search and the vctrl window (%)
     - 100
     - 100
     - 100
     - 100
     - 100
   * - Trim codes that do not raise the frequency
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Least tail Vds over Vdsat at trim 31 (mV)
     - 362
     - 123
     - 586
     - 140
     - 623
   * - Least differential swing over all points, at the locking codes (mV)
     - 227, 250
     - 364, 414
     - 140, 166
     - 226, 255
     - 162, 176
   * - Core current at the locking codes (mA)
     - 3.42
     - 3.98
     - 3.24
     - 5.04
     - 2.40
   * - Points simulated
     - 110
     - 124
     - 88
     - 28
     - 34

Known limits
------------

- The least swing over the bench's points, 140 mV at the fast corner, is under the 200 mV
  that the output converter was designed for, and the swing at the locking codes is 166 to
  414 mV. The converter's lvt input stages follow these swings (design failure "Output
  buffer: no clock at ss and -40 C").
- The top reaches 2.342 GHz at the fast corner. The divider bench measures its own maximum
  on the extracted core and passed 1.5 times the former 2.376 GHz at every corner (``signoff
  sim`` at 2491905).
- kvco_085 at fast is 93.4 MHz/V, 13 over its floor, and at slow 149.9 MHz/V, 10 under its
  ceiling.
- At the hot crossing Kvco is 59.08, 82.06 and 65.98 MHz/V at band 2, trim 18, so kvco_045
  and kvco_125 miss their 80 MHz/V there. At cold it is 149.67, 106.76 and 118.41 MHz/V at
  band 5, trim 16. Both come from the short mode in the clean-clone CI run at ea5a2a8 (the
  crossings configuration). Before the longer bleeds and the converter's route load, at
  0087e10, hot gave 65.15, 89.61 and 71.12 MHz/V (design failure "Oscillator: Kvco at the
  hot crossing"). Eight recorded attempts on the gate biases, the groups, the varactor
  device and the pair did not fix it with this core.
- The schematic alone, without the layout's capacitance, now tunes faster than 160 MHz/V
  at typical and fast (design failure "the extracted core lost half of its Kvco"). Only
  ``--schematic`` runs see it, because both configurations simulate the extraction.
- The six crossings of ``make crossings`` ("Corner crossings") still hold figures of the
  schematic core with estimated wire loads.
- Phase noise is estimated by the noise bench, not here.
