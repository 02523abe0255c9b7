Oscillator: Kvco at the hot crossing
====================================

What failed
-----------

The crossings' tuning bench now measures Kvco at the codes that its search finds for
1.0 GHz, with the same centred differences as at the main corners, and holds it to the
project's own 80 to 160 MHz/V. At the hot crossing (ff, 1.71 V, 125 C, low R and C) two of
the three rows miss. Figures from ``signoff sim signoff/crossings.toml tuning --corner hot``
and ``--corner cold`` at commit 0087e10, on the extracted core (Magic, capacitance only,
fingers merged):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes (band, trim)
     - Frequency at 0.85 V (GHz)
     - Kvco at vctrl 0.45, 0.85, 1.25 V (MHz/V)
     - Rows missed
   * - hot
     - 2, 18
     - 1.0053
     - 65.15, 89.61, 71.12
     - kvco_045, kvco_125
   * - cold
     - 5, 15
     - 0.9992
     - 155.37, 110.99, 123.37
     - none

The model bench at hot measured 65.2, 89.6 and 71.1 MHz/V at the same codes, and a scratch
run of the Kvco points there gave 65, 89.5 and 71 MHz/V before the rows were written
(design failure "Oscillator: the extracted core lost half of its Kvco").

Cause
-----

At the hot crossing the bias current is highest and the capacitance least, so 1.0 GHz falls
in band 2, near the bottom of the bank. The low bands of the extracted core flatten at both
ends of the window. In the scaled-netlist runs of the note above that chose the present
42 fF units, band 2 at trim 16 at hot gained only 79 MHz/V from 0.45 to 0.85 V. The curve
at band 2, trim 18 is steepest in the middle of the window and falls off towards 0.45 and
1.25 V. We have not yet separated the varactors' own curve from the tank's other
capacitance at this crossing.

At cold the codes sit in band 5 and Kvco is 155.37 MHz/V at 0.45 V, 4.6 under the ceiling.

The converter's estimated route load (11 fF a side) and the longer bleeds then took about
4% more of Kvco. The clean-clone CI run at ea5a2a8 gives 59.08, 82.06 and 65.98 MHz/V at hot
(band 2, trim 18) and 149.67, 106.76 and 118.41 MHz/V at cold (band 5, trim 16), extracted
core.

Fix
---

Not fixed. kvco_045 and kvco_125 at hot are pending with the figures of the CI run. A fix has to
raise the low bands' slope at the ends of the window without taking the slow corner's
kvco_085 (149.9 MHz/V in the same run) or cold's kvco_045 over 160 MHz/V.

Attempts
--------

None yet.
