# wendqs_logic on sky130hd
export DESIGN_NAME     = wendqs_logic
export DESIGN_NICKNAME = wendqs_logic
export PLATFORM        = sky130hd

WENDQS_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WENDQS_ROOT := $(patsubst %/,%,$(dir $(WENDQS_FLOW_DIR)))

# Keep every work folder under build/flow
export WORK_HOME ?= $(WENDQS_ROOT)/build/flow

# RTL through read_slang
export VERILOG_FILES      = $(sort $(wildcard $(WENDQS_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Map for speed against the typical Liberty at half the period, because the
# slow corner at 1.60 V is about twice as slow as typical
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Constraints; io.sdc is written by wendqs.flow from the lane's Liberty view
export SDC_FILE        = $(WENDQS_FLOW_DIR)/constraint.sdc
export WENDQS_SDC     ?= $(WENDQS_FLOW_DIR)/constraint.sdc
export WENDQS_IO_SDC  ?= $(WORK_HOME)/io.sdc

# Repair at both corners: ss at 100 C and 1.60 V, ff at -40 C and 1.95 V
# (sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement.  The die's pins sit CORE_MARGIN clear of the
# core, because a met4 strap can fall on the core's edge as the cell count
# moves, and its met3 via pads then clash with the met3 pins of that edge.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 5

# Timing repair with the SDC sourced again once the tree is built, because
# the word-side budgets refer to the tree's mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WENDQS_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05

# Global routing's incremental repair stops with DRT-9419 on a far-missed clock
export SKIP_INCREMENTAL_REPAIR = 1

# Detailed routing on global routing's access points
export PRE_DETAIL_ROUTE_TCL = $(WENDQS_FLOW_DIR)/pre_route.tcl

# Crossings between cw and ck250 reported after the final report, and the
# finish stage stopped where one has no bound
export POST_FINAL_REPORT_TCL = $(WENDQS_FLOW_DIR)/crossings.tcl

# wendqs.flow passes NUM_CORES for each stage from the pool of cores. A run by
# hand takes four threads at most, with one fixed seed
NPROC := $(shell nproc 2>/dev/null || echo 1)
export NUM_CORES ?= $(shell [ $(NPROC) -lt 4 ] && echo $(NPROC) || echo 4)
export OR_SEED    = 1
