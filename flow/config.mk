# agrix_ctrl through OpenROAD-flow-scripts, platform ihp-sg13g2 (1.2 V standard cells).
# Read by the stock flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>,
# which flow/run.py starts in a work folder outside the sources.

export DESIGN_NAME     = agrix_ctrl
export DESIGN_NICKNAME = agrix_ctrl
export PLATFORM        = ihp-sg13g2

# Paths from this file's folder, so the flow may run anywhere.
AGRIX_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(AGRIX_FLOW_DIR)/../rtl/agrix_sync.sv \
                       $(AGRIX_FLOW_DIR)/../rtl/agrix_ctrl.sv
export SDC_FILE      = $(AGRIX_FLOW_DIR)/constraint.sdc

# SystemVerilog through Yosys's slang front end.
export SYNTH_HDL_FRONTEND = slang

# Timing at both ends of VDD 1.08 to 1.32 V: the flow repairs setup at the slow
# corner and hold at the fast one, not at the typical alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 0.1 ns beyond zero, so the final report's hold slack keeps a margin.
export HOLD_SLACK_MARGIN = 0.1

# About 150 cells. The power ring needs a core of 100 um or more, 20 um or more
# inside the die: a 100 um core in a 150 um die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.60

# The Liberty fanout limit of 8 binds the clock tree too: leaves of 8 at most, and
# buffers along the root every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One fixed seed for placement and routing, so reruns repeat.
export OR_SEED = 1
