# atilev_logic through the kit's stock OpenROAD flow (make -C $FLOW_HOME DESIGN_CONFIG=this)
ATILEV_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ATILEV_ROOT := $(abspath $(ATILEV_FLOW)/..)

export DESIGN_NAME = atilev_logic
export PLATFORM    = sky130hd

# SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ATILEV_ROOT)/rtl/atilev_logic.sv
export SDC_FILE           = $(ATILEV_FLOW)/atilev_logic.sdc
# abc target, ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000
# SDC_FILE is unset by CTS
export ATILEV_SDC         = $(SDC_FILE)

# small die, low utilisation
export DIE_AREA       = 0 0 70 70
export CORE_AREA      = 5.52 5.44 64.4 64.6
export PLACE_DENSITY  = 0.45

# slow and fast repair
ATILEV_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ATILEV_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ATILEV_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# repair after the tree, with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ATILEV_FLOW)/post_cts.tcl

export TNS_END_PERCENT = 100
