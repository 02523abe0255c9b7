Hold too slow with the real pump and filter
===========================================

What failed
-----------

The bias bench held a 26 pF capacitor at 1.2 V through a switch of its own
and read 0.96 us at typical and 1.25 us at slow. With the real ``cp`` (hold
high) and ``lpf`` in its place, vctrl took 1.97 us at typical and 2.87 us at
slow to come within 2.5% of vhold, against 2 us.

Cause
-----

C1 discharges through R1 (22.6 kOhm) into vhold, and while it does, vctrl
sits above vhold by that current times the resistance of the hold switch
and of the vhold tap. In the pump the switch was a 1 um nfet (the pfet is
nearly off at 0.7 V), about 5.8 kOhm, and the tap shared the 25-unit vvar
string, 6.4 kOhm. With 12 kOhm in series, the 14 uA at the start held vctrl
about 170 mV above vhold, and the error only fell as C1 emptied, with a
time constant near 0.8 us. The stand-in's 2 um switch pair and the missing
R1 hid both parts.

Fix
---

The bias bench's hold case now carries the real pump with hold from a kit
buffer, the real filter with both of its nodes at 1.2 V, and the varactor
load. In the circuit:

1. vhold has a string of its own, ten units of 1.18 kOhm with vhold at the
   fourth tap (2.8 kOhm, 150 uA, 0.27 mW at 1.8 V). The vvar string and its
   tap are unchanged.
2. The pump's hold nfet is 8 um wide, about 0.7 kOhm. At 16 um the slow
   corner gained only 50 ns.

========  ==================  =============
Corner    before (real load)  after
========  ==================  =============
typical   1.97 us             0.85 us
slow      2.87 us             1.26 us
fast      1.29 us             0.55 us
========  ==================  =============

The figures are from the hold case on the schematic: after the fix from the
``bias`` bench, before it from the same deck run on the previous ``bias`` and
``cp``. The new string alone, with the 1 um switch, still took 2.12 us at
slow, and the 8 um switch with the shared tap 2.24 us.
