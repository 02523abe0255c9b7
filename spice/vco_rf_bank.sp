* Feedback resistor of one gyrator side: fixed leg and four binary switched legs

.subckt vco_rf_bank vdd vss a b band3 band2 band1 band0

* fixed leg, 2.0 kOhm: band 0 at 0.85 GHz or lower at the fast corner
XR0 a b vss sky130_fd_pr__res_high_po_1p41 l=7.1

* switched legs, each 2^k x 0.185 mS with its switch's on-resistance included
* The switches are a quarter of the width that their on-resistance alone would ask for, and
* the resistors are shorter by the difference. Wider switches loaded the tank with their
* diffusion and their source to drain coupling, which took half of Kvco in the extracted core.
* The band3 switch is 20 um, because with 16 um its resistor (l=0.46) failed Magic's P+ poly.1a.
XR3 a s3 vss sky130_fd_pr__res_high_po_1p41 l=0.725
XS3 s3 bandb3 b vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XR2 a s2 vss sky130_fd_pr__res_high_po_1p41 l=1.655
XS2 s2 bandb2 b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XR1 a s1 vss sky130_fd_pr__res_high_po_1p41 l=4.35
XS1 s1 bandb1 b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR0b a s0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XS0 s0 bandb0 b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers
XI3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends vco_rf_bank
