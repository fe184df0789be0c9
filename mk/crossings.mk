# The crossings: run once, outside CI (`make test` does not call it).
# Included from the top Makefile; every path is relative to the repository root.
#
#   make crossings   every block's short benches at the seven corners of crossings/crossings.toml
#                    (signoff sim, 4 cores, one ngspice thread a run); what it printed goes to
#                    build/crossings/sim.txt, and scripts/crossings_table.py writes
#                    build/crossings/crossings.md from it (its table is copied into doc/crossings.md).

CROSS_CORNERS := ss_1v98_m20c,ff_1v62_85c,ss_1v62_m20c_rclow,ff_1v98_85c_rchigh,tt_a1v98_d1v62_27c,tt_a1v62_d1v98_27c,ss_1v62_85c
CROSS_BENCHES := squarer biaswake stages loops headroom ac thd dcgrid idd pd wake wake2 wake3 powerup2 func

.PHONY: crossings

crossings: venv seq $(LAYOUT_GDS)
	@mkdir -p build/crossings
	set -o pipefail; signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	  --samples 0 -j 4 --out build/crossings/sim 2>&1 | tee build/crossings/sim.txt
	$(PY) scripts/crossings_table.py build/crossings/sim.txt > build/crossings/crossings.md
	@echo "crossings: build/crossings/crossings.md"
