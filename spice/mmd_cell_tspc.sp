* First 2/3 cell of the MMD, true single-phase clock logic
.subckt mmd_cell_tspc vdd vss fin pin modin fout modout

* State flop r, r' = not(r and (modb or pinb)), so r holds while modout and pin are high
* The clocked pfet of each first stage sits next to its output, because with it
* at vdd the charge left between the pfets lifted ra after r fell and the flop
* toggled twice in one clock.
XMrp1 ra fin rx vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30    $ clocked pfet next to ra, so rx cannot share charge into it
XMrp2 rx r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMrp3 ry modb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30    $ ra must rise within half a 2 GHz period at slow
XMrp4 rx pinb ry vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30
XMrn1 ra r rn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrn2 rn modb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrn3 rn pinb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrp5 rb fin vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10   $ precharge
XMrn4 rb ra rm vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10     $ two-high stack, 1.5x unit
XMrn5 rm fin vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMrp6 r rb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62     $ r drives the fout inverter and ra's pair
XMrn6 r fin rs vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrn7 rs rb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* End-of-cycle flop, modb' = nand(modin, fout)
* modin arrives late from the second cell, so it only has to pull ea down
* through two nfets, which needs no clock phase.
XMep1 ea fin ex vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMep2 ex modin vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMep3 ex fout vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMen1 ea modin en vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10    $ critical path, two-high stack at 1.5x unit
XMen2 en fout vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMep4 eb fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMen3 eb ea em vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMen4 em fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMep5 modb eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMen5 modb fin es vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMen6 es eb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10

* Static inverters for modout and pin
XMmp modout modb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMmn modout modb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpp pinb pin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpn pinb pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output to the next cell's clock
XMop fout r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62    $ next cell's clock inverter and route
XMon fout r vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10

* Routing inside the cell
Cwfin fin vss 2f    $ wire load estimate
Cwr r vss 1f    $ wire load estimate
Cwfout fout vss 1f    $ wire load estimate
.ends mmd_cell_tspc
