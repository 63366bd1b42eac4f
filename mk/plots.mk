# ----------------------------------------------------------------------------------------------
# plots.mk              the datasheet's typical curves
# ----------------------------------------------------------------------------------------------
# Every plot bench of records/records.toml runs afresh at its corners, one signoff sim and one
# run folder in build/plots each, at most PLOT_JOBS ngspice runs at a time (a sub-make with -j).
# records/plots.py then draws doc/plot_*.png and writes doc/plots.txt from the waveforms, with
# the commit recorded before the runs in build/plots/source.txt. The longest runs start first.
PLOT_RUNS := plot_start.tt plot_start.slow_cold plot_start.fast_hot \
  plot_step.tt plot_step.slow_cold plot_step.fast_hot \
  plot_vin_step.tt plot_vin_step.slow_cold plot_vin_step.fast_hot plot_codes.tt
PLOT_JOBS ?= 3

.PHONY: plots plots-runs plots-draw $(PLOT_RUNS:%=plots-run-%)
plots: netlists logic layout
	@rm -rf build/plots && mkdir -p build/plots
	{ git rev-parse --short=12 HEAD && \
	  { git status --porcelain --untracked-files=no | cut -c4- | grep -v '^doc/plot' || true; }; \
	} >build/plots/source.txt
	$(MAKE) --no-print-directory -j $(PLOT_JOBS) plots-runs
	$(MAKE) --no-print-directory plots-draw

plots-runs: $(PLOT_RUNS:%=plots-run-%)

# signoff prints the run's figures on its first line. A static pattern rule, because make
# looks for no implicit rule for a phony target.
$(PLOT_RUNS:%=plots-run-%): plots-run-%:
	@echo "signoff sim records/records.toml $(basename $*) --corner $(subst .,,$(suffix $*))"
	@signoff sim records/records.toml $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
	  --out build/plots/$* >build/plots/$*.log 2>&1 || { cat build/plots/$*.log; exit 1; }
	@head -1 build/plots/$*.log

plots-draw:
	$(PYTHON) records/plots.py build/plots doc
