# dsm_ctrl on ihp-sg13g2 in the stock OpenROAD flow, run by flow/run.sh
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = dsm_ctrl
export PLATFORM    = ihp-sg13g2

# sources
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dsm_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# The RTL places the kit's clock gate sg13g2_lgcp_1 by name. The platform and
# the Liberty mark it dont_use, which only keeps the tools from adding or
# swapping in gates of their own, so ours stays as placed.

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die. The
# corners lie on the site grid (0.48 um by 3.78 um) so that nothing is snapped.
export DIE_AREA      = 0 0 144.48 147.42
export CORE_AREA     = 20.16 22.68 124.32 124.74

# tracks and routing layers, written into the work folder by flow/run.sh
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# The flow repairs hold with both corners in one session, and the figures come
# from one corner at a time, so hold is repaired to 0.1 ns.
export HOLD_SLACK_MARGIN = 0.1

# fillers
# Decap cells are left out. Inserted after detailed routing they can break the
# routing rules, and this block needs no decoupling of its own.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# detailed router seed
export OR_SEED = 7
