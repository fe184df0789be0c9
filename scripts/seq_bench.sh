#!/bin/bash
# Command bench 'seq' of signoff/romquadmult.toml (no corners): the self-checking bench
# tests/seq/tb_rqm_seq.sv on the RTL, then on the flow's final netlist (build/flow, brought up
# to date first by `make seq-flow`) with the kit's functional cell models at unit delay.
#
#   scripts/seq_bench.sh        (from the repository root; works in $SIGNOFF_DIR or build/seq/bench)
#
# Prints  failures = N         failed checks, RTL and netlist together (row sequencer_bench)
#         unknown_outputs = N  outputs X or Z at a check after PD first rose, both together
#                              (row sequencer_reset)
# and nothing else under a name. Exits non-zero, printing no figure, when a tool fails: the
# netlist cannot be built, Icarus does not compile, a run stops early or prints no summary.
set -u -o pipefail

work=${SIGNOFF_DIR:-build/seq/bench}
mkdir -p "$work" build/seq
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/flow/results/sky130hd/rqm_seq/base/6_final.v

fail() { echo "seq_bench.sh: error: $*" >&2; exit 1; }

# One make at a time on the flow (another bench may be asking for the same netlist).
flock build/seq/flow.lock make -s --no-print-directory seq-flow > "$work/make.log" 2>&1 ||
  fail "the flow's netlist could not be built ($work/make.log)"
[ -s "$netlist" ] || fail "no netlist $netlist"

total_fail=0
total_unknown=0
run() {  # NAME, then iverilog's arguments
  local name=$1 out
  shift
  iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 ||
    fail "iverilog failed for $name ($work/$name.compile.log)"
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || fail "vvp failed for $name ($work/$name.log)"
  grep -E '^(FAIL|seq_)' "$work/$name.log" | sed 's/=/:/g' >&2
  local f u
  f=$(sed -n -E "s/^seq_$name: [0-9]+ passed, ([0-9]+) failed\$/\\1/p" "$work/$name.log")
  u=$(sed -n -E "s/^seq_$name: unknown outputs ([0-9]+)\$/\\1/p" "$work/$name.log")
  [ -n "$f" ] && [ -n "$u" ] || fail "no summary from $name ($work/$name.log)"
  total_fail=$((total_fail + f))
  total_unknown=$((total_unknown + u))
}

run rtl tests/seq/tb_rqm_seq.sv rtl/rqm_seq.sv
run gates -DGATE -DFUNCTIONAL '-DUNIT_DELAY=#1' tests/seq/tb_rqm_seq.sv "$netlist" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"

echo "failures = $total_fail"
echo "unknown_outputs = $total_unknown"
