sscg: spread-spectrum fabric clock
==================================

sscg is a charge-pump PLL on SKY130 at 1.8 V that makes the 1.0 GHz clock of a
network-on-chip switch fabric from a 50 MHz reference. It can spread the clock by 0.5%
downwards in a 31.25 kHz triangle, so the fabric is timed at one period of 1.000 GHz and the
spread only ever lengthens it. The oscillator is a differential gyrator-C active inductor,
and logic on the reference clock calibrates it from reset, so no code needs to be written
before the clock is used.

Features
--------

- 1.000 GHz from 50 MHz (ratio 20), integer or 0.5% triangle down-spread at 31.25 kHz
- -40 to 125 C, 1.71 to 1.89 V, one supply
- Calibration from reset over a 4-bit resistor band and a 5-bit Vgm trim, within the 20 us
  that the specification allows for lock
- Lock detector, loss-of-lock detector with optional relock, and a reference watchdog
- Tracking of temperature drift by trim steps while locked
- clk_out held low until lock, with no short pulse at either transition
- MASH 1-1-1 and triangle profile in the divider's own clock domain
- Register port of six 16-bit registers on the reference clock

Block diagram
-------------

::

    ref_clk ─► ref buffer ─► PFD ─up/dn─► CP ─► LPF ── vctrl ──┬─► VCO core ─► CML-to-CMOS ─┬─► clk_out
    50 MHz                   ▲   └ phase_err       ▲ hold       │     ▲ band ▲ vgm ▲ vvar    │  (gated until lock)
                             │                     │       vctrl_mon  │      │              ▼
                             └──────── ck_div ◄─── MMD 2/3 × 4 (16..31) ◄─────┼────────── clk_fb
                                            │           ▲ p[3:0]        │   Vgm DAC ◄ trim[4:0], fast
     bias (beta multiplier) ─► CP, DAC, buffer, vhold, vvar
                    logic: sequencer, search, tracking, lock detect, watchdog, registers (ref_clk)
                           MASH 1-1-1, triangle profile, reference watchdog (ck_div)

The loop is third order and type II, with a crossover near 1 MHz. The charge pump and the
Vgm DAC take their currents from one constant-gm bias, so the oscillator's transconductance
and the pump current follow the same resistor over the corners.

Deliverables
------------

The IP is delivered as two tops that the integrator places side by side:

.. list-table::
   :header-rows: 1

   * - Top
     - Form
     - Contents
   * - ``sscg_analog``
     - SPICE (``spice/sscg_analog.sp`` and its leaf cells), with the oscillator core drawn
       (``layout/vco_core.py``)
     - reference buffer, PFD, charge pump, loop filter, vctrl monitor, bias, Vgm DAC,
       oscillator core, output converter and MMD
   * - ``sscg_logic``
     - synthesisable SystemVerilog (``rtl/``), placed and routed by the stock OpenROAD flow
       on sky130hd (``flow/``)
     - sequencer, search, lock detection, registers, MASH, triangle profile and reference
       watchdog

The oscillator core is drawn and checked (DRC, LVS), and its layout covers 142 by 246 um in
the GDS that ``make layout`` draws. The other analog blocks are schematics with junction
areas and estimated wire loads and have no layout yet.

Pins
----

The IP's pins, once the two tops are joined:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - ref_clk
     - in
     - 50 MHz reference, 1.8 V CMOS
   * - rst_n
     - in
     - asynchronous reset, active low; each clock domain releases it on its own clock
   * - reg_addr[2:0], reg_wdata[15:0], reg_we
     - in
     - register port on ref_clk; a write takes effect on the edge that samples reg_we
   * - reg_rdata[15:0]
     - out
     - register read data, combinational from reg_addr
   * - clk_out
     - out
     - fabric clock, 100 fF load; low until lock
   * - locked
     - out
     - lock status; clk_out is valid only while it is high

The two tops are joined as follows. Every signal is 1.8 V CMOS, and vctrl is an analog test
point that must not be loaded.

.. list-table::
   :header-rows: 1

   * - ``sscg_logic``
     - ``sscg_analog``
     - Use
   * - ref_clk
     - ref_clk
     - the reference, into both
   * - ck_div
     - ck_div
     - divided clock, the logic's second clock
   * - bias_en
     - en
     - bias on
   * - fast
     - fast
     - Vgm filter shorted during the search
   * - hold
     - hold
     - vctrl tied to vhold, pump open
   * - cp_en
     - cp_en
     - pump enable
   * - pfd_clear
     - clear
     - clears the PFD's phase_err flag
   * - locked
     - clk_en
     - output gate
   * - band[3:0], trim[4:0]
     - band3..band0, trim4..trim0
     - oscillator codes
   * - p[3:0]
     - p3..p0
     - divider code, ratio 16 + p
   * - phase_err
     - phase_err
     - phase error over about 2.5 ns
   * - vctrl_high, vctrl_low
     - vmon_high, vmon_low
     - vctrl monitor

Registers
---------

The registers sit on ref_clk. Addresses 6 and 7 read as zero and ignore writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Description
   * - 0
     - CTRL
     - [0] enable, [1] spread_en, [2] relock_en, [3] manual
     - read, write
     - 0x0005
     - enable starts calibration and holds the loop while low. spread_en runs the
       triangle while locked. relock_en restarts calibration after a loss of lock.
       manual skips the search and uses the codes written to CODES.
   * - 1
     - STATUS
     - [0] locked, [1] cal_done, [2] cal_fail, [3] lost_lock, [4] vctrl_high,
       [5] vctrl_low, [6] spread_active
     - read; write 1 to bit 3 clears it
     - 0x0000
     - lost_lock is sticky, and a loss of lock in the same cycle as the clear wins.
       spread_active is set from the spread's start until the MASH has stopped.
   * - 2
     - CODES
     - [4:0] trim, [8:5] band
     - read: codes in use; write: manual codes
     - band 8, trim 16
     - The codes that the search found, or those written, once CTRL.manual is set.
   * - 3
     - RATIO
     - [4:0] integer ratio
     - read, write
     - 20
     - Taken at the top of the triangle, like the two spread registers.
   * - 4
     - SPREAD_STEP
     - [15:0] step of the ratio a divider cycle, in units of 2^-24
     - read, write
     - 2097
     - The depth is step x half period / 2^24 of one ratio step, 0.49996% at reset.
   * - 5
     - SPREAD_HALF
     - [15:0] half period of the triangle, in divider cycles
     - read, write
     - 800
     - The rate is 50 MHz / (2 x half period), 31.25 kHz at reset.

Only the reset values of RATIO, SPREAD_STEP and SPREAD_HALF have been run on the loop. The
tuning window reaches 0.85 to 1.10 GHz at every corner, which is a ratio of 17 to 22 at
50 MHz, but no other ratio has been simulated.

Programming
-----------

No write is needed for the fabric clock. After rst_n is released with a running reference
the sequencer:

1. turns the bias on with the loop held at vhold and the trim at mid code, and waits 100
   reference cycles (2 us);
2. finds the band by successive approximation, each step counting divider edges over 32
   reference cycles after 8 cycles of settling, and keeps whichever of the last slow and fast
   bands counted nearer the target, so that the trim ends near its middle with room for the
   temperature drift;
3. finds the trim the same way over 64-cycle counts;
4. releases the hold and enables the pump;
5. sets locked (and so starts clk_out) after a 64-cycle window with phase_err clear and the
   count within one, and sets cal_fail if that takes more than 400 cycles.

The lock time from reset is given in the table of characteristics below. While locked,
the sequencer steps the trim by one code toward the middle of the vctrl window when the
monitor reports vctrl high or low for 16 cycles in a row, then ignores the monitor for 4000
cycles while the slow Vgm filter settles, so a step moves clk_out slowly.

To spread the clock, set CTRL.spread_en (write 0x0007 with the reset settings). The triangle
starts at its top once lock is declared and runs only while locked. To stop it, clear
spread_en. The profile finishes its triangle, returns to 20.000 and stops the MASH when its
running phase error is within 1/32 of a VCO period, which can take up to about 20 us.
STATUS.spread_active falls when it has stopped. Writes to RATIO, SPREAD_STEP and
SPREAD_HALF reach the divider only at the next top of the triangle.

Loss of lock is three failing 64-cycle windows in a row. It sets STATUS.lost_lock, drops
locked (clk_out stops low), opens the pump and holds vctrl. With relock_en set, the
sequencer calibrates again from step 1. Otherwise it waits until enable is written 0 and
then 1. A calibration that fails (a search ending at an end code with the count more than
two away, or no lock within 400 cycles) sets cal_fail and keeps the hold on until enable is
toggled.

If the reference stops for six divider cycles, the watchdog drops locked and the pump's
enable at once, so vctrl holds on the filter. When the reference returns, the sequencer
resumes at step 4 if calibration had completed and at step 1 otherwise.

To lock on fixed codes, write CTRL with manual set and enable clear, write the codes to
CODES, and then set enable. The sequencer skips the search, and tracking is off while
manual is set.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Reference frequency
     -
     - 50
     -
     - MHz
   * - Reference edges (10 to 90%), behind 50 ohm in the testbenches
     -
     - 0.1
     -
     - ns
   * - clk_out load
     -
     - 100
     -
     - fF

The characteristics below are simulated at five corners of process, supply and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typical
     - tt
     - 1.80
     - 27
     - typical
   * - slow
     - ss
     - 1.71
     - 125
     - high
   * - fast
     - ff
     - 1.89
     - -40
     - low
   * - hot
     - ff
     - 1.71
     - 125
     - low
   * - cold
     - ff
     - 1.89
     - -40
     - high

Electrical characteristics
--------------------------

Each figure stands under the corner that gave it, beside its limit, and a row of mismatch
samples gives the least and the greatest of its samples at each corner. A figure marked extracted comes from a run on the extracted layout of the
oscillator core with the other blocks as schematics. One marked schematic has no drawn
block in it, and one marked model comes from the loop model on the blocks measured at that
corner. Random jitter and phase noise are estimates from the core's simulated impulse
sensitivity and device noise, because ngspice has no periodic noise analysis.

.. include:: datasheet_values.rst

Plots
-----

The plots below are drawn by ``doc/figures/datasheet_plots.py`` from the bench output of
the same run as the tables. The tuning curves are the tuning bench's points at typical
(extracted core). The lock transient is the loop bench's ten reference cycles at typical,
every block on transistors with the extracted core, after the reference has come 1 ns
late, against the loop model from the same preset and step.

.. image:: figures/tuning_curves.png

.. image:: figures/lock_transient.png

The whole loop on transistors settling from the same step takes 24 to 71 minutes of CPU a
corner, so it runs outside CI (``make loop-transistors``). Its transients at typical and
slow against the model are below, from that target's runs, whose figures are recorded in
"Whole transistor loop at every corner" with those of fast.

.. image:: figures/loop_transistors.png

The phase noise by source is the model's estimate at slow, in the loop and free running.
The spread profile and spectrum come from the loop model at typical, and the spectrum is
compared with integer mode in the same 100 kHz bins.

.. image:: figures/phase_noise_by_source.png

.. image:: figures/spread_profile.png

.. image:: figures/spread_spectrum.png

The layout of the oscillator core, drawn from the GDS by ``scripts/layout_png.py``:

.. image:: figures/vco_core_layout.png

Open items and later work
-------------------------

The integer-mode jitter at the slow corner misses the specification's 10 ps (see the
table), and the oscillator gain at the hot crossing falls below the project's own 80 MHz/V
at both ends of the vctrl window. Both stand in ``signoff/pending`` with their recorded
attempts. The loop still keeps its phase margin at the hot crossing in the model.

A duty-cycle corrector at the output is later work. Until then the duty cycle rests on the
converter's latch, which takes one edge from each side of the tank.
