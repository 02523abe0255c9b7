# sscg: spread-spectrum fabric clock on SKY130

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.setup

.PHONY: all loop test unit signoff cosim tables crossings loop-transistors setup clean lint layout extraction plots

all: loop

# main job: the closed loop on transistors at typical
loop: setup cosim extraction
	signoff sim signoff/sscg.toml loop --corner typical

# the unit tests run beside the sign-off runs
test: setup cosim extraction
	$(MAKE) -j 2 unit signoff

unit: setup cosim
	$(PYTHON) -m pytest -q tests

# Jobs of each configuration, which run side by side: sscg takes all cores but two, and
# crossings and vco_core one each (any other configuration gets one). The smaller runs end
# well before sscg, and their cores then serve the side-by-side ngspice runs of sscg's long
# benches (bench/spice.py), the loop bench's among them.
CORES := $(shell nproc)
JOBS_sscg := $(shell echo $$(( $(CORES) > 3 ? $(CORES) - 2 : 1 )))
JOBS_crossings := 1
JOBS_vco_core := 1
LOGS := build/logs
config_name = $(basename $(notdir $(1)))
config_jobs = $(or $(JOBS_$(call config_name,$(1))),1)

# Every configuration runs, so that one run shows every failure. Each log is printed whole
# when its run ends, and any failure fails the target. A run writes its exit status to a
# spare file that is renamed, so that a status file is never read half-written.
signoff: setup cosim extraction
	@mkdir -p $(LOGS) && rm -f $(LOGS)/signoff-*; \
	$(foreach config,$(CONFIGS),( signoff run $(config) -j $(call config_jobs,$(config)) \
		> $(LOGS)/signoff-$(call config_name,$(config)).log 2>&1; \
		echo $$? > $(LOGS)/signoff-$(call config_name,$(config)).spare; \
		mv $(LOGS)/signoff-$(call config_name,$(config)).spare $(LOGS)/signoff-$(call config_name,$(config)).status ) & ) \
	running="$(foreach config,$(CONFIGS),$(call config_name,$(config)))"; failed=""; \
	while [ -n "$$running" ]; do \
		sleep 5; left=""; \
		for name in $$running; do \
			if [ ! -f $(LOGS)/signoff-$$name.status ]; then left="$$left $$name"; continue; fi; \
			printf '\n== signoff run signoff/%s.toml\n' $$name; cat $(LOGS)/signoff-$$name.log; \
			[ "$$(cat $(LOGS)/signoff-$$name.status)" = 0 ] || failed="$$failed signoff/$$name.toml"; \
		done; \
		running="$$left"; \
	done; \
	wait; \
	echo "== pending"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# each block's shortest bench at the corner crossings outside CI, recorded in doc/crossings.rst
crossings: setup cosim extraction
	$(PYTHON) scripts/crossings.py -j 2

# the whole transistor loop's settling run at every corner outside CI, recorded in
# doc/loop_transistors.rst
loop-transistors: setup cosim extraction
	$(PYTHON) scripts/loop_transistors.py -j 2

# the datasheet's plots from the bench output of the last run, outside CI
plots: setup
	$(PYTHON) doc/figures/datasheet_plots.py build/signoff doc/figures

# control logic: Verilator lint and a generic synthesis that must hold no latch
LOGIC_RTL := $(addprefix rtl/,$(shell cat rtl/sscg_logic.f))

lint:
	verilator --lint-only -Wall --top-module sscg_logic $(LOGIC_RTL)
	@mkdir -p build
	yosys -q -p "read_slang $(LOGIC_RTL) --top sscg_logic; script rtl/sscg_logic_synth.ys"

cosim: setup
	$(MAKE) -f cosim/Makefile cosim

# the oscillator core's GDS, built and never committed
layout: setup
	@mkdir -p build/gds
	$(PYTHON) layout/vco_core.py build/gds/vco_core.gds

# its extraction with each transistor's fingers merged, which the loop's configurations simulate
extraction: layout
	signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

tables: setup
	for corner in typical slow fast; do $(PYTHON) model/gmid.py --corner $$corner --out build/tables || exit 1; done

setup: $(STAMP)

$(STAMP): requirements.txt scripts/setup.sh
	sh scripts/setup.sh
	@mkdir -p build && touch $@

clean:
	rm -rf build
