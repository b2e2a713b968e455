# MALVA monitor on ihp-sg13g2

MONITOR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = malva_monitor
export DESIGN_NICKNAME = malva_monitor
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MONITOR_ROOT)/rtl/malva_monitor.sv
export SDC_FILE = $(MONITOR_ROOT)/flow/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# A free site beside every cell eases pin access on Metal2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty limits every cell to a fanout of 8, the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' own grid, which cut the router's time
export MAKE_TRACKS = $(MONITOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MONITOR_ROOT)/flow/fastroute.tcl

# Antenna diodes before the detailed route, and no jumpers
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export POST_GLOBAL_ROUTE_TCL = $(MONITOR_ROOT)/flow/antenna.tcl

# Decap cells break rule M1.b of the kit's DRC, so only fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES ?= 2
