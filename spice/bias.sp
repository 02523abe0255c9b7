* Constant-gm beta-multiplier bias with start-up, three current sinks and the vhold and vvar dividers
.subckt bias vdd vss en i_cp i_dac i_buf vhold vvar

* enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos mirror
XMp1 ncg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=336 l=2 nf=84 ad=97.44 as=97.44 pd=720.7 ps=720.7    $ 210 uA, 84 fingers of 4 um
XMp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=336 l=2 nf=84 ad=97.44 as=97.44 pd=720.7 ps=720.7
XMp3 nm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3    $ four fingers: 10 uA at typical to the outputs, 7.4 to 15.8 uA over the CI corners

* constant-gm pair, K = 8
* Mn1 is the OTA input device (lvt, L=0.15, 2 um fingers) at the pairs' density at mid trim
* (210 uA, 8.75 uA/um), so it has their gm/ID, and their gm is 3.3 times its gm, set by Rs.
* The current follows the threshold offset of Mn1 against Mn2 over the drop on Rs, so both are
* twelve times the 2 um unit and K is 8 (about 70 mV on Rs), for a mismatch sigma of the
* current of 3 to 5.5%. K = 16 would halve it again but takes 2.3% off the current at the hot
* crossing. Rs is one wide unit, which spreads less with the poly's width than narrow ones.
XMn1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
XMn2a cas ng src vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92    $ two units each
XMn2b cas ng src vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92
XMn2c cas ng src vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92
XMn2d cas ng src vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92
XRs src vss vss sky130_fd_pr__res_high_po_5p73 l=5.85

* cascodes
* Rs drops under 0.1 V, so the short devices' DIBL must not see different drains.
* The cascodes hold the drain of Mn2 within the Rs drop of ng.
XMc1 ncg ncg ng vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9
XMc2 pg ncg cas vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9

* output mirror diode
XMnm nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ gm/ID 6.7 at 10 uA, long for a flat mirror

* start-up
* su is high only while ng is below threshold, and Mkick then pulls pg low.
* Once the core runs, Msen holds su within 10 mV of vss and the leg draws 0.5 uA.
XMsup su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak pull-up, 0.5 uA
XMsen su ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ lvt, since ng sits at an lvt threshold
XMsdis su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkick pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* off state
XMoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMoffc ncg enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMoffm nm enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output sinks, one unit of Mnm each
XMcp i_cp nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdac i_dac nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf i_buf nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vvar divider, 25 units of 1.18 kOhm, 60 uA
* vvar is the 21st tap from vss (0.84 vdd, about 1.5 V).
XMtop top enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6    $ long enough to leak under 0.1 uA at ff, 125 C
XRd1 d1 vss vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd2 d2 d1 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd3 d3 d2 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd4 d4 d3 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd5 d5 d4 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd6 d6 d5 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd7 d7 d6 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd8 d8 d7 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd9 d9 d8 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd10 d10 d9 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd11 d11 d10 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd12 d12 d11 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd13 d13 d12 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd14 d14 d13 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd15 d15 d14 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd16 d16 d15 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd17 d17 d16 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd18 d18 d17 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd19 d19 d18 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd20 d20 d19 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd21 vtap d20 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd22 d22 vtap vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd23 d23 d22 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd24 d24 d23 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRd25 top d24 vss sky130_fd_pr__res_high_po_1p41 l=3.9

* vhold divider, 10 units of 1.18 kOhm, 150 uA
* vhold is the 4th tap from vss (0.4 vdd). The held loop filter's C1 discharges
* through R1 into this tap, and vctrl sits above vhold by that current times the
* tap's 2.8 kOhm and the hold switch. A 6.4 kOhm tap shared with vvar took 2.9 us
* at the slow corner to bring vctrl within 2.5% of vhold.
XMhtop htop enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
XRh1 h1 vss vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh2 h2 h1 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh3 h3 h2 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh4 vhold h3 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh5 h5 vhold vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh6 h6 h5 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh7 h7 h6 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh8 h8 h7 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh9 h9 h8 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XRh10 htop h9 vss sky130_fd_pr__res_high_po_1p41 l=3.9
XChold vhold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70    $ 10 pF

* vvar filter
XRvar vtap vvar vss sky130_fd_pr__res_high_po_0p35 l=50    $ 51 kOhm with 5 pF: 0.3 us, so vvar is within 5% by 1.5 us
XCvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends bias
