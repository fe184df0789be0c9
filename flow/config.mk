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
# The flow maps OPENROAD_CLKGATE (rtl/rqm_seq.sv's clock gate) to the kit's
# sky130_fd_sc_hd__dlclkp_1 only with this define; without it the gate would be a wire.
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export SDC_FILE           = $(SEQ_ROOT)/flow/rqm_seq.sdc

# Timed, repaired and reported at two corners. Slow: ss, 1.60 V, -40 C (the macro's slow
# corner is 1.62 V, -20 C; the kit has no Liberty nearer on the slow side). Fast: ff, 1.95 V,
# -40 C, the kit's fastest (the macro's fast corner is 1.98 V, 85 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold and removal repaired towards 0.1 ns over zero (the run below reached 0.090 ns); setup
# has 22 ns to spare at 32 MHz.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# About 60 cells: a 50 x 50 um core leaves room for the grid's met4 and met5 straps.
# Run of 2026-12-24, flow/rqm_seq_flow.sh on the clock-gated RTL (2 cores, 1 min 30 s):
# 63 logic cells in 6_final.v (the clock gate, 4 clock buffers, 3 hold repair buffers), 654 um2,
# 27 % of the core; setup slack 22.33 ns (en_out to READY), hold 0.090 ns (en_bias to en_in),
# removal 0.25 ns, 0 route violations (scripts/seq_flow_figures.py).
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5 5 55 55
export PLACE_DENSITY  = 0.4

# A 13-flop block beside the analog core: no port buffers (its pins are short on-chip nets to
# rqm_core's enable inverters), and a clock tree of small buffers.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_2
