export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)

# SOURCES
FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))../..)
export VERILOG_FILES = $(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv))
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS =

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN ?= 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION ?= 45
export PLACE_DENSITY ?= 0.6
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/tracks.tcl

# One site of padding keeps abutting cells out of one pin access group, whose joint search took
# 4 to 5 CPU minutes on huixt_rx in each routing stage.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 holds for clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Detailed routing takes the access points that global routing stored. These arguments replace the
# flow's own, so its defaults are repeated. Drop -no_pin_access if antenna repair after detailed
# routing adds diodes, because they may have no stored access points.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/corners.tcl

# PORT BUDGETS AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_PROJECT)/flow/post_cts.tcl
export HUIXT_SDC = $(SDC_FILE)
