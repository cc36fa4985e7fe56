#------------------------------------------------------------------------------
# config.mk  stock-flow settings of the wake-up sequencer
#------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ---- Design ----

export DESIGN_NAME        = wake_seq
export DESIGN_NICKNAME    = wake_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/wake_seq.sv
export SDC_FILE           = $(FLOW_DIR)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints travel under this name too
export WAKE_SEQ_SDC       = $(FLOW_DIR)/wake_seq.sdc

# ---- Corners ----

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- Floorplan and placement ----

# Low use, so that the core is wide enough for the stock ring and its straps
export CORE_UTILIZATION   = 15
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ---- Clock tree ----

# Liberty caps fanout at 8, and the tree must respect it too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing is repaired in POST_CTS_TCL, after the SDC is read again against the built tree,
# so that the port budgets count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ---- Routing and fill ----

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Fillers only: decap cells in the fill are a known trap of this kit
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- Run ----

export NUM_CORES          = 2
