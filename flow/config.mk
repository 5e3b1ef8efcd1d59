# pa_ctrl on sky130hd through the stock flow (flow/run.sh)
export DESIGN_NAME = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/pa_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export PA_CTRL_SDC = $(SDC_FILE)

# slow and fast corners of signoff/corners.toml
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fixed floorplan. The power grid's met4 straps need a core of about 30 um
# or more, wider than utilisation alone gives for a few dozen cells.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.6

# The tree is built on the gated clock, so port budgets are only known after
# it. Repair is moved into POST_CTS_TCL, which sources the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# TEST_EN gates TCK ahead of the clock gate, where report_checks -from never ends
export SKIP_REPORT_METRICS = 1

export NUM_CORES = 3
export TNS_END_PERCENT = 100
