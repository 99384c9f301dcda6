export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/selftest.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform supplies SLOW_LIB_FILES and FAST_LIB_FILES, its 1.08 V 125 C and
# 1.32 V -40 C libraries.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells break rule M1.b, so the rows get plain fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
