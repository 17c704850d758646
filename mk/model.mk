MODEL_BUILD := build/model
OPENVAF ?= openvaf
MODEL_SAMPLES ?= 40
MODEL_POPULATION ?= 10000
MODEL_JOBS ?= 4
MODEL_CORNERS ?= tt,ss_cold,ff_hot
# the trim testbench's samples of the last whole sign-off run
TRIM_VALUES ?= build/signoff/umbrid/spec/values.csv

.PHONY: model model-blocks model-yield

model: $(MODEL_BUILD)/umbrid.osdi

$(MODEL_BUILD)/umbrid.osdi: model/umbrid.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# block testbenches under mismatch, for the spread of each model parameter
model-blocks: venv model layout-extract
	signoff sim signoff/umbrid.toml model_blocks --corner $(MODEL_CORNERS) --samples $(MODEL_SAMPLES) \
		-j $(MODEL_JOBS) --out build/model_yield/blocks

# the trim on the model over the population, against the last whole sign-off run's trim samples
model-yield: model-blocks
	$(PYTHON) tools/model_yield.py --samples build/model_yield/blocks/spec/model_blocks \
		--trim-values $(TRIM_VALUES) --population $(MODEL_POPULATION) \
		--jobs $(MODEL_JOBS) --out build/model_yield --table doc/model_yield_table.rst
