FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = giro_cal
export DESIGN_NICKNAME = giro_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/giro_cal.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/constraint.sdc

# CORNERS

# The kit's Liberty is newer than the platform's copy, and it is the one that
# the timing check reads, so the flow repairs against it too.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export LIB_FILES      = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform lists sg13g2_lgcp_1 as dont_use. That only keeps the tools from
# choosing it: the one instance is written in the RTL and passes through the
# flow unchanged, so the list stays as the platform has it.

# CLOCK TREE

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells placed before detailed routing break it, so only fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
