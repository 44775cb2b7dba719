# ---------------------------------------------------------------------------
# config.mk         ORFS design configuration of pyrsense_cal, ihp-sg13g2
# ---------------------------------------------------------------------------
# Read by $FLOW_HOME/Makefile through DESIGN_CONFIG; flow/run.sh runs it.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = pyrsense_cal
export DESIGN_NICKNAME = pyrsense_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/pyrsense_cal.sv)
export SDC_FILE      = $(FLOW_DIR)/pyrsense_cal.sdc

# both Liberty corners in every repair, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# synthesis: keep the RTL's two-bit state code, so the unused code 3 still
# returns to WAIT; area mapping, since a 4 us period leaves speed free
export SYNTH_ARGS = -nofsm
export ABC_AREA   = 1

# floorplan: about 60 cells, 1,850 um2. The platform's TopMetal ring sits
# 4.5 to 16.5 um outside the core, so the core keeps 20 um to the die's
# edge; its straps need a core over 53.6 um wide (PDN-0185 at 45 um)
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.60

# tracks on the cells' 0.48 x 0.42 grid, and the router's adjustment to match
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the stock arguments with these two, and no dummy loads: their floating
# outputs break Liberty's min_capacitance
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -dont_use_dummy_load

export HOLD_SLACK_MARGIN = 0.1

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED   = 7
export NUM_CORES = 2
