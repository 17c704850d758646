FLOW_BUILD := build/flow
FLOW_GDS := $(FLOW_BUILD)/results/sky130hd/umbrid_counter/base/6_final.gds
FLOW_SOURCES := rtl/umbrid_counter.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/corner_slack.tcl flow/run.sh
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: counter-flow counter-png

counter-flow:
	bash flow/run.sh $(FLOW_BUILD)

counter-png: doc/umbrid_counter.png

$(FLOW_GDS): $(FLOW_SOURCES)
	bash flow/run.sh $(FLOW_BUILD)

doc/umbrid_counter.png: $(FLOW_GDS) tools/gds_png.py
	$(KLAYOUT_PYTHON) tools/gds_png.py $< $@
