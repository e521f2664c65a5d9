# -----------------------------------------------------------------------------
# config.mk  ORFS configuration of the macro integration wrapper
# -----------------------------------------------------------------------------
INTEGRATION_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BIDROM_ROOT      := $(abspath $(INTEGRATION_FLOW)/../..)

# The macro's Liberty is taken from views/ unless BIDROM_LIBERTY_DIR names
# another folder. Its LEF and GDS are the delivered ones of build/views,
# whose GDS sub-cells carry the bidrom_ prefix.
BIDROM_LIBERTY_DIR ?= $(BIDROM_ROOT)/views
BIDROM_LAYOUT_DIR  ?= $(BIDROM_ROOT)/build/views

# Design
export DESIGN_NAME     = bidrom_wrapper
export DESIGN_NICKNAME = bidrom_wrapper
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(INTEGRATION_FLOW)/bidrom_wrapper.sv
export SDC_FILE        = $(INTEGRATION_FLOW)/constraint.sdc

# Hard macro
# This platform reads a macro's Liberty per corner from
# ADDITIONAL_{TYP,SLOW,FAST}_LIBS. ADDITIONAL_LIBS is read by the slang front
# end and by other platforms, so it is set as well.
export ADDITIONAL_LEFS      = $(BIDROM_LAYOUT_DIR)/bidrom.lef
export ADDITIONAL_GDS       = $(BIDROM_LAYOUT_DIR)/bidrom.gds
export ADDITIONAL_LIBS      = $(BIDROM_LIBERTY_DIR)/bidrom_tt.lib
export ADDITIONAL_TYP_LIBS  = $(BIDROM_LIBERTY_DIR)/bidrom_tt.lib
export ADDITIONAL_SLOW_LIBS = $(BIDROM_LIBERTY_DIR)/bidrom_ss.lib
export ADDITIONAL_FAST_LIBS = $(BIDROM_LIBERTY_DIR)/bidrom_ff.lib

# Corners
# Standard cells at 1.08 V and 1.32 V, the macro at 0.7 V (ss) and 0.9 V
# (ff). The run shows that the views place, connect and time, and is no
# timing sign-off at one supply.
export CORNERS = slow fast

# Floorplan
# The core keeps about 20 um to the die edge for the platform's TopMetal
# ring, and its corners sit on the 0.48 by 3.78 um site grid.
export DIE_AREA            = 0 0 201.60 144.00
export CORE_AREA           = 20.16 22.68 181.44 120.96
export MACRO_PLACEMENT_TCL = $(INTEGRATION_FLOW)/macro_place.tcl
export MACRO_PLACE_HALO    = 4 4
export PDN_TCL             = $(INTEGRATION_FLOW)/pdn.tcl
export PLACE_DENSITY       = 0.40
