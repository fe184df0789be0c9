# Wake-up sequencer rqm_seq: gate netlist, its SPICE subcircuit, and its bench.
# Included from the top Makefile; every path is relative to the repository root.
#
#   make seq        build/seq/rqm_seq.v (sky130_fd_sc_hd, typical) and build/seq/rqm_seq.sp
#   make seq-test   the self-checking bench on the RTL, then on the gate netlist

SEQ_PDK   := $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
SEQ_CELLS := $(SEQ_PDK)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_IVL   := iverilog -g2012
SEQ_GATE  := -DGATE -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: seq seq-test

seq: build/seq/rqm_seq.v build/seq/rqm_seq.sp

build/seq/rqm_seq.v: rtl/rqm_seq.sv scripts/seq_synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/seq_synth.tcl

build/seq/rqm_seq.sp: build/seq/rqm_seq.v scripts/seq_spice.py
	python3 scripts/seq_spice.py build/seq/rqm_seq.v build/seq/rqm_seq.sp

build/seq/tb_rtl.vvp: tests/seq/tb_rqm_seq.sv rtl/rqm_seq.sv
	@mkdir -p build/seq
	$(SEQ_IVL) -o $@ tests/seq/tb_rqm_seq.sv rtl/rqm_seq.sv

build/seq/tb_gates.vvp: tests/seq/tb_rqm_seq.sv build/seq/rqm_seq.v
	$(SEQ_IVL) $(SEQ_GATE) -o $@ tests/seq/tb_rqm_seq.sv build/seq/rqm_seq.v \
	  $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v

seq-test: build/seq/tb_rtl.vvp build/seq/tb_gates.vvp
	vvp -n build/seq/tb_rtl.vvp
	vvp -n build/seq/tb_gates.vvp
