# pll_ctrl on the kit's stock flow, with flow/run.sh setting PROJECT
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export P_WINDOW_TCL ?= $(PROJECT)/flow/p_window.tcl

# both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 1

# Liberty's fanout limit of 8 holds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
