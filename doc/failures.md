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

## 24 No junction capacitance on any device
The kit's BSIM-CMG cards take the source and drain junction geometry only from the instance
parameters asej, adej, psej and pdej, which default to 0, so every schematic ran with no junction
capacitance. The gm/ID table run (`make tables`) showed it: the SCL latch runs about 40% slower with
the junctions. benches/junctions.py now gives every fin device one fin pitch by one gate space of
diffusion per fin, from its own nfin, and every cell carries them. The detector's reset pulse grew
from 72 to 87 ps at tt and to 105 ps at ss, over its 100 ps limit, so its hold-back capacitors went
from 0.6 to 0.3 fF (69.5, 82.7 and 57.2 ps at tt, ss and ff with the final pump, benches/pfd.py).

## 25 Supply moved the ring's tuning current
ring_vco's V-to-I stage was referenced to vdd while the loop filter holds vctrl against vss, so band
21 moved -3.2% over 0.665 to 0.735 V at fixed vctrl. vctrl now drives a degenerated NMOS (Nv, Rv)
against vss. Its current Iv is added to each input pair's tail (line av) and taken from a fixed
current from vbn_fast that feeds the cross-coupled tails (line bx), so the ring speeds up with vctrl
while the stage current and swing stay nearly fixed. Pushing is now 0.40, 0.50 and 0.55% at tt, ss
and ff (ring bench).

## 26 Subtraction multiplied the supply terms
bx carries If - Iv, so the output conductance of each NMOS in the fixed branch (about 4% per 70 mV at
any length in this kit) came back several times larger at the window top, giving -1.3% of pushing.
A self-cascode on Nfx alone holds its drain near 0.2 V whatever vdd. Cascoding both branches gave
+1.8% at ss band 31, so only one is cascoded.

## 27 Ring drifted 5 to 10% over temperature
At fixed vctrl the new ring ran 5 to 10% faster from 0 to 105 C, and the old ring had drifted 7.2%,
not the 0.8% that the plan assumed. An slvt fixed tail off an lvt diode and a wider cross pair
(48 fins, nearer weak inversion) leave about 3.5 to 4.5%, which each band's reach covers (drift
margin 2.00, 2.37 and 2.26% at tt, ss and ff on the ring bench).

## 28 Ring stopped at ss and cold
At ss, 0 C and vctrl 0.2 V the ring stopped oscillating once the cross pairs' tail current passed
about 330 uA. The fixed current If and its copy ratio into bx are now limited below that.

## 29 Tuning transistor left saturation at the window top
At ss the tuning NMOS Nv went into triode near the window top and the gain spread over the window
reached 36%. Its load is now an 80-fin slvt PMOS diode with a low source-gate voltage, and the
spread is 4.0, 5.5 and 7.7% at tt, ss and ff.

## 30 Ring operating point failed at the supply extreme
A pre-bias current sink on Nv stopped the operating point at ss, 0 C and 0.735 V. The sink is gone,
and a 1 Mohm resistor holds pv while Nv is off.

## 31 Band switches pushed the slow bands
The on-resistance of the band switches moved the low bands by -1.2% over the supply. The switches
now have 0.8 fin per fF.

## 32 Full-swing start kicked the band plates
A full-swing .ic on the ring nodes kicked the band bank's plates through their caps, and stepped
ring runs read up to 4% off for several ns. The ring now starts at its running mean with a small
push, which also removed the warm-up segment of each run.

## 33 Converters stalled ring runs at a 5 ps step
With the converters of that time, ring runs at ff stopped on "Timestep too small" at the bias nodes
in 3 of 4 band groups at a 5 ps step ceiling, and 20 fF more on the node did not help. A run that
stops this way is repeated once at a 3.5 ps ceiling, which moves the frequency by about 0.1%.

## 34 Hold level followed the supply through icp_ref
The pump's hold level is now an 8x copy of icp_ref in a resistor of the filter's type, referenced to
vss and 0.331 to 0.332 V at the middle of the drift ends at every corner. icp_ref itself rises 7.4 to
11.3% from 0.665 to 0.735 V, so the hold level still moves about 35 mV over the supply (0.310 to
0.359 V). A follower version moved 29 mV. The drift-hold row reads the hold level at each extreme
and is met, so the remaining move is left in the bias.

## 35 Wider pump switches raised the detector's gain
Sources and switches of 160 fins cut the pump's mismatch at ss to 2.9%, but the detector's charge
slope near zero offset rose to 1.25 times the DC current. In pulses of 80 ps the outputs reach only
0.17 of 0.29 V before the reset, the source node swings about 100 mV while the pair crosses over, and
that charge grows with the pulse width. At 80 fins the slope is 1.083, 1.178 and 1.084 at tt, ss and
ff, and the mismatch is -3.95% at ss (code 15, vdd - 0.2 V), within the 5% limit.

## 36 Spur deck's offset search and end
The static offset search failed at ff because the charge moved by 0.1 fC between nearby offsets at a
10 ps step ceiling. The spur deck now runs at 3 ps. Its stop time fell on a reference edge, so it now
stops an eighth of a period earlier. Its operating point with a leaking pump needed itl1 = 500.

## 37 Pump grid took minutes of operating points
The 288 operating points of the pump grid each restarted with gmin stepping and took about 3.5 CPU
minutes a corner. The grid is now one dc sweep a code and direction, 18 to 26 CPU s a corner, with
the same printed format.

## 38 Ring phase noise set by its tuning mirrors
With the new tuning lines the ring's L(1 MHz) at tt is -78.65 dBc/Hz (band 20, 4.01 GHz, noise.py),
0.35 dB over the -79 dBc/Hz of the jitter budget; ss and ff give -79.31 and -79.53. The stages alone
give -87.6. The tuning block sets it, spread over its mirrors (Nad 17%, Npv 16%, Npa 16%, Nfx 15%),
because the 4-fin diodes are copied 55 and 21 times into each stage. Three attempts: the design as it
stands (-78.67), the If mirror cut to 24 fins (-78.85), and cut to 12 fins (-79.18, but the drift
margin fell to 0.02% at ff with doubled wires and the ss swing to 0.250 V, so it was not taken).
Source degeneration in the mirrors or wider diodes with smaller ratios are the next step. The
random jitter row, which this budget serves, is judged by the model bench.

## 39 Detector stuck with up asserted at ss
The transistor loop at ss (loop bench on commit 0d3c766) lost the loop at release: vctrl ran from
0.33 to 0.62 V within 10 ns and stayed there. The detector's up output stayed asserted, with only a
short dip at each reset. With the junction areas the one-unit master latches of the detector are
slower, and at ss the reset pulse no longer cleared them, so each master regenerated back to one and
the transparent slave passed it on. In an 80 ns cut of the same deck either latch without junctions
or two-unit masters brought the detector back. The masters now have two units; the pfd bench gives a
reset of 71.5, 84.6 and 59.0 ps and a charge slope of 1.037, 1.093 and 1.031 at tt, ss and ff.

## 40 Band 0 too fast at ff for N = 12
After the ring redesign the model bench at ff (commit 0d3c766) locked only 32 of 36 cold starts:
band 0 ran 3.22 GHz at the hold level, 7.5% above the 3.0 GHz of N = 12, so the search kept a count
off 64 by more than two and declared cal_fail, although the band reaches 2.88 GHz at 0.2 V. ff runs
the new ring 1.54 times as fast as tt, against 1.43 for the first cut. Every band capacitor of the
ring was raised 6%, which put band 0 at about 3.07 GHz at ff and band 31 at about 3.99 GHz at ss at
the hold level, and the model bench then locked 36 of 36 at ff within 1.96 us (commit de7279b).

## 41 Bias start-up slowed every operating point
The one-shot logic, the 48x copy and the T switch of the bias start-up made gmin stepping three to
four times slower, because stepping pulls weakly driven high nodes down and the copy and its switches
turned on and off partway through. The start-up now takes its timing from en through two capacitors
into nodes that rest at vss, drives every node that sits high at DC from a stiff PMOS, passes the
copy's gate through an NMOS only (a PMOS half re-opened at turn-off and drove vbp to 0.65 V), and
holds vbn_c at vss while running (left to leakage it stalled the last gmin steps at ff and 0 C).
The pump grid's operating points went from 160 to 207 CPU s to 28 to 32 CPU s, with no source
stepping, and the bias levels moved by 0.15% or less.

## 42 Converters spread the quadrature
The first cml2cmos spread 1.5 degrees rms per converter at 4 GHz under threshold mismatch, from its
3-fin lvt first inverter, and its bias took about 7 ns to settle, so the outputs sat 40 to 80 degrees
off quadrature for over 10 ns after the ring started. The feedback resistor only cuts the first
inverter's offset about three times once mid clips at the rails. Three attempts were made:
1. First inverter 144n/72p slvt, skewed 2:1, with a 3 ns coupling time: kept, 0.48 to 0.70 degree
   rms per converter.
2. Coupling capacitor Cc of 40 fF or more: ring and pump runs stopped on "Timestep too small" at the
   bias nodes at a 5 ps step.
3. A second inverter of 24n/12p or wider: the same stop.
The cell keeps Cc = 30 fF and 12n/6p, which leaves 0.48 to 0.70 degree rms per converter where 0.29 was
reachable. The quad bench's row is met on its 20 named seeds (2.09, 1.95 and 2.38 degrees at tt, ss
and ff), but 200 seeds reach 3.27, 3.14 and 3.64 degrees, all at seed 163 (`make quad-200`,
doc/quad_200_seeds.txt), with a sigma of 0.84 to 0.93 degree against the 0.85 of the budget.

## 43 Mismatch moves the ring's frequency
On the quad bench's seeds the ring's frequency spreads with a sigma of 3.66% at tt (band 22 at the
hold level, seeds 1 to 40, worst -5.2% and +10.0%). Over 200 seeds band 31 at the window top at ss
falls to 3.88 GHz (seed 140), and over 40 seeds band 0 at the window bottom at ff reaches 3.03 GHz
(seed 3), so both range rows would be missed by some dice. Offsets applied one device at a time put
almost all of it in the shared tuning devices, because the stages copy 4-fin diodes 55 and 21 times and
the cross-coupled tails run on If - Iv, about 25 uA, where errors in If and Iv come back larger. The
four stages' own devices give only 0.43% together. Three attempts were run on copies of commit 3ae5118
with only the ring's tuning block changed, judged on the same 40 seeds and on the ring bench at tt and ss:
1. Every tuning mirror four times as wide at four times its current: sigma 2.13%, every ring row met,
   but the kvco spread at ss rose to 10.6% and pushing to 0.62%.
2. The same mirrors twice as wide: sigma 2.76%.
3. Attempt 1 with the V-to-I stage scaled alike (Nv 384 fins on 2 kohm, Npv 320, Rpv 250 kohm) and Npa
   a 1:1 copy of Iv: sigma 1.88%, the slowest ss die at 4.10 GHz and the fastest ff die at 2.89 GHz,
   every ring row met at tt and ss, quadrature error 2.09 degrees at tt, ring power 4.41 mW against
   4.14 mW at 4.0 GHz, and L(1 MHz) at tt on band 22 lowered from -78.79 to -83.30 dBc/Hz.
Attempt 3 keeps every node voltage and stage current. It is not yet adopted, because it changes the
ring under every bench and needs the whole sign-off run, and its model, loop and spur figures and its ff
ring rows were not run.

## 44 Lock sampler misreads a 20 ps lag at ff
The CI run on commit 6dd322c ended SIGNOFF FAIL: at ff the lock sampler read fb lagging by 20 ps as
unclean (1 misread of 7), where the row was met before. The same run was the first with the junction
areas on every device and with the detector's two-unit masters. At the crossing ff_hot_low (ff, 0.665 V,
105 C, R and C at 0.8) it read the lags and leads of 0 and 20 ps as unclean too, 3 misreads. The
strobes are delayed by resistors and wire capacitance and follow the passives, while the detector's
reset pulse follows the transistors and the latches' junction load, so at fast passives the strobe can
come before the pulses end. Probe runs of the sampler deck at the three corners and three crossings put
the strobe 27 to 96 ps after the end of a 20 ps pulse, against the 45 to 95 ps that the window needs;
a chain of six loaded gates in place of the resistors spread the same way (its delay over the pulse
end ran from 0.66 to 0.99), since the reset also waits on the pump's load.
Fix: the sampler no longer waits for the reset. It samples idle, delayed by one loaded gate, at the
buffered ref and fb edges themselves: when the two edges are apart by more than one latch delay of the
detector plus that gate, the earlier edge has already raised up or dn and the later edge reads a pulse.
The window then depends on neither the reset width nor the passives alone. The lock sampler bench read
0 misreads of 7 at tt, ss, ff and at the four crossings, and probe runs put the threshold between 60
and 80 ps at tt, ss and ff_rc_high and between 40 and 60 ps at ff, ss_rc_low and ff_hot_low.

## 45 CI over its CPU bound
The CI run on commit 6dd322c took 226 CPU minutes against the bound of 200. ngspice's own accounting
(`rusage all` on 60 ns of the ff loop deck) puts 88% of a transient in device evaluation, 6% in
factoring and 2% in solving, at about 4.4 Newton iterations a time point, so the time follows the
simulated nanoseconds and the device count, and solver options move it little: KLU saved 4% of that
run, a `.save` list 4%, `noopiter` nothing on ring decks, and looser tolerances at most 4% of the
iterations. Three cuts were kept, each checked against the unchanged bench at tt, ss and ff:
- quad: seeded operating points by source stepping against the mismatch-free point, and seeded runs
  that stop at the fifth clk_i edge; every figure equal to 1e-4 degree, about 14% less work.
- noise estimate: kicked and line runs restart from the settled ring, kicks 1.25 cycles apart; the
  estimate takes 35 to 47% less CPU, L(1 MHz) within 0.05 dB and rj within 0.5%.
- ring curves of the model and loop benches: 2.5 periods of each step's own band rather than of the
  slowest band in the run; about 5% of the model bench, its figures within 0.1%.
The ring bench's decks run on KLU with `noopiter` (figures unchanged). Cuts that moved figures were
dropped: three measured periods in place of four in the quad bench (the worst seed and frequency
change), a 5 ps settle before the quad's 2.5 ps run (0.06 degree), shorter ring bench windows (the
overlap and pushing bands change), and source stepping on the ring bench's operating points (5 of 63
decks fell back). The next CI run (commit 06a0990) still took 227 CPU minutes. Signoff ran eight benches
at a time with up to two ngspice runs each on the 8 cores, where the same deck run twice side by side
differed by 10 to 40% in CPU time, and the loop bench, whose deck changed only in the lock sampler, rose
from 22.5 to 24.6 CPU minutes a corner. The bound stays open. The CI run on 39101df, which adds the
logic's flow bench and its planted fault (19 CPU minutes together), took 261 CPU minutes.
A third round cut the benches' own work, each change measured against the unchanged bench by its
ngspice time points and iterations as well as CPU, because other runs shared the machine:
- loop bench characterisation: the band search starts from the ring bench's band law and stops its
  ring runs once six rises follow 1.5 ns, and the last secant step hands its state to the loop deck in
  place of a 6 ns snapshot run at a 1 ps step; 598 to 291, 535 to 264 and 623 to 289 CPU seconds at
  tt, ss and ff side by side, with band, trim and ring bench vctrl unchanged.
- loop and calibration runs keep only the waves the bench reads (`.save`), 3.7% of a 30 ns run.
- model bench: curve windows from the middle band's shape, KLU on the hold and curve runs, and pfd_tb
  judged on its second cycle; 274k to 241k iterations at tt, every figure within its tolerance.
- ring bench: above the nominal 0.15 fF wire load only the band sweep runs, which is all that range
  and overlap need; 57%, 34% and 46% fewer time points at tt, ss and ff in the doubled-wire run.
- divider bench: the release at 0.65 ns and each run stopped after the third fb rise that the verdict
  allows; 12.5% fewer time points.
A 3 ns loop deck run eight at a time took 17% more CPU than alone and no more at sixteen, but the loop
bench at tt took 38.7 CPU minutes on a machine shared with other runs against 28.2 in the CI run on
39101df, at 39 rather than 76 time points a second, so the CI figure follows what shares the machine as
much as the work. The CI run on 7fd1750, which also adds the bias and divider_fmax benches, had other
simulation and flow runs on the machine until about 57 minutes into the run, and its benches took 1.5 to 2
times their CPU of the run on 39101df (section 2.9 of the README).

## 46 Divider counts wrong at ss_rc_low
The crossings run on 6dd322c found all 35 divider start states counting wrong at ss_rc_low (ss,
0.665 V, 105 C, R and C at 0.8), with fb toggling every 1.3 to 2.9 input cycles. The clear and idle
shifters in the divider (Xclr and Xidle, runit 30k) swing a fixed tail current through resistors that
follow R, so there their low level sat only 0.20 V below vdd. The clear and preset devices of every
latch, which should be off, then drew 36 to 47% of the latch's tail current at 0.23 V gate to source,
and the held state fell to about 0.1 V. Run alone at the crossing, the prescaler counted 4 and 5 with
its clear and idle levels 0.22 V or more below vdd, and 3 and 4 at 0.20 V. Three attempts were run on
copies of commit 8d6217e:
1. Xclr and Xidle at runit 40k (0.27 V below vdd): 0 of 35 start states wrong at ss_rc_low and at tt,
   ss and ff, and divider_fmax 0 miscounts, but 36k still fails every case there, so the margin is
   about 26 mV.
2. rvt clear and preset devices: the divider counts right, but the detector's reset, which shares the
   latch, stretches to 105.8 ps at ss against the 100 ps limit.
3. runit 48k: at ss, 23 of 35 cases fail because fb is still high 0.3 ns after div_clr rises.
Attempt 1 is not yet adopted, because the divider loads the ring's stage 2 in the ring, quad, model and
loop benches, which need the whole sign-off run, and those benches and the other crossings were not run
with it. A wider swing by current rather than resistance (Xclr with more units
at a higher runit) would keep the clear's speed and add margin.
Those attempts were all run on the bench's ideal 20 and 10 µA bias. With the divider bench biased from
cgm_bias, clocked as ring stage 2 and loaded as in criquad (entry 48), the unchanged divider still
counts wrong from all 35 start states at ss_rc_low, at 9.00 or about 5.01 for N = 16 and 6.00 or 2.92
for N = 12, so attempt 1's margin was measured on the wrong bias and the fix is still open.

## 47 Ring bench window too short at ff_rc_high
In the crossings run on 6dd322c the ring, spur and quad benches stopped at ff_rc_high (ff, 0.735 V,
0 C, R and C at 1.2) because the ring showed no whole period. The ring was running, at 2.46 GHz on
band 16 at the hold level, but the first run's window had been sized to 0.30 ns from the band law for
the ff process (4.90 GHz). The law's process speeds carry each process's own R and C, and R and C at
1.2 slow the ff ring to half of it. One attempt was made on a copy of commit 3ae5118: the law slowed by
the ratio of the corner's R times C to its process's own when that ratio is above one, which leaves the
estimate bit for bit unchanged at tt, ss, ff and the other three crossings, with the quad bench's first
band guess held to 0 to 31. With it the ring bench met range, overlap, reach, pushing and swing at
ff_rc_high and missed the gain spread (34.1% on band 31, against 20%) and the drift hold (-1.32% on band
30), and on 8d6217e the spur bench met its row there at -45.9 dBc and the quad bench at 2.09 degrees. The
bench change is not yet adopted, for the same reason as entry 46, and the two ring misses at the
crossing have no attempt yet.
The change is now in the ring, spur, quad, divider_fmax and loop benches, with the first band guess in
one place. The ring bench runs at ff_rc_high and misses the same two rows (34.09% and -1.32%).

## 48 Block benches biased and loaded unlike the chip
The divider, lock sampler, prescaler and shifter decks biased their blocks from ideal 20 and 10 µA
sources into diodes, the detector decks drove ref_rx from ideal pulses and took fb from a second ref_rx,
and fb carried 4 fF where the chip hangs the detector, the lock sampler and the fb converter on it. At
ss_rc_low cgm_bias gives 25.7 and 15.1 µA, not 20 and 10. Every such deck now biases its block from
cgm_bias, drives its clocks and logic inputs through 100 ohm with 20 ps edges (the divider's clock as
ring stage 2, a sine through 255 ohm at the least swing of the ring rows), and loads fb with the pfd,
the lock_sampler and the fb converter into the kit's BUFx4. The detector decks take fb from a copy of
the counters' output latch held transparent, and judge every offset at the detector's inputs, where
fb arrives 24.5 to 35.6 ps after ref for sources in phase. ring_tb's fb drove only the fb converter,
so the model's divider delay was about 11% short (53.4 against 59.2 ps at tt). ring_tb now carries
the load, and only the runs that read fb keep it, because the ring's stages do not see fb (frequency and
swing equal to 4e-9 with and without it at tt). With the load, a ring_tb deck whose div_clr is low at
DC finds its operating point only by source stepping.

## 49 Slow fb edge at the detector
With fb driven as in the chip, it reaches the detector about eight times slower than ref (25 against
3 ps through the middle 0.2 V at tt), because the counters' output latch drives it through 15 kohm loads
while ref_rx has 3.75 kohm. up then runs 17 to 19 ps wider than dn at zero offset, the zero-offset
charge grows to 0.55, -0.42 and 0.80 fC at tt, ss and ff, the static phase offset of the spur bench
moves to -6.6, 14.6 and -7.9 ps, and the detector's slope ratio at ss rises from 1.097 to 1.188 against
the 1.2 limit. Every row is still met at tt, ss and ff. A stronger fb output stage (more units or a
lower runit on the output latch, or an SCL buffer after it) would restore the edge; it is not yet tried.

## 50 Divider runs stopped on their last step
With cgm_bias and the fb loads in the divider deck, the N = 12 run from one unused start state stopped
at its very last time point, 7.0875 ns, on a time step of 6e-24 s at vbias#branch, at ff and at ss_cold,
after some 9600 iterations against 4600 for the same run ended cleanly. The stop time lay off the deck's
5 ps print grid, and ngspice was left a last step of a few 1e-24 s that it could not take. Trap damped
with xmu = 0.49 ended the ff run but not the one at ss_cold. Each run now stops on the grid (7.09 ns for
N = 12), which ends both with the same counts to 1e-5, and trap is no longer damped. The deck's
operating point had gone straight to source stepping, which failed at ss_cold on 16 of the 35 cases;
ngspice then started their transients from a rough point and stopped on the first step (at en), with
or without the damping. The deck now starts from dynamic gmin stepping, with source stepping behind it,
which counts right from all 35 start states at tt, ss and ff and leaves 2 of the 35 at ss_cold failing
the same way. Two more attempts on those two were dropped: KLU found the point for one of them, and gmin
stepping in 100 plain steps got one through alone but left 19 of the 35 failing at ss_cold. The two runs
at ss_cold stay open. A 10 ps step ceiling, tried to pay for the loads,
halved the divider bench's work with every verdict unchanged at tt and ss but stopped 5 of 35 runs at ff
on a time step too small, and was dropped.

## 51 Detector run ending on a ref edge
The loop bench at ss_cold stopped in its detector run (pfd_tb at the loop's 5 ps ceiling) on a time
step of zero at 9.02 ns, because the run's stop time fell exactly on the next ref edge. pfd_tb now ends
every run 5 ps before that edge, which leaves the judged cycle's figures unchanged to 1e-4.

## 52 Quad bench's band search lost at ss_rc_low
At ss_rc_low the quad bench stopped on "the band choice for 3.0000 GHz did not settle". R and C at 0.8
make the ss ring run far faster than the band law for ss, so the first guess for 3.0 GHz lay many bands
above the band that holds it, and the search, which stepped two bands past the measured ones in each of
its six rounds, never reached it. The search now places its next bands by the law's spacing from the
nearest measured band, and fills in between bands that lie on both sides of the target. A unit test
finds the band on a ring 1.8 times faster than the law.

## 53 Noise estimate found no operating point at two crossings
The model bench stopped at ss_cold and at ff_rc_high in the first ring run of the noise estimate
(ring_isf_tb), whose operating point failed every method ngspice has: gmin stepping, source stepping and
the transient start, with a time step too small at cgm_bias's ng node. At ss_cold the direct attempt
that precedes gmin stepping left it failing, and noopiter, which the ring bench's decks already use,
let gmin stepping converge. At ff_rc_high every method still failed on the default solver at the deck's
reltol of 1e-4. With the default reltol gmin stepping converged, and with KLU source stepping converged
at 1e-4. The deck now runs with noopiter on KLU, which keeps the reltol that the kicks need.

## 54 Pump mismatch under threshold offsets
The pump bench, new in the sign-off run, gives every pump device a threshold offset of 25 mV/√nfin on
20 named seeds and found 39.0, 31.8 and 41.7% one sigma of up/down mismatch at tt, ss and ff (trim 0,
seed 17 worst at 87 to 113%) against the 2.5% row. The up/down ratio is set by Npup against Npcopy and by
Nndn against Nndia, and all four ran near the top of weak inversion from 8 and 80 fins, where gm/ID is
about 25 to 30 per volt, so 25 mV/√8 on a reference moved a current by about 24%. Three designs were
tried, each estimated by summing the squared sensitivities of one offset per device:
- Npup and Nndn as stacks of 7 × 560 fins and the references as 14 × 1120, at the same W/L: 1.9 to 2.6%
  one sigma at tt, but the detector's slope ratio at ss rose to 1.867 against 1.2. The source drains put
  about seven times the capacitance on su and sd, which swing while the steering pair crosses over, and
  they recover through a switch whose gm cannot exceed weak inversion's I/UT.
- Npcopy and Nndia alone as 10 × 80 fins: slope ratio 1.253 at ss, 1.268 with 500 fF on the mirror
  gates and 1.333 with 20 kohm in series with the output gates. The mirror gate nodes then move with
  each pulse.
- Npcopy and Nndia as stacks of four 32-fin devices, at the W/L and current of the old 8-fin devices,
  and Nndn at 76 fins to centre the systematic mismatch again: 14.18, 11.63 and 15.23% at tt, ss and ff
  in the CI run on 1e19484, with the slope ratio at ss at 1.182, the systematic mismatch within ±3.8%,
  and the worst seed's spur at −47.8 dBc or lower. This design is kept.
The row stays open. Npup and Nndn now set most of the remainder (about 7 and 8%), and they can only grow
once the charge on su and sd no longer depends on the source size.
A fourth design, kept on the branch servo and not adopted, lets the loop work on the output devices
themselves. The up and down dump switches drain into a 2 pF node in place of vss and vdd, so that in idle
only Iup − Idn flows into it, and a pmos_slvt pair (64 fins each, on a tail from pdia) holds that node at
cp_out by moving part of the down diode's current (−60 to +55% about balance). Read by a transient from the
idle point (up and dn asserted together for 1 ns, which the loop's 2 to 6 ns time constant cannot follow),
the random mismatch fell to 1.1 to 1.3% one sigma at trim 0 but stayed at 2.5 to 2.7% at trim 15 at tt and
3.2 to 3.4% at ss. The loop nulls the idle current, while in a pulse the steering gates sit at the level
coupled through their 100 fF bypass capacitors rather than at the followers' DC level, so the followers'
offsets (Nfupp alone 1.9%) move su and sd between the two states, and Npup and Nndn have only about 0.13 V
of drain at trim 15. The detector's slope ratio fell to 1.04 at ss on the pulse currents. Adopting it needs
steering gates at the same level in idle and in a pulse, more drain headroom at high codes, and every DC read
of the pump (pump_tb, pump_grid_tb, the pump bench's deck, the noise operating point) turned into a
transient read, since with up or dn held the loop rails; the pump bench alone would then take about 22 CPU
minutes a corner in place of 1.2 unless each read is shortened.

## 55 Spur gain search over every band
The spur bench took its oscillator gain from bands 30 and 31 on five points. It now measures all 32 bands
at five even points of the window and takes the steepest segment. Band 31 stays the steepest at tt, ss and
ff, and the spur moves by at most 0.06 dB, but the search costs 4.2 to 5.3 CPU minutes a corner (110 279
iterations at tt against 6 307), and the pump bench pays the same. Four points a band saved only 19% of
it and moved the chosen vctrl, so five were kept.

## 56 Dead zone read at zero
With the detector measured at the trims of the model's loop points (4 and 5 at tt) the dead zone still
reads zero. The charge slope through zero offset is 10 to 11% above the DC pump current at those trims,
so the detector and pump have no dead zone, but their small-signal gain near lock is higher than the DC
current that the model takes, so the loop's bandwidth near lock can lie up to about 10% above the model's. The
model-against-transistors row (4.90% at tt) measures the whole response and stays met.

## 57 Pump balance loop adopted
The fourth design of entry 54 is now the pump, with three changes that its transient read asked for.
The steering switches grew from 80 to 120 fins and the reference replicas to 96 fins at 160 nm (1/10 of a
pair by W/L), each replica gate fed from its steering gate through 100 kohm so that the replicas keep the
idle levels through a pulse; the followers grew to 32 fins at 40 nm (up) and 8 fins at 160 nm (down) for
their offsets; and every DC read of the pump holds the balance node at the level that an idle operating
point settles it to (benches/held.py writes the bench copy charge_pump_held, with a holding source behind
a resistor switched by alter), as the node's 2 pF holds it through a pulse. A seeded DC Monte Carlo of the
cell at ss put one sigma at 2.0% with 80-fin switches and 1.2% with 160; 120 fins measured 1.37% on the
pump bench at ss, with the reset pulse at 89.4 ps where 160 fins had pushed it to 97.8 ps against the
100 ps limit. Bench runs while designing, one corner each (not the sign-off run), gave 1.01, 1.37 and
1.13% one sigma at tt, ss and ff (trim 15, worst seed 20 at 2.50 to 3.02%), against 14.18, 11.63 and
15.23% before; the loop bench at ff locked with 1.38 ps of worst phase error over the last 32 cycles, and
the model bench at tt met every row (lock 2.00 µs, bandwidth 10.19 to 14.63 MHz, margin 56.4°, jitter
3.07 ps, systematic mismatch 0.41%). The pump grows from 389 to about 1430 µm², 1000 of them Cdump.

## 58 Detector benches started with the balance loop on its rail
The first detector run on the balanced pump read 2.70 fC at zero offset at ff against 0.60 before, about
34 ps of static offset at trim 8. The detector decks start from an operating point in which the detector
holds up asserted (up 0.285 V at t = 0), so the operating point put the balance node at 24 mV and the
down current at its floor, and the node had climbed only to 0.25 V of 0.37 by the judged cycle at 5 ns.
A probe of the pump alone, with both pulses driven from sources, gave −0.47 fC against −0.37 for the old
pump, so the pump was not at fault. The pfd, lock sampler and spur decks now start the detector idle with
.ic on up and dn, as the loop deck already did, so that the operating point settles the balance loop as
it is between pulses at lock. The charge at zero then reads −0.15 to 0 fC at tt, ss and ff, and the spur
bench at tt gives −68.2 dBc with a static offset of 4.7 ps (−44.5 dBc and −20.4 ps from the railed
start).

## 59 Detector slope above its row on the balanced pump
With the loop settled the detector's slope ratio reads 1.30, 1.36 and 1.29 at tt, ss and ff against the
0.8 to 1.2 of its row, where the old pump gave 1.18 at ss. The detector's outputs set most of it: the
difference of the up and dn widths moves 1.26 to 1.29 ps for each ps of input offset between −5 and
+5 ps, with either pump. The reset comes before either output has finished its swing (0.12 to 0.18 V of
0.28), but a reset 5.5 ps longer moved that gain only from 1.278 to 1.255 at ss, so why the widths move
faster than the offset is not settled yet; entry 49 traced the earlier rise of the ratio at ss, from 1.10 to
1.19, to fb reaching the detector about eight times slower than ref. The old pump met the row only because it delivered about 0.90
of its DC current for each ps of width (44.2 µA at ss against about 49): its dump switches drained to the
rails, so su and sd moved between the idle and pulse states, and the charge that moved them came out of
each pulse. The balanced pump delivers 1.06 of its DC current (52.4 µA against 49.2), and its mirror gates
move 7 to 11 mV within a 200 ps pulse. Attempts, each a detector run at ss while designing unless given:
- 200 fF from each mirror gate to its rail: 1.245, 1.304 and 1.25 at tt, ss and ff. The loop bench's first
  corrections then missed the model's by 49.5, 41.6 and 38.8% at tt, ss and ff in the spec stage of the CI
  run on 0c3d270 (stopped in its fault stage once the fix was ready), against 14.9% without the
  capacitors at ff, so they were taken out. The slower start of the mirrors
  after hold is the likely cause; no run has confirmed it.
- 8 pF in place of the 2 pF balance node: 1.347. 200 fF on the balance tail: 1.358.
- 80-fin switches: 1.382. The previous followers: 1.381. The previous replicas on the steering gates:
  1.308.
- The detector's output latches at 3, 6 and 8 units in place of 4: 1.335, 1.436 and 1.559 (faster outputs
  raise it). Its reset capacitors at 0.15 and 0.45 fF in place of 0.3: 1.358 and 1.345.
A 20% limit on a detector whose own gain is 1.26 to 1.29 leaves room only for a pump that under-delivers in
a pulse, which the mismatch rows rule out, so the row stays open until the detector's widths follow its
input offset (its reset at ss is 89.9 ps of the 100 allowed). Its consequence is a small-signal loop gain
near lock some 25 to 30% above the DC current that the model takes, so the bandwidth near lock lies that
much above the model's.

## 60 Pump noise read from a plot that did not exist
With two operating points ahead of the noise run, ngspice named the noise spectrum plot noise2, and the
model bench stopped on 'no such plot named noise1' rather than reading a wrong figure. The pump noise run
now selects the plot before the integrated-noise plot that the noise run makes last.

## 61 Band search failed at ff, 0.735 V and 105 °C
At ff, 0.735 V and 105 °C, inside the specification's ranges but in no sign-off corner or crossing, the
band search set cal_fail at N = 12 and the loop never locked. There the pump's hold level is 0.359 V and
band 0 runs at 3.209 GHz at that level, so its fb count over the search window is 68.46 against 64 ± 2 and
reads 68 or 69 with the fb phase (ring bench with criquad's loads, while designing). The ring speeds up
about 6% from 0 to 105 °C at fixed vctrl and the hold level rises with temperature (0.345 V at 0 °C), so
band 0's count at the hold level moves from 65.34 at 0 °C to 68.46 at 105 °C. The bank has no room at
either end: at ff, 0.735 V and 0 °C band 0 already reads 66 at the worst phase, and at ss, 0.665 V and 0
°C band 31 counts 62.45 at N = 16. It was missed because the sign-off corners pair ff with 0 °C only, the
crossings ran hot ff at 0.665 V alone (band 0 counts 66.43 there), and the ring bench measured each band's
reach about its hold-level frequency but not where the search's count for the end targets lands.

The loop itself reaches 3.0 GHz there, since band 0's window runs from 2.905 to 3.533 GHz. The fix is in
the search: where it ends on band 0 with the count still above 64, or on band 31 with it still below, no
band can come nearer, and up to five counts are accepted. With the count that the fb phase adds that is
9.4% of frequency, inside the 9.5% that band 0 reaches below its hold-level frequency at this corner. Two
counts stay the limit elsewhere. The ring bench now runs the search's choice for 3.0 and 4.0 GHz at both
supply and both temperature ends of each process: row_end_search takes the least margin of the real count
inside what the search accepts (−2.46 counts at ff before the fix, 0.54 after), and row_end_hold the least
margin of the kept band's window beyond its target at every one of those ends (2.66% at ff). ff_hot_high
joined the crossings. The model on the parameters that its model bench measured there locks 32 of 36 cold
starts with the previous search, the four at N = 12 left held at the hold level by cal_fail, and 36 of 36
with the new one, the worst in 2.048 µs at N = 12. The logic bench gained band 0 3.5 counts fast at N = 12
and band 31 3.5 counts slow at N = 16, each over four fb phases, which must lock on that band, and band 0
seven counts fast, which must still set cal_fail. The previous search fails the eight locking cases of
each parameter set.

## 62 Pump sourcing current below the window at ff and 105 °C
The model bench stopped at ff_hot_high on "pump_grid_tb gave a negative dn current". At cp_out = 0.05 V,
the lowest point of the grid and 0.15 V below the window, the idle pump at trim 0 sources 32 µA into
cp_out, and with dn asserted it still sources 16 to 30 µA over the trim codes. At 0.1 V dn sinks 13 µA at
trim 0, against 40 µA inside the window. The down switch that is off (Ndncp, gate at 0.187 V) conducts
from sd into cp_out once cp_out falls below sd, and carries the up current that the idle pump steers into
dump through Ndndp. At 105 °C the slvt threshold is low enough for the 0.14 V of gate drive left at 0.05
V. Inside the window the pump reads as at the other corners. The pump grid and the model now keep the sign
of a current beyond the window and still refuse a negative one inside it. The model carries no idle
current, so it leaves out that push below about 0.12 V at hot ff. The pump is not changed: a loop there
cannot pull vctrl below about 0.1 V, which lies outside the window that every band's reach is judged in,
and the push returns vctrl upward rather than holding it.
