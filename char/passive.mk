# timing resistors, capacitors and clamps

PASSIVE_CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_125C
PASSIVE_DECKS := rztc cint_value cboost_value clamp

.PHONY: passive-char $(addprefix char-,$(PASSIVE_DECKS))
passive-char: $(addprefix char-,$(PASSIVE_DECKS))

$(addprefix char-,$(PASSIVE_DECKS)): char-%: netlists
	@set -o pipefail; for corner in $(PASSIVE_CORNERS); do \
	  echo "== $* $$corner"; \
	  tclsh scripts/run_deck.tcl char/$*.sp $$corner | grep -E '^[a-z_0-9]+ = ' || exit 1; \
	done

# the clamp's lower stack with its inner nodes forced, bisected where the
# sweep of char-clamp cannot resolve them, about 3 CPU s a corner. The
# deck's npn must stay the cell's, and a transient operating point,
# ngspice's last resort, need not be one.
CLAMP_LOWER := 'XQ1 avss avss lower1 avss' 'XQ2 lower1 lower1 lower2 avss' 'XQ3 lower2 lower2 node avss'
.PHONY: char-clamp_lower
char-clamp_lower: netlists
	@for device in $(CLAMP_LOWER); do \
	  grep -q "^$$device npn13G2 selft=0 Nx=1$$" build/xschem/rcdc_clamp.spice || \
	    { echo "ERROR: char/clamp_lower.sp no longer matches rcdc_clamp ($${device%% *})"; exit 1; }; \
	done
	@set -o pipefail; for corner in $(PASSIVE_CORNERS); do \
	  echo "== clamp_lower $$corner"; \
	  tclsh scripts/run_deck.tcl char/clamp_lower.sp $$corner | grep -E '^([a-z_0-9]+ = |ERROR)' || exit 1; \
	  if grep -q 'Transient op' build/char/clamp_lower/$$corner/run.log; then \
	    echo "ERROR: a transient operating point at $$corner"; exit 1; \
	  fi; \
	done

# the eight capacitive points of the first bench against the five of
# cap_linearity, at typical, run once outside CI
CAP_POINTS := build/char/cap_points/tt_1p20V_27C
.PHONY: char-cap_points
char-cap_points: build
	tclsh scripts/run_deck.tcl char/cap_points.sp tt_1p20V_27C $(CAP_POINTS) > $(CAP_POINTS).log
	@echo "== eight points"; tclsh scripts/periods.tcl linearity -skip 1 -periods 1 $(CAP_POINTS)
	@rm -rf $(CAP_POINTS)_five; mkdir -p $(CAP_POINTS)_five
	@cp $(addprefix $(CAP_POINTS)/wave_,$(addsuffix .txt,5 10 15 30 50)) $(CAP_POINTS)_five/
	@echo "== five points"; tclsh scripts/periods.tcl linearity -skip 1 -periods 1 $(CAP_POINTS)_five

# the upper stack's effect at ff: res_linearity with and without the clamps,
# run once outside CI, about 380 CPU s a run
CLAMP_EFFECT := build/char/clamp_effect/ff_1p32V_125C
.PHONY: char-clamp_effect
char-clamp_effect: netlists
	@mkdir -p $(CLAMP_EFFECT)
	tclsh scripts/run_deck.tcl benches/res_linearity.sp ff_1p32V_125C $(CLAMP_EFFECT)/clamp > $(CLAMP_EFFECT)/clamp.log
	tclsh scripts/run_deck.tcl char/clamp_effect.sp ff_1p32V_125C $(CLAMP_EFFECT)/none > $(CLAMP_EFFECT)/none.log
	@echo "== with the clamp"; tclsh scripts/periods.tcl linearity -skip 3 -periods 1 $(CLAMP_EFFECT)/clamp
	@echo "== without"; tclsh scripts/periods.tcl linearity -skip 3 -periods 1 $(CLAMP_EFFECT)/none
