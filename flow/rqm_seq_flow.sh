#!/bin/sh
# rqm_seq through the kit's stock OpenROAD flow: ORFS in $FLOW_HOME, sky130hd, flow/config.mk.
#
#   flow/rqm_seq_flow.sh [WORK]     (from the repository root; WORK defaults to build/flow)
#
# The flow runs in WORK (results/, logs/, reports/ and objects/ under it) and ends with
# WORK/results/sky130hd/rqm_seq/base/6_final.{v,odb,gds} and the reports that
# scripts/seq_flow_figures.py reads. Exits non-zero if any step of the flow fails.
set -eu
root=$(pwd)
work=${1:-build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" finish
