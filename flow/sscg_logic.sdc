# Constraints of the control logic (sscg_logic), for the stock flow and its own timing reports

source $::env(SSCG_FLOW_DIR)/flop_pins.tcl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# ck_div at its shortest period: 20 periods of the fastest extracted oscillator, 2.376 GHz
# at the fast corner, while the band search runs at ratio 20
create_clock -name ck_div -period 8.4 [get_ports ck_div]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads at the ports
set data_inputs [get_ports {rst_n reg_addr* reg_wdata* reg_we phase_err vctrl_high vctrl_low}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {ref_clk ck_div}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]

# register bus
# The SoC drives the bus from its own flops on ref_clk and samples reg_rdata on the next
# edge. Each side keeps 6 ns of the 20 ns cycle for its flop and wiring, which leaves
# 8 ns through the read multiplexer, whose path from reg_addr is combinational.
set register_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -clock ref_clk -max 6.0 $register_inputs
set_input_delay -clock ref_clk -min 0.0 $register_inputs
set_output_delay -clock ref_clk -max 6.0 [get_ports reg_rdata*]
set_output_delay -clock ref_clk -min 0.0 [get_ports reg_rdata*]

# analog controls
# Bias, hold, pump, band and trim settle in the analog blocks over many reference cycles,
# so the outside gets 4 ns for the route and the kit buffers at the blocks' inputs.
set analog_outputs [get_ports {bias_en fast hold cp_en band* trim* locked}]
set_output_delay -clock ref_clk -max 4.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# The watchdog drops cp_en and locked from ck_div without waiting for ck_ref.
set_max_delay 8.4 -ignore_clock_latency -from [get_clocks ck_div] -to [get_ports {cp_en locked}]
set_false_path -hold -from [get_clocks ck_div] -to [get_ports {cp_en locked}]

# divider code
# The MMD reads p late in its cycle. p0 to p2 are read by the first three cells on the
# input edge about five input periods before the edge that ends the output cycle (5.1 for
# p0 at ratio 20, one period more when the first cell swallows), and p3 by the last cell a
# third of a period before that edge. At 2.376 GHz, 6.1 periods and 0.1 ns for the first
# stage of the cell give 2.7 ns. p changes after the edge that starts the next cycle, once
# the last cell has read p3, so it has no hold time to keep.
set_output_delay -clock ck_div -max 2.7 [get_ports {p[*]}]
set_output_delay -clock ck_div -min 0.0 [get_ports {p[*]}]

# PFD clear and flag
# pfd_clear is clear_en gated by the low half of ref_clk. clear_en changes after the
# rising edge and must reach the gate before the falling edge, or the clear glitches,
# and the timer infers no gating check on the gate, so the output delays hold clear_en
# to that half cycle. The clear must rise within 2 ns of the falling edge, so that the
# PFD's 0.6 to 0.8 ns clear pulse ends long before the next rising edge.
set_output_delay -clock ref_clk -clock_fall -max 0.0 [get_ports pfd_clear]
set_output_delay -clock ref_clk -min 0.0 -add_delay [get_ports pfd_clear]
set_max_delay 2.0 -from [get_ports ref_clk] -to [get_ports pfd_clear]
set_min_delay 0.0 -from [get_ports ref_clk] -to [get_ports pfd_clear]

# phase_err is set within 6 ns of the rising reference edge (3.5 ns of phase error and
# the detector) and sampled on the falling edge. The clear then resets it, at the earliest
# 0.2 ns after the falling edge at the port (the PFD's NAND and the flag's reset to Q at
# the fast corner, without our own clear gate).
set_input_delay -clock ref_clk -max 6.0 [get_ports phase_err]
set_input_delay -clock ref_clk -clock_fall -min 0.2 -add_delay [get_ports phase_err]

# crossings
# Each crossing is bounded to one ck_div period without the clock latencies, so that a
# Gray code and a toggle arrive within one period of the source and the settings word
# arrives before the request that follows it through two flops. Hold does not apply
# across unrelated clocks.
set into_ref [flop_pins {edges_sync.meta* watchdog_sync.meta spreading_sync.meta settings_cdc.ack_synchroniser.meta} D]
set into_div [flop_pins {watchdog.toggle_synchroniser.meta watchdog.ack_synchroniser.meta allowed_sync.meta settings_cdc.req_synchroniser.meta} D]
set settings_sent [flop_pins {settings_cdc.sent*} CLK]

set_max_delay 8.4 -ignore_clock_latency -from [get_clocks ck_div] -to $into_ref
set_false_path -hold -from [get_clocks ck_div] -to $into_ref
set_max_delay 8.4 -ignore_clock_latency -from [get_clocks ref_clk] -to $into_div
set_false_path -hold -from [get_clocks ref_clk] -to $into_div
set_max_delay 8.4 -ignore_clock_latency -from $settings_sent -to [get_clocks ck_div]
set_false_path -hold -from $settings_sent -to [get_clocks ck_div]

# asynchronous inputs: the monitor's comparators and the reset, each into its synchroniser
# Their input delays only name a clock for the report; the bounds below replace them.
set_input_delay -clock ref_clk 0.0 [get_ports {vctrl_high vctrl_low rst_n}]
set_input_delay -clock ck_div 0.0 -add_delay [get_ports rst_n]
set monitor_sync [flop_pins {monitor_sync.meta*} D]
set_max_delay 2.0 -from [get_ports {vctrl_high vctrl_low}] -to $monitor_sync
set_false_path -hold -from [get_ports {vctrl_high vctrl_low}] -to $monitor_sync
set_max_delay 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
