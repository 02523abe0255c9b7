Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a transient,
so the integer-mode random jitter of the locked loop is an estimate. We measure how
sensitive the oscillator's phase is to charge on its tank, take every device's noise
from ``.noise`` runs at bias points of the cycle, refer the noise of the two tail
bias paths (vgm and vpair) to frequency through the measured sensitivities, and
shape each source by the closed loop. ``bench/noise.py`` runs the decks
(``estimate(env, band, trim, params)``), ``model/phase_noise.py`` holds the equations, and
the ``model`` bench calls the estimate at the slow corner once it has found its codes.
Every figure on this page is a model estimate from simulated sensitivities and device
noise, not a noisy simulation, and says whether the core was the schematic or the extraction.

Oscillator
----------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The core is flattened out of the netlist that signoff hands over, so every inner
node can be saved and later held, and it runs at the locking codes with the tuning
deck's loads (the output converter on the bias cell's i_buf, and clk_fb into the MMD's
first cell and the PFD's clock buffer). vctrl is set where the core runs at 1.0 GHz, from a
short run at 0.85 V and the loop's Kvco. A 50 ohm staircase source drives outp
through a 4 um2 MIM capacitor. The outn side has the same capacitor behind its own
50 ohm source, which stays quiet except in the symmetry run, so the two sides stay
alike. Each step of 0.1 V with a 10 ps edge puts
1.12 to 1.14 fC into the tank, about 1% of its charge swing.

One transient carries 32 kicks, 5.6 cycles apart after 12 ns of start-up, and a
second, identical run without kicks is the reference. The two runs share their
zero crossings of outp - outn until the first kick, and each kick's phase step is
the change in the mean crossing delay, read over the two cycles just before the
next kick. The kick spacing includes a golden-ratio fraction of a cycle, so the
kicks fall all over the cycle, and the charge of each kick is the extra source
current integrated over one whole cycle. A third run checks the method. It repeats
the first eight kicks with twice the charge, and the two readings must agree (linearity
below), then puts eight kicks of the normal size into outn at the times of the next
eight, to check the symmetry that the next paragraph relies on. Both halves read against
the same reference run.

A Fourier series of up to eight harmonics is fitted to the 32 readings of
rad per coulomb. Half a cycle apart the two sides are alike, so the ISF of outn is
that of outp shifted by pi. A differential current (i into outp, -i into outn) then
sees the difference of the two, odd harmonics only, and a common current sees their
sum, even harmonics and DC only.

Device noise
~~~~~~~~~~~~

The reference run gives every node's voltage at eight even phases of the last
cycle before the first kick. For each bias point the core is frozen there in a
``.noise`` deck. Sense sources hold outp and outn at their voltages, so each
device's noise arrives as a current into the tank, and current-controlled sources
read its differential and common parts. Every inner node is held at its voltage by
a source behind 1 GH, which fixes the bias point and leaves the node free at every
analysed frequency. The decks use the default solver, because KLU breaks
``.noise``. Each bias point gives each device's density over the offsets (10 kHz to
100 MHz, six points a decade) and at the carrier.

Hajimiri's rule combines the two. With ``h`` the ISF of the mode and ``S(theta, f)``
the device's current density at bias point ``theta``, the weighted ISF is
``w = h(theta) sqrt(S(theta))``, and the rate of phase drift has the density

``S_phidot(f) = mean(h sqrt(S(f)))^2 + [mean(w^2) - mean(w)^2] at the carrier``

The first term is the slow noise at the offset, upconverted through the DC of the
weighted ISF (this is how flicker noise enters), and the second is the noise near
the carrier and its harmonics, taken as flat there, through the rest of the ISF.
The free-running phase noise is ``S_phidot / (2 pi f)^2``. The tails (every FET whose
gate is on vgm or vpair) keep only their carrier term here, since their slow noise
moves the frequency through the tail current and is counted in the bias paths.

Bias paths and tails
--------------------

The OTA tails sit on vgm, which the trim DAC sets, and the cross-coupled pair's tail
units sit on vpair, the untrimmed bias that the same DAC cell makes and filters from
the same reference current. The estimate takes both levels from one operating point
of the bias and the DAC at the trim code, as the tuning bench does.

Short runs of the same fixture measure the frequency slopes: no offset, every vgm
tail's gate 10 mV up, every vpair tail's gate 10 mV up, and each tail alone 10 mV
up. The tails' gates are split onto their own sources for this. A band leg whose
switch is open gets no run of its own, because its slope is not used (see below). The
frequency falls as vpair rises, because a stronger pair adds negative conductance and loads
the gyrator, so df/dvpair is negative and only its size matters for the noise.

Both filters keep the DAC's noise away from the tails. The vgm filter's time constant
must stay under 16 us for the tracking hold-off, so its resistor's noise above the pole
falls only as its capacitor grows. The vpair filter has no such bound, since vpair does
not follow the trim, so its pole sits at a few kHz, where the loop removes almost all of
what it passes, and ``fast`` shorts it during the search so that vpair settles at the
start. A one-off run outside the benches (bias and DAC started by ``en`` at the slow
corner, ``fast`` high, trim 16, the tails' gates as load) puts vpair within 0.14 mV of its
final level 2 us after ``en``, when the band search starts, and vgm within 0.02 mV. At
-9.9 GHz/V that is 0.14% of the frequency. The bias and the DAC, with both filters in (``fast`` low) and the oscillator's tail
gates as load, give the noise voltage on vgm and on vpair from two ``.noise``
sweeps. Each reaches the phase through its joint slope, for example
``S_phi = (df/dvgm)^2 S_vgm / f^2``. Each tail device, alone at its mean bias over
the cycle, gives its gate-referred noise, which reaches the phase through its own
slope. A band leg whose switch is open has under 10 mV across its tail and carries
no current, so it is left out of the slow noise (its gate-referred noise would divide
by a gm of nearly zero). The vpair sources are listed as their own group (``share_vpair_pct``, split
into tails and DAC), with the same loop shaping as the vgm group. The reference
mirror of the DAC drives both vgm and vpair, and its two paths are added as if
independent, because ``.noise`` gives the size of each but not their relative sign.

Pump and filter resistor
------------------------

The bias, pump and loop filter run two ``.noise`` decks with vctrl held and sensed:
one with up and dn both steered to vctrl, as during the reset pulse in lock, and one
with both steered to the dummy. The mean width of up and dn at zero phase error, from
the zero-error cycles of the model bench's own PFD run, sets the share ``d`` of each
reference cycle that the pump is on. White noise (read at 100 MHz) passes the gating as ``d``, and
the slow rest as ``d^2``, since it is averaged rather than folded. The filter
resistor's noise, with vctrl held, is a current into vctrl, so it goes the pump's
way.

Loop shaping
------------

With ``L`` from ``model.loop.open_loop`` at the measured pump current and Kvco, and
``Kpd = Icp / 2 pi``:

.. list-table::
   :header-rows: 1

   * - Source
     - Transfer to the output phase (power)
   * - oscillator, vgm and vpair paths, tails
     - ``|1 / (1 + L)|^2``
   * - pump and filter resistor (A^2/Hz)
     - ``|N L / (1 + L) / Kpd|^2``

Each shaped density is integrated from 10 kHz to 25 MHz, piecewise as a power law
between the points, and the rms jitter is ``sqrt(sum) / (2 pi f_out)`` with
``f_out = N f_ref``. The reference, divider, PFD, output buffer and supply are not
included.

Results at the slow corner
--------------------------

The figures below come from one run of ``signoff sim signoff/sscg.toml model --corner
slow`` at commit 7eaf000, on the schematic of the core before its layout (ss, 1.71 V, 125 C,
high R and C): the pair tail units at W=32 L=2, the vpair filter at 4.2 MOhm, the DAC at twice the
unit current, and the lower OTA and pair loads that keep the tails' margin at the hot
crossing. The model bench found its own codes and measured its own pump current and Kvco.
They are model estimates from schematic sensitivities and device noise, not a noisy run.
The whole bench took 9.4 CPU minutes, of which the estimate was 346 s.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Codes, vctrl under the kicks
     - band 9, trim 17, 0.927 V (0.998 GHz)
   * - ISF rms and DC (outp)
     - 9.07 and 0.51 mrad/fC
   * - Linearity, twice the charge
     - 1.3% of the ISF rms
   * - outn kicks against the outp ISF half a cycle on
     - 4.4% of the ISF rms
   * - df/dvgm (OTA tails alone)
     - 7.91 GHz/V (3.16)
   * - df/dvpair, pair tails together
     - -9.32 GHz/V, two legs idle
   * - Pump on-time in lock
     - 605 ps a cycle
   * - Oscillator alone, free running, at 1 MHz
     - -91.3 dBc/Hz
   * - vgm path, free running, at 1 MHz
     - -94.3 dBc/Hz
   * - vpair path, free running, at 1 MHz
     - -95.0 dBc/Hz
   * - **Random jitter, 10 kHz to 25 MHz**
     - **11.66 ps rms** (limit 10, stretch 8), not met

.. list-table:: By source
   :header-rows: 1

   * - Source
     - ps rms
     - Share of the jitter power
   * - Oscillator devices through the ISF
     - 7.94
     - 46.3%
   * - vgm path (DAC, bias and filter 18.9%, OTA tails 14.0%)
     - 6.70
     - 33.0%
   * - vpair path (pair tails 18.2%, DAC, bias and filter 1.9%)
     - 5.22
     - 20.1%
   * - Pump, its bias and the filter resistor
     - 0.94
     - 0.6%
   * - Sum of squares
     - 11.66
     - 100%

The lower loads took about a tenth of the tank's swing at the lock codes, and the
estimate rose from 11.02 ps (attempt 5, before the load change) to 11.66 ps, mostly
through the oscillator's own devices. The output converter's lvt input stages, which load
the tank a little differently, moved it to 11.73 ps in a later run of the same bench
(oscillator 46.1%, vgm path 33.2%, vpair path 20.0%, pump 0.6%). The bench prints shares by
group, not by device.
In the run of attempt 5 no single device led: the pair tail ``XMxt`` gave 13.5% of the
jitter power through its slow noise and ``XMx3`` 6.8%, the OTA tails 9.6% (OTA2) and 6.6%
(OTA1) through their noise near the carrier and 7.1% and 4.8% through their slow noise,
and each of the three segments of the vgm filter's resistor 5.0%. The vpair filter, which
led with 89.5% before the redesign, gives under 2%. Its pole sits near 1.5 kHz at this
corner, so its resistors give 50 nV/rtHz at 10 kHz and 0.6 nV/rtHz at 1 MHz, where the
loop no longer helps.

On the extracted core, at the codes of the tuning bench's search (band 12, trim 17), the same
estimate gives 10.36 ps at slow (model bench in the clean-clone CI run at 6c258c1). The
oscillator's own devices give 46.8% of the jitter power, the vgm path 24.6%, the vpair path
27.7% and the pump 0.9%, and the oscillator alone is at -91.85 dBc/Hz at 1 MHz. At trim 16,
where the bench's earlier choice of codes had put it, the estimate was 10.56 ps (``signoff
sim`` at 2491905).

With the longer bleeds on the band capacitors and the 11 fF route to the output converter on
each tank side (commit 9e3815a), the search at slow ends on band 13, trim 16, and the same
estimate gives 10.60 ps (``signoff sim signoff/sscg.toml model --corner slow`` at 34c8f46,
extracted core). The oscillator gives 46.4% of the jitter power, the vgm path 24.6% and the
vpair path 28.1%. A run at the same commit with the route's load taken out gave 10.29 ps at
band 12, trim 17, so the bleeds gain 0.07 ps and the route costs about 0.3 ps. The clean-clone
CI run at ea5a2a8 gives the same 10.60 ps and shares, and the figure below comes from that
run's ``noise_spectra.csv``. With the MMD's first cell and the PFD's clock buffer on clk_fb
the estimate and its shares stayed the same (10.6 ps, oscillator 46.4%, vgm path 24.6%,
vpair path 28.1%, ``signoff sim signoff/sscg.toml model --corner slow`` at 9db035b,
extracted core): the converter's stages keep clk_fb's load off the tank.

The transients of the estimate now use KLU, and the first kick comes at 12 ns instead of
20 ns, because the swing is within 0.03% of its final value by 10 ns at slow. With both
changes the estimate gives 10.59 ps against 10.60 ps (``signoff sim signoff/sscg.toml model
--corner slow`` at 30371bd, extracted core, band 13, trim 16), and every group's share stays
within 0.11 points. The frequency under the kicks reads 0.9923 GHz instead of 0.9928 GHz,
because the period still drifts by about 0.5 ps between 12 and 20 ns. The ISF rms moved from
8.154 to 8.139 mrad/fC and the linearity check from 3.02% to 3.03%. The symmetry check moved
from 4.6% to 3.5%, which we take as the spread of its eight kicks against the fitted ISF. The
estimate's own runs took 225 s of CPU instead of 361 s.

.. figure:: figures/phase_noise_by_source.png

   Phase noise by source at the slow corner on the extracted core (model estimate, drawn by
   ``doc/figures/phase_noise_by_source.py`` from the bench's ``noise_spectra.csv``).

The specification holds the jitter at the slow corner only, and the model bench runs the
estimate there alone. An earlier table for typical and fast came from the first-cut core
and has been dropped. No figure for those corners exists on the present core.

Checks
~~~~~~

On the first-cut core a run of the same estimate with half the time step (2.5 ps) and
kicks eight cycles apart, made once outside the bench, gave an ISF rms of 10.70 against
10.76 mrad/fC and 7.35 against 7.38 ps. It has not been repeated on the present core. The
unit tests (``tests/test_noise.py``, ``tests/test_phase_noise.py``) hold the equations to
known cases: the ISF of a sinusoid, white noise through the ISF rms and flicker through its
DC with the factor of the differential and common split, power-law integrals, the loop's
transfers well inside and outside its band, phase steps of both signs, kick charges with a
phase-shifted tank current, and garbled or missing results, which fail.

Limits of the estimate
~~~~~~~~~~~~~~~~~~~~~~

The carrier term uses the size of each device's noise over the cycle but not its
sign. For the tails, whose noise changes sign in the differential current from one
half cycle to the other, this moves power from the weighted ISF's DC into its
harmonics, so their carrier term (at least 22.8% together in the run of attempt 5) is on
the high side. If both the ISF and the tail's transfer followed a sine over the cycle, the
signed sum would keep a third of it, and the total of that run would fall to about
10.1 ps (arithmetic, not simulated). Noise at the harmonics is taken equal to noise at the
carrier. The bias is shared by the pump and the DAC and is counted in each as if
independent.

Margin and what would lower it
------------------------------

The estimate misses the 10 ps row at the slow corner by 17%, or 36% in jitter power. The
blocks that feed vgm and vpair now give about a fifth of the power, and the rest comes from
the oscillator's own devices and the tails. The OTA tails (28% together in the run of attempt 5,
carrier and slow noise) are the next step, for example longer tail devices as on the pair. The tails'
thermal noise near the carrier only falls with a lower gm, which the Vds margin of the pair
tail (68 mV at trim 31 at this corner in the short tuning run of attempt 5) does not
leave room for. A higher loop crossover
would lower every oscillator-side source at once, and the crossover row allows up to 2 MHz
against 1.0 to 1.6 MHz now. None of these has been simulated here.
