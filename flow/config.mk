# hc_logic on ihp-sg13g2, the platform's stock flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = hc_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/hc_logic.sv \
                       $(ROOT_DIR)/rtl/hc_sequencer.sv \
                       $(ROOT_DIR)/rtl/hc_window.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Liberty from the kit, which sign-off reads, rather than the platform's older copy
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# floorplan
# The power ring needs a core of 100 um or more and 20 um between core and die. The
# core is given on the site and row grid, 42 rows of 343 sites.
export DIE_AREA = 0 0 205 205
export CORE_AREA = 20.16 22.68 184.8 181.44
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Pins go on the top and bottom edges only. On the sides they would sit beside the
# via stacks where the rails meet the power ring, and the router can leave a Metal3
# spacing error there.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree and repair
# Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Decap cells are missing from the kit's CDL and break rule M1.b, so fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
