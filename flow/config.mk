# Valgap control logic

VALGAP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VALGAP_ROOT := $(abspath $(VALGAP_FLOW)/..)

export DESIGN_NAME = valgap_control
export PLATFORM = ihp-sg13g2

# Read the RTL with slang, as the project's own synthesis does
export VERILOG_FILES = $(VALGAP_ROOT)/rtl/valgap_control.sv
export SDC_FILE = $(VALGAP_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The core is sized for the stock power grid, which stops (PDN-0185) on a core 50 um wide, and
# its ring takes 16.5 um outside the core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 18.9 80.16 79.38
export PLACE_DENSITY = 0.3

# Tracks on the cells' grid
export MAKE_TRACKS = $(VALGAP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(VALGAP_FLOW)/fastroute.tcl

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Fill with plain fillers only. The flow fills after detailed routing, and a decap's Metal1
# could then land on a route.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run on two threads
export NUM_CORES = 2
