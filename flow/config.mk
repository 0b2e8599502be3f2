FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = proquad_ctl
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/proquad_ctl.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders are left to ABC, because the kit's full-adder cells ripple too slowly for the calibration's
# arithmetic at the slow corner.
export ADDER_MAP_FILE =

# CORNERS
# The kit has no library at 125 C, so the slow corner takes 100 C at 1.60 V, below the specification's
# 1.71 V. The fast corner takes 1.95 V at -40 C, above its 1.89 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# SIGN-OFF PARASITICS
export SLOW_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
