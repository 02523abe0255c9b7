* Tri-state phase-frequency detector with phase_err flag
.subckt pfd vdd vss ref div clk_fb up upb dn dnb clear phase_err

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

* count enable
* The XOR takes qup against qdnn, both loaded by a pair of output drivers,
* so that the window opens and closes alike for either sign. count_en
* rises a delay cell after the XOR and falls with it: the counter sees
* the XOR shortened by 0.15 to 0.3 ns over the corners, so a 2.0 ns phase
* error never spans three clk_fb edges and a 3.5 ns one always does.
Xerrxor qup qdnn vss vss vdd vdd xerrb sky130_fd_sc_hd__xor2_1
Xerrdly xerrb vss vss vdd vdd xerrbd sky130_fd_sc_hd__clkdlybuf4s15_1
Xerrnor xerrb xerrbd vss vss vdd vdd count_en sky130_fd_sc_hd__nor2_1

* clk_fb edge counter
Xfbbuf clk_fb vss vss vdd vdd fbclk sky130_fd_sc_hd__buf_1 $ one gate on clk_fb beside the MMD
Cfb fbclk vss 3f $ wire load estimate
Xcnt1 fbclk vdd count_en vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1
Xcnt2 fbclk count1 count_en vss vss vdd vdd count2 sky130_fd_sc_hd__dfrtp_1
Xcnt3 fbclk count2 count_en vss vss vdd vdd count3 sky130_fd_sc_hd__dfrtp_1

* clear pulse
* The logic holds clear over the second half of the reference cycle, up to the
* rising ref edge, so a level clear would hold the flag clear while a leading
* divider edge starts dn. Only a pulse of 0.6 to 0.8 ns from its rising edge
* resets the flag.
Xclrdly1 clear vss vss vdd vdd clrd1 sky130_fd_sc_hd__dlygate4sd3_1
Xclrdly2 clrd1 vss vss vdd vdd clrd2 sky130_fd_sc_hd__dlygate4sd3_1
Xclrdinv clrd2 vss vss vdd vdd clrdb sky130_fd_sc_hd__inv_1
Xclrnand clear clrdb vss vss vdd vdd clearb sky130_fd_sc_hd__nand2_1

* flag
Xfferr count3 vdd clearb vss vss vdd vdd phase_err sky130_fd_sc_hd__dfrtp_1
.ends pfd
