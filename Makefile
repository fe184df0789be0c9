# romquadmult: four-quadrant current-mode multiplier macro on SKY130.
#
#   make          build the sequencer netlist and run every bench at the typical corner
#                 (the typical table, build/typical/table.txt)
#   make test     what CI runs: the measurement tests, then `signoff run` on every
#                 configuration in signoff/, whole (the sequencer's bench and flow are its
#                 command benches), and the pending list
#   make venv     the Python environment of the measurement code (build/venv)
#   make layout   the drawn squarer core, build/layout/rqm_squarer.gds, and its PNG in doc/
#   make seq      the sequencer through the OpenROAD flow and its transistor view (mk/seq.mk)
#   make model    the Verilog-A model, compiled by OpenVAF (mk/model.mk)
#   make sheet    the datasheet's design benches and its plots (mk/sheet.mk)
#   make crossings  the benches at the crossed corners, once (mk/crossings.mk)
#   make offset-budget, make mc-yield  the offset's records, by hand (mk/offset.mk)
#
# Tools on PATH: ngspice, yosys, openroad (the flow scripts in $FLOW_HOME), openvaf,
# iverilog/vvp, klayout, magic, netgen, signoff; the kit under $PDK_ROOT.

SHELL    := /bin/bash
CONFIG   := signoff/romquadmult.toml
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := squarer biaswake stages dcgrid mc ac thd thd100k idd headroom loops wake wake2 wake3 powerup powerup2 pd func
TT       := tt_1v80_27c
VENV     := build/venv
PY       := $(VENV)/bin/python

.PHONY: all typical test venv pytest signoff pending clean

all: typical

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/sheet.mk
include mk/offset.mk

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

venv: $(PY)

# The typical table: every bench once at tt, one after another (one ngspice thread each), on
# the sign-off netlist (signoff sim without --schematic): the squarer as its drawn core
# extracted (capacitance only), the other analog blocks as schematics, the sequencer as the
# flow's routed netlist at transistor level (its cells, no wiring); seq and flow (mk/seq.mk)
# are the sequencer's Icarus bench and the flow's figures.
TYPICAL_NETLIST := extracted core: rqm_squarer drawn and extracted (capacitance only); rqm_bias, \
  rqm_input, rqm_output schematics; rqm_seq the routed netlist's cells at transistor level
typical: venv seq $(LAYOUT_GDS)
	@mkdir -p build/typical
	@echo "typical table, $(TT), $(TYPICAL_NETLIST)" > build/typical/table.txt
	@for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $(TT) --samples 0 2>&1 | tee -a build/typical/table.txt; \
	done
	@echo "typical table: build/typical/table.txt ($(TT), $(TYPICAL_NETLIST))"

pytest: venv
	$(PY) -m pytest -q tests

# CI: every check, each configuration whole; the verdict is signoff's last line.
signoff: venv seq $(LAYOUT_GDS)
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, printed by CI)"
	@cat signoff/pending

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
