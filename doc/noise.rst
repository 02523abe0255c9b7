Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a transient,
so the integer-mode random jitter of the locked loop is an estimate. We measure how
sensitive the oscillator's phase is to charge on its tank, take every device's noise
from ``.noise`` runs at bias points of the cycle, refer the noise of the two tail
bias paths (vgm and vpair) to frequency through the measured sensitivities, and
shape each source by the closed loop. ``bench/noise.py`` runs the decks (``estimate(env, band, trim, params)``), and
``model/phase_noise.py`` holds the equations. Every figure on this page is a model
estimate from schematic sensitivities and device noise, not a noisy simulation.

Oscillator
----------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The core is flattened out of the netlist that signoff hands over, so every inner
node can be saved and later held, and it runs at the locking codes with its
output converter as load. vctrl is set where the core runs at 1.0 GHz, from a
short run at 0.85 V and the loop's Kvco. A 50 ohm staircase source drives outp
through a 4 um2 MIM capacitor. The outn side has the same capacitor behind its own
50 ohm source, which stays quiet except in the symmetry run, so the two sides stay
alike. Each step of 0.1 V with a 10 ps edge puts
1.12 to 1.14 fC into the tank, about 1% of its charge swing.

One transient carries 32 kicks, 5.6 cycles apart after 20 ns of start-up, and a
second, identical run without kicks is the reference. The two runs share their
zero crossings of outp - outn until the first kick, and each kick's phase step is
the change in the mean crossing delay, read over the two cycles just before the
next kick. The kick spacing includes a golden-ratio fraction of a cycle, so the
kicks fall all over the cycle, and the charge of each kick is the extra source
current integrated over one whole cycle. A third run repeats the first eight kicks
with twice the charge, and the two readings must agree (linearity below). A fourth
run puts the same eight kicks into outn, to check the symmetry that the next
paragraph relies on.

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
up. The tails' gates are split onto their own sources for this. The frequency
falls as vpair rises, because a stronger pair adds negative conductance and loads
the gyrator, so df/dvpair is negative and only its size matters for the noise.

The bias and the DAC, with both filters in (``fast`` low) and the oscillator's tail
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
with both steered to the dummy. The reset pulse at zero phase error comes from the
PFD deck of the ``pfd`` bench, and it sets the share ``d`` of each reference cycle
that the pump is on. White noise (read at 100 MHz) passes the gating as ``d``, and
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

The figures below come from ``signoff sim signoff/sscg.toml model --corner slow`` at
commit 9e4d35d, on the schematic of the core with the vpair port (ss, 1.71 V, 125 C,
high R and C). The model bench found its own codes and measured its own pump current
and Kvco. They are model estimates from schematic sensitivities and device noise, not
a noisy run. The bench took 11.7 CPU minutes (6.6 minutes of wall time on two
cores), of which the estimate was 383 s.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Codes, lock vctrl
     - band 9, trim 16, 0.999 V (0.992 GHz under the kicks)
   * - vgm and vpair
     - from the DAC operating point at trim 16 (vpair 0.691 V)
   * - ISF rms and DC (outp)
     - 8.53 and 0.69 mrad/fC
   * - Linearity, twice the charge
     - 1.4% of the ISF rms
   * - outn kicks against the outp ISF half a cycle on
     - 6.6% of the ISF rms
   * - df/dvgm, OTA tails together (OTA1, OTA2)
     - 7.28 GHz/V (3.12, 3.92)
   * - df/dvpair, pair tails together (XMxt, band 3 leg, band 0 leg)
     - -9.23 GHz/V (-5.94, -2.93, -0.37), the band 2 and band 1 legs idle
   * - Pump on-time in lock
     - 605 ps a cycle
   * - Oscillator alone, free running, at 1 MHz
     - -91.7 dBc/Hz
   * - vgm path, free running, at 1 MHz
     - -93.4 dBc/Hz
   * - vpair path, free running, at 1 MHz
     - -78.9 dBc/Hz
   * - **Random jitter, 10 kHz to 25 MHz**
     - **44.1 ps rms** (limit 10, stretch 8), not met

.. list-table:: By source
   :header-rows: 1

   * - Source
     - ps rms
     - Share of the jitter power
   * - vpair path (DAC, bias and filter 89.5%, pair tails 3.8%)
     - 42.6
     - 93.3%
   * - vgm path (DAC, bias and filter 2.9%, OTA tails 0.8%)
     - 8.46
     - 3.7%
   * - Oscillator devices through the ISF
     - 7.64
     - 3.0%
   * - Pump, its bias and the filter resistor
     - 0.93
     - 0.04%
   * - Sum of squares
     - 44.1
     - 100%

The vpair filter itself leads. Its resistor ``XRp`` gives 49.9% of the jitter power
and the diode ``XMpd`` 29.4%, then the bias cell's mirrors (1 to 2% each) and the
pair tail ``XMxt`` (2.5%). The RC filter passes the resistor's thermal noise in full
below its pole near 400 kHz, and the loop only removes the noise well below its
crossover near 1 MHz, so the band between the two reaches the output through a
df/dvpair of 9.2 GHz/V. As a check of the order of size, ``XRp`` is about 215 kOhm
(the vgm filter's three 700 um segments make 2.1 MOhm), whose thermal noise at 125 C
is 69 nV/rtHz on vpair and 0.63 kHz/rtHz of frequency noise.

.. figure:: figures/phase_noise_by_source.png

   Phase noise by source at the slow corner, on the core before the vpair port (model
   estimate from the noise bench at commit 4cff126, drawn by
   ``doc/figures/phase_noise_by_source.py`` from the bench's ``noise_spectra.csv``).
   It has not been redrawn from the run above.

Other corners
~~~~~~~~~~~~~

The specification holds the jitter at the slow corner only, but the same bench at
the other two corners gives more, because the vgm sensitivity at the locking codes
grows fourfold to sixfold there. These are estimates of the same kind on the core
before the vpair port, from ``signoff sim signoff/sscg.toml noise`` at commit 91630b9,
and have not been repeated since:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - df/dvgm (GHz/V)
     - Jitter (ps)
     - Oscillator
     - Tails' slow noise
     - DAC, bias, filter
     - Pump
   * - slow
     - band 3, trim 21
     - 1.14
     - 7.28
     - 73.5%
     - 23.1%
     - 1.8%
     - 1.7%
   * - typical
     - band 2, trim 14
     - 4.29
     - 11.5
     - 54.1%
     - 33.9%
     - 11.5%
     - 0.6%
   * - fast
     - band 1, trim 18
     - 7.14
     - 15.4
     - 34.9%
     - 45.4%
     - 19.5%
     - 0.2%

At the fast corner the tails of the pair (``XMxt``, 21.4%) and of OTA2 (20.1%) lead.
A lower vgm sensitivity at the low bands (tails with a lower gm/ID, so that a trim
step takes a larger vgm step), tails with more gate area, and a second pole in the
vgm filter would each help there, the last by up to 1.6 ps at fast.

Checks
~~~~~~

A run of the same estimate with half the time step (2.5 ps) and kicks eight cycles
apart, made once outside the bench before the kick spacing took the predicted lock
frequency, gave an ISF rms of 10.70 against 10.76 mrad/fC and 7.35 against 7.38 ps. The unit tests (``tests/test_noise.py``,
``tests/test_phase_noise.py``) hold the equations to known cases: the ISF of a
sinusoid, white noise through the ISF rms and flicker through its DC with the
factor of the differential and common split, power-law integrals, the loop's
transfers well inside and outside its band, phase steps of both signs, kick
charges with a phase-shifted tank current, and garbled or missing results, which
fail.

Limits of the estimate
~~~~~~~~~~~~~~~~~~~~~~

The carrier term uses the size of each device's noise over the cycle but not its
sign. For the tails, whose noise changes sign in the differential current from one
half cycle to the other, this moves power from the weighted ISF's DC into its
harmonics, so their carrier term (21.9% together) is on the high side. If both the
ISF and the tail's transfer followed a sine over the cycle, the signed sum would
keep a third of it, and the total would fall to about 6.7 ps (arithmetic, not
simulated). Noise at the harmonics is taken equal to noise at the carrier. The bias
is shared by the pump and the DAC and is counted in each as if independent.

Margin and what would lower it
------------------------------

With the vpair port the estimate misses the 10 ps row at the slow corner by a factor
of 4.4. Without the vpair path the other three groups would give 11.4 ps (sum of
squares of the table, not simulated), so the vpair filter is the first thing to
change, and the vgm path, now at 7.3 GHz/V against 1.14 on the earlier core, comes
next. Because the resistor's noise density on vpair grows with R while the pole
falls with RC, a smaller resistor with a larger capacitor (or a pole well below
100 kHz, under the loop's reach) lowers the vpair noise, and so does a smaller
df/dvpair. Neither has been simulated here.
