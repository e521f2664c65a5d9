# -----------------------------------------------------------------------------
# config.mk  ORFS configuration of the standard-cell view
# -----------------------------------------------------------------------------
BIDROM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BIDROM_ROOT := $(patsubst %/,%,$(dir $(BIDROM_FLOW)))

# Design
export DESIGN_NAME     = bidrom
export DESIGN_NICKNAME = bidrom
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(BIDROM_ROOT)/rtl/bidrom.sv \
                         $(BIDROM_ROOT)/rtl/bidrom_code.sv
export SDC_FILE        = $(BIDROM_FLOW)/constraint.sdc

# Corners
# The flow repairs against both Liberty corners, so the slack it closes on is
# the one that flow/report.tcl reads back.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# About 900 um2 of cells. At 30% the core is 51 um wide, too narrow for the
# platform's TopMetal straps, and the PDN stops with PDN-0185.
export CORE_UTILIZATION = 20
export MAKE_TRACKS      = $(BIDROM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(BIDROM_FLOW)/fastroute.tcl

# Timing repair
# Only the virtual clock exists, so the clock tree stage finds no clock net
# (CTS-0083) and builds nothing. Its repair_timing still runs and puts hold
# buffers on the shortest port paths at the fast corner, so it is not skipped.
export HOLD_SLACK_MARGIN = 0.05

# Fill
# Filler only. Decap cells would add leakage to a view that is compared with
# the macro at standby.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
