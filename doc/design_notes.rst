Design notes
============

The IP is a third-order, type II charge-pump PLL that multiplies 50 MHz by 20. The loop
numbers are the plan's: a 50 uA pump, 22.6 kOhm with 26 pF and 2.0 pF in the filter, and a
1 MHz crossover at 120 MHz/V, with the zero at 270 kHz and the pole at 3.8 MHz. This note
records how the first loop on transistors was built and closed, what each step changed and
what it cost. Every figure names the bench that made it and is a schematic figure unless
it says otherwise.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Contents
   * - ``bias``
     - beta multiplier (K = 4, 11.9 kOhm res_high_po) with a start-up leg, three 10 uA
       sinks, vhold at 0.395 vdd and vvar at about 1.5 V from one res_high_po string
   * - ``vgm_dac``
     - 5-bit current DAC of pfet units into one nfet_01v8 W=2 L=1 reference, then a
       5.6 MOhm and 2.5 pF filter shorted by a transmission gate while ``fast`` is high
   * - ``vco_core``, ``vco_ota``, ``vco_rf_bank``, ``vco_varactor``
     - the gyrator-C oscillator (see :doc:`oscillator`)
   * - ``cml2cmos``
     - AC-coupled self-biased inverters, an antiphase latch, and a two-flop gate for
       clk_out on the falling edge
   * - ``mmd_cell_tspc``, ``mmd_cell``
     - Vaucher 2/3 cells, the first in TSPC logic
   * - ``pfd``
     - two kit dfrbp_1 flip-flops, a nand2 and a dlygate4sd3 reset path, XOR-cell drivers,
       and the phase_err integrator and latch
   * - ``cp``
     - 50 uA current-steering pump with a dummy branch held at vctrl by two small OTAs
   * - ``lpf``
     - 22.6 kOhm res_high_po, fourteen MIM plates for C1 and one for C2
   * - ``vctrl_mon``
     - two comparators with about 40 mV of hysteresis at 1.25 V and 0.45 V

The parents ``mmd`` and ``sscg_analog`` only wire these together. The loop logic in the
transistor runs is the MASH 1-1-1 (``rtl/mash111.sv``) and a top that holds preset band,
trim and ratio codes (``rtl/sscg_loop_top.sv``), run by Icarus through ngspice's d_cosim.
Every logic output reaches the analog blocks through a kit buf_2.

Changes from the 0.13 um reference
----------------------------------

The oscillator follows "An Active Inductor-Based VCO With Wide Tuning Range and High
DC-to-RF Power Efficiency" (Section II.B, Fig. 4). Four things change in the port to
SKY130.

**The OTA cutoff frequency is lower.** At the OTA's bias (8.5 uA/um, gm/ID 14) the gm/ID
tables give fT of 28.6 GHz for nfet_01v8 at L 0.15 and 35 GHz for nfet_01v8_lvt. An OTA
loaded by the next one cuts off at 7.9 GHz, and with the gyrator capacitor at 2.2 GHz. The
core tops out at 1.74 GHz at typical, against the 3.72 GHz of the reference, so the whole
range sits about a factor of two lower. A plain resistor-loaded pair replaces the
reference's feedforward-regulated OTA, because at 1 GHz the pair has enough bandwidth and
its loads set the common mode without a loop.

**nfet_01v8_lvt is used where speed needs it.** Only the OTA input pairs are lvt. They set
the gyrator's speed, and their 0.1 V lower threshold keeps the tail in saturation at the
slow corner. With nfet_01v8 there, the tail fell into triode above mid trim at slow and the
trim stopped raising the frequency. The cross-coupled pair, the tails and the varactors are
nfet_01v8.

**A switched res_high_po feedback bank gives the coarse bands.** The reference tunes Rf
continuously with a MOS in parallel. Here each side of Rf is a fixed 1.48 kOhm leg with
three binary legs switched by pfets, because the gyrator nodes sit near 1.3 V, where an
nfet switch would barely turn on. A larger Rf raises the inductance, so band 0 is the
slowest.

**A Vgm transconductance trim sets the fine bands.** The frequency follows the OTA gm, and
gm spreads over corners, so the 5-bit trim moves the OTA tail current by about 30% either
way and the search picks the code on each part. Near 1.0 GHz a code moves the frequency
by 1.3% (``tuning``, typical).

Closing the loop
----------------

LOOP_SECTION

Design failures
---------------

Each failure met on the way has a short note in ``doc/failures/`` with its cause and fix.
