Oscillator core
===============

The oscillator is a differential gyrator-C active inductor resonating with the tank
capacitance, after the topology of "An Active Inductor-Based VCO With Wide Tuning Range and
High DC-to-RF Power Efficiency" (Xu, Saavedra and Chen, Section II.B, Fig. 4, and Section III,
Fig. 9). OTA1 senses the tank (outp, outn) and drives the gyrator capacitor Cb. OTA2 senses
Cb and drives the tank back, crossed, through the feedback resistor Rf, so that Rf sits at
the gyrator's input as in the reference's Fig. 4. A cross-coupled NMOS pair on the tank
cancels the losses, and MOS varactors on the tank close the loop. The core draws about
3.1 mA from 1.8 V at the locking codes.

We tune it three ways, as in the reference. The Rf bank (band[2:0]) picks one of eight coarse
bands, the OTA tail current (vgm, set by trim[4:0]) sets the fine band, and the varactors
follow vctrl inside the loop. A higher band or trim code is always faster.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Contents
   * - ``vco_core``
     - vdd vss vctrl vgm vvar band2 band1 band0 outp outn
     - two OTAs, Cb, two Rf banks, cross-coupled pair and its tail, eight varactors, low varactor bias
   * - ``vco_ota``
     - vdd vss vgm inp inn outp outn
     - nfet_01v8_lvt pair W=80 L=0.15, tail of 70 vgm units, 762 ohm loads
   * - ``vco_rf_bank``
     - vdd vss a b band2 band1 band0
     - one side of Rf: a fixed 1.48 kOhm leg and three binary legs with pfet switches
   * - ``vco_varactor``
     - tank vctrl bias vss
     - 0.49 pF coupling capacitor, 31 kOhm gate bias resistor, nfet_01v8 W=14 L=0.5

Each OTA is a resistor-loaded differential pair. The tail is 70 fingers of the same
nfet_01v8 W=2 L=1 unit that the trim DAC uses as its reference, so each finger carries the
DAC's unit current, and the tail carries 1.4 mA at mid trim. The loads drop 0.52 V, which
puts every gyrator node near 1.28 V and leaves the next tail in saturation.

The cross-coupled pair has its own 1.5 kOhm loads, which hold the tank within 0.1 V of the
OTA2 outputs, so little DC flows through Rf. Its tail has three parts: a fixed res_high_po
leg, 8 vgm units, and three res_high_po legs switched by the band bits. The pair therefore
grows from 0.40 mA in band 0 to 0.53 mA in band 7. A long Rf weakens the gyrator's pull
back from a latched state, and a short Rf loads the tank, so a pair of one fixed strength
either latched band 0 at the fast corner or failed to start band 7 at typical. Most of the
tail stays off vgm, because a pair that follows the trim reverses the trim slope in the low
bands.

Note that vgm sees 148 unit gates (about 2.5 pF) and no DC load.

Changes from the 0.13 um reference
----------------------------------

The four changes from the 0.13 um reference and their reasons are in the design notes, section "Changes from the 0.13 um reference".

Varactors
---------

Each varactor is an nfet_01v8 with source and drain on vctrl and its gate AC-coupled to the
tank through cap_mim_m3_1 and biased through its own res_high_po. Raising vctrl lowers the
gate-to-channel voltage and the capacitance, so Kvco is positive. One varactor turns over
within about 0.35 V of vctrl, which left Kvco at 21 and 44 MHz/V at the ends of the
0.45 to 1.25 V window. We therefore split them into three groups biased from 0.6 vdd (a
local res_high_po divider with a MIM filter), from vvar and from vdd. Their C-V midpoints
fall near vctrl = 0.45, 0.85 and 1.15 V, and the low group is doubled because it has no
neighbour below it. vvar should sit near 1.5 V for this.

Results
-------

The figures come from the tuning bench (``python3 bench/sscg.py tuning``) on the schematic
with estimated wire loads and a 20 fF load on each output. The bench gets vgm and vvar from
an operating point of the bias and the trim DAC at each code and applies them to the core,
because the DAC's 170 devices make each transient ten times slower and both nodes are
filtered to DC. Frequencies are counted from 12 to 30 ns of a transient started with a
0.3 V kick.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Codes nearest 1.0 GHz at vctrl 0.85 V (band, trim)
     - 1, 15
     - 2, 17
     - 1, 15
   * - Frequency there (GHz)
     - 1.004
     - 0.997
     - 0.994
   * - Kvco at vctrl 0.45, 0.85, 1.25 V (MHz/V)
     - 109, 143, 126
     - 134, 149, 100
     - 72, 145, 152
   * - Bands 0 to 7 at mid trim, vctrl 0.85 V (GHz)
     - 0.906, 1.017, 1.109, 1.178, 1.274, 1.323, 1.373, 1.410
     - 0.814, 0.908, 0.989, 1.049, 1.133, 1.177, 1.222, 1.255
     - 0.885, 1.013, 1.109, 1.177, 1.265, 1.304, 1.339, 1.360
   * - Reach of the search, band 0 trim 0 to band 7 trim 31 (GHz)
     - 0.651 to 1.744
     - 0.622 to 1.367
     - 0.521 to 1.839
   * - Every band and five trims (GHz)
     - 0.651 to 1.744
     - 0.622 to 1.377
     - 0.521 to 1.839
   * - Least overlap of adjacent trim curves, 0.85 to 1.10 GHz (%)
     - 6.6
     - 8.2
     - 6.4
   * - Least differential swing over all runs, at the locking codes (mV)
     - 186, 247
     - 194, 282
     - 191, 232
   * - Core current at the locking codes (mA)
     - 3.11
     - 3.33
     - 3.08

At the locking codes at typical, vctrl 0.45 to 1.25 V covers 0.950 to 1.060 GHz.

Known limits
------------

- Kvco at vctrl 0.45 V is 72 MHz/V at the fast corner, under the 80 MHz/V that the loop
  design assumes.
- At the slow corner the top trim codes of the highest bands no longer raise the frequency,
  so band 7 at trim 31 is not the fastest setting.
- The least swing, 186 mV at typical in band 7 at low trims, is under the 200 mV that the
  output converter is designed for. The swing at the locking codes is 232 to 282 mV.
- The figures are schematic figures. The extracted core will run slower, and the top of the
  range at the slow corner (1.37 GHz) leaves less room than the 15% that the plan allows.
- Phase noise has not been estimated yet.
