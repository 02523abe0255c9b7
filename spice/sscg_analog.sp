* sscg analog top: wiring of the leaf blocks only
.subckt sscg_analog vdd vss ref_clk en fast hold cp_en clk_en clear
+ band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0
+ clk_out ck_div phase_err vmon_high vmon_low vctrl

* reference buffer
xref_buffer ref_clk vss vss vdd vdd ref sky130_fd_sc_hd__buf_2

* bias and oscillator
xbias vdd vss en i_cp i_dac i_buf vhold vvar bias
xvgm vdd vss i_dac trim4 trim3 trim2 trim1 trim0 fast vgm vpair vgm_dac
xvco vdd vss vctrl vgm vpair vvar band3 band2 band1 band0 outp outn vco_core
xbuffer vdd vss i_buf outp outn clk_en clk_out clk_fb cml2cmos
Cwp outp vss 11f    $ route to the converter above the core, 140 um of met4 at 0.078 fF/um
Cwn outn vss 11f    $ the other side's route, of the same length

* feedback divider
xmmd vdd vss clk_fb p3 p2 p1 p0 ck_div mmd

* phase detector, pump and filter
xpfd vdd vss ref ck_div clk_fb up upb dn dnb clear phase_err pfd
xcp vdd vss i_cp up upb dn dnb cp_en hold vhold vctrl cp
xlpf vctrl vss lpf
xmonitor vdd vss vctrl vmon_high vmon_low vctrl_mon
.ends sscg_analog
