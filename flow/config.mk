export DESIGN_NAME = bendiv_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# synthesis
# The modulator's 17-bit adders need the operator swap to meet fdiv at the slow corner, and the
# swap needs a hierarchical netlist in OpenROAD. ABC aims at fdiv, the faster clock.
export SYNTH_ARGS = -noabc
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1
export ABC_CLOCK_PERIOD_IN_PS = 5000

# floorplan
# The grid's rings need a core of 100 um or more, so the utilisation is kept low.
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# repair at both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.15

# clock tree
# Liberty limits every driver to a fanout of 8, clock buffers included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break the kit's rule M1.b next to the router's wires, so the rows are filled with
# plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
