* Active-inductor oscillator core: gyrator of two OTAs, Rf bank at its input, cross-coupled pair
* vvar should sit near 1.5 V so that the varactors' C-V midpoint falls at vctrl = 0.85 V.

.subckt vco_core vdd vss vctrl vgm vvar band3 band2 band1 band0 outp outn

* gyrator: OTA1 senses the tank, OTA2 drives it back crossed through the Rf bank
Xota1 vdd vss vgm outp outn bp bn vco_ota
Xota2 vdd vss vgm bp bn cn cp vco_ota
Xrfp vdd vss cp outp band3 band2 band1 band0 vco_rf_bank
Xrfn vdd vss cn outn band3 band2 band1 band0 vco_rf_bank

* gyrator capacitor, 0.32 pF across the OTA1 outputs: sets the inductance and so the bands
XCb bp bn sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* cross-coupled pair, 0.40 mA in band 0 and more in the upper bands; its 1.5 kOhm loads hold the tank
* within 0.1 V of the OTA2 outputs, so little DC flows in the Rf bank
XMxa outn outp xtail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XMxb outp outn xtail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XRxa vdd outp vss sky130_fd_pr__res_high_po_1p41 l=5.3
XRxb vdd outn vss sky130_fd_pr__res_high_po_1p41 l=5.3

* pair tail: a fixed leg, a share of vgm units and four legs that follow the band. A long Rf
* latches a strong pair and a short one starves a weak pair, so the pair must grow with the band.
* Most of it stays off vgm, because a pair that follows the trim reverses the trim slope.
XRxt xtail vss vss sky130_fd_pr__res_high_po_1p41 l=10
XMxt xtail vgm vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6
XRx3 xtail xs3 vss sky130_fd_pr__res_high_po_0p35 l=2.3
XMx3 xs3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRx2 xtail xs2 vss sky130_fd_pr__res_high_po_0p35 l=4.9
XMx2 xs2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRx1 xtail xs1 vss sky130_fd_pr__res_high_po_0p35 l=10.5
XMx1 xs1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRx0 xtail xs0 vss sky130_fd_pr__res_high_po_0p35 l=21.7
XMx0 xs0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* varactors in three groups whose C-V midpoints fall at vctrl 0.45, 0.85 and 1.15 V,
* because one group alone turns over in 0.35 V and leaves the ends of the window flat
Xvarlp1 outp vctrl vlow vss vco_varactor
Xvarln1 outn vctrl vlow vss vco_varactor
Xvarlp2 outp vctrl vlow vss vco_varactor
Xvarln2 outn vctrl vlow vss vco_varactor
Xvarmp outp vctrl vvar vss vco_varactor
Xvarmn outn vctrl vvar vss vco_varactor
Xvarhp outp vctrl vdd vss vco_varactor
Xvarhn outn vctrl vdd vss vco_varactor

* low group bias, 0.6 vdd from 6 uA, filtered at 2.4 MHz
XRlt vdd vlow vss sky130_fd_pr__res_high_po_0p35 l=120
XRlb vlow vss vss sky130_fd_pr__res_high_po_0p35 l=180
XClow vlow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire load estimate
Cwop outp vss 10f
* wire load estimate
Cwon outn vss 10f
* wire load estimate
Cwbp bp vss 5f
* wire load estimate
Cwbn bn vss 5f
* wire load estimate
Cwcp cp vss 5f
* wire load estimate
Cwcn cn vss 5f

.ends vco_core
