# tupnbl controller through the stock flow on ihp-sg13g2

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = tupnbl_ctrl
export DESIGN_NICKNAME = tupnbl_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/tupnbl_ctrl.sv \
                       $(PROJECT)/rtl/tupnbl_cal.sv \
                       $(PROJECT)/rtl/tupnbl_clock_gate.sv
export SDC_FILE = $(PROJECT)/flow/tupnbl_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Both timing corners in every OpenROAD step, so that repair sees the slow
# setup and the fast hold at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so they are set again here.
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Decap cells left out of the fill, so that detailed routing stays clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
