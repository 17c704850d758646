COUNTER_BUILD := build/counter
IVERILOG ?= iverilog

.PHONY: counter counter-test

counter: $(COUNTER_BUILD)/umbrid_counter.vvp

$(COUNTER_BUILD)/umbrid_counter.vvp: rtl/umbrid_counter.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

counter-test:
	python3 benches/counter_tb.py --strict
