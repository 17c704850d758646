# run folders of one sign-off run, one a configuration
RESULTS_RUNS ?= build/signoff/umbrid build/signoff/umbrid_pass
# --allow-dirty names a tree with uncommitted changes as such instead of refusing it
RESULTS_FLAGS ?=

.PHONY: results

results: venv
	$(PYTHON) tools/results.py $(RESULTS_RUNS) --readme README.md --rows doc/datasheet_rows.rst \
		--generator "make results" $(RESULTS_FLAGS)
	$(PYTHON) tools/bench_time.py $(RESULTS_RUNS) --readme README.md --written doc/datasheet_rows.rst $(RESULTS_FLAGS)
