# cumreg: build, benches and tests. `make help` lists the targets.
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/cumreg.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: help deps tables test main sim signoff ci clean

help:
	@echo "make main            set up, then run the load bench at tt (the main job)"
	@echo "make test            set up, then run the tests (pytest)"
	@echo "make tables          redraw sizing/tables from ngspice sweeps"
	@echo "make sim B=bench     one bench at one corner (CORNER=tt|ss_cold|ff_hot)"
	@echo "make BENCH           the same for a named bench: load eff psrr iq ldo_dc loop_src loop_snk startup cmp_offset"
	@echo "make signoff         signoff run, whole"
	@echo "make ci              what CI runs"

# Python packages the project imports (numpy comes with the machine; pytest for the tests)
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q "pytest>=7" numpy
	@command -v ngspice >/dev/null || { echo "ngspice is missing: run .ci/run once, or apt-get install ngspice"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing: the project needs it (see README)"; exit 1; }

tables: deps
	$(PYTHON) sizing/gen_tables.py

test: deps
	$(PYTHON) -m pytest -q tests

main: deps
	signoff sim $(CONFIG) load --corner tt

sim: deps
	@test -n "$(B)" || { echo "usage: make sim B=bench [CORNER=tt]"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

BENCHES := load eff psrr iq ldo_dc loop_src loop_snk startup cmp_offset blk_conv blk_bias blk_skinv blk_ldo blk_tcmp blk_decap
.PHONY: $(BENCHES)
$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: deps
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
