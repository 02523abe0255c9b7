# Power of the routed logic at the typical corner, with its extracted parasitics
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# both clocks at 50 MHz, as in lock: 1.0 GHz over 20 for ck_div
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name ck_div -period 20.0 [get_ports ck_div]
set_propagated_clock [all_clocks]

# Every net switches at half the clock rate, as random data does. The MASH's accumulators
# come near that with the spread on, and the rest of the logic holds still in lock, so
# this bounds the figure from above.
set_power_activity -global -activity 0.5

report_power > $::env(REPORTS_DIR)/6_power_typical.rpt
