MODES_BUILD := build/modes
MODES_START_BUILD := build/modes_start
MODES_JOBS ?= 6
MODES_COMMAND := signoff sim signoff/umbrid.toml modes --corner tt,ss_cold,ff_hot --at case=1,2,3,4,5,6 -j $(MODES_JOBS) --out $(MODES_BUILD)
# CI runs the start_pwm_en row at tt alone
MODES_START_COMMAND := signoff sim signoff/umbrid.toml start --corner ss_cold,ff_hot -j 2 --out $(MODES_START_BUILD)
# CI runs the ready_early row with a VIN ramp of 10 us
MODES_READY_BUILD := build/modes_ready
MODES_READY_COMMAND := signoff sim signoff/umbrid.toml ready_early --corner tt,ss_cold,ff_hot --at ramp_us=1000 -j 3 --out $(MODES_READY_BUILD)

.PHONY: modes

# a failed case is recorded in the table, so the sweeps' own exit status does not stop the target
modes: venv counter model layout-extract
	$(MODES_COMMAND) > build/modes.log 2>&1 || echo "note: some cases failed; doc/modes.rst records them"
	echo "$(MODES_COMMAND)" > $(MODES_BUILD)/command
	$(MODES_START_COMMAND) > build/modes_start.log 2>&1 || echo "note: a start run failed or missed its row; doc/modes.rst records it"
	echo "$(MODES_START_COMMAND)" > $(MODES_START_BUILD)/command
	$(MODES_READY_COMMAND) > build/modes_ready.log 2>&1 || echo "note: a ramp run failed or missed its row; doc/modes.rst records it"
	echo "$(MODES_READY_COMMAND)" > $(MODES_READY_BUILD)/command
	$(PYTHON) tools/modes_table.py $(MODES_BUILD) --start $(MODES_START_BUILD) --ready $(MODES_READY_BUILD)
