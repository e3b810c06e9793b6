#------------------------------------------------------------------------------
# quad.mk  Quadrature error over 200 seeds at tt, ss and ff
#------------------------------------------------------------------------------

QUAD_RUNS    := build/quad200
QUAD_CORNERS := tt ss ff

.PHONY: quad-200

# Each corner runs on after a failed seed, and the record lists the failures.
# The target still fails when any seed or corner did.
quad-200:
	mkdir -p $(QUAD_RUNS)
	{ git rev-parse --short HEAD; git status --porcelain -- spice benches; } > $(QUAD_RUNS)/state.txt
	for corner in $(QUAD_CORNERS); do \
	  $(PYTHON) benches/quad.py --corner $$corner --seeds 200 --keep-going --out $(QUAD_RUNS)/$$corner \
	    > $(QUAD_RUNS)/$$corner.txt 2>&1 || echo "quad.py ended with an error" >> $(QUAD_RUNS)/$$corner.txt; \
	done
	$(PYTHON) benches/quad.py --report $(foreach corner,$(QUAD_CORNERS),$(QUAD_RUNS)/$(corner).txt) \
	  --state $(QUAD_RUNS)/state.txt > doc/quad_200_seeds.txt
