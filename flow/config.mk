# ORFS configuration of the logic, read through DESIGN_CONFIG by flow.tcl

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = rcdc_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(FLOW_ROOT)/rtl/,rcdc_counter.sv rcdc_sequencer.sv rcdc_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export FLOW_SDC = $(FLOW_ROOT)/flow/constraint.sdc

# both corners repaired, each with its own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# A Metal3 pin on the left or right edge sits 0.2 um from the via stack
# that joins a rail to the TopMetal1 ring, and detailed routing took about
# 130 CPU s to clear that one spacing violation.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
# a site of padding each side for pin access, a third less routing CPU
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port delays count from the built tree, so timing is repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# no decap cells; fillers go in before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_ROOT)/flow/pre_route.tcl
