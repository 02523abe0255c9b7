CI ran over its time
====================

What failed
-----------

A clean-clone CI run took 37 to 41 minutes on 8 cores, against the plan's 30,
and 209 minutes of CPU. A machine with 2 cores would need about 105 minutes
for that CPU alone, too close to CI's limit of 120.

Cause
-----

signoff runs each bench at each corner as one job. It runs as many jobs at
once as it has cores (``-j``, every core by default), starts the next one as
soon as one ends, and hands a job nothing but ``OMP_NUM_THREADS=1``. We saw
this with a throw-away configuration of ten command benches that only slept:
eight jobs ran at a time by default and four with ``-j 4``, each new job
starting as another ended. A bench can therefore count on one core only.

The tuning bench started four ngspice runs at each corner on top of that, so
16 processes shared the 8 cores and every bench's wall time stretched. The loop
bench ran its settling run, the run with the pump off and the ten transistor
cycles one after another, and each of them crawled, because ngspice drops
trtol to 1 for the d_cosim devices.

Fix
---

The ngspice runner has one way to run jobs side by side. The cores are a pool
of lock files in the machine's temporary folder. A bench holds one for as long
as its process lives, and a run beside its first starts only on a core that it
can lock, otherwise it waits for the bench's own core. When signoff fills
every core, each bench runs its jobs one after another, and as the run drains
the long benches spread out. ``SSCG_CORES`` caps the pool, for a machine that
is shared.

The loop bench runs its settling run beside the two transistor runs, and the
divider bench runs its grid trials side by side. The transistor decks run with
``set xtrtol=7`` and KLU. The settling deck takes KLU alone, because its
behavioural divider edge is a step placed at time points, and trtol 7 let the
steps spread to the 50 ps limit.

Figures of the loop bench at typical, each from one ``signoff sim`` run while
other work loaded the machine (load average 7 to 10 on 8 cores), so its CPU
minutes are higher than on a quiet machine:

.. list-table::
   :header-rows: 1

   * - Loop bench
     - lock_phase_ps
     - count min / max
     - fall of vctrl (mV)
     - power_mw
     - CPU min
     - wall min
   * - runs one after another, trtol 1 (3-bit core)
     - 30.37
     - 20 / 20
     - 20.00
     - 7.722
     - 29.2
     - 37.1
   * - runs side by side (3-bit core)
     - 30.37
     - 20 / 20
     - 20.00
     - 7.722
     - 30.9
     - 25.1
   * - trtol 7 and KLU in all three decks (3-bit core)
     - 53.41
     - 20 / 20
     - 20.12
     - 7.722
     - 15.9
     - 10.6
   * - KLU alone in the settling deck (4-bit core)
     - 30.22
     - 20 / 20
     - 19.98
     - 7.138
     - 18.4
     - 11.4
   * - the same, with the whole logic top through d_cosim
     - 30.12
     - 20 / 20
     - 20.01
     - 7.411
     - 29.1
     - 19.9

The settling deck alone, run three ways from one deck, took 630 s of CPU with
trtol 1, 509 s with KLU (both 30.37 ps) and 445 s with trtol 7 and KLU
(53.41 ps). The runs with the pump off (90 ns) and the ten cycles (274 ns)
took 114 s and 310 to 330 s with trtol 7 and KLU, 1.1 to 1.3 s of CPU a
simulated nanosecond on the loaded machine.

With the whole logic top the settling run became the longest part of the
bench (972 s of CPU at typical and 894 s at slow, against 569 s with the
preset top), and at slow it needs most of its 3 us, since the phase error
stays under 100 ps only after 120 reference cycles. trtol 7 does not pay
there: over its first 600 ns it cut the CPU from 186 s to 133 s but put the
divider edges up to 42 ps off, and with a 20 ps step limit the edges came
within 17 ps at 346 s. The oscillator search before the runs costs about
2 minutes of CPU, and its single points gain nothing from batching, because
each ngspice run starts in under a second and a point's transient takes about
10 s.

This is still over the plan's budget. The loop bench took 29.1 minutes of CPU
at typical and 26.4 at slow on the loaded machine, against 35 for its three
corners, and the divider bench 14.6 at typical, most of it in its two grid
trials of about 7 minutes each.

Loop bench after the settling and preset fixes
----------------------------------------------

The loop bench was then cut by runs, with each row still measured by the same run. The
settling run lasts 2 us instead of 3 us, since its phase error comes within 100 ps by
cycle 37 to 70 of 100. The separate PFD deck for the model is gone, because the model
takes the reset pulse from the settling run's own up and dn. The run with the pump off
lasts 25 ns instead of 90 ns, and the ten cycles start after a 6 ns warm-up instead of
60 ns. The transistor runs use a 30 ps step limit, whose ten phase errors stay within 5 ps
of a 20 ps run. The trim is found by a secant in three codes or fewer, and the two Kvco
points of the search are gone.

Figures of the loop bench at typical from ``signoff sim`` (schematic), CPU seconds by run:

.. list-table::
   :header-rows: 1

   * - Run
     - before (at 4504477, load 6.6)
     - after (at 6543fd5 with main's faster tuning points, load 3.8)
   * - tuning points
     - 88 (11 runs)
     - 23 (6 runs)
   * - pump off
     - 173 (90 ns)
     - 31 (25 ns)
   * - ten cycles
     - 585 (274 ns)
     - 293 (about 245 ns)
   * - settling
     - over 861 (3 us, stopped before its end)
     - 528 (2 us)
   * - PFD deck for the model
     - 97 (in an earlier run)
     - none
   * - whole bench, CPU and wall
     - over 1800 s, over 18 min
     - 883 s, 9.3 min

The settling run is now the longest part and sets the bench's wall time, and the bench
is still over its share of the plan's budget. Against a settling run with a 20 ps step
limit (400 ns at typical), the phase-error samples moved by up to 4 ps at 50 ps, 20 ps at
100 ps, 17 ps at 200 ps, 26 ps with bypass and 60 ps with trtol 7, so the 50 ps limit holds.
A 1.6 us run cut about a fifth of its CPU, but at fast the error came within 100 ps only 17
cycles before the end.

The whole run
-------------

The tuning bench, the model bench, the logic bench and the pfd, pump and divider benches
were cut as well, each by runs and points with its rows measured the same way (their
figures are in the commit messages and in the notes "Tuning bench read the oscillator
before it had settled" and "Calibration-failure case faster than the reference watchdog").
A clean-clone run of ``.ci/run`` at commit b1593ee, with an empty HOME and a read-only copy
of the locked limits beside the clone, then took 25.8 minutes of wall time on 8 cores and
134.6 CPU minutes (520% of a core on average), within the plan's 30 minutes and 200 CPU
minutes. Its sign-off of the main configuration took 17.4 minutes for the rows and 4.8 for
the planted faults.

The drawn core
--------------

CI went over again once the benches simulated the extracted core and the duty bench came
in. A clean-clone run of ``.ci/run`` at commit b18e66f took 39.8 minutes of wall time on
8 cores and 209.6 CPU minutes (526% of a core), against the plan's 30 and 200. Its sign-off
of the main configuration took 25.2 minutes for the rows and 9.4 for the planted faults.
The ngspice CPU of that run's benches was 59 minutes for the loop, 27 for tuning, 23 for
the model, 22 for duty (three corners and twelve mismatch samples), 10 for the divider and
5 for the pump, with 12 more in the crossings configuration.

The extraction alone made each core simulation about 2.7 times slower, because Magic lists
each finger as a transistor of its own. Merging the fingers (design failure "the extracted
core lost half of its Kvco") won most of that back, but the 733 extracted capacitors and the
duty bench's fifteen runs remain. The configurations also run one after another, so the
crossings run does not overlap the main run's single-core tail. This is not mended yet: the
long loop run at fast and the model's noise estimate at slow, which the lpf fault repeats,
set the wall time.

Faults, configurations side by side and the start order
--------------------------------------------------------

The planted filter fault used to rerun the model bench, its noise estimate at slow included,
at every corner. It is now aimed at loop_gain_margin, a row of the ``loop_gain`` bench
(note "Loop model", section "Rows"), which measures the pump and the filter in a few seconds
a corner. With the patch applied to a copy of the tree, that bench gave a margin of 11.8
degrees at typical against the 58.8 of the clean tree, so the row fails as it should.

The Makefile now runs the three configurations side by side. sscg gets all cores but two as
jobs (``-j 6`` on 8 cores), and crossings and vco_core get one each. Once the smaller runs
end, their cores go back to the pool from which sscg's long benches start their side-by-side
ngspice runs. Each run's log is kept in ``build/logs`` and printed whole when the run ends,
and ``make test`` runs the 44 s of unit tests beside the sign-off. A
fault's copy of the project takes ``build/signoff`` with it. A throw-away configuration
whose fault copied that folder 15 times while another process created and deleted files in
it met no error, so the runs can share ``build``.

The divider bench runs the bar alone (1.10 times the oscillator's maximum). The second grid
step at 1.50 times cost about as much as the first and only raised the printed lower bound
from 10 to 50%. Note that the divider's trials had run one after another since commit
056793c, and not side by side as the section "Fix" says, because a step past the first
failure does not count.

signoff starts a configuration's jobs in the order of its rows, the included locked rows
first, whatever the order of the ``[[bench]]`` tables. We saw this with a throw-away
configuration of three command benches that only logged their start. In the locked limits of
sscg the loop's first row follows those of tuning, divider, bias, duty, model and pump, so
the loop's three jobs come after 30 others, some 70 CPU minutes of work in the CI run's
terms. Most cores are still held then, and a loop job that finds none free runs its settling
run and its transistor runs one after another, 12 to 13 minutes at a corner here against
under 8 on two cores. This still sets the wall time and is not mended here, because only the
owner of the locked limits can put the loop's rows first.

Benches measured with ``signoff sim``, one bench at one corner, while other work loaded the
machine (load average 2 to 8 on 8 cores), and with ``SSCG_CORES`` giving the cores that the
bench could use. CPU is that of signoff and all its children. The loop and the benches with
the core are on the extracted core, the others on schematics:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Commit
     - Cores
     - CPU (s)
     - Wall (m:s)
   * - tuning
     - typical
     - 0b51ab7
     - 1
     - 321
     - 4:08
   * - divider, bar and 1.50
     - typical
     - 0b51ab7
     - 1
     - 147
     - 2:28
   * - divider, bar alone
     - typical
     - 76be942
     - 1
     - 56
     - 0:56
   * - duty, nominal
     - typical
     - 0b51ab7
     - 1
     - 58
     - 0:58
   * - loop
     - typical
     - 0b51ab7
     - 2
     - 805
     - 7:34
   * - loop
     - slow
     - 59f6085
     - 2
     - 681
     - 9:01
   * - loop
     - fast
     - e04954a
     - 2
     - 744
     - 7:47
   * - model
     - typical
     - 6f8c37f
     - 2
     - 92
     - 1:25
   * - model, with the noise estimate
     - slow
     - 6f8c37f
     - 2
     - 368
     - 3:54
   * - pump
     - typical
     - 6f8c37f
     - 1
     - 46
     - 0:45
   * - loop_gain
     - typical
     - c825d5c
     - 1
     - 4
     - 0:06
   * - gate, pfd, logic_cosim, vgm, bias, loop_behavioural
     - typical
     - 6f8c37f
     - 1
     - 26, 18, 18, 8, 5, 4
     - under 0:30 each

The bar trial alone took 42 s of CPU against 68 s in the first divider run, so the machine's
load moves these figures by a third or more. In the loop the settling run took 404, 299 and
277 s of CPU at typical, slow and fast, the ten transistor cycles 316, 309 and 390 s, the
run with the pump off 43, 41 and 50 s, and the code search about 32 s. At slow the second
run waited over two minutes for a core that other work held, hence its longer wall time.
Each duty job is a band and trim search of nine single-point runs (about 35 s of CPU, 1.5 s
of each being the kit's load and operating point) and the 12.7 s duty run, and the duty
bench has fifteen of them. The model's noise estimate is most of its CPU at slow.

The CI run at b18e66f spent about 1.5 times the CPU of these runs on the same benches (59
minutes against 37 for the loop's three corners, 22 against 14.4 for duty's fifteen jobs, 10
against 7.4 for the divider). The model bench's three corners take about 550 s here, and its
23 minutes in that run fit the rows and the fault's reruns together, so the fault now saves
about 12 CPU minutes. The divider's second step saves about 4, and the loop_gain bench with
its fault adds under half a minute. We therefore expect about 194 CPU minutes from a
clean-clone run with these changes, before the spread run that the model bench still lacks
adds a few more.

The run at b18e66f took its 39.8 minutes of wall time as about a minute of unit tests, 25.2
minutes of sscg's rows, 9.4 of its faults and about 4 of crossings and vco_core after it.
The unit tests and the smaller configurations now run beside sscg, which adds some 15 CPU
minutes to the first half of its rows, about 2 minutes of wall, while the divider takes
about one away. The faults are now set by the logic bench's rerun (223 s of CPU in four
Icarus groups side by side) and the copies of the project, 2 to 3 minutes. We expect 27 to
30 minutes, which leaves little room while the loop starts 30 jobs late. Neither figure has
been measured on a whole run yet.

The run with the spread
-----------------------

A clean-clone run of ``.ci/run`` at commit 6c258c1, with an empty HOME and a read-only copy
of the locked limits beside the clone, took 20.1 minutes of wall time on 8 cores and 117.6
CPU minutes (6958.6 s of user and 99.9 s of system time, measured by ``/usr/bin/time`` over
``.ci/run`` and everything it started). That is within the plan's 30 minutes and 200 CPU
minutes, with the model bench's spread runs, the logic bench's new cases and the refitted
model bench included. The unit tests took 70 s beside the sign-off. sscg's rows took 1035 s
and its faults 160 s, crossings' rows 389 s, and vco_core's DRC 40 s and its row 62 s.

The ngspice CPU that the benches log came to 89.9 minutes: 40.0 for the loop's three
corners, 11.9 for tuning, 11.3 for the model, 9.8 for duty's fifteen jobs, 3.3 and 2.8 for
the crossings' model and tuning, 3.1 for the divider, 2.2 for the pump and under 1.5 each
for the rest. Most of the remaining 28 minutes is the logic bench on Icarus, which runs
twice (its rows and the watchdog fault), the unit tests, DRC, LVS and the benches' Python.
The estimate above came out high because its per-bench figures were taken while other work
loaded the machine.

A second clean-clone run, at 29d3df5, changed only docs, plots and the logic bench's list of
misses. Its values were the same to the last digit in both configurations, and it took 15.8
minutes of wall time and 93.5 CPU minutes (5528.8 s of user and 80.5 s of system time), with
sscg's rows in 784 s and its faults in 148 s. The two runs differ by a fifth in CPU with the
same work, so a run's CPU on this machine is known to about that.


The run with the flow
---------------------

The flow bench adds one serial job of about 11 CPU minutes (the stock flow, most of it in
detailed routing), and the pfd bench now runs eight phases of clk_fb at each corner, 23.2
CPU minutes of ngspice at the three corners. The
clean-clone run at ea5a2a8 took 21.4 minutes of wall time on 8 cores and 143.4 CPU minutes
(8527.9 s of user and 78.5 s of system time), within the plan's 30 minutes and 200 CPU
minutes. sscg's rows took 1124 s and its faults 151 s, and crossings' rows 656 s.

The tuning deck with the loop's loads
-------------------------------------

The tuning deck now loads the tank with the MMD's first cell, the PFD's clock buffer and
the converter on the bias cell's i_buf, as the whole loop does. The tuning bench's ngspice
CPU over its five corners rose from 13.2 minutes in the clean-clone run at 31e3e17 to 16.5
minutes. The clean-clone run at 96487e2 took 28.5 minutes of wall time and
184.6 CPU minutes (10961.9 s of user and 111.6 s of system time), within the plan's 30
minutes and 200 CPU minutes but with less room than before. The ngspice CPU that the
benches logged came to 146.2 minutes: 52.6 for the loop's three corners, 29.7 for the model
benches, 28.1 for the pfd, 16.5 for tuning and 10.9 for duty's fifteen jobs. sscg's rows took
1523 s, its faults 174 s and crossings' rows 920 s. The loop bench at fast (its settling run
alone took 1106 s of wall time) sets the end of the run.


A host of the same kind
-----------------------

The clean-clone run at 9a327ef took 58.5 minutes and 385 CPU minutes on another machine of
the project's kind and failed, because the model bench at slow passed its 20-minute time-out.
CI then started more jobs than cores: sscg's six, one each for crossings and vco_core, the
unit tests beside them, and every run that a bench started beside its first from a pool of
all eight cores, which knew nothing of the jobs that held no lock.

``make test`` now gives every run job slots of its own (``scripts/test_runs.py``): the unit
tests, crossings and vco_core one each and sscg the rest, five on eight cores. On fewer cores
the small runs share one lane, and on one core everything runs in turn. A run beside a
bench's first takes a core only from make test's pool folder, which holds the cores that no
run was given and the slots of each run that has ended, so jobs and the runs beside them
never outnumber the cores. ``make test HALVE_JOBS=1`` halves sscg's slots. Every command
bench prints its own CPU and wall time, and ``scripts/ci_shares.py build/signoff`` sums them
by bench.

signoff starts a configuration's jobs in the order of its rows, the locked rows first, so the
flow and the loop bench still cannot start first. Only the owner of the locked limits can
move their rows.

The first cuts, each measured by ``signoff sim`` one bench at a time with other work on the
machine (load 1 to 6 on 8 cores), CPU of signoff and all it started:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (9a327ef)
     - After
     - What changed
   * - loop, settling run at typical
     - 636 s
     - 202 s (f9f3e90)
     - clk_fb held low, chgtol 1 fC and a 100 ps step limit (note "Settling run lost its edge
       resolution without the 1 GHz clock")
   * - loop, whole bench at fast
     - not measured alone
     - 532 s, 5.2 min wall (8a1765a)
     -
   * - model, five corners
     - 1499 s
     - 1008 s (30371bd)
     - KLU in the noise transients, first kick at 12 ns, the counter run beside the blocks at
       50 ps phase steps (note "Model bench passed its time-out")
   * - duty, one job at typical, slow, fast
     - 61, 44, 46 s
     - about 29, 27, 25 s (3925b52)
     - a walk from each corner's known codes ends on the search's codes in 4 to 6 runs
   * - logic
     - 587 s, 9.8 min wall at load 2 to 6
     - 495 s, 2.0 min wall (at 1fa17bd's tree, with the legal ranges and the clear)
     -

Not cut yet: the pfd bench (about 390 s at typical), whose 100 ps step limit also misjudges
the flag's first-set figures (pending row ``pfd_flag_step``), the ten transistor cycles
(140 to 190 s a corner), and the tuning bench (about 15.6 CPU minutes over five corners).

The mismatch samples and the drift cases
----------------------------------------

The duty bench now runs each mismatch sample's own search at 30 samples at typical and 8 at
slow, fast, hot and cold, the model bench runs at the fast and slow corners' other
temperature for the logic bench's drift fits, and the logic bench has four more drift cases.
The clean-clone run at c3d11c2, on a quiet machine with an empty HOME, took 23.3 minutes of
wall time on 8 cores and 149.8 CPU minutes (8825.5 s of user and 162.8 s of system time):
within the plan's 25 minutes, over its 120 CPU minutes. sscg's rows took 1134 s and its faults
255 s, and crossings' rows 670 s. The benches' own CPU came to 130.8 minutes
(``scripts/ci_shares.py``): 23.8 for the loop, 20.0 for duty's 49 jobs and 3.5 for its 8 at hot,
18.9 for the pfd, 15.1 and 5.0 for the model, 15.0 for the logic, 11.0 and 2.7 for tuning and
8.9 for the flow. That run's crossings rows ran their samples at hot alone. With the cold samples
too, the clean-clone run at 1090e71 took 24.1 minutes and 155.0 CPU minutes (9128.7 s of user
and 173.5 s of system time), with crossings' rows in 850 s and sscg's in 1170 s and its faults
in 271 s; the benches' own CPU came to 136.0 minutes, 27.7 of them in the duty bench's 65 jobs.
The converter's wider taps changed no bench's run time. The clean-clone run at 19b2927 took
23.9 minutes and 151.8 CPU minutes (8943.6 s of user and 167.1 s of system time), with
crossings' rows in 841 s and sscg's in 1121 s and its faults in 308 s; the benches' own CPU came
to 130.5 minutes. The run just before it, at 5e01ef4, differed from it only in the fit table,
and took 26.1 minutes and 170.2 CPU minutes. Every bench there was about 10% slower, the pfd
and flow benches too, which neither commit touched. So runs on this host differ by that much,
and 24 minutes leaves no margin under the plan's 25.
