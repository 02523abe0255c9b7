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
XMpout vctrl upsw nsrcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: a pfet near 1 V threshold needs the width for headroom at 1.35 V
XMpdum dummy updum nsrcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnout vctrl dnsw nsrcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop for the 0.35 V end of the range
XMndum dummy dndum nsrcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive, gated by run
* Stopping the pump steers both currents into the dummy and leaves the mirrors
* running. Shutting the mirrors instead pulled i_cp to vdd, and the 10 uA
* from the bias then took 300 ns to bring their 3.5 pF of gates back, with
* a charge kick onto vctrl on the way (see doc/failures/cp-enable-restart.rst).
* Every switch gate sees one gate: the output switches turn on through the
* NAND's series nfets before the dummies turn off through the NOR's series pfets.
XMupsw_p1 upsw up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2(up, run)
XMupsw_p2 upsw run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupsw_n1 upsw up upsw_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupsw_n2 upsw_x run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupdum_p1 updum_x upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2(upb, runb)
XMupdum_p2 updum runb updum_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMupdum_n1 updum upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMupdum_n2 updum runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdnsw_p1 dnsw_x dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2(dnb, runb); narrow: static offset -33 ps at typical, -107 ps at w=4 (pump bench)
XMdnsw_p2 dnsw runb dnsw_x vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdnsw_n1 dnsw dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdnsw_n2 dnsw runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdndum_p1 dndum dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2(dn, run)
XMdndum_p2 dndum run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdndum_n1 dndum dn dndum_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdndum_n2 dndum_x run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* hold switch
* The held filter's C1 discharges through it, so its resistance adds to vhold's
* source. At 1 um (5.8 kOhm) the hold took 2.1 us at the slow corner even from the 2.8 kOhm vhold.
XMholdn vctrl hold vhold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.7 kOhm
XMholdp vctrl holdb vhold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp
