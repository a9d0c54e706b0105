# oscillator loop and branch selector characterisation

LOOP_CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_125C
LOOP_CROSSINGS := ff_1p08V_125C ss_1p32V_m40C tt_1p20V_m40C tt_1p20V_125C
LOOP_DECKS := sense_residual bias_startup mux6 drive_pair
# the bias start-up deck is the bias_startup bench of the sign-off
loop_deck = $(if $(filter bias_startup,$(1)),benches/$(1).sp,char/$(1).sp)

.PHONY: loop-char loop-crossings $(addprefix char-,$(LOOP_DECKS))
loop-char: $(addprefix char-,$(LOOP_DECKS))

$(addprefix char-,$(LOOP_DECKS)): char-%: netlists
	@set -o pipefail; for corner in $(LOOP_CORNERS); do \
	  echo "== $* $$corner"; \
	  tclsh scripts/run_deck.tcl $(call loop_deck,$*) $$corner | grep -E '^[a-z_0-9]+ = ' || exit 1; \
	done

# run once outside CI, results recorded in the design notes
loop-crossings: netlists
	@set -o pipefail; for deck in $(foreach deck,$(LOOP_DECKS),$(call loop_deck,$(deck))); do for corner in $(LOOP_CROSSINGS); do \
	  echo "== $$(basename $$deck .sp) $$corner"; \
	  tclsh scripts/run_deck.tcl $$deck $$corner | grep -E '^[a-z_0-9]+ = ' || exit 1; \
	done; done

# the period's creep after release at the fast hot corner, on the sign-off's
# netlists; run outside CI, results recorded in the design notes
.PHONY: char-creep
char-creep: build
	@mkdir -p build/creep
	tclsh scripts/creep.tcl ff_1p32V_125C | tee build/creep/creep.txt
