# weights of the counted CPU budget, from the unit decks and the folders of
# a sign-off on an idle machine; run outside CI, on an idle machine only

CPU_UNITS := linear mos rppd npn pnp diode
CALIBRATION_FOLDERS ?= $(addprefix build/signoff/,$(SIGNOFF_CONFIGS))
CALIBRATION_RUN ?= the sign-off's run folders in build/signoff

.PHONY: cpu-calibrate
# one unit deck at a time, so that each is timed alone
cpu-calibrate: netlists
	for unit in $(CPU_UNITS); do \
	  tclsh scripts/run_deck.tcl char/cpu_units/$$unit.sp tt_1p20V_27C build/cpu_units/$$unit > /dev/null || exit 1; \
	done
	tclsh scripts/cpu_calibrate.tcl -run '$(CALIBRATION_RUN)' -units build/cpu_units \
	  -constants scripts/cpu_steps.tcl -out scripts/cpu_weights.tcl $(CALIBRATION_FOLDERS)
