export DESIGN_NAME = gumra_dec
export PLATFORM = ihp-sg13g2

GUMRA_DEC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(GUMRA_DEC_FLOW)/../rtl/gumra_dec.sv
export SDC_FILE = $(GUMRA_DEC_FLOW)/gumra_dec.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000
export SYNTH_REPEATABLE_BUILD = 1

# SDC_FILE is gone by the clock tree stage, so the hook reads the SDC under its own name
export GUMRA_DEC_SDC = $(SDC_FILE)

# repair against both corners, not only the typical one
export CORNERS = slow fast

# floorplan and placement
# the core is placed on the row and track grids, and made wide and tall enough for the platform's TopMetal straps.
export DIE_AREA = 0 0 96.00 98.28
export CORE_AREA = 17.28 18.90 78.72 79.38
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(GUMRA_DEC_FLOW)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# port budgets follow the built tree, so timing is repaired after it by the hook, not by the stage
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GUMRA_DEC_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(GUMRA_DEC_FLOW)/fastroute.tcl

# the filler goes in after detailed routing, where decap cells are not clean, so only plain fillers are used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
