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
           startup startup_run modes testmode noload cmp_offset blk_conv blk_bias blk_skinv blk_ldo blk_tcmp \
           blk_decap

.PHONY: help deps tables layout test main sim signoff signoff_core plots curves crossings ci clean $(BENCHES) \
        seq_bench flow seq_netlist seq_vvp seq_end model model_bench ripple_phases

help:
	@echo "make main            set up, then run the load bench at tt (the main job)"
	@echo "make test            set up, then run the tests (pytest)"
	@echo "make layout          build/gds/cr_ldo_core.gds from layout/cr_ldo_core.py (PNG=file also draws it)"
	@echo "make tables          redraw sizing/tables from ngspice sweeps"
	@echo "make seq_bench       the sequencer's Icarus bench (flow: its OpenROAD run)"
	@echo "make seq_netlist     build/rtl/cr_testseq.spice, the sequencer in kit cells"
	@echo "make seq_vvp         build/rtl/cr_testseq.vvp, the sequencer for the testmode deck"
	@echo "make seq_end         build/rtl/cr_testseq_end.inc, the netlist's END state for the iq deck"
	@echo "make BENCH           one bench at CORNER=tt|ss_cold|ff_hot: $(BENCHES)"
	@echo "make signoff         signoff run on both configurations"
	@echo "make plots           a datasheet curve: KIND=load|eff|psrr|phases RUN='folders' (doc/plots.py)"
	@echo "make curves          efficiency against load and input (tt; ss_cold and ff_hot at 1.2 V; outside CI)"
	@echo "make model_bench     the model bench at CORNER (block runs, model, transistor ripple)"
	@echo "make model           the model alone from the last model bench's params.json (or PARAMS=file), ARGS='load=1.5e-3 --phases'"
	@echo "make ripple_phases   transistor ripple at 1 mA with 1 to 4 phases at tt (outside CI)"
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

# The testmode deck co-simulates the sequencer's RTL; the iq deck holds its kit-cell netlist
testmode: seq_vvp
iq: seq_end

signoff: deps layout seq_vvp seq_end
	signoff run signoff/cr_ldo_core.toml
	signoff run $(CONFIG)

#---- Test-mode sequencer -------------------------------------------------------
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

seq_bench: deps
	signoff sim $(CONFIG) seq_bench --corner tt --out build/sim/seq_bench

flow: deps
	signoff sim $(CONFIG) flow --corner tt --out build/sim/flow

# Yosys's write_spice puts the pins in Liberty order, so the netlist is written from its JSON
seq_netlist:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/cr_testseq.yosys.log -p "read_liberty -lib $(SEQ_LIB); \
		read_slang rtl/cr_testseq.sv; synth -top cr_testseq -flatten; dfflibmap -liberty $(SEQ_LIB); \
		abc -liberty $(SEQ_LIB); hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean -purge; write_json build/rtl/cr_testseq.json"
	$(PYTHON) flow/seq_spice.py build/rtl/cr_testseq.json $(STDCELL)/spice/sg13g2_stdcell.spice \
		build/rtl/cr_testseq.spice

# The testmode deck co-simulates this .vvp in ngspice (d_cosim). Icarus says "sorry" to the
# kit model's ifnone paths, whose delays are all zero, so its messages go to a log.
seq_vvp:
	@mkdir -p build/rtl
	iverilog -g2012 -s cr_testseq -o build/rtl/cr_testseq.vvp rtl/cr_testseq.sv \
		$(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v \
		2> build/rtl/cr_testseq.iverilog.log || { cat build/rtl/cr_testseq.iverilog.log; exit 1; }

# The iq deck starts the kit-cell netlist parked in END with no tester load behind it, so
# every verdict reads 1. Stepping there on transistors would cost over an hour of ngspice.
seq_end: seq_netlist
	$(PYTHON) -m measure.seq_state build/rtl/cr_testseq.spice xip.xseq state=4 count=0 word=255 \
		pass=0 done=1 test_meta=1 test_sync=1 qualify_count=0 clk_cmp=0 conv_en=0 src_en=1 snk_en=1 \
		> build/rtl/cr_testseq_end.tmp && mv build/rtl/cr_testseq_end.tmp build/rtl/cr_testseq_end.inc

#---- Records outside CI --------------------------------------------------------
KIND ?= load
RUN  ?= build/signoff/cumreg.sim.load/spec/load/tt
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py $(KIND) $(RUN) $(if $(LABEL),--label "$(LABEL)")

curves: deps layout
	signoff sim $(CONFIG) eff_load --corner tt --at vdd=1.08,1.2,1.32 --at iload=0.5e-3,1e-3,1.5e-3 \
		--out build/records/curves
	signoff sim $(CONFIG) eff_load --corner ss_cold,ff_hot --at vdd=1.2 --at iload=0.5e-3,1e-3,1.5e-3 \
		--out build/records/curves_corners
	signoff sim $(CONFIG) eff_load --corner tt --at vdd=1.14,1.26 --at iload=1e-3 --out build/records/curves_vin

model_bench: deps layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model_$(CORNER)

# the newest params.json of a model bench run at CORNER, by make model_bench or signoff
PARAMS ?= $(firstword $(shell ls -t build/sim/model_$(CORNER)/spec/model/*/params.json \
	build/signoff/*/spec/model/$(CORNER)/params.json 2>/dev/null))
model:
	@test -n "$(PARAMS)" || { echo "no params.json: run make model_bench CORNER=$(CORNER), or give PARAMS=file"; exit 2; }
	$(PYTHON) -m model $(PARAMS) $(ARGS)

# The model's curve needs a model bench run at tt first (make model_bench); its figure lines are kept.
ripple_phases: deps layout
	signoff sim $(CONFIG) ripple_phases --corner tt --at phases=1,2,3,4 -j 2 --out build/records/ripple_phases
	@test -n "$(PARAMS)" || { echo "no params.json: run make model_bench CORNER=tt"; exit 2; }
	$(PYTHON) -m model $(PARAMS) --phases | grep ' = ' > build/records/ripple_phases/model_tt.log

crossings: deps layout
	for c in x_ss_cold_hv x_ff_hot_lv x_ff_cold_hv_wcs x_ss_hot_lv x_tt_wcs x_tt_bcs; do \
		signoff sim $(CROSS) blk_conv blk_bias blk_skinv blk_ldo blk_tcmp blk_decap --corner $$c \
			--out build/records/crossings_$$c || exit 1; \
	done

ci:
	bash .ci/run

clean:
	rm -rf build
