# sscg: spread-spectrum fabric clock on SKY130

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.setup

.PHONY: all loop test unit signoff cosim tables crossings setup clean

all: loop

# main job: the closed loop on transistors at typical
loop: setup cosim
	signoff sim signoff/sscg.toml loop --corner typical

test: unit signoff

unit: setup cosim
	$(PYTHON) -m pytest -q tests

signoff: setup cosim
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== pending"; cat signoff/pending

# each block's shortest bench at the corner crossings outside CI, recorded in doc/crossings.rst
crossings: setup cosim
	$(PYTHON) scripts/crossings.py -j 2

cosim: setup
	$(MAKE) -f cosim/Makefile cosim

tables: setup
	for corner in typical slow fast; do $(PYTHON) model/gmid.py --corner $$corner --out build/tables || exit 1; done

setup: $(STAMP)

$(STAMP): requirements.txt scripts/setup.sh
	sh scripts/setup.sh
	@mkdir -p build && touch $@

clean:
	rm -rf build
