DATASHEET_CONFIG ?= signoff/umbrid.toml
DATASHEET_SIGNOFF ?= build/signoff/umbrid
DATASHEET_BUILD := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_BENCHES := vout_curves load_step noise limit_curve
# sign-off benches to run here and read from these runs rather than from the sign-off run; CI runs
# the start bench at tt alone, and its curve needs all three corners
DATASHEET_TAKE ?= start
# curves left out, each said so in the generated file
DATASHEET_WITHOUT ?=
DATASHEET_GENERATOR := make datasheet

# the loop curves are drawn at 20 mOhm
DATASHEET_ARGS_stability := --at esr_mohm=20
# a start with the counter takes minutes a corner, so its three corners run side by side
DATASHEET_ARGS_start := -j 3

.PHONY: datasheet datasheet-runs

datasheet: venv counter layout-extract
	rm -rf $(DATASHEET_BUILD)
	$(MAKE) --no-print-directory -f mk/datasheet.mk datasheet-runs
	$(PYTHON) tools/datasheet.py $(DATASHEET_SIGNOFF) --runs $(DATASHEET_BUILD) --generator "$(DATASHEET_GENERATOR)" \
		$(foreach bench,$(DATASHEET_TAKE),--take $(bench)) $(foreach curve,$(DATASHEET_WITHOUT),--without $(curve))

# one bench at a time, each running its corners one after another
datasheet-runs: $(foreach bench,$(DATASHEET_BENCHES) $(DATASHEET_TAKE),$(DATASHEET_BUILD)/$(bench).run)

$(DATASHEET_BUILD)/%.run:
	@mkdir -p $(@D)
	@command="signoff sim $(DATASHEET_CONFIG) $* --corner $(DATASHEET_CORNERS) -j 1$(if $(DATASHEET_ARGS_$*), $(DATASHEET_ARGS_$*)) --out $(DATASHEET_BUILD)/$*"; \
	echo "$$command"; start=$$(date +%s); \
	if ! $$command > $(DATASHEET_BUILD)/$*.log 2>&1; then \
		tail -5 $(DATASHEET_BUILD)/$*.log; echo "error: $* failed, see $(DATASHEET_BUILD)/$*.log" >&2; exit 1; \
	fi; \
	printf 'command = %s\nseconds = %s\n' "$$command" "$$(( $$(date +%s) - start ))" > $@
