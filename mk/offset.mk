# The offset's records: run by hand, outside CI (`make test` calls neither).
# Included from the top Makefile; every path is relative to the repository root.
#
#   make offset-budget  the offset budget bench (scripts/offset_budget.py) at ss 1.62 V -20 C
#                       and at slow-hot (ss 1.62 V 85 C, passives high): each device group's
#                       share of the zero-input offset sigma (nA), build/offset/budget/*.txt
#   make mc-yield       the mc bench on 200 fixed seeds at ss 1.62 V -20 C and at slow-hot
#                       (MC_JOBS runs at a time, one ngspice thread each); measure.mcyield
#                       prints the offset's sigma, the share passing and the odds that a fresh
#                       set of 40 seeds meets the mismatch_yield row: build/offset/mc_yield.txt
#
# The slow-hot corner is the ss corner at 85 C (`--at temp=85`), as the project's slow-hot rows.

MC_SEEDS := 200
MC_JOBS  ?= 2
OFFSET_CORNER := ss_1v62_m20c

.PHONY: offset-budget mc-yield

offset-budget: venv $(LAYOUT_GDS)
	@mkdir -p build/offset/budget
	set -o pipefail; signoff sim $(CONFIG) offset --corner $(OFFSET_CORNER) --samples 0 \
	  --out build/offset/budget/cold 2>&1 | tee build/offset/budget/cold.txt
	set -o pipefail; signoff sim $(CONFIG) offset --corner $(OFFSET_CORNER) --at temp=85 \
	  --samples 0 --out build/offset/budget/hot 2>&1 | tee build/offset/budget/hot.txt
	cat build/offset/budget/cold/spec/offset/*/budget.txt build/offset/budget/hot/spec/offset/*/budget.txt

mc-yield: venv $(LAYOUT_GDS)
	@mkdir -p build/offset
	set -o pipefail; signoff sim $(CONFIG) mc --corner $(OFFSET_CORNER) --samples $(MC_SEEDS) \
	  -j $(MC_JOBS) --out build/offset/mc_cold 2>&1 | tail -3
	set -o pipefail; signoff sim $(CONFIG) mc --corner $(OFFSET_CORNER) --at temp=85 \
	  --samples $(MC_SEEDS) -j $(MC_JOBS) --out build/offset/mc_hot 2>&1 | tail -3
	{ echo "# mc at $(OFFSET_CORNER), $(MC_SEEDS) fixed seeds"; \
	  $(PY) -m measure.mcyield build/offset/mc_cold $(OFFSET_CORNER) --expect $(MC_SEEDS); \
	  echo "# mc at $(OFFSET_CORNER) at 85 C (slow-hot), $(MC_SEEDS) fixed seeds"; \
	  $(PY) -m measure.mcyield build/offset/mc_hot $(OFFSET_CORNER)_temp_85.0 --expect $(MC_SEEDS); \
	} | tee build/offset/mc_yield.txt
