#------------------------------------------------------------------------------
# wire.mk  Ring, spur and quad benches with every wire load doubled
#------------------------------------------------------------------------------

.PHONY: wire-study

# The specification's report before release, outside CI; failures are recorded, not fatal
wire-study: setup model cosim
	-$(PYTHON) benches/wire_study.py --out doc/wire_study.txt
