# Icarus image of the loop logic for ngspice's d_cosim (simulation="ivlng")

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/cosim
RTL   := $(addprefix $(ROOT)/rtl/,$(shell cat $(ROOT)/rtl/sscg_logic.f))
TOP   := $(ROOT)/cosim/sscg_loop_cosim.sv

.PHONY: cosim clean

cosim: $(BUILD)/sscg_loop_cosim.vvp

# d_cosim takes the top module's ports in order, inputs first, each bus MSB first
$(BUILD)/sscg_loop_cosim.vvp: $(TOP) $(RTL) $(ROOT)/rtl/sscg_logic.f
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s sscg_loop_cosim -o $@ $(TOP) $(RTL)

clean:
	rm -rf $(BUILD)
