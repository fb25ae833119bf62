# kt_ctrl on sky130hd: settings for the kit's stock ORFS flow ($FLOW_HOME/Makefile).
# flow/run.sh runs it with WORK_HOME in a folder under build/.

# the project's root, from this file's place (flow/config.mk)
KT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = kt_ctrl
export DESIGN_NICKNAME = kt_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KT_ROOT)/rtl/kt_ctrl.sv
export SDC_FILE      = $(KT_ROOT)/flow/kt_ctrl.sdc

# the RTL is SystemVerilog: Yosys's built-in slang front end reads it
export SYNTH_HDL_FRONTEND = slang
# no abc inside synth (the flow's own abc maps later): avoids slow ripple adders on sky130hd
export SYNTH_ARGS = -noabc

# Every OpenROAD step times and repairs both corners (supply 1.62 to 1.98 V,
# -40 to 85 C; the kit has no 1.62 V or 1.98 V hd Liberty):
# slow: ss 1.60 V -40 C, just below the supply; slower here than ss 1.60 V 100 C;
# fast: ff 1.95 V -40 C, the kit's highest ff supply; faster than ff 1.95 V 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired to 0.1 ns: room for the change from the global-route
# estimate it repairs on to the extracted final route
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after clock tree synthesis stays on (SKIP_CTS_REPAIR_TIMING
# unset, no POST_CTS_TCL): the SDC's port delays count from the clk port, not
# from the tree's mean arrival, so it needs no reading after the tree is built.

# small square core at 40 % utilisation: room for hold buffers, easy routing
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# conb_1 (tie cell) beside some cells breaks npc.2: pad it before each legalisation
export PRE_DETAIL_PLACE_TCL             = $(KT_ROOT)/flow/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(KT_ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL                      = $(KT_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(KT_ROOT)/flow/pad_conb.tcl

# fixed seed of the detailed router, the one step that takes a seed
export OR_SEED = 1
