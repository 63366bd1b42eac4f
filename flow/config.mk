# ----------------------------------------------------------------------------------------------
# config.mk             ORFS design configuration of the trim decoder
# ----------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = trim_decoder
export DESIGN_NICKNAME    = trimdec
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/trim_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/trimdec.sdc

# Liberty: the kit's own views, newer than the platform's copies
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS            = slow fast

# Repair margins: they cover the 5 % derate that only the final timing applies
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.02

# Floorplan: the platform's TopMetal1 straps need a core at least 54 um wide (PDN-0185), far
# more than the 42 cells fill, and its ring lies in the margin of at least 17.5 um. The core
# is 60.48 um square on the site grid (0.48 x 3.78 um).
export DIE_AREA           = 0 0 96.00 98.28
export CORE_AREA          = 17.76 18.90 78.24 79.38
export PLACE_DENSITY      = 0.6
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# Route
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
