PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all typical venv test pytest pending signoff clean

all: typical

include mk/counter.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/results.mk
include mk/modes.mk

venv: $(PYTHON_VENV)/.installed

$(PYTHON_VENV)/.installed: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# trim at the typical corner, then the whole-circuit run, as one table
typical: venv counter model layout-extract
	signoff sim signoff/umbrid.toml trim --corner $(CORNER) --samples 0
	signoff sim signoff/umbrid.toml system --corner $(CORNER)
	$(PYTHON) tools/results_table.py build/signoff/umbrid.sim.trim/spec/trim/$(CORNER)/command.log \
		build/signoff/umbrid.sim.system/spec/system/$(CORNER)/command.log

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv counter model layout-extract
	@set -e; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config; \
	done

# the pending list, printed whole, since signoff names only the rows that fail
pending:
	@test -f signoff/pending || { echo "error: signoff/pending is missing" >&2; exit 1; }
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | sed 's/^/  /'

test: pytest pending signoff

clean:
	rm -rf build
