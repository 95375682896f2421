FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = silo_cal
export DESIGN_NICKNAME = silo_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/silo_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The slow view is the kit's nearest below the 1.5 V supply minimum and the fast one sits at the 1.95 V
# maximum. Both are at -40 C, which is slower than 100 C at 1.4 V and faster at 1.95 V in these views.
# The typical view is a third corner only so that the power report gives the leakage at tt. The bench
# judges slow and fast.
export CORNERS = slow fast typical
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# FLOORPLAN
# A small core still holds two met4 and two met5 straps of the stock power grid.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# REPAIR
# The flow repairs hold to 100 ps at every corner, so that the slack survives the step from its
# estimated to its extracted parasitics.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
