* Tank varactor: nfet_01v8 with its gate AC-coupled to the tank and biased through its own resistor

.subckt vco_varactor tank vctrl bias vss

* coupling cap, 0.49 pF: ten times the varactor at its largest
XCc tank gate sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* gate bias, 31 kOhm: corner 12 MHz, 30 uS of loss on the tank
XRb bias gate vss sky130_fd_pr__res_high_po_0p35 l=30

* varactor, 7 um2: 57 fF inverted, 16 fF depleted, midpoint at bias - vctrl = 0.65 V
XMv vctrl gate vctrl vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=4.06 as=4.06 pd=32.1 ps=32.1

.ends vco_varactor
