# counter logic: unit bench and d_cosim builds

COUNTER_SOURCES := rtl/rcdc_counter.sv
COSIM_SOURCES := $(COUNTER_SOURCES) rtl/rcdc_counter_cosim.sv
COSIM_BUILDS := build/cosim/rcdc_counter_cosim.vvp build/cosim/rcdc_counter_cosim_external.vvp \
	build/cosim/rcdc_counter_cosim_file.vvp

.PHONY: counter-test cosim cosim-demo

counter-test: $(COUNTER_SOURCES) tests/counter/counter_tb.sv
	@mkdir -p build/counter
	iverilog -g2012 -Wall -o build/counter/counter_tb.vvp $(COUNTER_SOURCES) tests/counter/counter_tb.sv
	cd build/counter && vvp -n counter_tb.vvp

cosim: $(COSIM_BUILDS) build/cosim/rcdc_counter_model.spice

build/cosim/rcdc_counter_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ $(COSIM_SOURCES)

build/cosim/rcdc_counter_cosim_external.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -DEXTERNAL_CLOCK -o $@ $(COSIM_SOURCES)

# ngspice lowercases the path in a .model line, so the project must sit
# under a path without capitals or spaces.
build/cosim/rcdc_counter_cosim_file.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -DEXTERNAL_CLOCK -DCOUNT_FILE -o $@ $(COSIM_SOURCES)

build/cosim/rcdc_counter_model.spice: rtl/rtl.mk
	@mkdir -p build/cosim
	@case "$(CURDIR)" in *[A-Z\ ]*) echo "cosim: $(CURDIR) has capitals or spaces, which ngspice cannot pass to d_cosim"; exit 1;; esac
	{ echo "* d_cosim models of rcdc_counter, made by make cosim"; \
	  echo ".model rcdc_counter_vvp d_cosim simulation=\"ivlng\" delay=100p"; \
	  echo "+ sim_args=[\"$(CURDIR)/build/cosim/rcdc_counter_cosim.vvp\"]"; \
	  echo ".model rcdc_counter_external_vvp d_cosim simulation=\"ivlng\" delay=100p"; \
	  echo "+ sim_args=[\"$(CURDIR)/build/cosim/rcdc_counter_cosim_external.vvp\"]"; \
	  echo ".model rcdc_counter_file_vvp d_cosim simulation=\"ivlng\" delay=100p"; \
	  echo "+ sim_args=[\"$(CURDIR)/build/cosim/rcdc_counter_cosim_file.vvp\"]"; } > $@

cosim-demo: cosim
	tclsh scripts/run_deck.tcl char/cosim_demo.sp $(CORNER)
	tclsh scripts/run_deck.tcl char/cosim_demo_external.sp $(CORNER)

# sequencer and counter around the real-number model, and the reset test
.PHONY: logic-test
logic-test:
	tclsh scripts/logic.tcl -out build/logic
