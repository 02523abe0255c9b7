Model bench over its time-out at the slow corner
================================================

What failed
-----------

On a slower host of the same kind, the model bench at the slow corner passed its 20-minute
time-out, so every model row at slow had no value. In the clean-clone run at 96487e2 the model
benches logged 29.7 minutes of ngspice CPU over their five corners.

Cause
-----

Two runs took most of the CPU. The PFD deck for ``phase_err_delay_s`` and
``phase_err_margin_s`` ran 83 reference cycles (1.66 us) with clk_fb at 1 GHz at every corner,
110 to 191 s of CPU. clk_fb's edges are most of that, because the same deck with clk_fb held
low took 38 s against 128 s at typical. At slow the noise estimate added its three kick runs
(108, 111 and 67 s) and the slope runs (53 s), and when other jobs held the other cores all of
them ran one after another on the bench's own core.

Fix
---

The counter deck now steps clk_fb's phase by 50 ps instead of 25 ps, so it runs 43 reference
cycles, and it runs beside the core search and the other blocks' decks. Its two figures moved
within a step (note "Loop model", section "Block fits"), and the fit table was generated
again. The noise estimate's transients use KLU, its first kick comes at 12 ns instead of
20 ns, and its slope runs are split into decks of three that can run side by side. The
jitter moved from 10.60 to 10.59 ps (note "Random jitter estimate").

A 1 ns step limit in the counter deck instead of 100 ps was tried first at typical. It saved
only 13% of the run's CPU and cleared one flag of the early sweep, which moved the margin from
0.197 to 0.222 ns, so it was dropped. The flags sit close to their phase boundaries, and any
change to the deck's time steps can move one.

Benches run alone with ``signoff sim`` and ``SSCG_CORES=1``, CPU of signoff and every process
it started (``/usr/bin/time``), ngspice CPU as the bench logged it, load average at the start:

.. list-table::
   :header-rows: 1

   * - Corner
     - before (9a327ef): CPU, ngspice, wall
     - after (30371bd): CPU, ngspice, wall
     - load before, after
   * - slow
     - 580 s, 551 s, 9:38
     - 344 s, 324 s, 4:46
     - 0.8, 3.0
   * - typical
     - 210 s, 190 s, 3:29
     - 137 s, 119 s, 2:16
     - 2.4, 0.7
   * - fast
     - 260 s, 244 s, 4:19
     - 170 s, 151 s, 2:49
     - 3.9, 2.9
   * - hot (crossings)
     - 187 s, 170 s, 3:06
     - 147 s, 126 s, 2:27
     - 2.5, 2.2
   * - cold (crossings)
     - 262 s, 244 s, 4:21
     - 210 s, 191 s, 2:16
     - 2.0, 2.0
   * - all five
     - 1499 s, 1399 s
     - 1008 s, 911 s
     -

The after runs at typical, fast, hot and cold ran with 30371bd and the documents of the next
commit, which change no code. Their only moved figures are the two counter figures, the
fit drift against the old table (3.1% at typical, 9.1% at slow, 15.3% at fast and cold, 16.3%
at hot, before the table was generated again) and, at hot, the lock with the bias started at
once (14.06 to 14.04 us). The side-by-side runs found a free core at cold, so its wall time is
shorter than its CPU. The counter deck still takes 58 to 119 s of CPU a corner after the fix,
the largest single run outside the slow corner. No CI run has been made with these changes.
