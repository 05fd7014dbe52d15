# Encoder on sky130hd, for the stock flow in $FLOW_HOME (flow/run.sh)
ENCODER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export ENCODER_SDC = $(ENCODER_ROOT)/flow/encoder/constraint.sdc
export SDC_FILE = $(ENCODER_SDC)
export SYNTH_HDL_FRONTEND = slang

# timing and repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair waits for the tree, so the port budgets count from its mean arrival.
# The stock flow has unset SDC_FILE by then, so the hook reads ENCODER_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ENCODER_ROOT)/flow/encoder/post_cts.tcl

# 24 registers, on a die with room for two straps of the kit's grid each way
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
