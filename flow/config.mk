# modgen on the kit's stock flow
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = modgen
export DESIGN_NICKNAME = modgen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/modgen.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(FLOW_CONFIG_DIR)/modgen.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners, repaired together; synthesis maps at slow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# ABC's area script: the speed script grew the pair-wise adders by a fifth and more of the
# generator's area, and the slow corner closes without it.
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The library's fanout limit of 8 also binds the clock tree. The tree is built of buf_2
# without dummy loads or delay buffers, because its buf_8 tree drew about a third of the
# generator's supply current. The gated clocks then arrive later than the free-running one,
# which hold repair covers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list sg13g2_buf_2 -dont_use_dummy_load -no_insertion_delay

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill goes in after detailed routing, so it takes plain fillers only. The decap cells carry
# metal of their own that the router never saw.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
