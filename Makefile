# RC-to-digital converter macro

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CORNER ?= tt_1p20V_27C

.PHONY: all build netlists demo test tcl-test signoff
all: demo

build: netlists cosim layout extract-reduced

# leaf netlists
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch scripts/check_netlist.tcl
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	tclsh scripts/check_netlist.tcl $@ $*

# 10 pF on C1 through the whole circuit
demo: build
	tclsh scripts/run_deck.tcl benches/convert.sp $(CORNER) build/demo/convert > build/demo.log || { tail -40 build/demo.log; exit 1; }
	tclsh scripts/counts.tcl build/demo/convert

tcl-test:
	tclsh tests/all.tcl

# the whole circuit, then each drawn leaf on its own. signoff prints only
# what a fault's own test was to print, so the model figures of that test
# on the patched copy are printed from its log. The counted CPU report runs
# whatever the verdicts and fails over the budget; the measured CPU seconds
# of each configuration are printed beside and gate nothing.
SIGNOFF_CONFIGS := rcdc rcdc_sense rcdc_mux6 rcdc_drive_pair rcdc_rztc rcdc_cint rcdc_cboost rcdc_clamp
# the steps of make test before the sign-off, charged at their idle seconds
COUNTED_STEPS := build tcl-test counter-test model-test
signoff: build
	@mkdir -p build/signoff
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  /usr/bin/time -f "$$config %U %S" -o build/signoff/$$config.cpu \
	    signoff run signoff/$$config.toml > build/signoff/$$config.log 2>&1 || status=1; \
	  cat build/signoff/$$config.log; \
	done; \
	echo "== model figures of the planted faults' own tests, on the patched copies"; \
	logs=$$(ls build/signoff/rcdc/faults/*/command.log 2>/dev/null); \
	if [ -z "$$logs" ]; then echo "no planted fault's command log"; status=1; fi; \
	for log in $$logs; do \
	  echo "$$(basename $$(dirname $$log))"; \
	  grep -E '^[a-z_]+ = |^model_trip: ' $$log || status=1; \
	done; \
	echo "== counted CPU of the sign-off and the steps before it"; \
	tclsh scripts/cpu_report.tcl -steps "$(COUNTED_STEPS)" $(addprefix build/signoff/,$(SIGNOFF_CONFIGS)) || status=1; \
	echo "== measured CPU seconds of each configuration, user and system"; \
	cat $(addprefix build/signoff/,$(addsuffix .cpu,$(SIGNOFF_CONFIGS))); \
	echo "== verdicts"; \
	for config in $(SIGNOFF_CONFIGS); do tail -1 build/signoff/$$config.log; done; \
	exit $$status

test: build tcl-test counter-test model-test signoff

# block characterisation and logic targets, one fragment a block group
include $(wildcard char/*.mk rtl/*.mk layout/*.mk)
