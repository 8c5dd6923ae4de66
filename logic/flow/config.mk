# ORFS design configuration of the wake-up sequencer on ihp-sg13g2
flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = micwake_seq
export DESIGN_NICKNAME = micwake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(flow_dir)../micwake_seq.sv)
export SDC_FILE = $(flow_dir)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are timed and repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The stock grid's TopMetal straps need a core over 54 um wide, which sets the utilisation
export CORE_UTILIZATION = 10
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(flow_dir)make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl

# No decap cells in the fill, a known trap of the stock flow on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The sequencer spends most of its time in power-down, where its leakage counts against the
# macro's budget. The ports drive only ctrl_buf's first inverters and eight sinks need no strong
# tree, so we leave out the port buffers and build the tree from buf_1.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sg13g2_buf_1

# Timing repair after the tree, against the constraints read again with propagated clocks
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)post_cts.tcl
export MICWAKE_SDC = $(SDC_FILE)
