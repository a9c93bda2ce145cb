# ------------------------------------------------------------------
# config.mk  stock flow settings for the slice logic
# ------------------------------------------------------------------
export DESIGN_NAME        = rovex_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(dir $(DESIGN_CONFIG))../rtl/*.sv))
export SDC_FILE           = $(dir $(DESIGN_CONFIG))constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export CORE_UTILIZATION   = 40

# Liberty's fanout limit of 8 holds on the clock tree, its root too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# tracks on the cells' grid
export MAKE_TRACKS        = $(dir $(DESIGN_CONFIG))tracks.tcl
export FASTROUTE_TCL      = $(dir $(DESIGN_CONFIG))fastroute.tcl

# Decap cells break rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED            = 1
export NUM_CORES          = 4
