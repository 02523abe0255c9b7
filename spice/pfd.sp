* Tri-state phase-frequency detector with phase_err flag
.subckt pfd vdd vss ref div up upb dn dnb clear phase_err

* flip-flops, dfrbp for the Q_N that drives dn
Xffup ref vdd rstb vss vss vdd vdd qup qupn sky130_fd_sc_hd__dfrbp_1
Xffdn div vdd rstb vss vss vdd vdd qdn qdnn sky130_fd_sc_hd__dfrbp_1

* reset path
* The delay cell keeps both outputs on for at least 370 ps, so that the
* pump switches settle and there is no dead zone.
Xrstand qup qdn vss vss vdd vdd rstn sky130_fd_sc_hd__nand2_1
Xrstdly rstn vss vss vdd vdd rstb sky130_fd_sc_hd__dlygate4sd3_1

* output drivers
* Each true and complement pair comes from one XOR cell with B tied low
* or high, whose inverting path is the faster. Both output switches take
* that path (dn from Q_N), so each turns on before its dummy turns off.
* The charge the pump's two common nodes then take back mostly cancels
* between up and dn. An inverter against a buffer left 7 fC a cycle on
* vctrl.
Xupdrv qup vss vss vss vdd vdd up sky130_fd_sc_hd__xor2_1
Xupbdrv qup vdd vss vss vdd vdd upb sky130_fd_sc_hd__xor2_1
Xdndrv qdnn vdd vss vss vdd vdd dn sky130_fd_sc_hd__xor2_1
Xdnbdrv qdnn vss vss vss vdd vdd dnb sky130_fd_sc_hd__xor2_1
Cup up vss 3f $ wire load estimate
Cupb upb vss 3f $ wire load estimate
Cdn dn vss 3f $ wire load estimate
Cdnb dnb vss 3f $ wire load estimate

* phase_err integrator
* The XOR time of up and dn charges the ramp, which holds until clear.
Xerrxnor qup qdn vss vss vdd vdd xerrb sky130_fd_sc_hd__xnor2_1
XMchg rtop xerrb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kOhm on, small beside the resistor
XRerr rtop ramp vss sky130_fd_pr__res_high_po_0p35 l=24.5 $ 25.3 kOhm, tau about 7 ns with the cap and the detector gate
XCerr vss ramp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XMclr ramp clrpulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the ramp within the clear pulse

* clear pulse
* The logic holds clear over the second half of the reference cycle, up to the
* rising ref edge, so a level clear would hold the ramp empty while a leading
* divider edge starts dn. Only a pulse of 0.6 to 0.8 ns from its rising edge
* empties the ramp and resets the flag.
Xclrdly1 clear vss vss vdd vdd clrd1 sky130_fd_sc_hd__dlygate4sd3_1
Xclrdly2 clrd1 vss vss vdd vdd clrd2 sky130_fd_sc_hd__dlygate4sd3_1
Xclrdinv clrd2 vss vss vdd vdd clrdb sky130_fd_sc_hd__inv_1
Xclrnand clear clrdb vss vss vdd vdd clearb sky130_fd_sc_hd__nand2_1
Xclrinv clearb vss vss vdd vdd clrpulse sky130_fd_sc_hd__inv_1

* detector
* The ratioed inverter trips in weak inversion, at 0.39, 0.49 and 0.55 V
* at the slow, typical and fast corners. Its fall with temperature offsets
* most of the rise of the RC at the slow corner.
XMdetn det ramp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for weak inversion at the trip
XMdetp det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load, under 1 uA
XMdetrst det clearb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores det during the clear pulse
Xerrinv det vss vss vdd vdd errclk sky130_fd_sc_hd__inv_1

* flag
Xfferr errclk vdd clearb vss vss vdd vdd phase_err sky130_fd_sc_hd__dfrtp_1
.ends pfd
