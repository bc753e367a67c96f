FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = conversion_control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_DIR)../rtl/conversion_control.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE        = $(FLOW_DIR)conversion_control.sdc

# instance names without dots, which the gate-level simulator's SDF reader
# takes for hierarchy
export SYNTH_HIER_SEPARATOR = _

# the clock gates instantiate sg13g2_lgcp_1, which the platform lists as
# don't-use, so this list is the platform's without it
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# area-led mapping: at 4 MHz every path has slack to spare, and the speed
# script sized a buffer on the decode up to sg13g2_buf_16
export ABC_AREA = 1

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.7

# timing-driven placement stops OpenROAD on an assertion in its required-time
# search once the ripple stages carry generated clocks, and every path has
# more than 4 ns of slack without it
export GPL_TIMING_DRIVEN = 0

# timing repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the smallest buffer halves the clock tree's power, and its slower edges do
# no harm at 4 MHz
export CTS_BUF_LIST = sg13g2_buf_1

# the flow's own arguments, to which cts_setup.tcl adds the nets: trees on
# the capture and load clocks alone, since every other clock drives eight
# pins or fewer (the free clock two, each ripple stage one)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -buf_list sg13g2_buf_1

# tracks on the cells' grid, a layer adjustment of 0.3 and the clock nets for
# CTS, from files that run.py writes into the work folder
export MAKE_TRACKS   = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl
export PRE_CTS_TCL   = $(WORK_HOME)/cts_setup.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 1
export NUM_CORES = 2
