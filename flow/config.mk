# ------------------------------------------------------------------------------
# config.mk             Controller settings for the kit's OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = railkeep_ctrl
export DESIGN_NICKNAME    = railkeep_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/railkeep_clock_gate.sv \
                            $(ROOT_DIR)/rtl/railkeep_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's OPENROAD_CLKGATE is a plain wire unless this is defined, and
# the kit's integrated gate it then holds is on the platform's dont-use list,
# which binds only what synthesis picks itself
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# 40 MHz leaves the paths room, and area mapping cut the routed controller
# from 5979 to 5309 cells, which the gate-level runs and the logic current
# follow
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The flow repairs and reports both corners in one run
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60

# The platform's tracks are off the cell grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE   = 8

# Left to itself CTS builds every branch from sg13g2_buf_16. Behind the clock
# gates most branches drive 8 to 50 sinks, and the root only the gates, so
# the smaller buffer serves them at a fraction of the clock current.
export CTS_BUF_LIST       = sg13g2_buf_4
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed as fill after routing leave violations
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl
