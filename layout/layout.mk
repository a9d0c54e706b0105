# drawn core leaves

LAYOUT_LEAVES := rcdc_rztc rcdc_cint rcdc_cboost rcdc_mux6 rcdc_drive_pair rcdc_sense
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_LEAVES)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extract-reduced
layout: $(LAYOUT_GDS) build/layout/rcdc_clamp.gds

# Magic draws all six in one run. It reports a Tcl error in the log and
# still exits with 0, so the log is searched, and every GDS must be new.
$(LAYOUT_GDS) &: layout/rcdc_leaves.tcl layout/resistor_markers.py
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rcdc_leaves.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -i error build/layout/magic.log; then exit 1; fi
	@for gds in $(LAYOUT_GDS); do \
	  test -s $$gds || { echo "layout: $$gds not written"; exit 1; }; \
	done
	$(PYTHON_EXE) layout/resistor_markers.py $(LAYOUT_GDS)

# the clamp, from the kit's npn13G2 cell and generated hv pmos; its own
# script, because it reads the kit's GDS library into Magic
build/layout/rcdc_clamp.gds: layout/rcdc_clamp.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rcdc_clamp.tcl < /dev/null > build/layout/rcdc_clamp.magic.log 2>&1
	@if grep -i error build/layout/rcdc_clamp.magic.log; then exit 1; fi
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# the committed picture of the leaves
layout-png: doc/figures/leaves.png

doc/figures/leaves.png: $(LAYOUT_GDS) build/layout/rcdc_clamp.gds layout/render_png.py
	@mkdir -p doc/figures
	$(PYTHON_EXE) layout/render_png.py $@ $(LAYOUT_GDS) build/layout/rcdc_clamp.gds
	@size=$$(stat -c %s $@); test $$size -lt 200000 || { echo "layout-png: $@ is $$size bytes"; exit 1; }

# each leaf extracted for the whole-circuit runs, its fingers merged and
# its shorted dummies dropped; Magic's log is searched as above
REDUCED := $(addprefix build/extracted_reduced/,$(addsuffix .spice,$(LAYOUT_LEAVES)))
extract-reduced: $(REDUCED)

build/extracted_reduced/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract_reduced.tcl layout/reduce_netlist.tcl
	@mkdir -p build/extracted_reduced/work
	rm -f $@ build/extracted_reduced/work/$*.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_reduced.tcl < /dev/null > build/extracted_reduced/work/$*.magic.log 2>&1
	@if grep -i error build/extracted_reduced/work/$*.magic.log; then exit 1; fi
	@test -s build/extracted_reduced/work/$*.spice || { echo "extract-reduced: $* not extracted"; exit 1; }
	tclsh layout/reduce_netlist.tcl $* build/extracted_reduced/work/$*.spice build/xschem/$*.spice $@
