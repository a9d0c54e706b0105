# real-number model: unit run, and its parameters at the typical corner

MODEL_SOURCES := rtl/model/rcdc_model.sv
MODEL_TEST := rtl/model/rcdc_model_tb.sv

.PHONY: model-test model-params

# Icarus, then the same bench in Verilator
model-test: $(MODEL_SOURCES) $(MODEL_TEST) rtl/model/unit_test.params
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/model_tb.vvp $(MODEL_SOURCES) $(MODEL_TEST)
	vvp -n build/model/model_tb.vvp +model_params=rtl/model/unit_test.params
	verilator --lint-only --timing -Wall $(MODEL_SOURCES)
	verilator --binary --timing -Wno-fatal -j 3 --Mdir build/model/verilator -o model_tb \
	  --top-module rcdc_model_tb $(MODEL_SOURCES) $(MODEL_TEST) > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }
	build/model/verilator/model_tb +model_params=rtl/model/unit_test.params
