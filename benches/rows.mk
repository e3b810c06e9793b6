#------------------------------------------------------------------------------
# rows.mk  Divider fmax sweep at tt, ss and ff, recorded in doc/
#------------------------------------------------------------------------------

FMAX_RUNS    := build/divider_fmax
FMAX_CORNERS := tt ss ff

.PHONY: divider-fmax

# Bisects every ratio's highest counting frequency, about 9 CPU minutes a corner
divider-fmax: setup
	mkdir -p $(FMAX_RUNS)
	{ git rev-parse --short HEAD; git status --porcelain -- spice benches; } > $(FMAX_RUNS)/state.txt
	for corner in $(FMAX_CORNERS); do \
	  $(PYTHON) benches/divider_fmax.py --sweep --corner $$corner --out $(FMAX_RUNS)/$$corner \
	    > $(FMAX_RUNS)/$$corner.txt || exit 1; \
	done
	$(PYTHON) benches/divider_fmax.py --report $(foreach corner,$(FMAX_CORNERS),$(FMAX_RUNS)/$(corner).txt) \
	  --state $(FMAX_RUNS)/state.txt > doc/divider_fmax.txt
