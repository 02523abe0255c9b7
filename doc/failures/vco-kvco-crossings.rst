Oscillator: Kvco at the hot crossing
====================================

What failed
-----------

The crossings' tuning bench now measures Kvco at the codes that its search finds for
1.0 GHz, with the same centred differences as at the main corners, and holds it to the
project's own 80 to 160 MHz/V. At the hot crossing (ff, 1.71 V, 125 C, low R and C) two of
the three rows miss. Figures from ``signoff sim signoff/crossings.toml tuning --corner hot``
and ``--corner cold`` at commit 0087e10, on the extracted core (Magic, capacitance only,
fingers merged):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes (band, trim)
     - Frequency at 0.85 V (GHz)
     - Kvco at vctrl 0.45, 0.85, 1.25 V (MHz/V)
     - Rows missed
   * - hot
     - 2, 18
     - 1.0053
     - 65.15, 89.61, 71.12
     - kvco_045, kvco_125
   * - cold
     - 5, 15
     - 0.9992
     - 155.37, 110.99, 123.37
     - none

The model bench at hot measured 65.2, 89.6 and 71.1 MHz/V at the same codes, and a scratch
run of the Kvco points there gave 65, 89.5 and 71 MHz/V before the rows were written
(design failure "Oscillator: the extracted core lost half of its Kvco").

Cause
-----

At the hot crossing the bias current is highest and the capacitance least, so 1.0 GHz falls
in band 2, near the bottom of the bank. Two things then take Kvco away. The varactors'
curves are wider, and the tank follows its capacitance less. Neither of them is a shift of
the midpoints with the threshold.

The midpoints hardly move. AC runs at 1 GHz of one ``vco_varactor`` (schematic at 31e3e17,
kit models of each crossing, gates at 0.6 vdd, 0.84 vdd and vdd, outside signoff) put the
three groups' midpoints at vctrl 0.511, 0.845 and 1.075 V at hot and 0.490, 0.876 and
1.138 V at cold, because the lower supply at hot (1.71 against 1.89 V) offsets the lower
threshold. What changes is the width of each curve. From 10 to 90% of its swing a varactor
takes 0.55 to 0.62 V of vctrl at 125 C and 0.36 to 0.39 V at -40 C, and its steepest slope
falls from 115 to 121 fF/V at cold to 68 to 70 fF/V at hot. The swing itself (about 37 fF)
stays within 7%. At cold the narrow curves of the low and high groups peak right on the 0.45
and 1.25 V points, which is why cold is the corner nearest the ceiling there.

The tank also follows its capacitance less at hot. We ran the tuning bench's oscillator deck
at the codes of the search (band 2, trim 18 at hot, band 5, trim 16 at cold) on edited
copies of the extracted netlist at 31e3e17:

.. list-table::
   :header-rows: 1

   * - Change to the extracted core
     - hot, Kvco at 0.45, 0.85, 1.25 V (MHz/V)
     - cold, Kvco at 0.45, 0.85, 1.25 V (MHz/V)
   * - none
     - 59.1, 82.1, 66.0
     - 149.7, 106.8, 118.4
   * - 20 fF from each tank side to vss
     - frequency at 0.85 V 1.09% lower
     - frequency at 0.85 V 1.61% lower
   * - 45 fF from each tank side to vss
     - 32.6, 53.7, 45.2
     - not run
   * - -20 fF on each tank side (a check of the slope, not a circuit)
     - 70.4, 97.4, 76.5
     - 164.4, 117.5, 130.5

The whole vctrl range from 0 to 1.7 V moves the frequency by 77.7 MHz at hot and 120.4 MHz
at cold, and the window from 0.45 to 1.25 V takes 60.4 MHz of it at hot. A curve that held
80 MHz/V over the window would need 64 MHz. Because the hot slope falls so steeply with the
tank's own capacitance, more varactor units do not help. Each unit adds its depleted
capacitance (about 16 fF) to the tank and costs the other units more slope than it brings.
Attempt 2 below, with twelve units instead of eight, takes only 48.6 MHz over the window at
hot. This is the effect that design failure "Oscillator: the extracted core lost half of its
Kvco" found at typical, where larger varactors left the range as it was.

The converter's estimated route load (11 fF a side) and the longer bleeds took about 4% more
of Kvco after the first figures above. The clean-clone CI run at ea5a2a8 gives 59.08, 82.06
and 65.98 MHz/V at hot (band 2, trim 18) and 149.67, 106.76 and 118.41 MHz/V at cold (band 5,
trim 16), extracted core.

Fix
---

Not fixed. kvco_045 and kvco_125 at hot stay pending with the figures of the CI run. Of the
attempts below that the kit's models can judge (1 to 4 and 8), none lifts both rows at hot.
The best kvco_045 there is 71.41 MHz/V (attempt 8, with kvco_125 at 66.04 MHz/V), and the
best kvco_125 is 77.97 MHz/V (attempt 2, where cold's kvco_125 rises to 189.56 MHz/V).

Attempts 5 to 7 used long varactors and attempt 7 met every row at hot and cold, but that
result comes from the models and not from the device. The kit's FET models are
quasi-static (``trnqsmod`` and ``acnqsmod`` are 0), so they take a channel of any length to
follow 1 GHz. By a hand estimate, the channel of an L=8 um device has a resistance of
several kOhm against the 2.7 kOhm of its gate capacitance at 1 GHz, so it cannot. With
each of attempt 7's channels split into 16 segments of L=0.5 um in series, hot gave -27.4,
-20.5 and 1.6 MHz/V at the same codes. The segments add their own series resistance, so this
overstates the loss, but it shows that the long devices' gain was not real. By the same
hand estimate, each of the present fingers (W=2, L=0.5 um) has about 0.3 kOhm of channel
against 19 kOhm of gate reactance, so the models hold for them.

With this core the rows are out of reach for three reasons. At hot the window holds about
60 MHz of tuning whatever the split, and every unit added to get more lowers the slope of
the rest. Near a group's midpoint the ratio of hot to cold Kvco is about 0.4, against the 0.5
that a window from 80 to 160 MHz/V allows, so each end point has to sit on a flank of its
group at cold, and that costs slope at hot. And the high group's gate is already at vdd, so
its midpoint cannot be moved above 1.075 V at hot, under the 1.15 to 1.25 V point.

A next attempt needs less fixed capacitance on the tank, taken from elements that still work
at 1 GHz, and probably a stronger pair, which raised the low end and the middle at hot
(attempt 8). The fixed loads are the pfet switches of the Rf banks (34 um of drain a side),
OTA1's inputs, the pair, each varactor's overlap and depleted capacitance (about 16 fF) and
the converter's route. An accumulation varactor in an nwell (the kit's
``sky130_fd_pr__cap_var_lvt``) would have no body effect, so each group's midpoint would sit
near its gate bias and the top group could be placed at 1.25 V. Its model is in the kit's
reference library but not in the corner files that the benches include. Both are changes to
the drawn core, with its layout, DRC, LVS and extraction.

Attempts
--------

Each attempt was run with the crossings' tuning bench in short mode (``python3
bench/sscg.py tuning --short`` with the corner settings that ``signoff`` gives it) on edited
copies of the extracted core (Magic, capacitance only, fingers merged) and of the bias
schematic at 31e3e17. Added varactor units are schematic ``vco_varactor`` instances with
3 fF of estimated wiring each. The figures are Kvco at vctrl 0.45, 0.85 and 1.25 V at the
codes that the search found.

1. vvar from two diode-connected nfet_01v8 (W=32, L=1, four fingers each) in series under
   four of the divider's units, sized for 1.519 V at typical. vvar came out at 1.411 V at hot
   and 1.557 V at cold (1.416 and 1.574 V before), because the diodes at 60 uA sit near
   their zero temperature coefficient. Hot (2, 18) 59.29, 82.26, 65.63. Cold (5, 16)
   150.37, 109.00, 117.23.
2. Twelve varactors, one more unit a side on vlow and one more on vdd. Hot (2, 19) 58.96,
   54.41, 77.97. Cold (6, 15) 159.50, 91.03, 189.56.
3. vlow moved from 0.6 to 0.5 vdd (10 of the divider's 20 segments under it) with one more
   low unit a side. Hot (2, 18) 65.73, 59.14, 54.73. Cold (5, 17) 104.86, 91.36, 107.72.
4. vlow at 0.5 vdd alone. Hot (2, 18) 59.23, 68.40, 64.32. Cold (5, 16) 80.11, 98.76,
   117.63. Cold's low group now peaks below the 0.45 V point, while hot keeps its slope
   there.
5. Every varactor at W=1.75, L=4 (one finger, an eighth of the overlap), vlow at 0.45 vdd,
   one more long low unit a side, and vvar from the 20th of the bias divider's 25 taps
   (0.8 vdd) instead of the 21st. Hot (2, 17) 85.01, 70.17, 78.54. Cold (5, 15) 109.92,
   102.31, 129.87. Not valid at 1 GHz (see Fix).
6. Every varactor at W=1.75, L=4, vlow at 0.5 vdd and vvar from the 20th tap, with eight
   units. Hot (2, 17) 76.56, 82.33, 87.69. Cold (5, 15) 148.08, 110.60, 139.04. Not valid
   at 1 GHz.
7. Every varactor at W=0.875, L=8, vlow at 0.475 vdd (the divider's lower segments at
   14.25 um and its upper ones at 15.75 um) and vvar at 0.773 vdd (the 20th unit of the bias
   divider split 1.3 and 2.6 um about the tap), with eight units. Hot (2, 17) 80.40, 82.26,
   85.70. Cold (5, 14) 129.69, 115.99, 137.43. Not valid at 1 GHz, so the full bench at
   typical was stopped before it finished, and slow and fast were not run.
8. Cross-coupled pair 1.5 times as wide (W=60, six fingers a side), every varactor as
   drawn. The stronger pair runs slower, so hot moves up a band. Hot (3, 17) 71.41, 88.76,
   66.04. Cold (6, 15) 135.23, 95.09, 104.39. Tail margin 169.8 mV at hot.

Scratch runs at fixed codes aimed these attempts. With the high group's gate tied to vss, so
that its units stay depleted, hot gave 74.1 MHz/V at 0.45 V and cold 171.0. With the high
group's body on vctrl (an isolated p-well), its curve turned back up in accumulation above
its gate bias, and hot gave 44.9 MHz/V at 1.25 V. An ideal vvar
of 1.30 or 1.55 V at hot gave 65.3 and 59.3 or 53.2 and 79.7 MHz/V at 0.45 and 1.25 V, so
vvar alone trades one end against the other.
