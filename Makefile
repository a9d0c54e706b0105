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

build: netlists cosim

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

# the CPU report runs whatever the verdict, and fails over 12,000 s
signoff: build
	signoff run signoff/rcdc.toml; status=$$?; \
	echo "== CPU seconds of the sign-off's simulations"; \
	tclsh scripts/cpu_report.tcl build/signoff/rcdc || status=1; \
	exit $$status

test: build tcl-test counter-test signoff

# block characterisation and logic targets, one fragment a block group
include $(wildcard char/*.mk rtl/*.mk)
