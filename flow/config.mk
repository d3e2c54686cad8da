export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no 1.62 V library, so 1.60 V stands in. At that supply the cells are slower
# at -40 C than at 100 C, so the slow corner is the cold one. Fast is 1.95 V and -40 C.
SEQUENCER_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# REPAIR AFTER CTS
# SDC_FILE is unset after synthesis, so the post-CTS script reads the SDC under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 8 8 72 72
export PLACE_DENSITY = 0.45
