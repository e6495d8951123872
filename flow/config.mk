FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)
SEQ_LIB_DIR     := $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = mr_seq
export DESIGN_NICKNAME = mr_seq
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/mr_seq.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/mr_seq.sdc
export SEQ_SDC_FILE       = $(FLOW_DESIGN_DIR)/mr_seq.sdc

# CORNERS
# Liberty nearest the specification's slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 125 C) corners.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# One thread, because the machine is shared.
export NUM_CORES = 1
