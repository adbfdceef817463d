# betal_cal on sky130hd through the stock ORFS flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Everything the flow writes goes under WORK_HOME, away from FLOW_HOME and the sources. Yosys's
# abc hangs under a long TMPDIR, so it gets /tmp.
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export TMPDIR = /tmp
export NUM_CORES = 2

export DESIGN_NAME = betal_cal
export DESIGN_NICKNAME = betal_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/betal_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
# ORFS reads the first number in the SDC as the period in ps, which would be 20 ps here, so
# ABC is given the period of div_clk.
export ABC_CLOCK_PERIOD_IN_PS = 2667

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port delays count from the clock tree's mean arrival, which exists only once the tree is
# built, so timing is repaired after CTS by our own script after it sources the SDC again.
# ORFS unsets SDC_FILE by then, so the SDC also goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BETAL_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Slack at each corner and the crossings, after the flow's own final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
