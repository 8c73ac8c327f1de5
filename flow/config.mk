FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# DESIGN
export DESIGN_NAME = bietra_logic
export DESIGN_NICKNAME = bietra_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(RTL_DIR)/bietra_logic.sv $(RTL_DIR)/bus_latch.sv \
                       $(RTL_DIR)/thermometer_decoder.sv $(RTL_DIR)/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/bietra_logic.sdc

# The flow reads the SDC's period (ns) as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# The SDC is read again after the clock tree, when SDC_FILE is no longer set.
export BIETRA_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FINISH
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
