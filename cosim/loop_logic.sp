* Loop logic on Icarus through d_cosim, behind kit buffers

.subckt loop_logic vdd vss ref_clk ck_div rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0
+ band=4 trim=16 ratio=20 frac=0 frac2=0 frac2_at=1

* clock tree roots of the logic, the MMD's and the reference's real loads
xck ck_div vss vss vdd vdd ck_logic sky130_fd_sc_hd__buf_2
Cck ck_logic vss 5f $ wire load estimate
xref ref_clk vss vss vdd vdd ref_logic sky130_fd_sc_hd__buf_2
Cref ref_logic vss 5f $ wire load estimate

* preset codes as logic constants, one 0/1 source a bit; the fraction changes from frac
* to frac2 at frac2_at, which only the check deck uses
Vband3 band_set3 0 {floor(band/8) - 2*floor(band/16)}
Vband2 band_set2 0 {floor(band/4) - 2*floor(band/8)}
Vband1 band_set1 0 {floor(band/2) - 2*floor(band/4)}
Vband0 band_set0 0 {floor(band/1) - 2*floor(band/2)}
Vtrim4 trim_set4 0 {floor(trim/16) - 2*floor(trim/32)}
Vtrim3 trim_set3 0 {floor(trim/8) - 2*floor(trim/16)}
Vtrim2 trim_set2 0 {floor(trim/4) - 2*floor(trim/8)}
Vtrim1 trim_set1 0 {floor(trim/2) - 2*floor(trim/4)}
Vtrim0 trim_set0 0 {floor(trim/1) - 2*floor(trim/2)}
Vratio4 ratio_set4 0 {floor(ratio/16) - 2*floor(ratio/32)}
Vratio3 ratio_set3 0 {floor(ratio/8) - 2*floor(ratio/16)}
Vratio2 ratio_set2 0 {floor(ratio/4) - 2*floor(ratio/8)}
Vratio1 ratio_set1 0 {floor(ratio/2) - 2*floor(ratio/4)}
Vratio0 ratio_set0 0 {floor(ratio/1) - 2*floor(ratio/2)}
Vfrac23 frac_set23 0 pwl(0 {floor(frac/8388608) - 2*floor(frac/16777216)} {frac2_at} {floor(frac/8388608) - 2*floor(frac/16777216)}
+ {frac2_at + 1n} {floor(frac2/8388608) - 2*floor(frac2/16777216)})
Vfrac22 frac_set22 0 pwl(0 {floor(frac/4194304) - 2*floor(frac/8388608)} {frac2_at} {floor(frac/4194304) - 2*floor(frac/8388608)}
+ {frac2_at + 1n} {floor(frac2/4194304) - 2*floor(frac2/8388608)})
Vfrac21 frac_set21 0 pwl(0 {floor(frac/2097152) - 2*floor(frac/4194304)} {frac2_at} {floor(frac/2097152) - 2*floor(frac/4194304)}
+ {frac2_at + 1n} {floor(frac2/2097152) - 2*floor(frac2/4194304)})
Vfrac20 frac_set20 0 pwl(0 {floor(frac/1048576) - 2*floor(frac/2097152)} {frac2_at} {floor(frac/1048576) - 2*floor(frac/2097152)}
+ {frac2_at + 1n} {floor(frac2/1048576) - 2*floor(frac2/2097152)})
Vfrac19 frac_set19 0 pwl(0 {floor(frac/524288) - 2*floor(frac/1048576)} {frac2_at} {floor(frac/524288) - 2*floor(frac/1048576)}
+ {frac2_at + 1n} {floor(frac2/524288) - 2*floor(frac2/1048576)})
Vfrac18 frac_set18 0 pwl(0 {floor(frac/262144) - 2*floor(frac/524288)} {frac2_at} {floor(frac/262144) - 2*floor(frac/524288)}
+ {frac2_at + 1n} {floor(frac2/262144) - 2*floor(frac2/524288)})
Vfrac17 frac_set17 0 pwl(0 {floor(frac/131072) - 2*floor(frac/262144)} {frac2_at} {floor(frac/131072) - 2*floor(frac/262144)}
+ {frac2_at + 1n} {floor(frac2/131072) - 2*floor(frac2/262144)})
Vfrac16 frac_set16 0 pwl(0 {floor(frac/65536) - 2*floor(frac/131072)} {frac2_at} {floor(frac/65536) - 2*floor(frac/131072)}
+ {frac2_at + 1n} {floor(frac2/65536) - 2*floor(frac2/131072)})
Vfrac15 frac_set15 0 pwl(0 {floor(frac/32768) - 2*floor(frac/65536)} {frac2_at} {floor(frac/32768) - 2*floor(frac/65536)}
+ {frac2_at + 1n} {floor(frac2/32768) - 2*floor(frac2/65536)})
Vfrac14 frac_set14 0 pwl(0 {floor(frac/16384) - 2*floor(frac/32768)} {frac2_at} {floor(frac/16384) - 2*floor(frac/32768)}
+ {frac2_at + 1n} {floor(frac2/16384) - 2*floor(frac2/32768)})
Vfrac13 frac_set13 0 pwl(0 {floor(frac/8192) - 2*floor(frac/16384)} {frac2_at} {floor(frac/8192) - 2*floor(frac/16384)}
+ {frac2_at + 1n} {floor(frac2/8192) - 2*floor(frac2/16384)})
Vfrac12 frac_set12 0 pwl(0 {floor(frac/4096) - 2*floor(frac/8192)} {frac2_at} {floor(frac/4096) - 2*floor(frac/8192)}
+ {frac2_at + 1n} {floor(frac2/4096) - 2*floor(frac2/8192)})
Vfrac11 frac_set11 0 pwl(0 {floor(frac/2048) - 2*floor(frac/4096)} {frac2_at} {floor(frac/2048) - 2*floor(frac/4096)}
+ {frac2_at + 1n} {floor(frac2/2048) - 2*floor(frac2/4096)})
Vfrac10 frac_set10 0 pwl(0 {floor(frac/1024) - 2*floor(frac/2048)} {frac2_at} {floor(frac/1024) - 2*floor(frac/2048)}
+ {frac2_at + 1n} {floor(frac2/1024) - 2*floor(frac2/2048)})
Vfrac9 frac_set9 0 pwl(0 {floor(frac/512) - 2*floor(frac/1024)} {frac2_at} {floor(frac/512) - 2*floor(frac/1024)}
+ {frac2_at + 1n} {floor(frac2/512) - 2*floor(frac2/1024)})
Vfrac8 frac_set8 0 pwl(0 {floor(frac/256) - 2*floor(frac/512)} {frac2_at} {floor(frac/256) - 2*floor(frac/512)}
+ {frac2_at + 1n} {floor(frac2/256) - 2*floor(frac2/512)})
Vfrac7 frac_set7 0 pwl(0 {floor(frac/128) - 2*floor(frac/256)} {frac2_at} {floor(frac/128) - 2*floor(frac/256)}
+ {frac2_at + 1n} {floor(frac2/128) - 2*floor(frac2/256)})
Vfrac6 frac_set6 0 pwl(0 {floor(frac/64) - 2*floor(frac/128)} {frac2_at} {floor(frac/64) - 2*floor(frac/128)}
+ {frac2_at + 1n} {floor(frac2/64) - 2*floor(frac2/128)})
Vfrac5 frac_set5 0 pwl(0 {floor(frac/32) - 2*floor(frac/64)} {frac2_at} {floor(frac/32) - 2*floor(frac/64)}
+ {frac2_at + 1n} {floor(frac2/32) - 2*floor(frac2/64)})
Vfrac4 frac_set4 0 pwl(0 {floor(frac/16) - 2*floor(frac/32)} {frac2_at} {floor(frac/16) - 2*floor(frac/32)}
+ {frac2_at + 1n} {floor(frac2/16) - 2*floor(frac2/32)})
Vfrac3 frac_set3 0 pwl(0 {floor(frac/8) - 2*floor(frac/16)} {frac2_at} {floor(frac/8) - 2*floor(frac/16)}
+ {frac2_at + 1n} {floor(frac2/8) - 2*floor(frac2/16)})
Vfrac2 frac_set2 0 pwl(0 {floor(frac/4) - 2*floor(frac/8)} {frac2_at} {floor(frac/4) - 2*floor(frac/8)}
+ {frac2_at + 1n} {floor(frac2/4) - 2*floor(frac2/8)})
Vfrac1 frac_set1 0 pwl(0 {floor(frac/2) - 2*floor(frac/4)} {frac2_at} {floor(frac/2) - 2*floor(frac/4)}
+ {frac2_at + 1n} {floor(frac2/2) - 2*floor(frac2/4)})
Vfrac0 frac_set0 0 pwl(0 {floor(frac/1) - 2*floor(frac/2)} {frac2_at} {floor(frac/1) - 2*floor(frac/2)}
+ {frac2_at + 1n} {floor(frac2/1) - 2*floor(frac2/2)})

* bridges and the RTL
Aclock [ref_logic ck_logic rst_n] [ref_d ck_d rst_d] logic_in
Apreset [
+ band_set3 band_set2 band_set1 band_set0
+ trim_set4 trim_set3 trim_set2 trim_set1 trim_set0
+ ratio_set4 ratio_set3 ratio_set2 ratio_set1 ratio_set0
+ frac_set23 frac_set22 frac_set21 frac_set20 frac_set19 frac_set18 frac_set17 frac_set16 frac_set15 frac_set14 frac_set13 frac_set12
+ frac_set11 frac_set10 frac_set9 frac_set8 frac_set7 frac_set6 frac_set5 frac_set4 frac_set3 frac_set2 frac_set1 frac_set0
+ ] [
+ band_d3 band_d2 band_d1 band_d0
+ trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ ratio_d4 ratio_d3 ratio_d2 ratio_d1 ratio_d0
+ frac_d23 frac_d22 frac_d21 frac_d20 frac_d19 frac_d18 frac_d17 frac_d16 frac_d15 frac_d14 frac_d13 frac_d12
+ frac_d11 frac_d10 frac_d9 frac_d8 frac_d7 frac_d6 frac_d5 frac_d4 frac_d3 frac_d2 frac_d1 frac_d0
+ ] preset_in
Alogic [ref_d ck_d rst_d
+ band_d3 band_d2 band_d1 band_d0
+ trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ ratio_d4 ratio_d3 ratio_d2 ratio_d1 ratio_d0
+ frac_d23 frac_d22 frac_d21 frac_d20 frac_d19 frac_d18 frac_d17 frac_d16 frac_d15 frac_d14 frac_d13 frac_d12
+ frac_d11 frac_d10 frac_d9 frac_d8 frac_d7 frac_d6 frac_d5 frac_d4 frac_d3 frac_d2 frac_d1 frac_d0
+ ] [
+ band3_d band2_d band1_d band0_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d
+ p3_d p2_d p1_d p0_d
+ ] loop_logic_rtl
Aout [
+ band3_d band2_d band1_d band0_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d
+ p3_d p2_d p1_d p0_d
+ ] [
+ band3_drive band2_drive band1_drive band0_drive
+ trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive
+ p3_drive p2_drive p1_drive p0_drive
+ ] logic_out

* output drivers
xband3 band3_drive vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xband2 band2_drive vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xband1 band1_drive vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xband0 band0_drive vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xtrim4 trim4_drive vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 trim3_drive vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 trim2_drive vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 trim1_drive vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 trim0_drive vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xp3 p3_drive vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xp2 p2_drive vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xp1 p1_drive vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xp0 p0_drive vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2

Cband3 band3 vss 10f $ wire load estimate
Cband2 band2 vss 10f $ wire load estimate
Cband1 band1 vss 10f $ wire load estimate
Cband0 band0 vss 10f $ wire load estimate
Ctrim4 trim4 vss 10f $ wire load estimate
Ctrim3 trim3 vss 10f $ wire load estimate
Ctrim2 trim2 vss 10f $ wire load estimate
Ctrim1 trim1 vss 10f $ wire load estimate
Ctrim0 trim0 vss 10f $ wire load estimate
Cp3 p3 vss 10f $ wire load estimate
Cp2 p2 vss 10f $ wire load estimate
Cp1 p1 vss 10f $ wire load estimate
Cp0 p0 vss 10f $ wire load estimate

* Bridges and d_cosim default to 1 ns, so every delay is set here. The 300 ps of the
* RTL stands for a kit flip-flop's clock-to-q, and the preset bridge is near zero
* because the presets move at most once, under reset.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model preset_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model loop_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sscg_loop_cosim.vvp"] delay=300p

.ends loop_logic
