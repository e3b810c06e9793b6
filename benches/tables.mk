#------------------------------------------------------------------------------
# tables.mk  gm/ID, SCL delay and fin capacitance tables
#------------------------------------------------------------------------------

.PHONY: tables

# Sweeps tt, ss and ff one ngspice run at a time, and rewrites doc/tables
tables: setup
	mkdir -p build/tables
	$(PYTHON) benches/gmid.py --out build/tables --tables doc/tables | tee build/tables/tables.txt
