# steer_logic on sky130hd

export DESIGN_NAME     = steer_logic
export DESIGN_NICKNAME = steer_logic
export PLATFORM        = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/rtl/, \
    steer_logic.sv steer_cal.sv sine_seq.sv sine_seq_table.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/steer_logic.sdc

# The SDC is read again after the tree is built, when SDC_FILE is no longer set.
export STEER_LOGIC_SDC = $(SDC_FILE)

# Pin access costs the router most of its time for each distinct cell, so synthesis keeps to
# simple gates and flip-flops, and no adder cells.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += $(foreach cell, \
    a2111* a211* a21bo* a21boi* a21o_* a221* a222* a22* a2bb2* a311* a31* a32* a41* \
    o2111* o211* o21a_* o21ba* o21bai* o221* o22* o2bb2* o311* o31* o32* o41* \
    and* or* nand2b* nand3b* nand4* nor2b* nor3b* nor4* mux2_* mux4* maj3* fa_* fah* ha_* xor3* xnor3* \
    $(foreach gate, nand2 nand3 nor2 nor3 o21ai a21oi xor2 xnor2 mux2i, $(gate)_2 $(gate)_4) nand2_8 nor2_8, \
    sky130_fd_sc_hd__$(cell))

# Map for area. ABC's speed script gave 3565 cells in place of 2400, with slack to spare at 10 MHz,
# and the router then needed 16 minutes.
export ABC_AREA = 1

# The sequencer's table and multiplier crowd met1 with pins. At 35%, with speed mapping, the router was left
# with over 2000 shorts after each pass, so the cells are spread further.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.40

# time the slow and the fast corner together
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# repair after the tree, with port budgets from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
