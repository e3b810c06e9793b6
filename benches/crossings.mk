#------------------------------------------------------------------------------
# crossings.mk  Sign-off benches at the corner crossings
#------------------------------------------------------------------------------

.PHONY: crossings crossings-loop

# Every block's sign-off bench at the four crossings, outside CI; misses are recorded, not fatal
crossings: setup model cosim
	-$(PYTHON) benches/crossings.py --out doc/crossings.txt

# The transistor loop at each crossing, about 25 CPU minutes a run
crossings-loop: setup model cosim
	-$(PYTHON) benches/crossings.py --benches loop --jobs 4 --out doc/crossings_loop.txt
