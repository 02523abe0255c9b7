* Loop filter: R and C1 in series, with C2, from vctrl to vss
.subckt lpf vctrl vss

* zero
XR1 vctrl nzero vss sky130_fd_pr__res_high_po_0p35 l=21.75 $ 22.6 kOhm: 995 ohm/um and 0.96 kOhm of heads

* C1, 26 pF as fourteen 1.86 pF plates
XC1a vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1b vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1c vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1d vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1e vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1f vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1g vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1h vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1i vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1j vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1k vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1l vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1m vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
XC1n vss nzero sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3

* C2
XC2 vss vctrl sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2.0 pF
.ends lpf
