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
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 10 10 140 140
export PLACE_DENSITY = 0.5

# Clock tree
# At 200 ns the tree needs no drive for speed, so it is built from small buffers.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Timing repair after the tree, with the SDC read again
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SWELTA_ROOT)/flow/post_cts.tcl
export CONTROL_SDC            = $(SWELTA_ROOT)/flow/control.sdc
