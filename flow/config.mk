# MEELO logic (rtl/meelo_logic.sv) through OpenROAD-flow-scripts on the ihp-sg13g2 platform.
# Run by flow/run.py (the `flow` bench, `make flow`): make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# with WORK_HOME in the run's own folder. Settings from `signoff help closing` (every kit, ihp-sg13g2).
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = meelo_logic
export DESIGN_NICKNAME = meelo_logic
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, mash111.sv regs.sv sequencer.sv standby.sv \
                         band_search.sv lock_detect.sv ref_loss.sv meelo_logic.sv)
export SDC_FILE      = $(FLOW_DIR)/meelo_logic.sdc

# Both Liberty corners in one run, so that setup is repaired at the slow one and hold at the fast one
# (the stock flow repairs one corner); the hold margin covers the fast corner's clock skew.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# ~4.4 k cells, ~71 000 um2 routed: a square core at 40 %, with room for the power ring (>= 100 um core).
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaves of 8 at most, and a buffer every
# 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and 30 % layer adjustment (flow/make_tracks.tcl, flow/fastroute.tcl).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler cells only: the decap cells break rule M1.b of the kit's DRC deck. No metal fill: the global
# density rules are met by the chip's fill, not by a block's.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The final report's worst slack at each corner, for flow/run.py.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
