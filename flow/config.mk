# ORFS configuration of the trim logic tp_trim on sky130hd (run by flow/run.tcl)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = tp_trim
export DESIGN_NICKNAME = tp_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/tp_trim.sv
export SDC_FILE           = $(FLOW_DIR)/tp_trim.sdc
export SYNTH_HDL_FRONTEND = slang
# the generic synth's own ABC pass is skipped; the flow maps with ABC afterwards
export SYNTH_ARGS         = -noabc

# repair at both timing corners that flow/timing.tcl judges (sign-off's default sky130hd pair)
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired past zero to leave room for the 5% derate of the timing script
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1

# Two router threads on every machine, since the detailed router's passes
# depend on the thread count and this count is the one that was run.
export NUM_CORES = 2

# a small core at low utilisation, which routes cleanly
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
