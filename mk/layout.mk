LAYOUT_BUILD := build/layout
MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-extract layout-png

layout: $(LAYOUT_BUILD)/umbrid_pass.gds

layout-extract: $(LAYOUT_BUILD)/umbrid_pass.spice

layout-png: doc/umbrid_pass.png

# magic returns 0 after a script error, so a GDS left from an earlier run is removed first
$(LAYOUT_BUILD)/umbrid_pass.gds: layout/umbrid_pass.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(LAYOUT_BUILD)/umbrid_pass.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/umbrid_pass.log; echo "error: $@ was not written" >&2; exit 1; }

$(LAYOUT_BUILD)/umbrid_pass.spice: $(LAYOUT_BUILD)/umbrid_pass.gds layout/umbrid_pass_extract.tcl layout/merge_units.py
	rm -f $(LAYOUT_BUILD)/umbrid_pass_flat.spice $@
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/umbrid_pass_extract.tcl \
		< /dev/null > umbrid_pass_extract.log 2>&1
	@test -s $(LAYOUT_BUILD)/umbrid_pass_flat.spice || { tail -20 $(LAYOUT_BUILD)/umbrid_pass_extract.log; \
		echo "error: magic wrote no netlist" >&2; exit 1; }
	python3 layout/merge_units.py $(LAYOUT_BUILD)/umbrid_pass_flat.spice $@ \
		--cell umbrid_pass --ports "VIN GATE VOUT SENSE ILIM WELL" --source $<

doc/umbrid_pass.png: $(LAYOUT_BUILD)/umbrid_pass.gds tools/gds_png.py
	$(KLAYOUT_PYTHON) tools/gds_png.py $< $@
