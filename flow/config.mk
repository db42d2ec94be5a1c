export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair at both Liberty corners that the routed design is timed at
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export NUM_CORES = 2

# Adders go through ABC, not into a ripple of half-adder cells. The comparator's decision enters
# the redundancy sum at its least significant bit, and the half-adder ripple made that path
# 0.13 ns longer at the slow corner.
export ADDER_MAP_FILE :=
