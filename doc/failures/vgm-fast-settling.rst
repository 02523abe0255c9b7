vgm settling with fast high
===========================

What failed
-----------

The first cut of ``vgm_dac`` took 12.1 reference cycles at the typical corner to
settle within a tenth of a trim step after a 4-code step with ``fast`` high,
against a target of 8. After the first fix it still took 8.9 cycles at the slow
corner (ss, 1.71 V, 125 C).

Cause
-----

The bit switches were plain ``nfet_01v8`` devices with their sources at vgmr
(about 0.87 V), so with body effect they sat near threshold. Each bit node then
behaved as a high-impedance cascode node and crept for about 1 us after a code
change, and vgmr crept with it. The fast switch was an ``nfet_01v8`` at the same
bias, and its on-resistance added to the 7.5 kOhm of the reference diode in
series with the 4 pF filter cap.

The remaining creep at the slow corner came from the dump diode. It was a copy
of the reference device (W=2 L=1) carrying only the idle bits' current, so it sat
0.15 V below vgmr. Every bit node that toggled had to swing by that much, and the
long mirror devices' output conductance turned the swing into a slow tail on
vgmr of about 0.3 mV, which is most of the 0.37 mV settling band.

Fix
---

The bit switches and the fast switch are now ``nfet_01v8_lvt``, so they sit in
deep triode. The fast switch is W=6 with a half-size dummy to take back its
channel charge. The filter cap went from 4 pF to 2.5 pF, and the resistor from
4 MOhm to 5.6 MOhm to keep tau near 16 us. The dump diode is now W=2 L=4, a
quarter of the reference device, so at the idle current it sits close to vgmr.

With the dump diode fixed, the slow corner went from 8.9 to 4.0 cycles.
