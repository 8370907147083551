# phasegen (rtl/phasegen.sv) through the kit's stock OpenROAD flow on
# ihp-sg13g2: synthesis, floorplan, placement, clock tree, routing and the
# final report. flow/run.sh calls the flow's own Makefile with this file as
# DESIGN_CONFIG and WORK_HOME = build/flow.
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = phasegen
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SRC)/../rtl/phasegen.sv)
export SDC_FILE      = $(FLOW_SRC)/constraint.sdc
# the SystemVerilog through yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# The flow repairs and reports at both of the kit's Liberty corners:
# slow (1.08 V, 125 C) and fast (1.32 V, -40 C); the SDC's 5% derate
# applies at each.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns above zero, so that the routed parasitics do not
# undo it
export HOLD_SLACK_MARGIN = 0.1

# About 30 cells, 450 um2 after synthesis. The core is a square that the
# platform's supply grid takes (its TopMetal1 and TopMetal2 straps start
# 13.6 um in; a core 42 um wide from CORE_UTILIZATION 25 did not take
# them): 60.48 um, 16 rows of 3.78 um and 126 sites of 0.48 um, origin on
# the row and site grid, with at least the platform's 17.5 um margin for
# the supply ring around it.
export DIE_AREA      = 0 0 96.48 98.28
export CORE_AREA     = 17.76 18.9 78.24 79.38
export PLACE_DENSITY = 0.6

# P1 is CLK itself: a port buffer on P1 sits on the clock net, and the
# clock tree builder then takes that net as buffered already and builds no
# tree (CTS-0105; CLK drove 9 pins against Liberty's fanout limit of 8). No
# port buffers: P1 leaves on CLK's own net.
export DONT_BUFFER_PORTS = 1

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a
# leaf, and buffers on the root's run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and global routing that leaves room
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# filler without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the worst setup and hold slack at each corner, for the measure
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/corner_slack.tcl
