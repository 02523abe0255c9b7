Design review
=============

The plan was reviewed before any design work by three reviewers who had no
part in it. They were given only the requirements and the plan, and each
looked for one kind of failure: ordinary operation, limits and mode changes,
and budgets. They worked concrete cases through the plan by hand and with
small numerical models, ran no circuit simulation, and reported only faults
they could show with a failing case. Faults 1 to 10 below came from that
review, and their fixes are written into the plan. Faults 11 to 15 came from a
second review, a reading of the plan against the specification. The plan's
text predates them, so where the two differ the fixes given here apply. No
requirement or limit was eased.

Every fault has a case that must run in the project. The status column says
whether it does yet, and a case not built yet stands in the pending list under
``design_review_N``. Bench names are those of
the signoff configuration.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The search decided on an unsettled vgm. Against an 8-cycle wait, the
       vgm filter (time constant of at least 1.59 us) let a count see only 38%
       of a trim step, and the first band decision saw vgm at about 40% of its
       mid value. The search could climb to the top band and end in
       ``cal_fail`` on a good part.
     - serious
     - The ``fast`` input shorts the filter resistor (under 50 ns) during
       start-up and search and opens it at hold release, with its charge
       injection under a quarter trim step. The start-up wait is 100 reference
       cycles, which covers bias_start.
     - vgm_dac settling within 8 cycles with ``fast`` high (``vgm``). Bias
       start from ``en`` and from the supply ramp (``bias``). The vgm filter,
       its switch and the bias start-up in the model, with lock_time at every
       corner (``model``).
     - ``vgm`` (vgm_settle) and ``bias`` (bias_start) run at every corner.
       ``model`` carries the vgm filter, the ``fast`` switch with its
       measured charge injection and the bias start from ``en``, and prints
       lock_us at every corner and at hot and cold. With the filter left slow
       during the search, every start ends in ``cal_fail`` in the model.
   * - 2
     - phase_ok was never true at the slow corner or with the spread on. Up
       and dn last as long as the reset path (1.1 to 1.3 ns at ss), which
       failed a 1 ns limit at zero phase error. The MASH moves the divider
       edge by up to 2 ns, and lock was lost 3.84 us after the spread started.
     - serious
     - phase_err is judged on the XOR of up and dn with a 3 ns limit. It is
       latched, then read and cleared once a reference cycle.
     - PFD at zero and at 3.5 ns phase error at the three corners (``pfd``).
       Lock held with the spread on for two triangle periods without
       lost_lock (``logic``).
     - ``pfd`` (pfd_clear_at_zero, pfd_set_at_3p5ns, pfd_clear_at_2ns) runs
       at every corner and at the six crossings of ``make crossings``, with
       the flag counted from clk_fb (see L5). ``logic``: dr2_spread_held
       holds lock over two triangle periods with lost_lock clear, on the
       typical fit with the worst crossing's threshold.
   * - 3
     - The trim residual did not fit the vctrl window. A truncating search
       over 4% codes with a 1.56% count resolution ended up to 5.6% slow,
       putting vctrl at 1.30 to 1.60 V at 80 MHz/V, beyond the pump's 1.35 V
       compliance. The loop never locked and, because the code was not an end
       code, the sequencer waited forever without ``cal_fail``.
     - serious
     - A 5-bit trim of about 2% a code. vctrl is held at 0.4 vdd during the
       search because the residual is one-sided. Band steps count over 32
       cycles, and a 400-cycle lock timeout sets ``cal_fail``.
     - Targets swept across a band with the model at 80 MHz/V, the locked
       vctrl within 0.45 to 1.20 V, and the lock timeout (``logic``).
     - ``logic``: dr3_target_sweep (12 targets across a band at 80 MHz/V,
       locked vctrl 0.77 to 0.94 V) and dr3_lock_timeout (``cal_fail`` 400 to
       410 cycles after release, with cal_done cleared) pass against the
       model's typical fit.
   * - 4
     - The varactor never inverted inside the vctrl window. With its gates on
       the tank (0.7 to 0.9 V) and vctrl on source and drain, a channel needed
       0.69 to 0.83 V of gate drive at vctrl of 0.6 to 1.2 V, so Kvco was near
       zero. The reference paper's own connection gives a negative gain.
     - serious
     - The varactor gates are AC-coupled to the tank through cap_mim_m3_1 and
       biased from vvar through res_high_po, which puts the C-V midpoint mid
       window with a positive Kvco.
     - Kvco and its sign at vctrl of 0.45, 0.85 and 1.25 V at every corner
       (``tuning``).
     - ``tuning`` (kvco_045, kvco_085, kvco_125) runs at every corner, from
       a settled start (design failure "Tuning bench read the oscillator
       before it had settled"). The gain is positive everywhere and within 80
       to 160 MHz/V at typical, slow, fast and cold. At the hot crossing it is
       59.1 and 66.0 MHz/V at 0.45 and 1.25 V, below the own 80, and stays
       pending after eight attempts (row M4, design failure "Oscillator: Kvco
       at the hot crossing").
   * - 5
     - The jitter budget understated the oscillator. At -92 dBc/Hz at 1 MHz,
       the loop leaves 8.2 ps at 120 MHz/V and 9.7 ps at 80 MHz/V. That fails
       the 10 ps row at low gain and the 8 ps stretch row everywhere. The pump
       and filter resistor add about 1 ps, not 3.
     - serious
     - The oscillator target is -94.5 dBc/Hz at 1 MHz at the slow corner, with
       its flicker corner below the crossover, budgeted at 80 MHz/V (7.3 ps,
       7.6 ps in all). The 1 MHz bandwidth is the open-loop crossover, and the
       closed-loop -3 dB bandwidth is 1.56 MHz.
     - The jitter row at the slow corner from measured gain and noise, with
       the oscillator's noise shown by source (``model``).
     - ``model`` prints jitter_ps and each source's share at slow (estimate
       from the simulated ISF, device noise and measured loop gain). 10.60 ps
       on the extracted core at the searched codes, with the converter's
       estimated route load (CI run at ea5a2a8; 10.36 ps at 6c258c1 before
       the route load, 10.56 ps at ef2ccf8 at the earlier codes), after five
       recorded attempts on the schematic (design failure "Noise on vpair"),
       so the row is not met (pending).
   * - 6
     - The tuning range sat too low. A top of 1.40 GHz at typical, less 15%
       after extraction, gives 1.19 GHz, and the slow corner loses as much
       again, reaching 1.01 GHz against range_high's 1.10 GHz.
     - serious
     - The schematic covers 0.70 to 1.60 GHz at typical. The MMD's first cell
       must then reach 10% above the new top at each corner.
     - The typical sweep over bands and trims (``tuning``). range_low,
       range_high and divider_margin at every corner (``tuning``,
       ``divider``).
     - ``tuning`` (range_low, range_high, and the sweep at typical) and
       ``divider`` (divider_margin against the maximum it measures) run at
       every corner.
   * - 7
     - Turning the spread off pushed clk_out above 1.000 GHz. Stopping the
       MASH froze up to 2 VCO periods of phase error, a step that raised
       clk_out by 0.73 to 1.26% for 0.3 to 0.6 us, and stopping at the bottom
       of the triangle stepped the ratio from 19.9 to 20.0. spread_up allows
       0.05%, and locked stayed high throughout.
     - serious
     - Spread off takes effect at the top of the triangle. The MASH then stops
       on the first cycle whose running phase error is within 1/32 of a VCO
       period (see also 12).
     - Spread switched off at the bottom and at the top, held to spread_up
       (``model``).
     - ``model`` turns the spread off at the bottom of the second triangle and
       10 cycles before the first top, on the loop model at the corner's fit.
       The 1 us average stays at most 0.0042, 0.0040 and 0.0049% above
       1.000 GHz at typical, slow and fast (signoff sim of the model bench,
       model on the extracted core's fits), against 0.05% in spread_off_up.
   * - 8
     - Temperature drift after calibration pinned vctrl. The temperature
       coefficient of res_high_po moves the constant-gm bias, and a part
       calibrated at -40 C runs 4 to 8.5% slow at 125 C. vctrl pins at the
       pump's limit, lock is lost, and every relock knocks clk_out off
       frequency.
     - serious
     - vctrl_mon reports vctrl above 1.25 V or below 0.45 V. While locked, the
       sequencer steps the trim one code at a time toward mid window, and the
       slow vgm filter (about 16 us) keeps each step under 0.05% on clk_out
       (see also 11).
     - The oscillator moved from its fit at one temperature to the fit at the
       other with the spread on, with locked high and clk_out never above
       1.000 GHz (``logic``, where the tracking runs).
     - ``logic``: dr8_heating_typical and dr8_cooling_typical move the
       typical fit 8.5% slower and 9.3% faster over about 1.06 ms with the
       spread on. Both lock in band 3 at trim 21 and hold lock while the trim
       steps to 25 and to 16, with the 1 us average at most 1.000068 GHz and
       vctrl within 0.438 to 1.262 V. dr8_temperature_drift and
       dr8_temperature_drift_down move the plant between the cold and hot
       crossings' fits over 1.8 ms, 20 to 35% at equal codes because supply
       and passives move too, and hold lock (trim 21 to 8 in band 4, and 17
       to 30 in band 2, one code from the end). Clean-clone CI run at 6c258c1.
       On the fit table before its refit the hot-to-cold case lost lock at
       trim 31 (design failure "Temperature drift past the trim's end").
   * - 9
     - A stopped reference left locked high. With ref_clk stopped, dn stays
       high and vctrl falls at 1.8 V/us while the ck_ref logic freezes. When
       the reference returns, clk_out overshoots by 1.6 to 2.5% for about
       2 us with locked still high.
     - moderate
     - A watchdog in the ck_div domain drops locked and the pump's enable
       after three cycles without a reference toggle, and vctrl holds on C1.
       The sequencer resumes when the reference returns (see 14 for where).
     - ref_clk stopped for 2 us while locked (``logic``).
     - ``logic``: dr9_reference_stop (locked and the pump enable fall 8 to 9
       ck_div edges after the last reference edge, and the loop relocks at
       step 4) and dr9_resume_recalibrates pass against the model's typical
       fit.
   * - 10
     - clk_out carried the search trials. Calibration and every relock run
       the core up to the top band, up to 1.6 GHz at the fast corner, and
       clk_out passed that to a fabric timed at 1.0 GHz.
     - serious
     - clk_out is held low while locked is low, and the gate makes no pulse
       shorter than 45% of a period.
     - The gate's enable toggled at several phases of the clock (``gate``).
     - ``gate`` (row gate_pulse) runs at every corner, and the planted fault
       gate_wrong_edge must fail it.
   * - 11
     - Tracking ran ahead of the slow vgm filter. With 50 mV of hysteresis at
       120 MHz/V, a report clears only after a 6 MHz shift, but a 20 MHz trim
       code arrives with a 16 us time constant and gives 0.4 MHz in the 16
       cycles of a report. About six codes are issued before it clears, which
       settles about 120 MHz away and pulls vctrl down by 1 V, out of the
       monitor window and the pump's compliance. Tracking then overshoots the
       other way, or lock is lost.
     - serious
     - After each tracking step the monitor is ignored for at least five vgm
       time constants (about 4000 reference cycles), and then 16 new
       consecutive reports are needed for the next step.
     - A slow drift across each threshold (``logic``).
     - ``logic``: dr11_drift_high and dr11_drift_low pass. One step comes 18
       cycles after the report begins, and the next 4016 cycles after the
       first.
   * - 12
     - Turning the spread off could hang. At 20.000 the MASH input is zero, so
       the first accumulator's residue e1 is frozen and the running phase
       error is an integer minus e1. It comes within 1/32 of a period only if
       e1 lies within 1/32 of 0 or 1. With the default settings a triangle
       sums to 2097 x 640000 / 2^24 = 79.9942 periods, so e1 moves by 0.0058
       a triangle. Turn-off completes after one to five triangles, but never
       after 6 to 167 (after 86 triangles, 2.75 ms, e1 is 0.499).
     - moderate
     - While stopping, the MASH is fed a small downward fraction (2^-10)
       until the running phase error is within 1/32 of a period. It is then
       stopped and the fraction cleared.
     - Spread turned off after 86 triangles (``model`` and ``logic``).
     - ``model``: after 86 triangles at the default settings the stop rule
       waits 483 cycles and the MASH stops with p back at ratio 20 (the
       profile model alone, rows spread_stop_wait and spread_mash_stopped).
       The logic's turn-off after 86 triangles runs in Icarus against the
       model (``tests/test_spread_profile.py``) and stops after the same 483
       cycles.
   * - 13
     - The ck_div logic (MASH, triangle, watchdog) would be timed at 50 MHz.
       With the spread on the MASH selects ratio 16, a 16 ns cycle at
       1.0 GHz, and during band search ratio 20 at 1.60 GHz gives 12.5 ns,
       less at the fast corner. An 18 ns path through the three 24-bit
       accumulators meets a 20 ns constraint yet captures wrong data on every
       short cycle. The RTL bench and the d_cosim loop have no delays and
       cannot show it.
     - serious
     - ck_div is constrained to its shortest period, the smaller of 16
       periods at 1.0 GHz (spread) and 20 periods at the highest oscillator
       frequency at the fast corner (search), with the p outputs included.
     - The ck_div constraint with slack_slow and slack_fast (``flow``).
     - ck_div is constrained at 8.4 ns, 20 periods of the extracted core's
       2.376 GHz at fast, with a 2.7 ns output delay on p. The routed netlist
       has +0.254 ns of slack at slow and +0.080 ns at fast (``flow`` at
       372f554, stock flow on sky130hd), after the triangle profile's add was
       rebuilt (design failure "Spread profile too slow for the shortest
       ck_div period").
   * - 14
     - A reference pause during calibration resumed with unfinished codes.
       With the trim search at a trial code of 24 against a correct 17, a
       ten-cycle pause fires the watchdog, and resuming at step 4 releases the
       hold about 14% fast. The varactor can pull only 43 MHz from vhold down
       to 0.45 V, so the loop never locks, ``cal_fail`` is set after 400
       cycles with no retry, and clk_out stays low with a good reference.
     - serious
     - The sequencer resumes at step 4 only if calibration had completed, and
       restarts at step 1 otherwise. If lock then fails within 400 cycles of
       a resume, one full calibration is run before ``cal_fail`` is set.
     - A ten-cycle reference pause during the trim search (``logic``).
     - ``logic``: dr14_pause_in_trim_search passes. The sequencer restarts at
       step 1 and locks without ``cal_fail``.
   * - 15
     - The bias start-up bench did not test the start the sequencer uses. In
       use, vdd has been stable for milliseconds with the bias off when step 1
       raises ``en``. bias_start measured a 10 us supply ramp instead, which a
       start-up leg triggered by the moving supply passes even if it never
       starts from ``en``. The model took its start-up from that bench and the
       transistor loop starts from preset voltages, so nothing exercised the
       enable.
     - serious
     - The bias is also started from ``en`` on a settled supply at every
       corner, timing the currents, vhold and vvar. bias_start reports the
       slower of the two starts, and the model takes the start from ``en``.
     - Both starts at every corner (``bias``), and the start from ``en`` in
       the model (``model``).
     - ``bias`` runs both starts at every corner and at hot and cold.
       ``model`` takes the start from ``en``, inside the 100-cycle wait.

Review of the first loop
------------------------

The first transistor loop was read again as a design review, in three
readings side by side (the analog circuits, the benches and figures, the logic
and the CPU cost of the loop), each with short single-bench runs outside
signoff, and then one reading of the plan's changes. Findings R1 to R12 concern
circuits and benches, P1 to P5 the plan's own changes. Figures are schematic.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The frequency left the window at the crossings. The bias current ran
       from 5.7 uA (ff, -40 C, 1.89 V, high R and C) to 20.1 uA (ss, 125 C,
       1.71 V, low R and C), 3.5 to 1 against a trim of about 30% either way.
       The lowest setting ran at 1.147 GHz hot and the top reached only 1.016
       GHz cold, where band 0, trim 0 did not start.
     - serious
     - gm tracks a constant-gm reference, so the frequency goes as 1/(R C),
       and extra range goes into the band bank or a switched gyrator
       capacitor.
     - range_low, range_high and bias_start at the crossings hot and cold
       (crossings configuration), and the crossings make target.
     - ``crossings`` (range_low, range_high, bias_start, and own rows for
       coverage, trim folds and the tails' margin) runs at hot and cold.
       ``make crossings`` records the tuning, bias, vgm, pfd, pump,
       pump_match, vctrl_mon, gate and divider benches at six more crossings
       in the generated table "Corner crossings". The oscillator, bias, vgm,
       pump, monitor, gate and divider rows are met there, the gate's after
       the output converter's first stages became lvt (design failure "Output
       buffer: no clock at ss and -40 C") and the divider's after its static
       cell was mended (design failure "MMD too slow for the oscillator at ss
       and -40 C"; 10% at ss, 1.71 V, -40 C, low R and C, exactly the row).
       The phase_err flag, now counted from clk_fb, meets its window at all
       six (pfd bench at 9e61390).
   * - R2
     - Trim codes folded back at the slow corner. Trim 31 ran slower than
       trim 24 in several bands because the OTA2 tail had left saturation,
       and the overlap and range figures counted the fold as coverage.
     - serious
     - Tail headroom with 50 mV to spare at the top code, and range figures
       taken as extremes over every simulated point.
     - A tuning row counting the trim codes that do not raise the frequency,
       at every corner, and the tails' Vds margin printed (``tuning``).
     - ``tuning`` prints trim_folds (at most 0) and tail_margin (at least 50
       mV) at every corner, and range figures are extremes over every point.
       Met.
   * - R3
     - Extraction will take most of the top margin. 30 fF a side on cp/cn
       cost 6.5% at slow, and a moderate extraction took range_high from
       1.400 to 1.264 GHz. The schematic carried 5 fF on cp/cn.
     - serious
     - The Rf bank sits against OTA2's drains, the schematic carries wire
       loads estimated from that floorplan, and its top is 1.27 GHz or more.
     - core_range_high on the extracted core, and range_high with the layout
       in the loop.
     - Built. The drawn core's core_range_high, on the core alone with the
       converter as its load, is 1.795, 1.251 and 2.392 GHz at typical, slow and
       fast (``signoff run signoff/vco_core.toml --only spec`` at 2491905,
       extracted layout). In the loop's configuration the tuning bench's
       range_high is 1.790, 1.250 and 2.376 GHz (extracted, ``signoff sim`` at
       2491905), 12% under the schematic with estimated loads at slow. The
       extraction took Kvco first: the design failure "the extracted core lost
       half of its Kvco" records the cause and four attempts, after which every
       Kvco row holds on the extracted core.
   * - R4
     - The output duty cycle had no margin at the fast corner: 48.2% with no
       mismatch and 47.05% at the worst of twelve samples, from a single-
       ended chain of four stages.
     - serious
     - clk_out takes one edge from each side of the tank, through a latch set
       by one side and reset by the other.
     - duty and duty_mismatch from the buffer bench driven by the extracted
       core.
     - Built. clk_out comes from a latch that b3's rising edge sets and a3's
       resets. Driven by the extracted core at the search's codes, ``duty`` gives
       49.80% at typical, 49.45% at slow and 49.95% at fast, and its twelve
       mismatch samples at typical give 49.18 to 51.91% (``signoff sim`` at
       2491905, extracted core). Met.
   * - R5
     - The hold bench's stand-in load halved its figure. With the real pump
       and filter the hold settled in 1.97 us at typical and 2.87 us at slow,
       against the row's 2 us.
     - serious
     - Every bench loads its block with the next stage, and the hold path is
       mended.
     - bias_hold with the real ``cp`` and ``lpf`` (``bias``).
     - ``bias`` (bias_hold) holds the real ``cp`` and ``lpf``. vhold has its
       own resistor string and the pump's hold switch is 8 um wide. Met at
       every corner.
   * - R6
     - Own rows would pass a broken block. A pump at a twentieth of its
       current passed the 1 mV correction row, nothing held the pump current,
       the vgm time constant or the monitor thresholds, and the PFD reset row
       took the mean of up and dn.
     - moderate
     - Rows on the pump current, the vgm time constant and the thresholds,
       the reset pulse as the shorter of up and dn, and the first correction
       against the fall that the measured current predicts.
     - Those rows (``pump``, ``vgm``, ``vctrl_mon``, ``pfd``, ``loop``) and
       the circuit fault that moves a model row.
     - Rows pump_current (33.2 to 83.8 uA, derived from the model's margin
       and crossover rows), vgm_tau and vgm_tau_fast, vctrl_mon_high and
       vctrl_mon_low (nominal and 8 mismatch samples), pfd_reset_pulse as the
       shorter of up and dn, and loop_correction_ratio (measured over
       predicted fall, 0.7 to 1.3). The planted faults cp_weak_mirror and
       lpf_short_resistor.
   * - R7
     - The spur used the plan's 120 MHz/V, not the oscillator's 147 to 171
       MHz/V, about 2 to 3 dB optimistic.
     - moderate
     - The pump bench measures Kvco itself.
     - spur and spur_stretch at every corner (``pump``).
     - ``pump`` measures Kvco at the codes the search picks near 1.0 GHz, and
       spur and spur_stretch use it at every corner.
   * - R8
     - CI took 37 to 41 minutes against 30. Sixteen ngspice processes ran on
       8 cores, the loop bench's runs went one after another, and the d_cosim
       devices forced trtol to 1.
     - serious
     - The CPU budget of the plan, side-by-side runs capped at the free
       cores, and xtrtol with KLU in the transient loop decks.
     - The measured time of a clean-clone CI run, in the README.
     - Built. The ngspice runner starts runs beside a bench's first only on
       cores no other bench holds, the loop bench runs its settling run
       beside the transistor runs, KLU with trtol 7 is in the transistor
       decks, and the tuning, loop, model, logic and block benches were cut
       by runs and points. A clean-clone run at commit b1593ee took 25.8
       minutes on 8 cores and 134.6 CPU minutes (design failure "CI ran over
       its time").
   * - R9
     - The MASH missed the shortest ck_div period. Three chained 24-bit adds
       took 12.15 to 23.4 ns at the slow corner, against 11.1 ns.
     - serious
     - A pipelined MASH, one adder a stage, with the Python model following
       it bit for bit.
     - The MASH test against the model, and the flow's ck_div constraint (see
       13).
     - RTL part built: ``sscg_mash`` has one 24-bit adder a stage and the
       Python MASH follows it bit for bit (MASH test on Icarus). The flow
       times it at ck_div's 8.4 ns with slack at both corners (see 13).
   * - R10
     - The logic had no reset or crossing synchronisers, although locked
       ck_ref and ck_div edges coincide, and the MASH had no running phase
       error for the stop rule.
     - serious
     - A reset synchroniser in each domain and two-flop synchronisers on
       every crossing.
     - The Icarus reset test and the cases of the logic bench (``logic``).
     - Built. The Icarus reset test finds no unknown output bit, and
       logic_failures is 0 (``logic``). The bench's one listed miss is the
       spread case, which waits for the triangle profile.
   * - R11
     - The loop gain spread past the plan. The pump current followed the bias
       (28 to 100 uA over the crossings) and Kvco spanned 80 to 171 MHz/V,
       which put the crossover at 0.44 to 2.42 MHz.
     - moderate
     - The model's rows at every corner and crossing decide whether the pump
       current needs a trim of its own.
     - Phase margin of at least 45 degrees and crossover within 0.5 to 2 MHz
       (``model``).
     - ``model`` prints phase_margin, crossover_low and crossover_high at
       every corner and at hot and cold.
   * - R12
     - Noise on vgm is the second jitter source. vgm moves the frequency by
       2.16 GHz/V, 13 times Kvco.
     - moderate
     - A second pole or a larger capacitor in the vgm filter if the estimate
       asks for it.
     - Jitter at slow by source (``model``).
     - ``model`` prints the jitter at slow by source. On the extracted core
       (CI run at ea5a2a8) the vgm path gives 24.6% and the vpair path 28.1%
       of the jitter power, and the vgm filter takes twice its earlier
       capacitance at half the resistance. The row is not met at 10.60 ps
       (pending as sscg:spec:jitter).
   * - P1
     - The reference watchdog fired with the reference present. A toggle on
       every ck_ref edge, sampled on ck_div edges that the MASH moves by
       about 2 ns either way, was missed three times in a row thousands of
       times in 200,000 cycles.
     - serious
     - The toggle flips on every second ck_ref edge, and the watchdog fires
       after six quiet ck_div cycles.
     - ck_div edges carrying the MASH phase error with the clock-tree offset
       swept over 2 ns either way (``logic``).
     - ``logic``: p1_watchdog_offset passes (no false watchdog over the
       offsets). On a patched copy the planted fault
       watchdog_toggle_every_edge fails 8 of 9 offsets and gives
       logic_failures 11, so the fault is caught.
   * - P2
     - The added crossings would have pushed CI further past 30 minutes. A
       full tuning scan at two more corners adds 40 to 70 CPU minutes.
     - serious
     - A short tuning mode of about 20 points at the crossings, and the CPU
       budget of the plan.
     - The measured CI time.
     - The short tuning mode is built (1.6 and 2.0 CPU minutes at hot and
       cold). The clean-clone CI run with the crossings took 25.8 minutes
       (see R8).
   * - P3
     - A wider trim cannot add range at the slow corner, because the tail has
       no headroom for 1.6 times the mid current at 125 C.
     - serious
     - Extra range goes into the band bank or a switched gyrator capacitor,
       never the trim.
     - The tails' Vds margin printed by the tuning bench at slow.
     - ``tuning`` prints the tails' margin at the top trim code at every
       corner. 127 mV at slow. Met.
   * - P4
     - A ratio crossing bit by bit shows wrong ratios. A write from 19 to 20
       can show 16 or 23 for one ck_div cycle.
     - moderate
     - The ratio crosses with the spread settings' request and acknowledge.
     - A ratio written while locked (``logic``).
     - ``logic``: p4_ratio_write passes (every MMD load is the old or the new
       ratio). The RTL has no delays, so the case shows the handshake's
       order, not per-bit skew.
   * - P5
     - The spread stop can take up to 19 us with the 2^-10 fraction, 400
       cycles on average over 200 triangles.
     - note
     - Accepted. The turn-off case allows for it.
     - The turn-off case after 86 triangles with its wait printed (see 12).
     - ``model`` prints the wait, 483 cycles (9.7 us), held to 1028 cycles by
       spread_stop_wait. Over 200 triangles the profile model waits at most
       961 cycles and 398.6 on average (``tests/test_spread_profile.py``).

Review of the drawn core
------------------------

Once the oscillator core was drawn, extracted and back in every bench, the
design was read again in three readings side by side: the analog circuits
and the layout, the benches and the honesty of their figures, and the control
logic with its readiness for the flow. Findings L1 to L5 concern the logic,
M1 to M5 the model and the benches. The model figures below come from
``signoff sim`` of the model bench at a0f225f, one corner at a time, on fits
of the extracted core refitted at 8818d99, and the clean-clone CI run at
6c258c1 gave the same. The logic cases ran in the logic bench (RTL on Icarus
against the plant).

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - A reference that stutters left the sequencer in PAUSE for good. The
       reference stops, comes back for 4 to 6 edges and stops again, and
       ref_lost falls for a few ck_div cycles that the stopped ck_ref side
       never sees. ``ack`` stayed high, and the release waited for it to go
       low and high again. Only rst_n cleared it.
     - serious
     - The alarm crosses as a toggle that the ck_div side flips once for each
       new alarm, raised only once the last one was answered. The ck_ref side
       echoes it on ``ack`` once PAUSE, IDLE, LOST or FAIL has dropped cp_en
       and locked, and the alarm is released when the synchronised ``ack``
       equals it.
     - ``logic``: l1_stutter_12ns9, l1_stutter_16ns and l1_stutter_20ns
       (a 300 ns stop, 3 to 8 returning edges at four phases of ck_div, a
       second stop of 100 ns to 1 us), and l1_enable_cycle (enable written
       0 then 1 with the oscillator stopped by the bias and starting 1 us
       later). The handshake alone in ``tests/tb/sscg_watchdog_handshake_tb.sv``.
     - Every point relocks. On the old RTL 37, 40 and 48 of the 120 points at
       ck_div 12.9, 16 and 20 ns hung, and the enable case never relocked.
   * - L2
     - The divider's hooks could not make a down-spread, and the integer
       reached p one ck_div edge after it was set while the fraction took
       five. Switching 20 + 0 to 19 + (1 - 2^-24) left a lasting step of -4
       VCO periods, and switching back +4.
     - serious
     - The profile supplies one ratio code, RATIO x 2^24 less the triangle's
       offset. Its integer passes a four-stage delay line, as long as the
       fraction's path through the MASH, and a stopped MASH clears the line
       with it. The spread runs only while the sequencer reports lock
       (spread_allowed through two flops), and START waits for the spread to
       stop before any search or relock. Step, half period and ratio are taken
       at the top of each triangle.
     - ``tests/test_mash.py`` switches 20 + 0 to 19 + (1 - 2^-24) and back
       and holds the divider's accumulated phase against the requested ratio
       within one VCO period and 2^-12, the MASH's own quantisation over the run;
       the undelayed integer, planted in a copy, fails it with -4 periods.
       ``tests/test_spread_profile.py`` compares the RTL with the model every
       cycle over two triangles and a turn-off, and ``tests/test_logic_rtl.py``
       holds the search until spread_idle (a planted sequencer without the
       wait fails it). Cases 7 and 12 of the plan's review.
     - Met.
   * - L3
     - With the fraction tied to zero, synthesis folded the MASH away (242
       flops), so the flow would have timed no MASH.
     - serious
     - The fraction comes from the profile and the registers, so the MASH
       stays in the netlist, and the flow bench prints the flop count beside
       the slack, with ck_div at its shortest period and the crossings bounded.
     - The flow bench (``flow``).
     - The routed netlist keeps 564 flops (own row flow_flops, at least 400),
       with +0.254 ns of slack at slow and +0.080 ns at fast, no route
       violation and 4.30 mW at typical (``flow`` at 372f554, stock flow).
       The stop rule's path from the MASH's phase register to the delay
       line's clear is timed on ck_div, with 2.08 ns of slack at slow.
   * - L4
     - A reference pause overrode LOST and FAIL. In LOST with relock_en clear
       a glitch resumed and relocked against the register's setting, in FAIL
       it cleared cal_fail and recalibrated, and a FAIL from the lock timeout
       left cp_en high and the hold off.
     - moderate
     - A pause does not leave LOST or FAIL, and in both cp_en is low and the
       hold is on.
     - ``logic``: l4_pause_in_lost (relock_en clear) and l4_pause_in_fail
       (after a failed search and after the lock timeout).
     - Both pass. On the old RTL LOST kept the pump on and relocked after the
       pause, and both kinds of FAIL started a new search.
   * - L5
     - The RC-timed phase_err threshold sets at 2.0 ns at ss, 1.71 V, 125 C
       with low R and C, where the MASH moves the divider edge by up to
       2.02 ns, so lock windows would fail there with the spread on.
     - moderate
     - A threshold counted from clk_fb (the XOR of up and dn high over three
       rising edges), between 2 and 3 ns at every corner.
     - dr2_spread_held with the worst crossing's threshold (``logic``), the
       pfd bench at 2 and 3.5 ns.
     - The pfd bench, at eight phases of clk_fb and both signs, first sets the
       flag between 2.25 and 3.375 ns at the three corners and the six
       crossings (pfd bench at 9e61390, schematic), so it is clear at 2 ns and
       set at 3.5 ns everywhere. dr2_spread_held runs with 2.125 ns, the low
       end of the sweep's 0.125 ns step at the worst crossing, and holds lock
       (design failure "PFD phase_err threshold at the crossings").
   * - M1
     - The model bench evaluated the loop far below 1.0 GHz. It took the
       highest measured band at or below the target, band 0 and trim 31
       (771 MHz) at typical and 880 MHz at hot, so margin, crossover and
       lock_time came from those codes.
     - serious
     - The model bench takes its codes from the tuning bench's search, measures
       the bands either side of the chosen one and feeds the loop figures the
       tuning bench's centred-difference Kvco there.
     - ``model`` prints the codes and their frequency, held within the
       search's 3.6% step by search_offset; ``tests/test_model_bench.py`` has
       the nearest band just above the target.
     - Band 4, trim 14 at 0.9968 GHz (typical), band 12, trim 17 at 1.0038 GHz
       (slow), band 1, trim 16 at 0.9995 GHz (fast), band 2, trim 18 at 1.0053
       GHz (hot) and band 5, trim 15 at 0.9992 GHz (cold). Margin 54.1 to 59.7
       degrees and lock_time 13.92 to 14.34 us there.
   * - M2
     - step_agreement compares the model with a settling run whose oscillator
       is the model's own fit and whose divider is ideal, so only the PFD,
       pump and filter are compared.
     - moderate
     - A second agreement figure, the model's first ten cycles from the same
       preset and step against the ten transistor cycles, and the whole
       transistor settling run against the model on the same step.
     - An own row of 20% at every corner (``loop``); the whole run in ``make
       loop-transistors``, outside CI, held to the same 20%.
     - cycles_agreement 12.48, 6.75 and 14.57% at typical, slow and fast
       (clean-clone CI at 96487e2, extracted core), with the model started at
       the frequency that the run measured before the step (design failure
       "Ten transistor cycles against the loop model"). The whole settling run
       gave step_error_pct 8.32 and 11.27% at typical and slow (600 ns hold)
       and 14.98% at fast (150 ns hold), extracted core (table "Whole
       transistor loop at every corner").
   * - M3
     - The logic bench ran on committed fits that nothing compared with CI's,
       so a block change with a stale table still passed.
     - moderate
     - The model bench prints fit_drift_pct, the largest difference of its
       fresh fit from the committed section for that corner.
     - The own row fit_drift (at most 1%) at the five corners;
       ``tests/test_fits.py``.
     - 0% at every corner after the refit, 100% before it.
   * - M4
     - Kvco at the hot crossing lay outside the project's own window and on no
       list (65 and 71 MHz/V at the window's ends).
     - moderate
     - The crossings' tuning run prints Kvco at its codes and holds it to the
       own rows.
     - Kvco rows at hot and cold (``crossings``).
     - The short mode in the CI run at ea5a2a8 (extracted core with the
       converter's route load) gives 59.08, 82.06 and 65.98 MHz/V at hot
       (band 2, trim 18), so kvco_045 and kvco_125 miss there (pending as
       crossings:spec:kvco_045 and kvco_125), and 149.67, 106.76 and 118.41
       MHz/V at cold (band 5, trim 16). Before the route load (0087e10) hot
       gave 65.15, 89.61 and 71.12 MHz/V. Design failure "Oscillator: Kvco
       at the hot crossing".
   * - M5
     - Figures and records predated the drawn core: the crossings table ran on
       the schematic core, the converter's inputs lost the wire load of the
       route from the core, and the band capacitors' bleed resistors load bp
       and bn by about a tenth of OTA1's load conductance in band 15.
     - moderate
     - Rerun ``make crossings`` on the extraction, estimate the route from the
       floorplan and lengthen the bleeds.
     - The regenerated crossings table.
     - The bleeds (40 um, 5.6% of OTA1's load in band 15) and the route's 11 fF a side are
       built at 9e3815a. ``make crossings`` ran every block bench again at the six
       crossings on the extracted core with the output latch and the counted phase_err
       flag (scripts/crossings.py at a5e1a21), and every row is met there (tail margin at
       least 87.7 mV, gate pulse 48.42 to 49.67%). The route costs about 0.3 ps of jitter
       at slow and 4% of Kvco.

Review of the built specification
---------------------------------

Once every part of the specification was built, the design was read again in
three readings side by side (the analog blocks and the loop, the logic and its
flow, the datasheet and the records), and a clean-clone CI run was timed on a
second machine of the project's kind, where it ran 58.5 minutes and 385 CPU
minutes and failed on the model bench's time-out at slow. Findings A1 to A3
(the pump's static offset, the model's offset and the jitter's margin) belong to
the next step of the build order and are not listed here; they stand in the
pending list as review_A1 to review_A3, with Q4 as review_Q4. Q1 to Q5 were found in
the plan's changes. Rows still open stand in the pending list under the key in
the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix and what runs
     - Status
   * - C1, Q1
     - CI took 58.5 minutes and 385 CPU minutes on another host, with more
       jobs than cores and a settling run that drove 1 GHz edges that no row
       read.
     - serious
     - make test gives each run job slots of its own and runs beside a
       bench's first take only the cores of runs that have ended
       (``scripts/test_runs.py``, unit tests). The settling run holds clk_fb
       low, the model bench and the duty bench were cut (their failure notes
       give the figures).
     - Open (``review_C1``): the pfd bench, the ten transistor cycles and the
       tuning bench are uncut, the flow and loop cannot start first under the
       locked rows' order, and the recorded runs are not made.
   * - B1, Q5
     - With the spread on, RATIO 17 or 18 clamps p and turns the down-spread
       into an up-spread; nothing reports a clamp.
     - serious
     - RATIO 17 to 22 (20 to 22 with the spread), SPREAD's step and half
       period bounded, writes outside refused; STATUS bit 7 p_clamped,
       sticky on ck_div and synchronised. The profile testbench runs the RTL
       against the model at RATIO 17, 18, 20 to 22 and 27 open loop (910 and
       129 clamped edges at 17 and 18, none from 20 up).
     - Open (``review_B1``): the case through the registers in the logic
       bench is not written.
   * - B2
     - A stuttering reference turns the pump back on between its stops.
     - moderate
     - PAUSE waits for 16 clean reference cycles.
     - Open (``review_B2``): the stutter cases' bound on vctrl is not written.
   * - B3, Q2
     - A relock waits for the spread without bound when ck_div has stopped.
     - moderate
     - A one-shot clear of the profile, MASH and delay line from START; the
       handshakes keep the plain reset. The smoke testbench checks that the
       spread stops within ten cycles of START, and the planted patch
       ``sequencer_no_spread_clear`` fails it.
     - Open (``review_B3``): the logic bench's relock cases are not written.
   * - B4
     - Spread cases not run: settings during the stop rule, RATIO mid-triangle,
       reset mid-triangle, reference stopped with the spread on.
     - moderate
     - Cases in the logic bench.
     - Open (``review_B4``).
   * - B5, Q3
     - The logic's power rests on an activity guess, and its clock alone is over
       budget.
     - moderate
     - Clock gating of the spread's own flops (enable run or spreading) and the
       flow's own activity.
     - Open (``review_B5``).
   * - D1, D2
     - The datasheet misstates the spread's timing and ranges and gives no
       interface timing.
     - moderate
     - Spread timing, stop time, legal ranges and an interface-timing table
       from the SDC, with the flow's Liberty corners named.
     - Done in the datasheet.
   * - D4
     - The spread spectrum was drawn in 15.6 kHz bins under a 100 kHz caption,
       and single-corner figures stood under Typ.
     - moderate
     - Plot in 100 kHz bands, figures in their corner's column.
     - Done: tables and plots from the clean-clone CI run at 19b2927.
   * - D5
     - Stale failure notes and a long README.
     - moderate
     - Status lines on the superseded notes, the Kvco row at hot, a README that
       opens with a summary, and the history in its own note.
     - Done.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix and what runs
     - Status
   * - E1
     - Mismatch spread the bias current 0.58 to 1.36; some samples had no clock.
     - serious
     - Mn1 twelve times wider, K = 8, one wide Rs; converter's first taps three
       times wider; duty bench's sample rows.
     - Done.
   * - E2
     - A band one count fast was dropped; trim 31 at fast lost lock warming.
     - serious
     - Nearer of last slow and fast bands; four end-to-end drift cases.
     - Done.

Readings and checks
-------------------

One sentence of the specification is a reading, not a fault. We read
"down-spread takes the mean to 19.9" as the bottom of the triangle, so the
ratio runs from 20.000 down to 19.900 and back, with a mean of 19.950 and the
specification's depth of 0.5%.

The plan's filter values, the power of the clk_out load, the reference-spur
allowance against pump mismatch, the filter's MIM area and the settling of a
1 ns phase step were checked and found sound. The review did not show that CI
would take more than 30 minutes of CPU time. The first closed loop measured it:
the whole loop on transistors runs at about 1.8 s of CPU a simulated nanosecond,
so the settling run uses a behavioural oscillator and divider, as the
specification allows (see the design notes). With trtol 7 and KLU the whole
settling run from a 1 ns step later took 38.4, 24.2 and 71.1 CPU minutes at
typical, slow and fast on the extracted core (``make loop-transistors``, see
the design notes), and CI runs at 1.5 to 1.7 times a quiet machine's CPU, so CI
keeps the two runs and the make target records the whole run.
