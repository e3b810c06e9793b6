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

## 4 Ring band steps too coarse
A binary-weighted capacitor bank gave band steps up to 4.4% at vmid, because the frequency follows
1/C and the steps grow toward the fast end. The bank is now graded: some capacitor pairs count only in
the lower bands, set by biasing their plates from the inverse of band4 or band3. The largest step is
3.46% at tt and 3.48% at ss (ring_tb sweep of all 32 bands).

## 5 Ring swing collapsed with the band switches
The ring swing fell to 0.185 V when the band switches were sized for the smallest capacitors, because
their on-resistance added loss. The switches are now sized at 0.4 fin per fF and the loads raised from
195 to 210 ohm, which keeps the swing between 0.251 and 0.303 V at tt over the vctrl window.

## 6 Output converter had no operating point
The self-biased cml2cmos inverter with a 5 Mohm bias resistor gave a near-singular matrix. It now
uses 1 Mohm with a 20 fF coupling capacitor.

## 7 Latch swing too small at ss
The SCL latch hold swing was 0.234 V at ss. The wide clear and preset devices on the tail node leaked
at 105 C and pulled the high level down. They are now 30 nm long with 8 fins a unit, the hold pair is
wider and the load is 17 kohm a unit, giving 0.263 V at ss.

## 8 Divider first period short at ff
The first fb period after div_clr came out 0.037 input cycle short at ff when div_clr fell 25 ps before
an input edge, inside the prescaler's setup window. The divider cases now release div_clr 125 ps before
an input edge. The loop bench measures where its own first fb edge lands and places the reference
from that, so it does not depend on the release phase.

## 9 Pump up current would not steer from SCL levels
The up steering PMOS pair, driven straight from SCL levels, left no headroom for the current source,
and the down pair conducted in reverse at 0.2 V (11% low, 16 uA of leak at 0.1 V). Each pump input now
goes through a source follower that shifts the up gates down about 0.15 V and the down gates about
0.3 V.

## 10 Pump up and down currents unequal at ss
The up/down ratio was 0.88 at ss, because the up source works at 0.1 V across it while its reference
diode sits at 0.37 V. The reference mirrors now feed copies of the steering pairs, so each source sees
the drain voltage of its reference.

## 11 Pump trim range short, bias drifting with temperature
The trim covered only 58 to 125 uA while the DAC transistor ran in moderate inversion; in weak
inversion with bit resistors set from the measured codes it covers 49.6 to 149 uA. icp_ref rose 15%
from 0 to 105 C while its CTAT diode sat near its zero-tempco point; a 16-fin weak-inversion diode
brings icp_ref times R within +-1.8% of its mean at each corner.

## 12 Bias start-up stopped at ff
The bias start-up transient stopped at ff with a time step too small, because one node had no
capacitance. Wire-load capacitors on every node of the bias fixed it.

## 13 PFD pulses too weak to reach the pump
The first PFD gave an up pulse peaking at 0.11 V, and the reset came before up was fully high; with
a lighter load dn could stay high after the reset. The slave latches are now faster (4 units), the AND
gate is light and drives a 4-unit buffer to the clear inputs, and a 0.6 fF capacitor on the AND output
sets the reset delay (71.6 ps at tt, 59.7 to 84.9 ps over corners).

## 14 Lock sampler blind at ss
At ss the lock sampler read clean cycles even at +-1000 ps, because its RC strobe edge was over 200 ps
long and left master and slave transparent together. Each strobe is now ANDed with its own ref or fb
clock, so the slave closes at the falling ref edge before the master reopens.

## 15 Loop at ss judged unlocked
The first loop run at ss held its phase error within 10 ps over the last 32 reference cycles and was
still judged unlocked. The lock verdict counted fb edges strictly between the first and last reference
edge of the window, so an error that changed sign across the window (fb early at its start, late at its
end) dropped one edge at each end. The verdict now takes every fb edge within half a reference period of
the 33 reference edges that bound the window, and a unit test holds a window whose error changes sign.

## 16 Ring bench biased from an ideal source
ring_tb biased the ring from an ideal 20 uA and loaded it with capacitors, and the ring in the loop deck
ran 1.8% fast against it at tt. At crossings where a constant-gm bias moves with R and with the corner,
the gap would reach 7 to 12%. ring_tb now biases the ring from cgm_bias and loads it exactly as criquad
does: four cml2cmos into the kit BUFx4 and 2 fF, the divider counting at N = 16 with its fb converter,
and the stage-4 dummy. At tt, band 21 and the vctrl that ring_tb finds for 4.000 GHz, the loop deck now
runs 0.15% slow (loop bench at tt in the CI run on 594df21), and one calibration correction closes it.

## 17 Pump ran a whole period at loop release
The first model runs of the release showed cp_out reaching 0.67 V before the first fb edge. div_clr and
hold fell on the same ref edge, and the detector's up output, set by the ref edge during the cleared
cycle, drove the pump until the first fb edge about a period later. hold now falls one ref edge after
div_clr, so the stale up pulse is ended by the first fb edge while the pump is still held, and the loop
starts from the small phase error that the release leaves.

## 18 Controller not reset at time zero
In the model, Verilator starts every flop at zero without an edge on rst_n, so the asynchronous reset
never acted and TRIM_BASE read 0. In the loop deck's Icarus image, rst_n declared with the value 0 gave
no falling edge either, and DIVIDE came up unknown. The model now pulses rst_n at time zero, and the
loop deck's wrapper starts rst_n unknown and drives it low.

## 19 Band steps inside one transient read 12% off
Stepping the band from 16 to 0 inside one ring transient read 12% off, because the band bank's plate
biases settle through resistors with time constants up to 5 ns after band3 or band4 change. The model
bench now steps only band0 to band2 and vctrl inside a transient, one transient for each group of eight
bands, which agrees with one run a band within 0.23%.

## 20 Ring segments at ss held one edge
The model bench stopped at ss because a 1 ns segment of the stepped ring run held one rising edge of
band 0, which runs near 1.6 GHz there. Each segment is now 1.6 ns long, two edges or more down to
1.3 GHz.

## 21 Model stopped on a ratio that no band reaches
At ff band 0 runs at 3.24 GHz at the hold level and 3.05 GHz at 0.2 V, so no band reaches N = 12, and the
model stopped on the missing pair of bands. It now prints the ratios that no band reaches, and their
cold starts count as not locked, so the lock time row shows the fault. The ring's range at ff is open in
signoff/pending.

## 22 Model comparison started at a held edge
The first comparison of the loop bench with the model's step run gave 13.6%, because it started at the
first ref edge after div_clr fell, while hold still kept the pump off, so the model lost the charge of
that edge. It now starts at the first ref edge after hold falls, which gave 2.4% on the same run.

## 23 Ring phase noise set by its tail bias
The noise bench's estimate of the ring at tt was L(1 MHz) = -69.6 dBc/Hz against the -79 dBc/Hz that
the jitter budget allows, while the ring stages alone gave -87.8 dBc/Hz. cgm_bias put 47 nV/rtHz on
vbn_fast, flat to 20 MHz, mostly from the core devices, and the ring turns vbn_fast into frequency at
8.6 GHz/V. vbn_fast is now filtered by 1.5 Mohm and 10 pF, and a copy of the output branch 48 times as
wide charges the filter for 36 to 83 ns after en rises, so the bias still starts in 10 to 23 ns. The
estimate now gives -83.9, -86.1 and -82.8 dBc/Hz at tt, ss and ff. A single switch from the copy leaked
3 nA into the filter resistor at ss and moved vbn_fast by 4 mV, so the copy reaches vbn_fast through a T
switch whose middle node is held at the unfiltered level while running. The start-up block makes each
operating point of the pump grid bench take longer to find (128 CPU s at ss against 22 s before).
