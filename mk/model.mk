# ----------------------------------------------------------------------------------------------
# model.mk              the loop model's typical curves for doc/
# ----------------------------------------------------------------------------------------------
# records/model_curves.py at three corners side by side, one core each, then the plots and
# doc/model_curves.txt from their tables (records/model_plots.py, which needs matplotlib).
# Each corner's log is printed when all three have ended; one failing fails the target.
MODEL_CORNERS := tt slow_cold fast_hot
MODEL_RUNS := build/signoff/records.model_curves

.PHONY: record-model
record-model: netlists logic layout
	@mkdir -p build/signoff
	@pids=; for c in $(MODEL_CORNERS); do \
	  signoff sim records/records.toml model_curves --corner $$c -j 1 --out $(MODEL_RUNS).$$c \
	    >$(MODEL_RUNS).$$c.log 2>&1 & pids="$$pids $$!"; done; \
	  status=0; for p in $$pids; do wait $$p || status=1; done; \
	  for c in $(MODEL_CORNERS); do echo "== model_curves $$c"; cat $(MODEL_RUNS).$$c.log; done; \
	  test $$status -eq 0
	$(PYTHON) records/model_plots.py --doc doc $(foreach c,$(MODEL_CORNERS),$(c)=$(MODEL_RUNS).$(c))
