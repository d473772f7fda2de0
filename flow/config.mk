# ------------------------------------------------------------------------------
# config.mk  stock-flow settings for the self-test sequencer
# ------------------------------------------------------------------------------

export DESIGN_NAME     = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(VCO12_ROOT)/rtl/selftest.sv
export SDC_FILE           = $(VCO12_ROOT)/flow/selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# both corners repaired, with some hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The platform's tracks miss the cells' grid, and the clock tree must keep
# to the fanout limit of 8 in the Liberty files.
export MAKE_TRACKS      = $(VCO12_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(VCO12_ROOT)/flow/fastroute.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
