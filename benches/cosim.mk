#------------------------------------------------------------------------------
# cosim.mk  criquad_ctrl image for the transistor loop deck
#------------------------------------------------------------------------------

COSIM_IMAGE   := build/cosim/loop_cosim.vvp
COSIM_SOURCES := tb/loop_cosim.sv $(sort $(wildcard rtl/*.sv))

.PHONY: cosim

cosim: $(COSIM_IMAGE)

# ngspice's d_cosim runs the image in Icarus through ivlng
$(COSIM_IMAGE): $(COSIM_SOURCES)
	@command -v iverilog >/dev/null || { echo "cosim: iverilog is not installed" >&2; exit 1; }
	mkdir -p $(dir $@)
	iverilog -g2012 -s loop_cosim -o $@ $(COSIM_SOURCES)
