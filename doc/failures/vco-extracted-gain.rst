Oscillator: the extracted core lost half of its Kvco
====================================================

What failed
-----------

The first tuning run on the extracted core (Magic, capacitance only) at typical locked at
band 2, trim 18 with a Kvco of 50.7, 58.1 and 53.4 MHz/V at vctrl 0.45, 0.85 and 1.25 V. The
schematic gave 117, 112 and 93 MHz/V at band 3, trim 16, so all three Kvco rows failed. Band 0
at trim 16 ran higher and almost flat in the extraction, 790 to 800 MHz over the window
against 674 to 760 MHz on the schematic, and its swing at 0.85 V fell from 245 to 157 mV.

Cause
-----

The pfet switches of the Rf legs were drawn with interleaved source and drain strips, each
with li1 and a met1 strap over the full finger, 0.27 and 0.21 um apart. Their sidewall
capacitance coupled the tank (the switch sources) to each leg's inner node by 10.7, 5.2, 2.6
and 1.5 fF for the 64, 32, 16 and 8 um switches. With a switch off, its inner node hangs on
cp through the leg resistor, so the coupling puts a series RC from cp to the tank across Rf
that the schematic does not have. At 1 GHz it bypasses Rf. The switches' diffusion on the
tank also counts, because the extracted tank already carries about 27 fF a side of wiring to
vss, most of it the fringe of the met4 routes by Magic's coefficients.

We checked this by editing the extracted netlist and running the core at trim 16 at typical
(Kvco from 0.45 to 1.25 V):

.. list-table::
   :header-rows: 1

   * - Netlist
     - Band
     - Kvco (MHz/V)
   * - as extracted
     - 3
     - 62.6
   * - the 16 couplings between the tank and the banks at 0.4 and at 0.2 of their value
     - 3
     - 74, 77
   * - attempt 2 below
     - 0
     - 61
   * - attempt 2 without the couplings between the tank and the banks
     - 0
     - 72.5
   * - the same without the tank's capacitance to vss
     - 0
     - 90
   * - attempt 2 without any capacitor on the tank
     - 0
     - 106
   * - attempt 2 with every varactor and its coupling capacitor 1.5 times larger
     - 3
     - 97, as without

The couplings alone could not win back 80 MHz/V, and larger varactors left band 3's range
over the window as it was, so the fix has to take capacitance off the tank.

Fix
---

We made four attempts, each measured by ``signoff sim signoff/sscg.toml tuning`` on the
extracted core. Attempts 1 and 2 ran from the working tree and were not committed, and attempt
3 is commit 2aba5d0 and attempt 4 commit c0dcc60. The coupling is the sum from outp to the
four switch drains.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Coupling (fF)
     - Corner
     - Codes for 1.0 GHz
     - Kvco at 0.45, 0.85, 1.25 V (MHz/V)
     - Overlap (%)
     - Range (GHz)
   * - before
     - 20.1
     - typical
     - 2, 18
     - 50.7, 58.1, 53.4
     - 2.21
     - 0.561 to 1.935
   * - 1, split straps
     - 9.6
     - typical
     - 3, 15
     - 72.2, 71.4, 60.7
     - 4.39
     - 0.512 to 1.934
   * - 2, switches at half width
     - 5.1
     - typical
     - 2, 19
     - 96.0, 93.8, 79.2
     - 6.29
     - 0.521 to 1.842
   * - 3, switches at a quarter width
     - 3.0
     - typical
     - 2, 17
     - 110.5, 107.6, 90.8
     - 7.49
     - 0.527 to 1.811
   * - 3
     - 3.0
     - slow
     - 11, 15
     - 141.8, 149.8, 96.7
     - 10.75
     - 0.350 to 1.260
   * - 3
     - 3.0
     - fast
     - 0, 16
     - 36.2, 52.0, 78.5
     - 2.68
     - 0.736 to 2.413
   * - 4, switched units of 42 fF
     - 3.0
     - typical
     - 4, 14
     - 140.3, 125.8, 100.5
     - 9.11
     - 0.436 to 1.790
   * - 4
     - 3.0
     - slow
     - 12, 17
     - 146.4, 155.0, 100.3
     - 10.64
     - 0.310 to 1.250
   * - 4
     - 3.0
     - fast
     - 1, 16
     - 130.0, 99.6, 116.4
     - 7.04
     - 0.580 to 2.376

Attempt 1 drew the bank's switches with split straps. met1 covers each source strip over
the lower half of the finger and each drain strip over the upper half, so no source strap
faces a drain strap on met1, and only the thin li1 strips still face each other. Attempt 2
halved the switches and shortened each leg resistor by the switch's extra on-resistance
(l from 1.45, 3.63, 8.46 and 18.13 um to 1.12, 2.975, 7.15 and 15.505 um), so each leg keeps
its conductance. Attempt 3, which we kept, went to a quarter (20, 8, 4 and 2 um, with l of
0.725, 1.655, 4.35 and 9.65 um). The band3 switch stays at 20 um, because with 16 um its
resistor of l=0.46 failed Magic's P+ poly.1a. The on-resistance is now 35 to 48% of a leg
against 11 to 12% before, so the legs follow the pfet corner more than they did.

Note that a split strap leaves half of each li1 strip to carry its current alone. We drew the
two larger switches with 5 and 4 um fingers to keep this to about 2% of a leg's resistance by
our estimate, which the capacitance-only extraction does not show.

Attempt 3 meets every tuning row that applies at typical and slow, and ``signoff sim
signoff/vco_core.toml core --corner slow`` gives core_range_high 1.260 GHz. At the fast corner
bands 0 and 1 oscillate again (110 mV least swing over the bench's points), but all three
Kvco rows still fail. There 1.0 GHz falls in band 0, and band 0 of the extracted core is the
flattest band at low vctrl (73 MHz/V from 0.45 to 1.25 V at typical against 116 in band 3,
and 107 in band 0 on the schematic). The swing at the locking codes there is 133 mV.

Attempt 4 raises the Cb of the low bands, to keep their gyrator's Q up and to move 1.0 GHz
at the fast corner out of band 0. We first scaled the eight switched MIMs in the extracted
netlist of attempt 3 and ran bands 0 to 2 at trim 16, at the fast corner and at ff, 1.71 V,
125 C with low R and C (hot). The table gives the frequency at vctrl 0.85 V and the slope
from 0.45 to 0.85 V.

.. list-table::
   :header-rows: 1

   * - Unit (fF)
     - Corner
     - Band 0 (MHz, MHz/V)
     - Band 1 (MHz, MHz/V)
     - Band 2 (MHz, MHz/V)
   * - 21
     - fast
     - 992, 40
     - 1165, 72
     - 1302, 95
   * - 31.5
     - fast
     - 901, 65
     - 1075, 91
     - 1212, 109
   * - 42
     - fast
     - 835, 82
     - 1008, 103
     - 1144, 118
   * - 21
     - hot
     - 858, -2
     - 998, 29
     - 1111, 48
   * - 31.5
     - hot
     - 777, 33
     - 922, 55
     - 1039, 67
   * - 42
     - hot
     - 722, 54
     - 868, 70
     - 987, 79

Every band gains slope as its Cb grows, and at 42 fF the band search at the fast corner picks
band 1. We drew that. The band bits now switch 2^k units of 42 fF a side, so band 0 has
0.54 pF and band 15 keeps 0.22 pF. The MIMs are 9.2 by 18.4, 6.5 by 13.0, 9.2 by 4.6 and 5.6
by 3.65 um for bits 3 to 0. The lower row's capacitors stand 9.2 um taller, so OTA2, the Rf
banks and the top rail moved up by as much. The switches, bleed resistors and Rf legs are as
before. DRC and LVS are clean (design failure "Oscillator layout: the bp and bn vias landed
on the outer switched capacitors").

Attempt 4 meets every Kvco, overlap, range and coverage row at typical, slow and fast on the
extracted core. kvco_085 at slow is the closest, 155.0 MHz/V against at most 160. The slow
corner's top fell from 1.260 to 1.250 GHz. In band 15 the larger capacitors still hang on bp
and bn through their switches' off capacitance, and the tank spines are 9.2 um longer. We did
not separate the two. ``signoff sim signoff/vco_core.toml core --corner slow`` gives
core_range_high 1.251 GHz. sweep_high at slow misses 1.6 GHz as it did before this attempt.
The short mode at the hot crossing (``signoff sim signoff/crossings.toml tuning --corner
hot``) locks at band 2, trim 18, and meets its rows with a tail margin of 140.2 mV. That mode
does not measure Kvco. In a scratch run of the bench's Kvco points at those codes, Kvco was
65, 89.5 and 71 MHz/V at 0.45, 0.85 and 1.25 V, so the hot crossing is still short of
80 MHz/V at the ends of the window.

``signoff sim signoff/sscg.toml model --corner fast`` on attempt 4 gives a phase margin of
56.2 degrees, a crossover of 0.761 to 0.886 MHz and a lock in 14.34 us. The loop model there
locks at band 0, trim 31 with 98.7, 108.4 and 118.2 MHz/V.

Note that the schematic alone now tunes too steeply, because it lacks the extracted
capacitance that the larger units make up for. On the schematic the tuning bench gives 203.9,
192.1 and 160.8 MHz/V at typical (band 2, trim 17) and 217.8, 172.0 and 205.1 MHz/V at fast
(band 1, trim 10), over the 160 MHz/V limit. The configurations simulate the extraction, so
this matters only for runs with ``--schematic``.

The extracted core also simulates about 2.7 times slower than the schematic, and the
capacitors are not the cause. In a one-point run (band 3, trim 16, vctrl 0.85 V, 7 ns,
typical) the schematic, the extraction and the extraction without its capacitors all took
717 timepoints and about 2,900 iterations, but the transient took 1.9, 5.3 and 6.0 s.
Splitting the schematic's res_high_po_0p35 into the extraction's 84 segments changed nothing
(1.5 s). What is left is that Magic writes one transistor per finger, 295 against the
schematic's 65.

The slowdown is mended outside the circuit. ``make layout`` now writes a second netlist,
``build/extracted/vco_core_merged.spice``, in which ``scripts/merge_fingers.py`` joins the
fingers of each transistor that share all four nets, model, width and length into one
instance with nf fingers and summed junction areas, the form the schematic uses. Every
capacitor stays. The sscg and crossings configurations simulate that netlist. In a scratch
run of 15 points at typical (bands 0, 3 and 15 at trim 16, five values of vctrl) on the first
layout, it gave the frequencies of Magic's netlist within 1 MHz and the same swing within
1 mV, in 46 s of CPU against 91 s. The two runs were made at different loads of the machine,
so the ratio is approximate.
