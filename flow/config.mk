# ----------------------------------------------------------------------
# config.mk  sequencer design settings for the ORFS flow
# ----------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Design
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(ROOT_DIR)/rtl/sequencer.sv
export SDC_FILE        = $(FLOW_DIR)/sequencer.sdc

# Corners
# vcore spans 1.08 to 1.32 V, the supplies of the slow and fast views.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The stock power grid's TopMetal straps need a core wider than 40 um. The
# core is about 60 um a side, on the site grid of 0.48 by 3.78 um.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20.16 22.68 79.68 79.38

# Clock tree
# Liberty limits every pin to a fanout of 8, the clock tree included.
# Leaves take 8 sinks at most, and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# The flow repairs hold to 0.1 ns, a margin against sign-off's own timing.
export HOLD_SLACK_MARGIN = 0.1

# Routing
# Metal1 to Metal5 get tracks on the cell grid (sites of 0.48 um, rows of
# nine 0.42 um tracks), which the platform's own tracks miss.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so the fill is filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
