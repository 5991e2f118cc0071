# Controller on the kit's stock flow

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/controller.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis target
# The platform reads the period from a literal in the SDC, which this SDC does not
# have, and would give ABC a period of zero.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Repair at both corners
# The platform's config.mk names the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Output buffers only
# An input buffer on RESET_N or TEST would add a stage to the start path into RUN.
export BUFFER_PORTS_ARGS = -outputs

# Floorplan
# The core is sized for the platform's TopMetal1 straps (40 um of strap width),
# not for the cells, which fill about a sixth of it.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Plain filler only
# Decap cells used as fill after routing are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed for the detailed router
export OR_SEED = 1
