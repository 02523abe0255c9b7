* Oscillator OTA: resistor-loaded differential pair, tail mirrored from vgm

.subckt vco_ota vdd vss vgm inp inn outp outn

* input pair, 0.68 mA a side: gm/ID 17, fT 35 GHz; lvt leaves the tail 0.1 V more at the slow corner
XMa outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XMb outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6

* tail, 70 fingers of the W=2 L=1 vgm unit: 1.4 mA at mid trim
XMt tail vgm vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=70 ad=40.6 as=40.6 pd=320.6 ps=320.6

* loads, 762 ohm: 0.52 V drop keeps the next tail in saturation up to the top trim code at the slow corner
XRa vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.1
XRb vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.1

.ends vco_ota
