# Control logic on sky130hd, run by flow/run.py
export DESIGN_NAME     = control
export DESIGN_NICKNAME = control
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SWELTA_ROOT)/rtl/control.sv
export SDC_FILE           = $(SWELTA_ROOT)/flow/control.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export KIT_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 10 10 110 110
export PLACE_DENSITY = 0.6

# Clock tree
# At 200 ns the tree needs no drive for speed, so it is built from clkbuf_1 without
# dummy loads. The gated subtrees are not balanced against the main one with delay
# buffers, which would toggle every clock; the skew of about 1.5 ns is left to hold
# repair on the data paths instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_1 \
                  -sink_clustering_size 40 -sink_clustering_max_diameter 100 \
                  -dont_use_dummy_load -no_insertion_delay

# Timing repair after the tree, with the SDC read again
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SWELTA_ROOT)/flow/post_cts.tcl
export CONTROL_SDC            = $(SWELTA_ROOT)/flow/control.sdc
