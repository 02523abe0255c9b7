# sscg: spread-spectrum fabric clock on SKY130

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.setup

.PHONY: all loop test unit signoff cosim tables crossings setup clean lint layout extraction

all: loop

# main job: the closed loop on transistors at typical
loop: setup cosim extraction
	signoff sim signoff/sscg.toml loop --corner typical

test: extraction unit signoff

unit: setup cosim
	$(PYTHON) -m pytest -q tests

# every configuration runs, so that one run shows every failure; any failure fails the target
signoff: setup cosim extraction
	@failed=""; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	echo "== pending"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# each block's shortest bench at the corner crossings outside CI, recorded in doc/crossings.rst
crossings: setup cosim extraction
	$(PYTHON) scripts/crossings.py -j 2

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
