* Active-inductor oscillator core: gyrator of two OTAs, Rf bank at its input, cross-coupled pair
* vvar should sit near 1.5 V so that the varactors' C-V midpoint falls at vctrl = 0.85 V.

.subckt vco_core vdd vss vctrl vgm vpair vvar band3 band2 band1 band0 outp outn

* gyrator: OTA1 senses the tank, OTA2 drives it back crossed through the Rf bank
Xota1 vdd vss vgm outp outn bp bn vco_ota
Xota2 vdd vss vgm bp bn cn cp vco_ota
Xrfp vdd vss cp outp band3 band2 band1 band0 vco_rf_bank
Xrfn vdd vss cn outn band3 band2 band1 band0 vco_rf_bank

* gyrator capacitor, 0.26 pF across the OTA1 outputs: sets the inductance
XCb bp bn sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3

* cross-coupled pair; its 1.5 kOhm loads hold the tank near the OTA2 outputs, so little DC
* flows in the Rf bank
XMxa outn outp xtail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XMxb outp outn xtail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XRxa vdd outp vss sky130_fd_pr__res_high_po_1p41 l=5.3
XRxb vdd outn vss sky130_fd_pr__res_high_po_1p41 l=5.3

* pair tail: 20 units on vpair and four legs that follow the band, 0.40 mA in band 0 and
* 0.70 mA in band 15 at typical
* vpair is the mid-trim unit current without the trim, so the pair's gm tracks the OTAs' over
* the corners. The pair's strength sets the frequency as much as the gyrator does, so a pair
* on vgm cancelled the trim. Each unit is W=8 L=0.5, for 0.13 V of Vdsat at the slow corner.
XMxt xtail vpair vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
XSx3 xtail band3 xd3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XMx3 xd3 vpair vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XSx2 xtail band2 xd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMx2 xd2 vpair vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XSx1 xtail band1 xd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMx1 xd1 vpair vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XSx0 xtail band0 xd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx0 xd0 vpair vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* wire loads, estimated from the floorplan
* The tank runs about 100 um past the varactors, the pair, OTA1's gates and the buffer's
* input; bp/bn about 30 um from OTA1's drains to Cb and OTA2's gates. The Rf bank sits
* against OTA2's drains, and cp/cn carry about 60 um of route through the bank's five legs,
* the load resistors' bodies and the drains themselves.
Cwop outp vss 20f
Cwon outn vss 20f
Cwbp bp vss 8f
Cwbn bn vss 8f
Cwcp cp vss 15f
Cwcn cn vss 15f

.ends vco_core
