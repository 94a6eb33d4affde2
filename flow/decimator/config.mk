# Decimator on sky130hd
export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = sky130hd

DECIMATOR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
DECIMATOR_RTL ?= $(abspath $(DECIMATOR_FLOW_DIR)/../../rtl/decimator.sv)

export VERILOG_FILES = $(DECIMATOR_RTL)
export SDC_FILE      = $(DECIMATOR_FLOW_DIR)/constraint.sdc

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Pins on the left, top and bottom edges
# The PDN puts a met4 strap at the right edge of the core, and the met3 pads of its via stacks to
# the rails sit too close to met3 pins on that edge for the router to clear quickly.
export PLACE_PINS_ARGS = -exclude right:*

# Run time
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP = 1

# Tie cell padding in every step that legalises
export PRE_DETAIL_PLACE_TCL = $(DECIMATOR_FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DECIMATOR_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(DECIMATOR_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DECIMATOR_FLOW_DIR)/tie_padding.tcl
