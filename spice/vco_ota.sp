* Oscillator OTA: resistor-loaded differential pair, tail mirrored from vgm

.subckt vco_ota vdd vss vgm inp inn outp outn

* input pair, 0.70 mA a side at mid trim (8.75 uA/um, gm/ID 17 at typical)
* The bias's gm-setting device is the same lvt L=0.15 device (2 um) at this density, so the
* pair's gm follows 1/R of the bias resistor. lvt leaves the tail 0.1 V more at the slow corner.
XMa outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XMb outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6

* tail, 70 fingers of the W=5 L=0.5 vgm unit: 1.4 mA at mid trim
* W/L = 10 keeps Vdsat near 0.18 V at the slow corner, where the load drop grows about 30%.
XMt tail vgm vss vss sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6

* loads, 600 ohm: 0.44 V drop at mid trim at typical, 0.68 V at the top trim code at the slow corner
* At 660 ohm the top code left OTA2's tail 16 mV over Vdsat at ss, 1.71 V, 125 C with low R and C,
* where the bias current is highest.
XRa vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.40
XRb vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.40

.ends vco_ota
