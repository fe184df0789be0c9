# The drawn squarer core: layout/rqm_squarer.py (klayout.db, the kit's layers).
# Included from the top Makefile; every path is relative to the repository root.
#
#   make layout     build/layout/rqm_squarer.gds (never committed) and doc/rqm_squarer_layout.png
#
# $PYTHON_EXE is a Python with the klayout module; the PNG needs klayout's own layout view.

LAYOUT_PY  := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/rqm_squarer.gds
LAYOUT_PNG := doc/rqm_squarer_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_PNG)

$(LAYOUT_GDS): layout/rqm_squarer.py
	@mkdir -p build/layout
	$(LAYOUT_PY) layout/rqm_squarer.py $@

$(LAYOUT_PNG): $(LAYOUT_GDS)
	klayout -zz -r layout/rqm_squarer.py -rd gds=$< -rd png=$@
