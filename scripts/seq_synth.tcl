# Synthesis of the wake-up sequencer rtl/rqm_seq.sv to sky130_fd_sc_hd, typical
# corner. Run from the repository root:  TMPDIR=/tmp yosys -c scripts/seq_synth.tcl
# Writes build/seq/rqm_seq.v (gate netlist) and build/seq/rqm_seq.stat.
yosys -import

set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib  $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out  build/seq
file mkdir $out

# The cells as black boxes, so that checks know their pin directions.
read_liberty -lib $lib
read_slang rtl/rqm_seq.sv
hierarchy -check -top rqm_seq
synth -top rqm_seq -flatten
# Low-power cells (isolation, retention, power-gated) are kept for power
# domains; this block has one supply.
set dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*}
set du {}
foreach c $dont_use { lappend du -dont_use $c }
dfflibmap -liberty $lib {*}$du
opt -purge
abc -liberty $lib {*}$du
opt_clean -purge
# Constants, if any remain, come from one tie cell.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -mapped
tee -o $out/rqm_seq.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/rqm_seq.v
