# criquad design failures

Each entry gives what was seen, its cause and the fix. Entries are in the order they were met.

## 1 Kit output load would not simulate
The loop deck stopped with an unknown subcircuit when it loaded each output with the kit's BUFx4
from its .sp netlist. That netlist is extracted and calls parasitic subcircuits of its own, and its
devices use the M prefix, which the BSIM-CMG models do not accept. The loop bench now copies the
kit's BUFx4 schematic from its CDL netlist into the run folder at run time, with the devices renamed
to the N prefix and the drawn width dropped (nfin sets the size).

## 2 Ring ran 1.8% fast in the loop deck
With the vctrl found on the ring bench, the ring ran at 4.073 GHz in the whole loop deck instead of
4.000 GHz. The ring bench loads the output converters and the divider input buffer with fixed
capacitors, while the loop deck has the kit's BUFx4 and the prescaler. The loop bench now measures
the free-running frequency in the loop deck before div_clr falls and corrects vctrl by the measured
gain, up to three times, before the loop run.

## 3 Loop run too slow at a 2 ps step
The first timed loop deck ran 55 time points a second with every step at the 2 ps ceiling, which
projects to 45 minutes for 300 ns. The ceiling is now 5 ps (50 steps a ring cycle) in the ring runs
and the loop run alike, so the vctrl found on the ring holds in the loop.
