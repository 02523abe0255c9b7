module sscg_logic (ck_div,
    ref_clk,
    phase_err,
    p);
 input ck_div;
 input ref_clk;
 input phase_err;
 output [1:0] p;

 wire _000_;
 wire _001_;
 wire clknet_leaf_0_ck_div;

 sky130_fd_sc_hd__dfrtp_1 \divider.p[0]$_DFF_PN0_  (.CLK(clknet_leaf_0_ck_div),
    .D(_000_),
    .RESET_B(_001_),
    .Q(p[0]));
 sky130_fd_sc_hd__dfrtp_4 \divider.p[1]$_DFF_PN0_  (.CLK(clknet_leaf_0_ck_div),
    .D(_001_),
    .RESET_B(_001_),
    .Q(p[1]));
 sky130_fd_sc_hd__dfstp_1 \profile.ratio_code[28]$_DFFE_PN1P_  (.CLK(clknet_leaf_0_ck_div),
    .D(_000_),
    .SET_B(_001_),
    .Q(_001_));
 sky130_fd_sc_hd__edfxtp_1 _100_ (.CLK(ref_clk),
    .D(_000_),
    .DE(_001_),
    .Q(_000_));
 sky130_fd_sc_hd__sdfxtp_1 _101_ (.CLK(ref_clk),
    .D(_000_),
    .SCD(_001_),
    .SCE(_001_),
    .Q(_000_));
 sky130_fd_sc_hd__dlxtp_1 _102_ (.D(phase_err),
    .GATE(ref_clk),
    .Q(_000_));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(phase_err),
    .X(_001_));
 sky130_fd_sc_hd__dlclkp_1 _103_ (.CLK(ref_clk),
    .GATE(_000_),
    .GCLK(_001_));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_ck_div (.A(ck_div),
    .X(clknet_leaf_0_ck_div));
endmodule
