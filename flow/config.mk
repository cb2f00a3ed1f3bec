export DESIGN_NAME = jabrio_logic
export PLATFORM = ihp-sg13g2

LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW)/..)

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SDC_FILE = $(LOGIC_FLOW)/jabrio_logic.sdc
# ABC aims at clk_half. The platform would take clk_word's period, the first in the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# CORNERS
# The flow repairs at the slow and the fast Liberty at once. The margins keep a little slack for
# the step from the flow's estimated parasitics to the extracted ones.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LOGIC_FLOW)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl
# Filler without the kit's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
