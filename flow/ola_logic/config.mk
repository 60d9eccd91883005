# register and tuner on sky130hd through the stock flow
export DESIGN_NAME = ola_logic
export PLATFORM = sky130hd

OLA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))../..)
export VERILOG_FILES = $(OLA_ROOT)/rtl/ola_testreg.sv $(OLA_ROOT)/rtl/ola_tune.sv $(OLA_ROOT)/rtl/ola_logic.sv
export SDC_FILE = $(OLA_ROOT)/flow/ola_logic/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit views nearest the 1.62 to 1.98 V supply. At 1.60 V the ss cells are
# slower at -40 C than at 100 C, and the ff cells are fastest at -40 C.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the clock tree's mean arrival, which exists only
# after the tree is built, so timing repair runs again in post_cts.tcl. SDC_FILE
# is unset by then, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OLA_ROOT)/flow/ola_logic/post_cts.tcl
export OLA_LOGIC_SDC = $(SDC_FILE)

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.50
