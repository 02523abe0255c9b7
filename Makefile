# sscg: spread-spectrum fabric clock on SKY130

PYTHON ?= python3
STAMP := build/.setup

.PHONY: all loop test unit cosim tables crossings loop-transistors setup clean lint layout extraction plots

all: loop

# main job: the closed loop on transistors at typical
loop: setup cosim extraction
	signoff sim signoff/sscg.toml loop --corner typical

# The unit tests run beside signoff run on every configuration, each in job slots of its own,
# so that jobs never outnumber the cores (scripts/test_runs.py). HALVE_JOBS=1 halves the main
# configuration's slots.
test: setup cosim extraction
	$(PYTHON) scripts/test_runs.py --python $(PYTHON) $(if $(HALVE_JOBS),--halve)

unit: setup cosim
	$(PYTHON) -m pytest -q tests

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
