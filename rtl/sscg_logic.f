sscg_logic.sv
sscg_sequencer.sv
sscg_registers.sv
sscg_settings_cdc.sv
sscg_ref_watchdog.sv
sscg_edge_counter.sv
sscg_spread_profile.sv
sscg_divider.sv
sscg_mash.sv
sscg_sync.sv
sscg_reset_sync.sv
