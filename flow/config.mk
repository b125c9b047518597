here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(here)/../rtl/sequencer.sv)
export SDC_FILE = $(here)/constraint.sdc

# SDC_FILE is cleared before the clock tree step, so the post-tree script reads this name
export SEQUENCER_SDC = $(here)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# slow and fast Liberty come from the environment of benches/flow.sh
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# timing is repaired once the tree is built and the SDC is read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
