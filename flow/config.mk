# pll_ctrl on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc

# Synthesis aims at the shortest period, the self-test's st_clk, and maps for area
export ABC_CLOCK_PERIOD_IN_PS = 8000
export ABC_AREA = 1

# Floorplan
# A sparse core costs area and saves CPU in detailed routing. The flow's stages took
# 334 CPU seconds at 35% utilisation (175,000 um2 of core), 297 at 27% (228,000 um2)
# and 271 at 22% (281,000 um2).
export CORE_UTILIZATION = 22
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 17.5
export PLACE_DENSITY = 0.32

# Keep a free site beside every cell
# With abutting cells, pin access took five times as long and the detailed
# router's first pass twice as long, with 70% more violations on Metal2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Route with the access points found before global routing
# The detailed router would otherwise search them again, for 16 CPU seconds, and on this
# logic it routed exactly as before without the search. The arguments replace the
# flow's defaults, so these repeat them.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# Corners: repair at slow and fast together
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.25
export TNS_END_PERCENT = 100

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree of sg13g2_buf_4 alone
# Left to choose, the tree builder took sg13g2_buf_16 throughout, whose input and internal
# power are four times those of sg13g2_buf_4, and the running clock trees then carried 44%
# of the logic's power in lock.
export CTS_BUF_LIST = sg13g2_buf_4

# Leave out the final report's IR drop analysis
# No row reads it, and the grid is the platform's own; it cost about a minute a run.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 1
