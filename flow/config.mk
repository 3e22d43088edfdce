SEQUENCER_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
SEQUENCER_ROOT := $(realpath $(SEQUENCER_FLOW)/..)
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = culvert_sequencer
export DESIGN_NICKNAME = culvert_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/culvert_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# slow and fast corners, each repaired; the kit has no library at 1.98 V, so 1.95 V stands for the fast end
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# two strap pitches of the stock grid each way
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.4

export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/report.tcl
export NUM_CORES ?= 2
