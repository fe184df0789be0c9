# The datasheet's records and curves: run once, outside CI (`make test` does not call it).
# Included from the top Makefile; every path is relative to the repository root.
#
#   make sheet   the benches the datasheet draws, with signoff sim (2 cores, one ngspice thread a
#                run) into build/sheet/: dcgrid, squarer, sqinv, acsweep, noise at tt; thdamp and
#                thdamp100k at tt over five amplitudes; mc at ss with its 40 fixed seeds (a few
#                minutes of one core); the wake record wakerec at tt (the longest single run, about
#                6 min on an idle machine, 15 min on a shared one, so it runs beside the others on
#                the second core), then on that core the lockin command bench at tt (the
#                transistors' grid and ac, the fit, the model's lock-in record: about 3 to 4 min;
#                it needs build/model/rqm.osdi, `make model`).
#                Then scripts/plots.py draws doc/*.png from those records (dcgrid's gives two:
#                dc_transfer.png and grid_error.png) and writes the figures it quotes to
#                build/sheet/figures.txt. What each step printed is in
#                build/sheet/*.txt. A failed run or a curve that cannot be drawn stops it.
#
# doc/datasheet.md names the run behind every figure; the PNGs are committed, with this target
# as their generator. matplotlib, the plots' own need, is in requirements.txt (build/venv).

SHEET_CONFIG := signoff/romquadmult.toml
SHEET_TT     := dcgrid squarer sqinv acsweep noise
SHEET_THD    := thdamp thdamp100k
SHEET_AMPS   := 2u,4u,6u,8u,10u
SHEET_PLT    := build/sheet/.matplotlib

.PHONY: sheet sheet-runs sheet-plots

sheet: sheet-runs sheet-plots

$(SHEET_PLT): $(PY)
	$(PY) -c 'import matplotlib'
	@mkdir -p build/sheet
	touch $@

sheet-runs: venv seq $(LAYOUT_GDS) $(MODEL_OSDI)
	@mkdir -p build/sheet
	set -o pipefail; ( signoff sim $(SHEET_CONFIG) wakerec --corner $(TT) --samples 0 -j 1 \
	  --out build/sheet/wake > build/sheet/wake.txt 2>&1 && \
	  signoff sim $(SHEET_CONFIG) lockin --corner $(TT) --samples 0 -j 1 \
	  --out build/sheet/lockin > build/sheet/lockin.txt 2>&1 ) & wk=$$!; \
	signoff sim $(SHEET_CONFIG) $(SHEET_TT) --corner $(TT) --samples 0 -j 1 \
	  --out build/sheet/tt 2>&1 | tee build/sheet/tt.txt && \
	signoff sim $(SHEET_CONFIG) $(SHEET_THD) --corner $(TT) --at amp=$(SHEET_AMPS) --samples 0 \
	  -j 1 --out build/sheet/thd 2>&1 | tee build/sheet/thd.txt && \
	signoff sim $(SHEET_CONFIG) mc --corner ss_1v62_m20c --samples 40 -j 1 \
	  --out build/sheet/mc 2>&1 | tee build/sheet/mc.txt; st=$$?; \
	wait $$wk; sw=$$?; cat build/sheet/wake.txt; cat build/sheet/lockin.txt 2>/dev/null; \
	test $$st -eq 0 -a $$sw -eq 0

sheet-plots: $(SHEET_PLT)
	$(PY) scripts/plots.py build/sheet doc
	@echo "sheet: doc/*.png drawn; figures in build/sheet/figures.txt"
