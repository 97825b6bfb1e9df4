#-------------------------------------------------------------------------------
# Makefile    cumreg build, benches, tests and sign-off
#-------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/cumreg.toml
CROSS   := signoff/crossings/cumreg_crossings.toml
export PDK_ROOT ?= /opt/pdk

BENCHES := load step eff psrr psrr_centre iq ldo_dc loop_src loop_snk loop_src_sweep loop_snk_sweep \
           startup startup_run modes noload cmp_offset blk_conv blk_bias blk_skinv blk_ldo blk_tcmp blk_decap

.PHONY: help deps tables layout test main sim signoff signoff_core plots curves crossings ci clean $(BENCHES)

help:
	@echo "make main            set up, then run the load bench at tt (the main job)"
	@echo "make test            set up, then run the tests (pytest)"
	@echo "make layout          build/gds/cr_ldo_core.gds from layout/cr_ldo_core.py (PNG=file also draws it)"
	@echo "make tables          redraw sizing/tables from ngspice sweeps"
	@echo "make BENCH           one bench at CORNER=tt|ss_cold|ff_hot: $(BENCHES)"
	@echo "make signoff         signoff run on both configurations"
	@echo "make plots           the README's load plot from the last 'make main' (or RUN=folder)"
	@echo "make curves          efficiency against load and input at tt (runs outside CI)"
	@echo "make crossings       each block's shortest bench at the range crossings (outside CI)"
	@echo "make ci              what CI runs"

#---- Set-up --------------------------------------------------------------------
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q "pytest>=7" numpy
	@command -v ngspice >/dev/null || { echo "ngspice is missing: run .ci/run once, or apt-get install ngspice"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing: the project needs it (see README)"; exit 1; }

#---- Build ---------------------------------------------------------------------
tables: deps
	$(PYTHON) sizing/gen_tables.py

# KLayout finds the kit's PCells only through KLAYOUT_PATH
layout:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cr_ldo_core.py \
		-rd out=build/gds/cr_ldo_core.gds $(if $(PNG),-rd png=$(PNG))

#---- Tests and benches ---------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

main: deps layout
	signoff sim $(CONFIG) load --corner tt

sim: deps layout
	@test -n "$(B)" || { echo "usage: make sim B=bench [CORNER=tt]"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

$(BENCHES): deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@_$(CORNER)

signoff: deps layout
	signoff run signoff/cr_ldo_core.toml
	signoff run $(CONFIG)

#---- Records outside CI --------------------------------------------------------
RUN ?= build/signoff/cumreg.sim.load/spec/load/tt
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py $(RUN) $(if $(LABEL),"$(LABEL)")

curves: deps layout
	signoff sim $(CONFIG) eff_load --corner tt --at vdd=1.08,1.2,1.32 --at iload=0.5e-3,1e-3,1.5e-3 \
		--out build/records/curves

crossings: deps layout
	for c in x_ss_cold_hv x_ff_hot_lv x_ff_cold_hv_wcs x_ss_hot_lv x_tt_wcs x_tt_bcs; do \
		signoff sim $(CROSS) blk_conv blk_bias blk_skinv blk_ldo blk_tcmp blk_decap --corner $$c \
			--out build/records/crossings_$$c || exit 1; \
	done

ci:
	bash .ci/run

clean:
	rm -rf build
