# Encoder flow configuration
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = ihp-sg13g2

# Sources
# The front end is slang because the encoder is SystemVerilog, and SYNTHESIS
# (which slang defines) puts the kit's latch clock gate in place.
export VERILOG_FILES = $(ROOT)/rtl/encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)encoder.sdc

# Time both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring needs a core of about 100 um, so the die is mostly empty.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Buffer the outputs only
# Each thermometer input comes from a slice's own output driver a few tens of
# micrometres away and feeds one capture flop, so an input buffer would only
# add a switching gate on every toggling bit.
export BUFFER_PORTS_ARGS = -outputs

# Clock tree within the Liberty fanout of 8
# Latency balancing is off because it put three delay buffers ahead of the
# ungated registers to match the test-clock gate's branch, which moved the
# capture flops' clock 0.72 ns behind CLKD at the slow corner and into the
# thermometer's change window.
# The tree has no dummy loads, because they switch on every clock. Its root
# is sg13g2_buf_8, since for so few sinks every tree buffer takes the root
# cell, and sg13g2_buf_4 throughout put the capture flops about 80 ps later
# at slow, past the hold bound at ss_cold.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size 8 -sink_clustering_max_diameter 50 \
    -buf_list {sg13g2_buf_2 sg13g2_buf_4} -root_buf sg13g2_buf_8 \
    -delay_buffer_derate 0 -no_insertion_delay -dont_use_dummy_load

# Smaller tree leaves
# The builder's own size options leave every buffer at the root cell, so the
# leaves are resized after it and the timing repaired again.
export POST_CTS_TCL = $(FLOW_DIR)cts_leaves.tcl

# Hold delay of the mode into the gated registers
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep_delay.tcl

# Repair margins
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.03
export TNS_END_PERCENT = 100

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
