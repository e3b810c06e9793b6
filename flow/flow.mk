#------------------------------------------------------------------------------
# flow.mk  Layout run of criquad_ctrl in the kit's OpenROAD flow
#------------------------------------------------------------------------------
# Paths are from the repository root.

FLOW_OUT ?= build/flow

.PHONY: flow flow-test

flow:
	python3 flow/flow.py --out $(FLOW_OUT)

flow-test:
	python3 -m pytest -q tests/test_flow.py
