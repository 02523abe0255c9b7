* Current-steering charge pump, 50 uA, with a dummy branch held at vctrl
.subckt cp vdd vss i_cp up upb dn dnb en hold vhold vctrl

* up current
* Every unit device has four fingers, which halves the drain area and
* removes most of the drain sidewall on the switch common nodes. Their
* capacitance was the main source of net charge at zero phase error.
XMpref i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74 $ 10 uA from i_cp, gm/ID about 12 (0.31 uA/um at L 2)
XMpsrc0 nsrcp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74 $ five units, 50 uA
XMpsrc1 nsrcp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74
XMpsrc2 nsrcp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74
XMpsrc3 nsrcp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74
XMpsrc4 nsrcp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74

* dn current
XMpleg ngate i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74
XMnref ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=1.16 ps=29.74 $ gm/ID 15 (0.36 uA/um at L 4), L 4 keeps up and dn within 3.5%
XMnsnk0 nsrcn ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=1.16 ps=29.74
XMnsnk1 nsrcn ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=1.16 ps=29.74
XMnsnk2 nsrcn ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=1.16 ps=29.74
XMnsnk3 nsrcn ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=1.16 ps=29.74
XMnsnk4 nsrcn ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=1.16 ps=29.74

* steering switches
XMpout vctrl upb nsrcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: a pfet near 1 V threshold needs the width for headroom at 1.35 V
XMpdum dummy up nsrcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnout vctrl dn nsrcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop for the 0.35 V end of the range
XMndum dummy dnb nsrcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy follower
* nfet and pfet input pairs in parallel cover 0.35 to 1.35 V between them.
XMntail ntail ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=1.16 ps=29.74 $ 10 uA
XMnin nmir vctrl ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnfb dummy dummy ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnload nmir nmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnload2 dummy nmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMptail ptail i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74 $ 10 uA
XMpin pmir vctrl ptail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpfb dummy dummy ptail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpload pmir pmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpload2 dummy pmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCdum vss dummy sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF: 100 ps of one-sided current moves the dummy 10 mV

* run = en and not hold
XMienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrunp1 runmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrunp2 run hold runmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrunn1 run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrunn2 run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMirunp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMirunn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMihp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMihn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pump off
XMpoff i_cp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnoff ngate runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold switch
XMholdn vctrl hold vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdp vctrl holdb vhold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp
