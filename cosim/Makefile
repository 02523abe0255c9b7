# Icarus image of the loop logic for ngspice's d_cosim (simulation="ivlng")

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/cosim
RTL   := $(ROOT)/rtl/sscg_loop_top.sv $(ROOT)/rtl/mash111.sv
TOP   := $(ROOT)/cosim/sscg_loop_cosim.sv

.PHONY: cosim clean

cosim: $(BUILD)/sscg_loop_cosim.vvp

# d_cosim takes the top module's ports in order, inputs first, each bus MSB first
$(BUILD)/sscg_loop_cosim.vvp: $(TOP) $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s sscg_loop_cosim -o $@ $(TOP) $(RTL)

clean:
	rm -rf $(BUILD)
