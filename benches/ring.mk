#------------------------------------------------------------------------------
# ring.mk  Full ring sweep at tt, ss and ff, recorded in doc/
#------------------------------------------------------------------------------

RING_CORNERS := tt ss ff
RING_SWEEPS  := $(foreach corner,$(RING_CORNERS),build/ring_sweep/$(corner)/ring_sweep.json)

.PHONY: ring-sweep

# every band at nine vctrl points, pushing and drift hold on every band
ring-sweep: setup doc/ring_sweep.txt doc/tuning_curves_tt.png

build/ring_sweep/%/ring_sweep.json: spice/ring_vco.sp benches/ring.py benches/ring_tb.sp benches/hold_tb.sp
	$(PYTHON) benches/ring.py --full --corner $* --out build/ring_sweep/$*

doc/ring_sweep.txt: $(RING_SWEEPS)
	$(PYTHON) benches/ring.py --report $^ > $@.tmp && mv $@.tmp $@

doc/tuning_curves_tt.png: build/ring_sweep/tt/ring_sweep.json benches/plot_ring.py
	$(PYTHON) benches/plot_ring.py $< $@
