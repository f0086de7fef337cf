# sukdecade: rtl/ctrl.sv (the range-search logic) through the OpenROAD flow
# scripts on sky130hd. Run by `make flow` from the project's root, which
# passes this file as DESIGN_CONFIG and puts every run folder in build/flow/.
FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

# SystemVerilog through read_slang (built into Yosys)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/ctrl.sv
export SDC_FILE      = $(FLOW_PROJECT)/flow/constraint.sdc

# Timing and power at two corners, as the kit's usual sign-off pair: slow
# (ss, 100 C, 1.60 V; the specification's ss corners are at 1.62 V, and the
# kit's ss -40 C view at 1.60 V is about 4% slower in a flop's clock to Q)
# and fast (ff, -40 C, 1.95 V: the fastest view, the worst for hold).
# Synthesis maps on the platform's typical view (LIB_FILES).
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 0.1 ns above zero at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# A small die: 263 cells with the taps (46), 2,429 um2, fill 71% of the
# 60 um x 60 um core with fine mode (issue 14; the flow bench at tt on
# 9179052); 203 cells and 56% with the trip (PC-4; on 8006806), 186 cells and
# 52% before it; the first run's 40 um x 40 um core stopped global
# placement
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# One thread a tool: with this few cells, global placement on eight threads
# took about 230 CPU-s (steps 3_1 and 3_3 of an 8-core run), on one 2 CPU-s
export NUM_CORES = 1

# Simulated switching activity for the final report's power figures
export PRE_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/power.tcl
# written by `make flow` (flow/activity_tb.sv, scripts/vcd_activity.py)
export FLOW_ACTIVITY_TCL = $(WORK_HOME)/activity.tcl
