# datasheet runs outside CI, and its plots from the sign-off's run folders

DATASHEET_CORNERS := tt_1p20V_27C ff_1p32V_125C

.PHONY: char-supply_leak char-pad_cap char-branches datasheet-plots
char-supply_leak: netlists
	tclsh scripts/run_deck.tcl char/supply_leak.sp tt_1p20V_27C build/char/supply_leak/tt_1p20V_27C > build/char/supply_leak.log
	tclsh scripts/datasheet_figures.tcl supply_leak build/char/supply_leak/tt_1p20V_27C

# about 730 CPU s a corner on schematics
char-pad_cap: netlists
	@set -o pipefail; for corner in $(DATASHEET_CORNERS); do \
	  echo "== pad_cap $$corner"; \
	  tclsh scripts/run_deck.tcl char/pad_cap.sp $$corner build/char/pad_cap/$$corner > build/char/pad_cap_$$corner.log || exit 1; \
	  tclsh scripts/datasheet_figures.tcl pad_cap build/char/pad_cap/$$corner || exit 1; \
	done

# after a sign-off, from its run folders
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl build/signoff doc/figures

# two points on each of the six branches at typical, about 830 CPU s
char-branches: netlists
	tclsh scripts/run_deck.tcl char/branches.sp tt_1p20V_27C build/char/branches/tt_1p20V_27C > build/char/branches.log
	tclsh scripts/datasheet_figures.tcl branches build/char/branches/tt_1p20V_27C
