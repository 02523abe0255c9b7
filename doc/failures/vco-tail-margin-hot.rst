Oscillator: tails short of headroom at ss, 1.71 V, 125 C with low R and C
=========================================================================

What failed
-----------

The corner crossings run (``make crossings``, tuning bench in its short mode, schematic)
gave a least tail margin at trim 31 of 16.2 mV at ss, 1.71 V, 125 C with low R and C, against
the 50 mV of the tail_margin row. The other five crossings had 116 to 556 mV.

Cause
-----

Low R raises the constant-gm bias current, hot lowers gm/ID, and ss raises the thresholds,
so this crossing has the largest load drops and the least room under them. Operating points
of the core at trim 31 in every band (outside CI) showed three tails under 50 mV there:

.. list-table::
   :header-rows: 1

   * - Tail
     - Worst band
     - Margin (mV)
     - Why
   * - OTA2
     - 0
     - 16
     - OTA1's 660 ohm loads dropped 0.77 V, so OTA2's inputs sat at 0.94 V
   * - pair
     - 15
     - 22
     - the pair's largest current through its 1.5 kOhm loads pulled the tank to 0.97 V
   * - OTA1
     - 15
     - 37
     - OTA1's inputs are the same low tank

Fix
---

The OTA loads went from 660 to 600 ohm (res_high_po_1p41, l from 1.65 to 1.40) and the pair's
loads from 1.5 to 1.3 kOhm (l from 5.3 to 4.4). The same operating points then gave a least
margin of 68 mV at this crossing (OTA2, band 0) and 107 mV at the slow corner. Lower loads
cost some swing: at the lock codes at the fast corner it fell from 201 to 177 mV.
