# steer_cal on sky130hd

export DESIGN_NAME     = steer_cal
export DESIGN_NICKNAME = steer_cal
export PLATFORM        = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/steer_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/steer_cal.sdc

# The SDC is read again after the tree is built, when SDC_FILE is no longer set.
export STEER_CAL_SDC = $(SDC_FILE)

# Pin access costs the router most of its time for each distinct cell, so synthesis keeps to
# simple gates and flip-flops, and no adder cells.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += $(foreach cell, \
    a2111* a211* a21bo* a21boi* a21o_* a221* a222* a22* a2bb2* a311* a31* a32* a41* \
    o2111* o211* o21a_* o21ba* o21bai* o221* o22* o2bb2* o311* o31* o32* o41* \
    and* or* nand2b* nand3b* nand4* nor2b* nor3b* nor4* mux2_* mux4* maj3* fa_* fah* ha_* xor3* xnor3* \
    $(foreach gate, nand2 nand3 nor2 nor3 o21ai a21oi xor2 xnor2 mux2i, $(gate)_2 $(gate)_4) nand2_8 nor2_8, \
    sky130_fd_sc_hd__$(cell))

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# time the slow and the fast corner together
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# repair after the tree, with port budgets from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
