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
