# Wake-up sequencer rqm_seq: the stock OpenROAD flow, the SPICE view of its netlist, its bench.
# Included from the top Makefile; every path is relative to the repository root.
#
#   make seq        the flow (flow/rqm_seq_flow.sh, in build/flow), then build/seq/rqm_seq.sp,
#                   the transistor view of the flow's final netlist that the benches simulate
#   make seq-test   the self-checking bench on the RTL and on the flow's final netlist
#                   (scripts/seq_bench.sh; fails if a check failed or an output was unknown)
#   make seq-flow-figures   the flow's slack and route figures (scripts/seq_flow_figures.py)
#
# The flow reruns whole, in a fresh build/flow, whenever the RTL or the flow's inputs change.

SEQ_FLOW_DIR := build/flow
SEQ_RESULTS  := $(SEQ_FLOW_DIR)/results/sky130hd/rqm_seq/base
SEQ_NETLIST  := $(SEQ_RESULTS)/6_final.v

.PHONY: seq seq-flow seq-test seq-flow-figures

seq: build/seq/rqm_seq.sp

seq-flow: $(SEQ_NETLIST)

$(SEQ_NETLIST): rtl/rqm_seq.sv flow/config.mk flow/rqm_seq.sdc flow/rqm_seq_flow.sh
	rm -rf $(SEQ_FLOW_DIR)
	@mkdir -p build/seq
	set -o pipefail; flow/rqm_seq_flow.sh $(SEQ_FLOW_DIR) > build/seq/flow.log 2>&1 || \
	  { tail -40 build/seq/flow.log; echo "rqm_seq flow failed: build/seq/flow.log"; exit 1; }
	@tail -25 build/seq/flow.log

build/seq/rqm_seq.sp: $(SEQ_NETLIST) scripts/seq_spice.py
	@mkdir -p build/seq
	python3 scripts/seq_spice.py $(SEQ_NETLIST) build/seq/rqm_seq.sp

seq-test: $(SEQ_NETLIST)
	set -o pipefail; scripts/seq_bench.sh | tee build/seq/bench.txt
	@grep -qx 'failures = 0' build/seq/bench.txt && grep -qx 'unknown_outputs = 0' build/seq/bench.txt

seq-flow-figures: $(SEQ_NETLIST)
	python3 scripts/seq_flow_figures.py $(SEQ_FLOW_DIR)

# The typical table runs the sequencer's bench and flow figures too.
BENCHES += seq flow
