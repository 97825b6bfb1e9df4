#-------------------------------------------------------------------------------
# config.mk    ORFS design configuration of cr_testseq
#-------------------------------------------------------------------------------
export PROJECT_DIR     := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME        = cr_testseq
export DESIGN_NICKNAME    = cr_testseq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/cr_testseq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/cr_testseq.sdc

#---- Corners -------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

#---- Floorplan -----------------------------------------------------------------
# The power ring takes about 17.5 um outside the core
export DIE_AREA           = 0 0 115.2 115.2
export CORE_AREA          = 17.76 17.64 97.44 97.02
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_DIR)/flow/tracks.tcl

#---- Clock tree and repair -----------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

#---- Route and fill ------------------------------------------------------------
export FASTROUTE_TCL      = $(PROJECT_DIR)/flow/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
