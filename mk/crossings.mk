CROSSINGS_CONFIG := crossings/umbrid_crossings.toml
CROSSINGS_BUILD := build/crossings
CROSSINGS_DOC := doc/crossings_figures.rst
CROSSINGS_JOBS ?= 2

# longest benches first, so that the job slots finish close together
CROSSINGS_BENCHES := system ota_block regulation stability detector_block startup psrr headroom pass_block divider_block
CROSSINGS_CORNERS := ss_cold_3v6 ff_hot_3v6 tt_cold tt_hot ss_low_rc ff_high_rc

CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_BUILD)/$(bench)/$(corner).run))
CROSSINGS_GENERATOR := $(if $(shell grep -s '^include mk/crossings.mk' Makefile),make crossings,make -f Makefile -f mk/crossings.mk crossings)

.PHONY: crossings crossings-runs

# the sub-make has its own job slots, so CROSSINGS_JOBS bounds the runs whatever -j the caller gave
crossings: venv
	rm -rf $(CROSSINGS_BUILD)
	$(MAKE) --no-print-directory -f mk/crossings.mk -j $(CROSSINGS_JOBS) -k -O crossings-runs
	$(PYTHON) crossings/collect.py $(CROSSINGS_CONFIG) $(CROSSINGS_BUILD) $(CROSSINGS_DOC) --generator "$(CROSSINGS_GENERATOR)"

crossings-runs: $(CROSSINGS_RUNS)

# signoff sim exits 1 both on a missed row and on a row it could not measure, so the run is kept and
# the collector tells the two apart; any other exit stops the target
$(CROSSINGS_BUILD)/%.run:
	@mkdir -p $(@D)
	@command="signoff sim $(CROSSINGS_CONFIG) $(firstword $(subst /, ,$*)) --corner $(notdir $*) -j 1 --out $(CROSSINGS_BUILD)/$*"; \
	echo "$$command"; \
	$$command > $(CROSSINGS_BUILD)/$*.log 2>&1; status=$$?; \
	grep -h '^row ' $(CROSSINGS_BUILD)/$*.log; \
	if [ $$status -gt 1 ]; then echo "error: exit $$status, see $(CROSSINGS_BUILD)/$*.log" >&2; exit $$status; fi; \
	printf 'command = %s\nexit = %s\n' "$$command" "$$status" > $@
