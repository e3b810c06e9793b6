#------------------------------------------------------------------------------
# logic.mk  Logic bench and reset test of criquad_ctrl
#------------------------------------------------------------------------------
# Included by the top Makefile, so paths are from the repository root.

LOGIC_BENCH  := build/model/logic_bench
LOGIC_PARAMS ?= tests/cases/params_tt.txt tests/cases/logic_stress_tt.txt

.PHONY: logic-bench logic-reset

# Build output goes to stderr, so stdout holds only the bench's lines.
logic-bench:
	@$(MAKE) -s -C model $(CURDIR)/$(LOGIC_BENCH) >&2
	@$(LOGIC_BENCH) $(LOGIC_PARAMS)

logic-reset:
	@python3 benches/reset.py
