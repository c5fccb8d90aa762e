# Kazmon sequencer through the stock flow

export DESIGN_NAME     = kazmon_seq
export DESIGN_NICKNAME = kazmon_seq
export PLATFORM        = sky130hd

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/kazmon_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/kazmon_seq.sdc
export KAZMON_SDC         = $(FLOW_DIR)/kazmon_seq.sdc

# Floorplan
# The 70 um die holds two met4 and two met5 straps of each supply in the platform's grid.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Keep every kept cell and the ports as they are
# A port buffer would add its own delay between a tap of kazmon_delay and the phase gates, so no port is buffered.
export DONT_BUFFER_PORTS = 1
export POST_SYNTH_TCL    = $(FLOW_DIR)/keep.tcl

# Clock tree
# The three flip-flops share clk_buf with kept phase gates, which a tree would move behind its
# buffers. The kept buf_2 drives them directly, so the tree builder is given the port net, whose
# one sink is that buffer, and adds nothing.
export CTS_ARGS = -clk_nets clk

# Repair after the tree with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
