# Each block's shortest bench at the crossings of the specification's ranges:
# supply against temperature, and passives against transistors. Run once
# outside CI; the design notes record the figures.

CROSSING_CORNERS := ss_1p32V_m40C ff_1p08V_125C ff_1p20V_27C_rcwcs ss_1p20V_27C_rcbcs
CROSSING_DECKS := rztc cint_value cboost_value clamp sense_residual mux6 drive_pair gate outbuf
CROSSING_RUNS := $(foreach deck,$(CROSSING_DECKS),$(foreach corner,$(CROSSING_CORNERS),build/char/crossings/$(deck)/$(corner).log))

.PHONY: crossings
crossings: $(CROSSING_RUNS)
	@for deck in $(CROSSING_DECKS); do for corner in $(CROSSING_CORNERS); do \
	  echo "== $$deck $$corner"; \
	  grep -E '^[a-z_0-9]+ = ' build/char/crossings/$$deck/$$corner.log; \
	done; done

# one run folder a deck and corner, so make -j runs them side by side
build/char/crossings/%.log: netlists
	@mkdir -p $(dir $@)
	tclsh scripts/run_deck.tcl char/$(patsubst %/,%,$(dir $*)).sp $(notdir $*) build/char/crossings/$* > $@.part 2>&1 \
	  || { tail -20 $@.part; exit 1; }
	@mv $@.part $@
