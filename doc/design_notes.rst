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
     - constant-gm beta multiplier (K = 8) whose gm device is the OTA input device, twelve units wide,
       with one wide res_high_po, lvt cascodes and a start-up leg, three current sinks, and
       vhold and vvar (about 1.5 V) from res_high_po strings
   * - ``vgm_dac``
     - 5-bit current DAC of long pfet units into a diode of two tail units, then a
       1.05 MOhm res_high_po and MIM filter shorted while ``fast`` is high, and the
       untrimmed pair bias vpair behind a 4.2 MOhm filter shorted the same way
   * - ``vco_core``, ``vco_ota``, ``vco_rf_bank``, ``vco_varactor``
     - the gyrator-C oscillator (see the note "Oscillator core")
   * - ``cml2cmos``
     - AC-coupled self-biased lvt inverters, an antiphase latch, a two-flop enable
       synchroniser, and an output latch that b3's rising edge sets and a3's resets, so
       that clk_out takes one edge from each side of the tank
   * - ``mmd_cell_tspc``, ``mmd_cell``
     - Vaucher 2/3 cells, the first in TSPC logic
   * - ``pfd``
     - two kit dfrbp_1 flip-flops, a nand2 and a dlygate4sd3 reset path, XOR-cell drivers,
       and the phase_err flag: three dfrtp_1 count clk_fb's rising edges while up and dn
       differ, and a fourth latches the third until clear
   * - ``cp``
     - 50 uA current-steering pump with a dummy branch held at vctrl by two small OTAs
   * - ``lpf``
     - 22.6 kOhm res_high_po, fourteen MIM plates for C1 and one for C2
   * - ``vctrl_mon``
     - two comparators with about 40 mV of hysteresis at 1.25 V and 0.45 V

The parents ``mmd`` and ``sscg_analog`` only wire these together. The transistor runs use
the whole control logic ``sscg_logic`` through ngspice's d_cosim on Icarus. A simulation
wrapper writes manual mode and the preset band, trim and ratio codes through its register
port after each reset, so the sequencer starts at the hold release with those codes. Every
logic output reaches the analog blocks through a kit buf_2.

Changes from the 0.13 um reference
----------------------------------

The oscillator follows "An Active Inductor-Based VCO With Wide Tuning Range and High
DC-to-RF Power Efficiency" (Section II.B, Fig. 4). Four things change in the port to
SKY130.

**The OTA cutoff frequency is lower.** At the OTA's bias (8.5 uA/um, gm/ID 14) the gm/ID
tables give fT of 28.6 GHz for nfet_01v8 at L 0.15 and 35 GHz for nfet_01v8_lvt. An OTA
loaded by the next one cuts off at 7.9 GHz, and with the gyrator capacitor at 2.2 GHz. The
first-cut core topped out at 1.74 GHz at typical, against the 3.72 GHz of the reference, so the whole
range sits about a factor of two lower. A plain resistor-loaded pair replaces the
reference's feedforward-regulated OTA, because at 1 GHz the pair has enough bandwidth and
its loads set the common mode without a loop.

**nfet_01v8_lvt is used where speed needs it.** Only the OTA input pairs are lvt. They set
the gyrator's speed, and their 0.1 V lower threshold keeps the tail in saturation at the
slow corner. With nfet_01v8 there, the tail fell into triode above mid trim at slow and the
trim stopped raising the frequency. The cross-coupled pair, the tails and the varactors are
nfet_01v8.

**A switched res_high_po feedback bank gives the coarse bands.** The reference tunes Rf
continuously with a MOS in parallel. Here each side of Rf is a fixed leg with four binary
legs switched by pfets, because the gyrator nodes sit near 1.3 V, where an
nfet switch would barely turn on. A larger Rf raises the inductance, so band 0 is the
slowest.

**A Vgm transconductance trim sets the fine bands.** The frequency follows the OTA gm, and
gm spreads over corners, so the 5-bit trim moves the OTA tail current from 0.75 to 1.23
of its mid value and the search picks the code on each part.

Closing the loop
----------------

We closed the loop in four steps, each on the same filter of kit devices.

1. **Behavioural loop** (``bench/loop_behavioural.sp``, bench ``loop_behavioural``). The
   oscillator is a phase integrator at the planned 120 MHz/V, the divider a phase
   comparator at ratio 20, the PFD XSPICE flip-flops with a 250 ps reset and the pump a
   50 uA source, with the ``lpf`` cell of res_high_po and cap_mim_m3_1. A 1 ns reference
   shift settles to 3 ps at typical, 9 ps at slow and 1 ps at fast after 4 us, and vctrl
   comes back to the preset 0.85 V. This confirms the loop numbers and stays as the fallback deck.
2. **Settling run** (bench ``loop``, run ``settle``). The reference buffer, bias, PFD,
   pump, filter, vctrl monitor and the logic on Icarus are transistors and RTL. The
   oscillator and divider are behavioural, with the oscillator's frequency against vctrl
   fitted (a parabola through 0.45, 0.85 and 1.25 V) to the tuning bench at the codes
   that the bench finds at that corner. The divider reads the ratio from the logic's p
   outputs. Its first edge comes three quarters into its period, and two reference
   pulses clear the PFD before the pump turns on at 15 ns, so the PFD pairs the right
   edges from the start. The reference is then 1 ns late on the compared edge at 25 ns.
   The run lasts 2 us and gives lock_phase_ps and the step response that the model is
   compared with (step_agreement).
3. **Ten cycles on transistors** (bench ``loop``, run ``cycles``). Every block is a
   transistor circuit, with the logic on Icarus through d_cosim. The tank is kicked
   apart about its resting level from an operating point. A 25 ns run with the pump off
   measures the whole loop's frequency, and the ten cycles start at the vctrl where the
   tuning fit, scaled through that point, gives 1.0 GHz. The run pauses at the first
   divider edge after 6 ns, and ``alter`` places the reference 1 ns after that edge and
   the pump enable. It shows the divider count (20 oscillator cycles in every reference
   cycle) and the first correction against the fall that the measured dn current and
   filter predict, and gives power_mw. The loop model then runs the same ten cycles from
   the same preset and step (cycles_agreement), with the tuning bench's centred-difference
   Kvco at the loop's codes and the preset, the measured pump and filter, and the settling
   run's PFD reset. Unlike the settling run's, this oscillator and divider are not the
   model's own, so a wrong Kvco, vgm or divider shows. In CI the ten cycles and the
   model's same ten cycles go to ``lock_transient.csv`` for the datasheet's lock plot.
4. **Whole settling run** (bench ``loop --whole``, run ``whole``). Every block is a
   transistor circuit, with the extracted core and the logic on Icarus, from preset codes
   and voltages to settled lock. It starts as the product does: ``fast`` stays high for
   600 ns with the tank running, so that the DAC's outputs settle, and then falls, as the
   sequencer drops it at the hold release. A run with the pump off from the same start
   (``free``, 620 ns) measures the frequency over its last 15 ns and
   places the preset vctrl as in step 3. The run then pauses at a divider edge, and the
   reference comes 1 ns late on the next one. Once a reference cycle, a quarter period
   after the reference edge, ngspice takes the phase error of the last divider edge against
   the last reference edge. The run stops when the last 20 errors lie within 20 ps, and
   fails after 120 cycles. A ten-cycle window is not enough, because ten cycles on the
   overshoot's crest can lie within 20 ps while the error is still 200 ps out. The bench
   prints lock_phase_ps (worst of the last ten cycles), settle_cycles, step_error_pct (the
   loop model on the same step from the same preset over the whole run, with the inputs of
   step 3 and this run's PFD reset), cycles_agreement_pct (its first ten cycles), the
   counts over the run, correction_ratio (first correction) and power_mw, and writes
   ``lock_transient.csv``.

The whole loop's oscillator ran 2 to 3% below the tuning bench's fit in the ten-cycle
run (0.9706 GHz at typical where the fit gives 1.0000 GHz, loop bench, extracted core,
clean-clone CI run at 31e3e17). The tank's start pulls vgm 2 to 3 mV below the DAC's level,
and the ten-cycle run drops ``fast`` 5 ns into the run, before the DAC has made that up, so
vgm's 11 us filter holds the error through the run, and a longer run chases a slow frequency
ramp. In the chip ``fast`` stays high through the calibration. With ``fast`` held high for
150 ns the same deck ran within 0.3% of the fit at all three corners (design failure "Whole
loop's oscillator ran 2 to 3% below the tuning fit"), so the tuning bench's core sits at the
DAC's levels, which are the levels in lock. In the whole run at typical (``make
loop-transistors`` at bc3d2f1, extracted core) the run with the pump off rose from 0.981 to
1.000 GHz over the first 90 ns with ``fast`` high, ran 0.15% above the fit at the fit's lock
voltage, and the preset sat at 0.863 V, where the ten-cycle run at the same codes started at
1.131 V. After the step the error crossed zero at the 14th cycle, overshot to 279 ps at the
26th and fell with the filter zero's time constant of about 30 cycles, as the model does
(step_error_pct 9.14), to 66 ps at the 89th.

In the ten-cycle run the model starts at the frequency that the run measured over the
12 ns before the step, since the scaled fit that sets the preset leaves the oscillator
about 0.1% off lock, and the bench prints both offsets beside cycles_agreement (design
failure "Ten transistor cycles against the loop model"). What is left of the difference
is mostly the pump's charge per pulse, which loop_correction_ratio puts 13 to 16% under
its DC current times the PFD's pulse, and which the model does not carry.

Where each run serves
~~~~~~~~~~~~~~~~~~~~~

The specification lets two runs serve in place of the whole settling run where that takes
over 30 minutes of CPU a corner. ``make loop-transistors`` ran the whole run once a corner
(``loop --whole``, extracted core, one ``signoff sim`` a corner, two at a time on a machine
shared with other work). Typical and slow ran at 5471353 with ``fast`` held for 600 ns, as
the loop bench now sets it, and fast at bc3d2f1 with 150 ns:

.. list-table:: Whole settling run, ``make loop-transistors`` (extracted core)
   :header-rows: 1

   * - Corner
     - ``fast`` held (ns)
     - CPU of run ``whole`` (min)
     - settle_cycles
     - lock_phase_ps
   * - typical
     - 600
     - 38.4
     - 87
     - 70.92
   * - slow
     - 600
     - 24.2
     - 51
     - 93.40
   * - fast
     - 150
     - 71.1
     - 114
     - 22.53

The runs with the pump off add 2.4 to 9 minutes. With 150 ns held, typical took 27.0 and
slow 17.1 minutes, at 0.84 and 0.86 s a simulated ns, and fast ran at 1.74 s. CI runs at
1.5 to 1.7 times the CPU of a quiet machine, and the loop bench must stay within about 25
minutes of wall time at a corner, so the whole run would have to take under about 15
minutes to serve in CI. No corner does, and fast takes over the 30 minutes that the
specification allows even on a quiet machine. CI therefore keeps the settling run and the
ten cycles at every corner (``WHOLE_RUN`` in the loop bench), and the bench prints which
run its lock figures come from. ``make loop-transistors`` runs the whole run at typical,
slow, fast and the two crossings whatever CI does, and records its figures, failures
included, in "Whole transistor loop at every corner", with a plot of each corner's
transient against the model (``doc/figures/loop_transistors.png``).

With ``fast`` held for 150 ns the slow corner stopped at 105.50 ps, over the 100 ps of
lock_corners, on a drift of about 1 ps a cycle that the DAC's filters let through after the
short hold. Held for 600 ns the error stays within 92 to 93 ps from the 33rd cycle on
(design failure "Whole transistor loop at slow stopped on a drift"). That static offset is
larger than the model's (49 ps and falling) and the CI settling run's (54 ps), and we have
not yet found why. The crossings hot and cold have not been run, and their columns of the
table are empty.

.. list-table:: Closed loop, bench ``loop`` (schematic, clean-clone CI run at commit b1593ee)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Codes found (band, trim)
     - 3, 16
     - 9, 16
     - 1, 12
   * - Fitted gain at 0.85 V (MHz/V)
     - 111.7
     - 123.5
     - 94.6
   * - Residual phase error, last ten cycles of ``settle`` (ps)
     - 41.2
     - 47.2
     - 24.0
   * - Locked vctrl, ``settle`` (V)
     - 0.829
     - 0.885
     - 0.819
   * - Step response against the model, largest difference (% of the step)
     - 4.45
     - 4.16
     - 8.25
   * - Oscillator cycles a reference cycle, ``cycles``
     - 20
     - 20
     - 20
   * - Fall of vctrl 10 ns after a 1 ns late reference, ``cycles`` (mV)
     - 20.7
     - 21.5
     - 19.7
   * - Analog power in lock, ``cycles`` (mW)
     - 7.92
     - 8.28
     - 7.72

What each step changed:

- From the behavioural loop to the settling run, the residual error grew from 1 to 9 ps
  to 24 to 47 ps in the run above. Most of it is the pump's static offset (-32 ps at
  typical, ``pump``), which the behavioural pump does not have. The locked vctrl moved
  from the planned 0.85 V to the fitted lock voltage (0.82 to 0.89 V).
- The first settling run ran the wrong way for ten cycles, because the pump took 300 ns
  to restart after ``en`` (design failure "Pump restart after en"). The pump now keeps its
  mirrors running and steers both currents into the dummy when stopped.
- The first loop decks put the bench's tie cell on the wrong pins, which left ``hold``
  high, so vctrl sat on vhold. The tie cell now has its kit pin order.
- With the whole loop on transistors, the operating point could take the beta
  multiplier's zero-current state, and the start-up leg then spent about 150 ns in the
  run. The loop decks now preset the bias nodes from an operating point of the bias
  alone, as the specification allows a start from preset voltages.

The swaps were made in these two groups (the blocks around the pump, then the oscillator
and divider), not one block at a time.

Design failures
---------------

Each failure met on the way has a short note in ``doc/failures/`` with its cause and fix.
