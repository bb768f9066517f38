FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = dav8t_ctrl
export DESIGN_NICKNAME = dav8t_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dav8t_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/dav8t_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The RTL places the latches, their multiplexers, the buf_8 on ren and the
# data latches' select and reset drivers by hand. ORFS has no variable that
# keeps cells, so a hook marks them dont_touch as soon as the netlist is in
# the database, which stops the flow resizing or removing them.
export POST_SYNTH_TCL = $(FLOW_DIR)/preserve_cells.tcl

# No port buffers. Each input pin drives one gate or a hand-placed
# multiplexer, and nothing may follow the buf_8 on ren. Buffers on every
# input cost 0.1 nA a bit of standby at ff.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The RTL's three buf_8 are the whole tree, so the tree builder runs with no
# clock and the repair after it runs in POST_CTS_TCL, once the clock is back.
# The settings below serve only if a tree were built.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_4 sg13g2_buf_8
export PRE_CTS_TCL = $(FLOW_DIR)/cts_pre.tcl
export POST_CTS_TCL = $(FLOW_DIR)/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FILL
# No decap cells: placed before detailed routing, the fill cells route clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
