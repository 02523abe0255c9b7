* vctrl window monitor: high above 1.25 V, low below 0.45 V, about 40 mV of hysteresis each
.subckt vctrl_mon vdd vss vctrl high low

* self bias, about 5 uA
XRbias vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=250.3 $ 250 kOhm over a 0.55 V diode
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high threshold ladder, 5 uA
* Both ladders run from vdd, so the thresholds follow the supply
* (1.19 and 0.42 V at 1.71 V), as the pump's compliance does.
XRh1 vdd taph vss sky130_fd_pr__res_high_po_0p35 l=109.6 $ 1.25 V of 1.8 V
XRh2 taph nh vss sky130_fd_pr__res_high_po_0p35 l=225.8
XRhhyst nh vss vss sky130_fd_pr__res_high_po_0p35 l=23.55 $ shorted while high is set, dropping the tap to 1.21 V
XMhhyst nh high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low threshold ladder, 5 uA
XRlhyst vdd nl vss sky130_fd_pr__res_high_po_0p35 l=28.58 $ shorted while low is set, lifting the tap to 0.49 V
XMlhyst nl lowb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRl1 nl tapl vss sky130_fd_pr__res_high_po_0p35 l=240.8 $ 0.45 V of 1.8 V
XRl2 tapl vss vss sky130_fd_pr__res_high_po_0p35 l=89.48

* high comparator, nfet pair for its 1.25 V input
XMhtail htail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMhinp hmir vctrl htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhinn hout taph htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhload hmir hmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhload2 hout hmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhinv1p highb hout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhinv1n highb hout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhinv2p high highb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhinv2n high highb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low comparator, pfet pair for its 0.45 V input
XMltail ltail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMlinp lmir tapl ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlinn lout vctrl ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlload lmir lmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlload2 lout lmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinv1p lowb lout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlinv1n lowb lout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlinv2p low lowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlinv2n low lowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vctrl_mon
