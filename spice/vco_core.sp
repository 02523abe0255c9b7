* Active-inductor oscillator core: gyrator of two OTAs, Rf bank at its input, cross-coupled pair
* vvar should sit near 1.5 V so that the varactors' C-V midpoint falls at vctrl = 0.85 V.

.subckt vco_core vdd vss vctrl vgm vpair vvar band3 band2 band1 band0 outp outn

* gyrator: OTA1 senses the tank, OTA2 drives it back crossed through the Rf bank
Xota1 vdd vss vgm outp outn bp bn vco_ota
Xota2 vdd vss vgm bp bn cn cp vco_ota
Xrfp vdd vss cp outp band3 band2 band1 band0 vco_rf_bank
Xrfn vdd vss cn outn band3 band2 band1 band0 vco_rf_bank

* gyrator capacitor, 0.22 pF across the OTA1 outputs, and a switched part to vss
* Each band bit takes 2^k units of 42 fF a side off bp and bn, so band 0 has 0.54 pF and band
* 15 0.22 pF. The bits move the Cb and Rf in step, so the band code stays monotonic. The large
* Cb in the low bands keeps the gyrator's Q up there, because with 0.26 pF the low bands at
* the fast corner lost their response to the tank below vctrl 0.65 V. The extracted core did
* the same in band 0 with 21 fF units, and with 42 fF it locks in band 1 at the fast corner.
XCb bp bn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XCs3p bp cs3p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=18.4
XCs3n bn cs3n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=18.4
XSs3p cs3p bandb3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.45 ps=11.45
XSs3n cs3n bandb3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.45 ps=11.45
XCs2p bp cs2p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=13.0
XCs2n bn cs2n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=13.0
XSs2p cs2p bandb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSs2n cs2n bandb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCs1p bp cs1p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=4.6
XCs1n bn cs1n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=4.6
XSs1p cs1p bandb1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XSs1n cs1n bandb1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCs0p bp cs0p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=3.65
XCs0n bn cs0n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=3.65
XSs0p cs0p bandb0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XSs0n cs0n bandb0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* DC paths of the switched caps' bottom plates while their switches are off
* About 50 kOhm in eight 5 um segments, and 38 kOhm in six in bit 0's narrow cell. A floating
* plate settles with 18 ns at typical and 24 ns at slow (bit 3), well inside the 160 ns wait
* before each band count. In band 15 the four bleeds of a side load bp or bn with 94 uS at
* 1 GHz, 5.6% of OTA1's 1.67 mS load, where the former 23 kOhm took 153 uS. Longer bleeds gain
* little, because the poly's own capacitance holds a segmented one near 20 uS at 1 GHz.
XRs3p cs3p vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRs3n cs3n vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRs2p cs2p vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRs2n cs2n vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRs1p cs1p vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRs1n cs1n vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRs0p cs0p vss vss sky130_fd_pr__res_high_po_0p35 l=30
XRs0n cs0n vss vss sky130_fd_pr__res_high_po_0p35 l=30

* band bit inverters for the cap switches
XI3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled pair; its 1.3 kOhm loads hold the tank near the OTA2 outputs, so little DC
* flows in the Rf bank
* With 1.5 kOhm the pair's current in band 15 pulled the tank down to 0.97 V at ss, 1.71 V,
* 125 C with low R and C, which left the pair's and OTA1's tails under 50 mV.
XMxa outn outp xtail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XMxb outp outn xtail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XRxa vdd outp vss sky130_fd_pr__res_high_po_1p41 l=4.4
XRxb vdd outn vss sky130_fd_pr__res_high_po_1p41 l=4.4

* pair tail: 20 units on vpair and four legs of 1.25, 2.5, 5 and 10 units that follow the band,
* 0.40 mA in band 0 and 0.78 mA in band 15 at typical
* vpair is the mid-trim unit current without the trim, so the pair's gm tracks the OTAs' over
* the corners. The pair's strength sets the frequency as much as the gyrator does, so a pair
* on vgm cancelled the trim. The tail's current noise moves the frequency directly, so each unit
* is W=32 L=2: the W/L of the earlier W=8 L=0.5 unit, which keeps the Vds margin, with sixteen
* times the gate area for low flicker noise.
XMxt xtail vpair vss vss sky130_fd_pr__nfet_01v8 w=640 l=2 nf=20 ad=185.6 as=185.6 pd=1291.6 ps=1291.6
XSx3 xtail band3 xd3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XMx3 xd3 vpair vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=10 ad=92.8 as=92.8 pd=645.8 ps=645.8
XSx2 xtail band2 xd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMx2 xd2 vpair vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=5 ad=46.4 as=46.4 pd=322.9 ps=322.9
XSx1 xtail band1 xd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMx1 xd1 vpair vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16
XSx0 xtail band0 xd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx0 xd0 vpair vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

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

.ends vco_core
