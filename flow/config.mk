# rqm_seq through the stock OpenROAD flow (ORFS, $FLOW_HOME) on sky130hd, sky130_fd_sc_hd.
# Read by flow/rqm_seq_flow.sh as DESIGN_CONFIG; the flow works in build/flow, outside the
# sources, and nothing of ORFS is copied here.
SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SEQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rqm_seq
export DESIGN_NICKNAME = rqm_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/rqm_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_ROOT)/flow/rqm_seq.sdc

# Timed, repaired and reported at two corners. Slow: ss, 1.60 V, -40 C (the macro's slow
# corner is 1.62 V, -20 C; the kit has no Liberty nearer on the slow side). Fast: ff, 1.95 V,
# -40 C, the kit's fastest (the macro's fast corner is 1.98 V, 85 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold and removal repaired to 0.1 ns over zero; setup has 30 ns to spare at 32 MHz.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# About 50 cells: a 50 x 50 um core leaves room for the grid's met4 and met5 straps.
# Run of 2026-12-24, flow/rqm_seq_flow.sh on the RTL of commit 46516c7 (2 cores, 1 min 30 s):
# 67 logic cells in 6_final.v (11 of them hold and removal repair), 742 um2, 31 % of the core;
# setup slack 22.45 ns, hold 0.125 ns, removal 0.25 ns (fast corner), 0 route violations.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5 5 55 55
export PLACE_DENSITY  = 0.4
