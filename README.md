# criquad

criquad is a 3.0 to 4.0 GHz quadrature clock PLL for the PHY of a wide stacked-memory interface, designed
on the ASAP7 predictive FinFET kit at 0.7 V ±5% and 0 to 105 °C. It is an integer-N charge-pump loop that
multiplies a 250 MHz reference by N = 12 to 16 and delivers four CMOS clocks at 0, 90, 180 and 270 degrees.
The feedback divider, the phase-frequency detector and the lock sampler are built from one source-coupled-logic
(SCL) D-latch with clear and preset. A four-stage CML ring with 32 switched-capacitor bands and a fine tune referenced
to vss is the oscillator, and a current-steering pump with a 4-bit trim drives a third-order passive
filter. Every analog block is a hand-written SPICE subcircuit in `spice/`. The control logic, criquad_ctrl,
is synthesisable SystemVerilog in `rtl/`, and an event-driven C++ model in `model/` closes the loop around
the Verilated logic with parameters measured on the transistor blocks at each corner.

## 1 Block diagram

```
ref_clk -> ref_rx -> pfd ----> charge_pump -> loop_filter -> vctrl -> ring_vco -> cml2cmos x4 -> clk_i clk_q clk_ib clk_qb
              |       |  up,dn   ^ trim[3:0], hold                  ^ band[4:0]   | stage 2: divider input buffer
              |       +-> lock_sampler -> lock_clean                |             | stage 4: matched dummy buffer
              |       ^ fb (SCL)                                    |             v
              |       +---------- program + swallow counters <- 4/5 prescaler   (div_clr on every latch)
              |                              |
   criquad_ctrl (250 MHz: sequencer, band search, trim, lock detect, registers) <- fb_clk (cml2cmos), lock_clean
```

## 2 Results

Every figure below comes from the CI run on commit 05f35a9 (`bash .ci/run` in a clean clone with an empty
HOME), which the datasheet cites as well, unless another run is named beside a figure. Its sign-off run met
33 of its 34 rows at tt, ss and ff, caught its four planted faults and ended SIGNOFF OPEN: the detector's
slope ratio (pfd_dead_zone, 1.29 to 1.36 against 0.8 to 1.2) fails on the balanced pump and is listed in
`signoff/pending` (section 2.4.1). The last run to end SIGNOFF PASS was the CI run on 944e7f7, on the
previous pump. "Loop bench", "ring bench", "spur bench" and "quad bench" figures come from the schematic,
the transistor netlists of `spice/` with their junction areas and no layout. "Model bench" figures come from
the C++ model with parameters that the same bench measured on the schematic at that corner.

The table below gives every row of the specification with its worst figure over tt, ss and ff in that run.
The sections after it give each corner.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output range, low end | at most 3.0 GHz | 2.739 GHz | ff, band 0 | ring bench |
| Output range, high end | at least 4.0 GHz | 4.333 GHz | ss, band 31 | ring bench |
| Band overlap | at least 20% | 74.2% | ss | ring bench |
| Lock time from reset release | at most 2.5 µs | 2.104 µs | ss, N = 12 | model bench |
| Loop bandwidth | 8 to 16 MHz | 8.91 to 14.69 MHz | ss and ff | model bench |
| Phase margin | at least 50° | 56.4° | tt, band 16 | model bench |
| Random jitter, 1 to 100 MHz | at most 5 ps (4 ps stretch) | 3.11 ps | ss | model bench, estimate |
| Reference spur | at most −32 dBc | −64.5 dBc | ss | spur bench |
| Quadrature error, 20 seeds | at most 3° | 2.27° | ff, seed 9 | quad bench |
| Power at 4.0 GHz | at most 12 mW (8 mW stretch) | 6.63 mW | tt | loop bench |
| Transistor loop locks | locked | locked | tt, ss, ff | loop bench |
| Model against transistors | at most 20% | 15.17% | tt | loop bench |
| Logic bench around the model | 0 failures | 0 of 138 (CI run on 0af35df) | tt parameters and a stressed set | logic bench |
| Reset test | 0 unknown outputs | 0 after 36 resets | Icarus | reset test |
| Logic routing | 0 violations | 0 | asap7 | flow bench |
| Logic setup slack, 5% derate | at least 0 | 0.721 ns | slow corner | flow bench |
| Logic hold slack, 5% derate | at least 0 | 0.021 ns | fast corner | flow bench |

### 2.1 Closed loop on transistors

The loop bench searches the band and vctrl on the ring bench, trims the pump, and then runs the whole
transistor loop at N = 16 with criquad_ctrl in the deck through ngspice's d_cosim. A wrapper in `tb/` writes the
band and trim overrides through the register port on a bench clock before the first reference edge, so
the logic comes out of reset with them set, takes the warm start, releases the divider and the loop itself
and asserts lock on its own count of clean cycles. The start phase error is the one that the release leaves.
The table below gives the loop bench's figures at each corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| locked (measured and logic lock) | 1 | 1 | 1 | 1 |
| Logic's lock after loop release | 144 ns | 144 ns | 152 ns |  |
| Start phase error at the first ref edge after hold falls | 281.6 ps | 220.7 ps | 342.7 ps |  |
| Worst phase error over the last 32 reference cycles | 3.4 ps | 7.0 ps | 1.4 ps | ±20 ps |
| Model against transistors, step_error_pct | 15.17% | 13.57% | 14.90% | 20% |
| Power, whole loop and buffers at 4.0 GHz | 6.63 mW | 5.12 mW | 9.55 mW | 12 mW at tt |
| Band and trim of the run | 22, 3 | 31, 6 | 9, 2 |  |
| Whole loop bench | 37.2 CPU min | 36.1 CPU min | 37.9 CPU min | 30 min a corner |

The model against transistors moved from 4.90, 1.04 and 4.47% (CI run on 944e7f7) to 15.17, 13.57 and 14.90%
with the balanced pump. The transistor loop's first corrections now run ahead of the model's (195.6 against
220.9 ps of phase error at the second reference edge at tt), which fits a pump whose gain near lock lies above
the DC current that the model takes (section 2.4.1, doc/failures.md 59); no run has yet separated that cause.

![Lock transient at tt, transistors and model](doc/lock_transient_tt.png)

The lock transient above is the one recorded on commit 594df21, before the ring and pump redesign. Power at tt
splits by block as follows, averaged over the last 32 reference cycles of the CI run's loop bench.

| Block | Power (mW) |
|---|---|
| ring_vco | 4.139 |
| cml2cmos, clk_i | 0.455 |
| cml2cmos, clk_ib | 0.455 |
| cml2cmos, clk_q | 0.455 |
| cml2cmos, clk_qb | 0.455 |
| divider with its input buffer | 0.288 |
| pfd | 0.118 |
| charge_pump | 0.045 |
| ref_rx | 0.056 |
| cgm_bias | 0.053 |
| scl_buffer (stage 4 dummy) | 0.052 |
| lock_sampler | 0.049 |
| cml2cmos, fb_clk | 0.014 |
| Total | 6.633 |

### 2.2 Loop model

The model bench measures the detector's reset pulse and dead zone, the pump currents of every trim code
over and beyond the vctrl window, icp_ref·R1, every band at the hold level and the bands that N = 12 to 16
can select over their window, the divider delays, the lock sampler's window and the noise sources. It then
runs the model: 36 to 40 cold starts from a restart (every N, four ring start phases, on the measured ring and
with the target midway between two bands), and bandwidth, margin and jitter at every band whose window holds
a target, with the lowest and highest local gain of each window. The trim law's reset values (base 6, slope
1, offsets 24, 20, 28, 25 and 27) were fitted by `make trim-law` on the parameters recorded from the model
bench on commit de7279b (`tests/cases/params_*.txt`). The table below gives its figures.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time, worst cold start | 1.996 µs (N = 12) | 2.104 µs (N = 12) | 1.960 µs (N = 12) | 2.5 µs |
| Cold starts locked | 40 of 40 | 40 of 40 | 36 of 36 |  |
| Least bandwidth | 10.19 MHz (band 10, N = 12) | 8.91 MHz (band 25, N = 14) | 8.92 MHz (band 1, N = 14) | 8 MHz |
| Greatest bandwidth | 14.63 MHz (band 16, N = 12) | 12.31 MHz (band 24, N = 12) | 14.69 MHz (band 6, N = 13) | 16 MHz |
| Least phase margin | 56.4° (band 16, N = 12) | 56.7° (band 24, N = 12) | 56.7° (band 6, N = 13) | 50° |
| Random jitter estimate, 1 to 100 MHz | 3.07 ps | 3.11 ps | 2.97 ps | 5 ps (4 ps stretch) |
| Ring L(1 MHz) estimate | −78.78 dBc/Hz (band 22) | −79.51 dBc/Hz (band 31) | −79.53 dBc/Hz (band 9) | −79 dBc/Hz budget |
| Lock sampler window, bisected in 20 ps steps | ±60 ps | ±60 ps | ±40 ps |  |
| Pump mismatch, worst in the window | 0.41% | 0.46% | 0.63% | ±5% (project row) |
| Model bench | 21.8 CPU min | 18.0 CPU min | 22.8 CPU min |  |
| One cold start in the model | 22 ms | 28 ms | 28 ms |  |

The random jitter is an estimate from the ring's impulse sensitivity (24 charge kicks in one transient),
its device noise from .noise at 64 points of one cycle, the noise of the vbn_fast, av and bx bias lines
through the ring's measured slope to each, and the pump, filter resistor and reference noise, each shaped
by its closed-loop transfer and integrated by the model's C++ integrator. It is not the jitter of a
transient, which carries no device noise. The ring's L(1 MHz) at tt misses the −79 dBc/Hz of the jitter
budget by 0.22 dB, set by the tuning mirrors, while the random jitter it serves is met with room. The phase
noise plot below is the one recorded on commit 594df21, before the redesign.

![Phase noise by source at ff](doc/phase_noise_ff.png)

### 2.3 Ring

The ring bench measures all 32 bands at the window's ends and at the hold level, the bands that 3.0 to
4.0 GHz can select over five points of their window, each of those at 0.665 and 0.735 V, and the drift hold:
the band that the search picks at 0.735 V and 0 °C with its worst count error must still hold the target
inside the window at 0.665 V and 105 °C, and the reverse, each at the hold level that the pump makes there.
It also runs the search at the range ends. At both supply ends and both temperature ends of the corner's
process, each at the hold level that the pump makes there, the band whose count lies nearest 64 for 3.0 GHz
and for 4.0 GHz must read inside what the search accepts at every fb phase (two counts, or five on band 0
still fast or band 31 still slow), and its window must hold the target at all four ends. The ring is biased
from cgm_bias and loaded as in criquad (the converters into BUFx4 and 2 fF, the divider on stage 2, the
dummy buffer on stage 4). The table below gives its figures on the schematic.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency, band 0 at 0.2 V | 1.799 GHz | 1.308 GHz | 2.739 GHz | at most 3.0 GHz |
| Highest frequency, band 31 at vdd − 0.2 V | 5.988 GHz | 4.333 GHz | 8.780 GHz | at least 4.0 GHz |
| Least overlap of adjacent bands | 80.2% | 74.2% | 82.7% | at least 20% |
| Least reach about the hold-level frequency | 8.53% | 6.27% | 9.47% | at least 5.2% (project row) |
| Gain spread over the window, selectable bands | 6.71% | 6.50% | 6.98% | at most 20% (project row) |
| Local gain of the selectable bands | 1.79 to 3.10 GHz/V | 1.62 to 2.26 GHz/V | 2.06 to 3.34 GHz/V | |
| Supply pushing, 0.665 to 0.735 V at fixed vctrl | 0.41% | 0.50% | 0.53% | at most 1% (project row) |
| Drift hold margin, both directions | 1.81% | 2.29% | 2.41% | at least 0 (project row) |
| Search at the range ends, least margin | 0.98 counts | 1.10 counts | 0.54 counts | at least 0 (project row) |
| Window of the kept end band beyond its target | 1.70% | 2.32% | 2.66% | at least 0 (project row) |
| Differential swing | 0.264 to 0.302 V | 0.261 to 0.310 V | 0.264 to 0.306 V | 0.25 to 0.32 V (project rows) |
| Hold level | 0.333 V | 0.314 V | 0.345 V | |
| Ring bench | 10.7 CPU min | 8.0 CPU min | 7.6 CPU min | |

vctrl drives a degenerated NMOS against vss, the rail that the loop filter holds vctrl to, and its current
is added to each stage's input tail and taken from the cross-coupled tails, so the ring speeds up with vctrl
while the stage current and swing stay nearly fixed. The graded bank puts band 0 near 2.0 GHz and band 31 near
6.0 GHz at the hold level at tt, in steps of 2.6 to 3.9%. `make ring-sweep` records every band at nine
points of its window, with pushing on every band, in `doc/ring_sweep.txt` (commit de7279b, whose ring is the
one above); there the gain spread over all bands and the whole window reaches 9.9, 11.8 and 19.6% at tt, ss
and ff, at bands that no target selects.

The bank has little room at its ends once supply and temperature move. At ff the ring speeds up about 6%
from 0 to 105 °C at fixed vctrl and the hold level rises from 0.345 to 0.359 V, so at 0.735 V and 105 °C
band 0 counts 68.46 for 3.0 GHz, beyond the two counts that the search accepts between bands, and at ss,
0.665 V and 0 °C band 31 counts 62.45 for 4.0 GHz. Each end band is kept under its five-count limit, and
band 0's window at ff, 0.735 V and 105 °C runs from 2.905 to 3.533 GHz. The two rows of the range ends were
added after the CI run on 05f35a9, and their figures come from the CI run on 0af35df.

Band 31 at ff runs near 8.8 GHz, where the 5 ps step ceiling of the ring runs leaves about 23 steps a cycle
rather than the 50 that a frequency measurement wants, so its figures there moved by up to 0.05% between
solvers; they lie far from every limit.

![Tuning curves of every band at tt](doc/tuning_curves_tt.png)

### 2.4 Reference spur

The spur bench runs ref_rx, the detector, the pump and the loop filter on transistors, with ref and fb
entering through 100 ohm with 20 ps edges, fb through a copy of the divider's output latch and loaded with
the fb converter, at trim 15 and at the vctrl of the ring's highest local gain.
A short secant and bracketing search places fb at the static offset, taken at the detector's inputs, where
the net charge per reference cycle is zero, and the vctrl ripple's component at 250 MHz is taken over whole
cycles. The spur is 20·log10(Kvco·V1/(2·fref)), with Kvco the highest local gain over every band and the
window, measured on the ring by the same script. The static offset comes from the pump's up/down mismatch at that vctrl and the
detector's unequal paths.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference spur | −68.2 dBc | −64.5 dBc | −65.7 dBc | at most −32 dBc |
| Ripple at 250 MHz | 53.7 µV | 132.7 µV | 48.7 µV | |
| Highest gain (band 31) | 3.61 GHz/V at 0.313 V | 2.27 GHz/V at 0.299 V | 5.31 GHz/V at 0.326 V | |
| Static phase offset at the detector's inputs | 4.69 ps | 6.07 ps | 4.02 ps | |
| Spur bench | 7.4 CPU min | 7.6 CPU min | 6.4 CPU min | |

### 2.4.1 Pump under threshold mismatch

The pump bench gives every pump transistor a threshold offset by delvtrand, drawn from a Gaussian of
25 mV/√nfin over 20 named seeds (NumPy's default_rng with seeds 1 to 20), and reads the DC up and down
currents at trim 0, 8 and 15 over the vctrl window. Each read holds the pump's balance node at the level that
an idle operating point settles it to, as its 2 pF holds it through a pulse (`benches/held.py`). It then runs
the spur deck with the pump of the worst seed at the corner's highest gain, and prints that seed's static
offset beside the lock sampler's window. The pump's idle balance loop trims the down current against the up
current of the output devices themselves (doc/failures.md 54 and 57).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Up/down mismatch, one sigma over 20 seeds (trim 15) | 1.005% | 1.367% | 1.131% | at most 2.5% (project row) |
| The same on the previous pump (CI run on 1e19484, trim 0) | 14.18% | 11.63% | 15.23% | |
| One sigma at trim 0, 8 and 15 | 0.48, 0.71, 1.01% | 0.72, 1.02, 1.37% | 0.50, 0.67, 1.13% | |
| Worst seed | 20, 2.50% | 20, 2.84% | 20, 3.02% | |
| Spur at the worst seed | −67.3 dBc | −66.2 dBc | −63.2 dBc | at most −32 dBc (project row) |
| Static offset at the worst seed, lock sampler window | 0.93 ps, ±59.6 ps | 0.78 ps, ±60.6 ps | 0.98 ps, ±39.8 ps | |
| Systematic mismatch, worst in the window (model bench) | 0.41% | 0.46% | 0.63% | ±5% (project row) |
| Detector slope ratio through zero (pfd bench) | 1.301 | 1.361 | 1.291 | 0.8 to 1.2 (project row, open) |
| Pump's share of the random jitter estimate | 9.1% | 10.5% | 8.1% | |
| Pump bench | 14.3 CPU min | 13.5 CPU min | 16.2 CPU min | |

The pump grows from 389 to 1429 µm² in the area estimate, 1000 of them the 2 pF balance capacitor, and the
analog estimate from 12 238 to 13 279 µm² (the datasheet's area section). With the balance loop the
detector's slope ratio reads 1.29 to 1.36, above its row: the detector's up and dn widths move 1.26 to
1.29 ps for each ps of input offset with either pump, and the previous pump delivered only about 0.90 of its
DC current for each ps of width, which hid it (doc/failures.md 59). The row is open in `signoff/pending`;
the loop's small-signal gain near lock lies that much above the DC current that the model takes. The
crossings have not been run on this pump. The pump's share of the jitter estimate before the change was not
recorded; the random jitter estimate moved from 3.06, 3.09 and 2.97 ps to 3.07, 3.11 and 2.97 ps.

### 2.5 Quadrature

The quad bench runs the ring at 3.0 and 4.0 GHz (band and vctrl from a search on the mismatch-free ring)
with its four converters, each into the kit's BUFx4 and 2 fF, and gives every transistor of the ring, the
converters and the stage-2 and stage-4 buffers a threshold offset by delvtrand, drawn from a Gaussian of
25 mV/√nfin over 20 named seeds (NumPy's default_rng with seeds 1 to 20). It judges the four intervals
between the rising edges of clk_i, clk_q, clk_ib and clk_qb.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst deviation from 90°, 20 seeds, both frequencies | 2.06° | 2.02° | 2.27° | at most 3° |
| Sigma of the widest interval | 0.86° | 0.87° | 0.93° | 0.85° budget |
| Worst seed | 9 at 4.0 GHz | 9 at 4.0 GHz | 9 at 4.0 GHz | |
| Quad bench | 7.2 CPU min | 6.4 CPU min | 6.9 CPU min | |

`make quad-200` runs 200 seeds and records them in `doc/quad_200_seeds.txt` (commit 0d3c766, before the band
plan was lowered 5%). Over 200 seeds the worst interval reaches 3.27, 3.14 and 3.64° at tt, ss and ff, all at
seed 163, with a sigma of 0.83 to 0.93°, so the tail of the distribution passes the limit that the 20 seeds
meet. The same seeds move the ring's frequency by −14 to +14% (sigma about 4% at tt), which the band search
takes up but the range rows, judged without mismatch, do not show. Both are open in `signoff/pending`.

### 2.6 Block benches on the chip's bias and load

The divider, detector, lock sampler, spur, prescaler and shifter decks now bias their blocks from cgm_bias,
drive their clocks and logic inputs through 100 ohm with 20 ps edges, and load fb with the pfd, the lock
sampler and the fb converter into the kit's BUFx4, as criquad does. The divider's clock stands in for ring
stage 2 as a sine through the stage's 255 ohm load at 0.25 V, the least swing of the ring rows. The detector
decks take fb from a copy of the counters' output latch held transparent and judge each offset at the
detector's inputs, where fb arrives 24.5 to 35.6 ps after ref for sources in phase. ring_tb carries the same
load on fb in the runs that read fb. The table below gives the figures before the change (runs on commit
a21f465) and after it (runs on the bench commits merged into ca20631, outside CI, and for the count of
wrong start states on 342a67c, whose divider deck is the final one), both on the schematic. The CI run on
05f35a9 gives the same divider counts and lock sampler verdicts; its detector and spur figures, on the balanced
pump and with the detector decks started idle, are in sections 2.4 and 2.4.1.

| Figure, before → after | tt | ss | ff |
|---|---|---|---|
| Divider start states counting wrong, of 35 | 0 → 0 | 0 → 0 | 0 → 0 |
| Divider release to first fb rise | 210 → 155 to 160 ps | 239 to 241 → 168 to 174 ps | 190 → 146 to 150 ps |
| Divider power | 0.288 → 0.288 mW | 0.249 → 0.244 mW | 0.319 → 0.373 mW |
| Divider miscounts at 1.26 times the ring's top | 0 → 0 | 0 → 0 | 0 → 0 |
| Prescaler count, mc low and high | 4.0000, 5.0000 → 4.0001, 5.0001 | 4.0000, 5.0000 → 4.0001, 5.0001 | 4.0000, 5.0000 → 4.0001, 5.0001 |
| Prescaler output swing | 0.295 → 0.290 V | 0.264 → 0.271 V | 0.265 → 0.294 V |
| Clear shifter rise and fall delay | 11.9, 11.2 → 9.1, 3.6 ps | 16.8, 13.0 → 9.9, 3.7 ps | 9.6, 7.3 → 8.6, 2.7 ps |
| Detector reset pulse | 71.5 → 66.4 ps | 84.5 → 82.3 ps | 59.1 → 53.8 ps |
| Detector slope ratio through zero | 1.041 → 1.086 | 1.097 → 1.188 | 1.033 → 1.086 |
| Lock sampler misreads, of 7 | 0 → 0 | 0 → 0 | 0 → 0 |
| Reference spur | −46.8 → −46.9 dBc | −46.4 → −52.5 dBc | −52.7 → −57.2 dBc |
| Spur bench static phase offset | 0.56 → −6.61 ps | 13.4 → 14.6 ps | −0.49 → −7.86 ps |
| Model's divider delay, ring_tb | 53.4 → 59.2 ps | 61.8 → 68.5 ps | 44.7 → 49.8 ps |

The divider's release delay is now taken from div_clr after its 100 ohm source, and the shifter's delays
from its input at vdd/2. fb reaches the detector about eight times slower than ref, because the counters'
output latch drives it through 15 kohm loads, so up runs 17 to 19 ps wider than dn at zero offset and the
slope ratio at ss rises to 1.188 against the limit of 1.2 (doc/failures.md 49). The model's divider delay
before the change at ss and ff is that of the same deck run without the load. At ss_rc_low the unchanged
divider still counts wrong from all 35 start states on the bench biased from cgm_bias (doc/failures.md 46).
The loads cost CPU: the divider bench's time points fell from about 70 800 to 57 300 a corner with the sine
clock, but each iteration costs about 2.3 times as much, so the bench takes about 3 CPU minutes a corner
more. The lock sampler bench now judges its second cycle and runs 9.1 ns in place of 16 ns, 42% fewer time
points, and the ring_tb divider run with its load takes 1.5 to 2 times its CPU.

### 2.7 Wire loads doubled

On ASAP7 nothing analog is drawn, so doubled wire loads stand in for the layout. `make wire-study` runs the
ring, spur and quad benches at tt, ss and ff with every net's wire load at 0.15 fF and again at 0.3 fF, outside
CI, and records both in `doc/wire_study.txt`. The table below gives that record, on the schematic. Its runs
were made on commit bbec9f9, with only the pending list changed in the tree, and the last spur runs on
bee4a9a, which changes only the quad bench's band search and the pending list.

| Figure, 0.15 → 0.3 fF | tt | ss | ff |
|---|---|---|---|
| Lowest frequency | 1.799 → 1.798 GHz | 1.308 → 1.308 GHz | 2.739 → 2.738 GHz |
| Highest frequency | 5.987 → 5.907 GHz | 4.333 → 4.280 GHz | 8.780 → 8.658 GHz |
| Band overlap | 80.2 → 79.2% | 74.2 → 73.1% | 82.7 → 81.7% |
| Reference spur | −46.9 → −46.9 dBc | −52.5 → −52.5 dBc | −57.2 → −56.7 dBc |
| Quadrature error, 20 seeds | 2.06 → 2.12° | 2.02 → 2.05° | 2.27 → 2.37° |

The doubled wires cost the fastest band 1.2 to 1.4% of frequency and the overlap about one point, and they
move the spur by 0.5 dB or less and the quadrature error by 0.1 degree or less. Every figure stays within its
limit.

### 2.8 Corner crossings

Every bench of the sign-off run ran once at the four crossings that the specification's ranges allow, outside
CI, with `make crossings` and `make crossings-loop` (`benches/crossings.py`): ss at 0.665 V and 0 °C
(ss_cold), ff at 0.665 V and 105 °C (ff_hot_low), and the passives against the transistors, ss with R and C at
0.8 (ss_rc_low) and ff with R and C at 1.2 (ff_rc_high). `doc/crossings.txt` and `doc/crossings_loop.txt` hold
every row's status and figure. Every run was made on commit 2dc4480 (section 2.8.1). ff at 0.735 V and
105 °C (ff_hot_high) joined the crossings after the band search failed there (doc/failures.md 61). Only its
ring and model benches have run, on commit 8903223 (`doc/crossings_ff_hot_high.txt`). The table below
gives the rows that the model bench and the loop bench judge at each crossing.

| Row | ss_cold | ff_hot_low | ff_hot_high | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| Lock time, model | 2.10 µs | 1.97 µs | 2.05 µs | bench stopped | 2.08 µs | at most 2.5 µs |
| Least and greatest bandwidth, model | 10.55 to 15.85 MHz | 8.05 to 11.79 MHz | 7.98 to 11.35 MHz | bench stopped | 7.10 to 15.04 MHz | 8 to 16 MHz |
| Least phase margin, model | 51.1° | 56.0° | 55.8° | bench stopped | 52.5° | at least 50° |
| Random jitter estimate, model | 3.31 ps | 2.89 ps | 2.74 ps | bench stopped | 3.88 ps | at most 5 ps |
| Pump mismatch, model | 2.44% | −4.70% | 0.74% | bench stopped | 2.83% | ±5% (project row) |
| Transistor loop locked | locked | locked | not run | bench stopped | locked | locked |
| Model against transistors | 5.05% | 2.34% | not run | bench stopped | 8.01% | at most 20% |
| Power at 4.0 GHz, loop | 4.41 mW | 8.57 mW | not run | bench stopped | 7.19 mW | 12 mW at tt (8 mW stretch) |

The misses at the crossings are listed below, each in `signoff/pending` with its first analysis.

| Crossing | Bench | Row or failure | Figure |
|---|---|---|---|
| ss_rc_low | divider | divider_clear | 35 of 35 start states count wrong |
| ss_rc_low | pfd | pfd_reset, pfd_dead_zone | −99.4 ps (up's pulse ends before it starts), slope ratio 0.158 |
| ss_rc_low | lock_sampler | lock_sampler_reads | 3 of 7 read wrong |
| ss_rc_low | spur | bench stopped | the charge falls as fb lags more |
| ss_rc_low | model, loop | bench stopped | the divider's delay moves by 84 and 181 ps with the ring period |
| ss_rc_low | ring | row_band_reach, row_ring_swing_low | 4.65%, 0.211 V |
| ss_cold | ring | row_ring_swing_low | 0.248 V |
| ff_hot_low | pfd | pfd_dead_zone | slope ratio 1.215 |
| ff_rc_high | ring | row_kvco_ratio, row_drift_hold | 34.1% on band 31, −1.32% on band 30 |
| ff_rc_high | bias | row_icp_ref_r | 6.09% from 0 to 105 °C |
| ff_rc_high | model | bandwidth_low | 7.10 MHz |
| ss_cold | divider | divider_clear | 2 of 35 runs find no operating point (a bench stop, doc/failures.md 50) |
| ff_hot_high | ring | row_ring_swing_high | 0.3245 V |
| ff_hot_high | model | bandwidth_low | 7.98 MHz on band 0 at N = 14 |

The passives against the transistors are the hard crossings. With R and C at 0.8 on ss silicon every block
built of the SCL latch fails: the divider counts wrong from every start state, the detector's up and dn
pulses no longer overlap as they should, the lock sampler misreads, and the spur, model and loop benches stop
on the detector's charge or the divider's delay. The ring's swing falls to 0.211 V there as well. The first
analysis is the review's (DR19 and DR20): the latch's held swing falls with its load resistor while
cgm_bias's tail current rises less than 1/R. It is open. The detector's slope ratio at ff_hot_low and its
rise at ss (1.188) are most likely fb's slow edge (doc/failures.md 49). The quad bench met its row at every crossing, the worst at 2.67° at
ss_rc_low, the lock sampler at the other three, and the divider_fmax and bias benches everywhere but
icp_ref·R1 at ff_rc_high. There the trimmed bandwidth falls to 7.10 MHz, as DR22 expected: the trim law keys
on the band number and was fitted at tt, ss and ff, while R and C at 1.2 on ff silicon put the targets on other
bands with other gains.

At ff_hot_high every cold start of the model locks, the worst in 2.05 µs at N = 12 on band 0, which the
search keeps with its end limit. The least bandwidth there, 7.98 MHz, is band 0 at N = 14, which the model
judges because that band's window holds 3.5 GHz, although the search keeps band 3 for it. Below the vctrl
window the idle pump sources up to 32 µA into cp_out at that crossing (doc/failures.md 62). The ring's swing
reaches 0.3245 V there, which is not yet analysed.

#### 2.8.1 Runs of the crossings record

The whole record was run once more on commit 2dc4480, every bench and the loop at every crossing, because
the earlier record had been assembled from runs on eight commits while benches were mended. Every figure
and status of the new run equals the earlier record to the printed digit, and the same benches stop at
ss_rc_low. The runs took about 60 minutes on the 8 cores, with `make crossings` (three benches at a time)
and `make crossings-loop` (four loop runs) side by side.

### 2.9 Control logic

The logic bench runs criquad_ctrl closed around the model on the recorded tt parameters and on a stressed
set with 3.6% band steps, in 69 cases each: lock from reset at every N, the target midway, near and on a
band with the fb start phase swept, rings that cannot reach the target, band 0 fast and band 31 slow by 3.5
counts, which only the end limit accepts, and band 0 seven counts fast, which it refuses, a ring pinned and
drifting 0.8% off, frequency steps and phase kicks, a lock-wait time-out, invalid divide ratios, writes and
resets in mid-search. It reported 0 failures of 138 in the CI run on 0af35df. The reset test in Icarus drops rst_n in 36 places, every sequencer state
and several cycles within a search step, with fb_clk running and stopped, and found 0 unknown or wrong
output bits after reset.

The flow bench (`flow/flow.py`) takes criquad_ctrl through the kit's OpenROAD flow scripts on asap7, with
synthesis at the slow corner and timing after routing at the slow and fast Liberty corners with a 5% derate.
ref_clk is constrained at 250 MHz and fb_clk at 1370 ps, the fastest band at ff over N = 12. The Gray count
and the fb-domain clear cross between the clocks under a maximum delay of one fb period. The table below gives
its figures.

| Figure | Value | Limit |
|---|---|---|
| Routing, antenna and placement violations | 0 | 0 |
| Worst setup slack, slow and fast corners | 0.721 ns, 1.068 ns | at least 0 |
| Worst hold slack, slow and fast corners | 0.048 ns, 0.021 ns | at least 0 |
| Cells, taps and ties included | 1971 | |
| Core and die area | 369.6 µm², 497.8 µm² | |
| Flow bench | 17.1 CPU min | |

No KLayout DRC or LVS of the logic's GDS is run, because the flow's LVS fails as installed.

### 2.10 Run time

The CI run on 05f35a9 took 85.1 minutes and 460 CPU minutes (`/usr/bin/time` of `.ci/run`), of which the spec
stage took 55.9 minutes and the fault reruns 28.1. Only a few seconds of scripts ran beside it on the 8
cores. Its benches took the CPU minutes below, 359 in all (281 in the CI run on 944e7f7).
The pump bench is new, the spur bench now searches the gain over every band (doc/failures.md 55), and
the model bench reads the detector at the trims in use (doc/failures.md 56).

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 37.2 | 36.1 | 37.9 |
| model | 21.8 | 18.0 | 22.8 |
| pump | 14.3 | 13.5 | 16.2 |
| divider | 15.1 | 13.1 | 13.8 |
| ring | 9.0 | 6.8 | 6.1 |
| quad | 6.5 | 6.1 | 6.7 |
| spur | 7.4 | 7.6 | 6.4 |
| lock_sampler | 3.0 | 3.0 | 3.0 |
| pfd | 2.9 | 2.4 | 3.0 |
| divider_fmax | 1.1 | 1.0 | 1.2 |
| bias | 0.06 | 0.04 | 0.06 |
| flow, logic, reset (no corner) | 15.8, 0.09, 0.02 | | |

Because CPU time on a shared machine moves by half, the work of each bench whose decks changed is given
below by ngspice's own counts at tt, summed over its runs, before the change (runs on a21f465) and in the CI
run on 944e7f7. The doubled-wire runs of the ring, spur and quad benches, about 29 CPU minutes in the run on
39101df, left the sign-off run with the locked limits and are now `make wire-study`.

| Bench at tt | Time points | Newton iterations | Cost of an iteration |
|---|---|---|---|
| divider | 70 840 → 57 330 | 217 860 → 183 046 | about 2.3 times, with the bias and fb loads |
| lock_sampler | 56 582 → 32 989 | 121 532 → 71 450 | second cycle judged, 9.1 ns in place of 16 ns |
| pfd | 13 630 → 14 340 | 29 082 → 30 790 | one skew run added |
| spur | 18 194 → 24 258 | 42 948 → 57 076 | one more search run and the skew run |
| model | 51 595 → 52 305 | 181 449 → 182 978 | the divider run carries the fb load |
| ring | 39 433 → 39 433 | 164 731 → 164 731 | unchanged |

In the CI run on 05f35a9 the same counts at tt are 14 340 time points and 31 012 iterations for the pfd
bench, 32 989 and 72 448 for the lock sampler, 43 764 and 148 394 for the spur bench (its gain search over
every band, doc/failures.md 55), 61 422 and 203 128 for the model bench, and 51 801 and 166 705 for the new
pump bench. The search at the range ends, added to the ring bench after that run, costs 9 986 time points
and 46 795 iterations at tt, 7 957 and 35 960 at ss and 6 566 and 30 481 at ff in the CI run on 0af35df.
The fault reruns took 28.1 minutes against 13.8, because the two circuit faults rerun the model
and spur benches, both now longer.

The run misses the bound of 200 CPU minutes and the aim of 30 minutes, and both stay open in
`signoff/pending`. The loop bench alone takes about 111 CPU minutes over the three corners. The divider bench
costs about 3 CPU minutes a corner more than before, because each of its iterations carries cgm_bias, the
detector, the lock sampler and the fb converter; a 10 ps step ceiling that would have paid for it stopped runs
at ff (doc/failures.md 50).

## 3 Control logic

criquad_ctrl runs on ref_clk. After reset it starts the bias with the divider cleared and the loop held
for 16 cycles, searches the band in five binary steps and a sixth that keeps the neighbour whose count is
nearer 64, sets the pump trim, releases the divider from a ref edge and the loop one edge later, and waits
for 32 consecutive clean cycles. Each search step waits 4 cycles and counts fb over 64. The fb count is a
free-running Gray counter read into the ref domain at both ends of each window, so no window is lost and the
ref side never waits on fb_clk. From reset release to loop release takes 429 cycles (1.716 µs).

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | 250 MHz reference |
| rst_n | input | Asynchronous reset, active low, released synchronously |
| fb_clk, lock_clean | input | Divider output and lock sampler, CMOS |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | Register port, synchronous to ref_clk |
| reg_rdata[7:0] | output | Register read data |
| lock | output | Lock indicator |
| en, div_clr, hold | output | Bias enable, divider clear, pump off and vctrl held |
| band[4:0], trim[3:0], m_sel, s1, s0 | output | Ring band, pump trim, divide ratio N = 4(3 + m_sel) + 2·s1 + s0 |

The registers are listed below.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] restart (reads 0), [1] band override, [2] trim override | 0 |
| 1 | DIVIDE | rw | [2:0] S, [5:3] M, N = 4M + S | 0x20 (N = 16) |
| 2 | BAND_SET | rw | [4:0] band while the band override is set | 16 |
| 3 | TRIM_SET | rw | [3:0] trim while the trim override is set | 8 |
| 4 | TRIM_BASE | rw | [3:0] base of the trim law | 6 |
| 5 | TRIM_SLOPE | rw | [7:0] signed slope, codes per 8 bands | 1 |
| 6 to 10 | OFFSET_12 to OFFSET_16 | rw | [4:0] band offset of the trim law for N = 12 to 16 | 24, 20, 28, 25, 27 |
| 11 | STATUS | r, write 1 to clear [1] and [4] | [0] lock, [1] lost, [2] cal_fail, [3] lock_fail, [4] reg_error, [7:5] state | 0 |
| 12 | BAND | r | band in use | 16 |
| 13 | TRIM | r | trim in use | 8 |
| 14 | COUNT | r | last fb count of the search, saturating at 255 | 0 |
| 15 | ID | r | 0xC4 | 0xC4 |

The trim is clamp(TRIM_BASE + (TRIM_SLOPE·(band − OFFSET(N)) >> 3), 0, 15) with an arithmetic shift. The
reset values of the law are fitted by `make trim-law` (build/model/fit_trim) on the model bench's recorded
parameters at tt, ss and ff in `tests/cases/`. A write of DIVIDE with N outside 12 to 16 or S greater than M
is refused, sets reg_error and keeps the running ratio. An accepted write of DIVIDE, of CTRL with restart,
or of BAND_SET or TRIM_SET while its override is on restarts the sequencer. With both overrides set the
restart is a warm start, which skips the search, and with the band override alone the search is skipped and
the trim law is applied to BAND_SET. cal_fail is set when the kept count is off 64 by more than
two, or by more than five where band 0 is still fast or band 31 still slow (section 2.3). Lock is lost when the fb count over 256 cycles is off by two or more, or on 4 unclean cycles in a block
of 16, and the sequencer restarts. The first lock-wait time-out (256 cycles) restarts the sequence from the bias start and
the second sets lock_fail. With cal_fail or lock_fail the loop stays held and lock low until a restart is written.
STATUS[7:5] reads 0 reset, 1 bias, 2 search, 3 trim, 4 release, 5 lock wait, 6 locked and 7 failed.

## 4 Loop model

The model integrates the filter's three capacitor voltages and the ring phase exactly between events (ref
and fb edges, the end of the detector's reset pulse, the logic's clock), with the pump current of the trim
code at the cp_out voltage and the ring frequency of the band at the vctrl voltage from the measured tables.
The Verilated criquad_ctrl receives ref_clk, fb_clk and lock_clean and drives band, trim, N, hold and
div_clr. Bandwidth and margin come from the open-loop gain with the sampling delay of half a reference
period, the R3C3 pole and the divider delay. `build/model/criquad_model PARAMS` prints the model rows of one
corner, and `--step` runs the loop bench's comparison. Lock time is counted from the ref edge of the DIVIDE
write that sets N and restarts the sequencer, which leaves out the two synchroniser cycles (8 ns) of a reset
release.

## 5 Set-up and use

The project needs the `signoff` command, the machine's sign-off tool, beside ngspice 45, Icarus Verilog,
Verilator, g++, the ASAP7 kit under `$PDK_ROOT`, and the OpenROAD flow scripts under `$FLOW_HOME` with
OpenROAD, Yosys and KLayout for the logic's layout. Only a sign-off run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The CI run on commit
944e7f7 ended SIGNOFF PASS, as did the CI run of the landing on 2dc4480 (3377 s), whose log is not kept. The CI
run on 05f35a9 ended SIGNOFF OPEN, with the detector's slope ratio listed (section 2.4.1), and so did the
CI run on 0af35df, which adds the search's end limit: 35 of its 36 rows met, the four faults caught, 72.7
minutes and 406 CPU minutes. The project's own open items stay in `signoff/pending`.

Two commands do all the set-up and run the work. The first runs the main job, the closed transistor loop at
the typical corner with the logic, and leaves the lock transient in `doc/lock_transient_tt.png`. The second
builds the model and the logic images, runs the unit tests and the whole sign-off, then prints the pending
list. It is the command that CI runs.

```
make loop
make check
```

`make loop CORNER=ss` runs the loop at another corner, and `make trim-law` refits the trim law. The longer
sweeps outside CI are `make ring-sweep`, `make quad-200`, `make tables`, `make crossings`,
`make crossings-loop` and `make wire-study`, each recording its result and its commit in `doc/`.
`benches/crossings.py --again` rebuilds a crossings table from the runs left in `build/signoff/crossings`. `make flow` lays out criquad_ctrl alone in
`build/flow`. Each command
installs its Debian packages (Python with NumPy, Matplotlib and pytest) on first use and works in `build/`.

## 6 Devices and junctions

Devices are sized from the gm/ID and delay tables in `doc/tables/`, which `make tables` (benches/gmid.py)
writes from ngspice sweeps of one fin of nmos and pmos, lvt and slvt, at l = 20 and 40 nm, at tt, ss and ff.
Each table gives the fit of gm/ID = (1 − exp(−√IC)) / (n·UT·√IC) for n and the specific current per fin,
the simulated gm/ID and fT at inversion levels from 0.01 to 30, the SCL latch delay against tail current per
unit, and the capacitance per fin. The fit's n comes out near 0.90 for nmos and 0.95 for pmos, below one,
because a fin holds its weak-inversion gm/ID up to IC near 0.03 where the form already falls. The tables
therefore also give n from the weak-inversion plateau (1.003 to 1.033), and the simulated columns are the
ones to size from. A unit test recovers a synthetic curve of known n and specific current within 1%.

The kit's cards set bulkmod = 1 but give no junction parameter, so the BSIM-CMG defaults apply
(CJS = CJD = 5e-4 F/m², CJSWS = CJSWD = 5e-10 F/m, no gate-edge term). The model takes the junction geometry
only from the instance parameters asej, adej, psej and pdej, which default to 0, so a device without them has
no junction capacitance at all. Every fin device in `spice/` therefore carries asej = adej = nfin × 27 nm ×
34 nm and psej = pdej = nfin × 27 nm + 2 × 34 nm (the fin pitch and the space between gates of the ASAP7
design rule manual, tables 3.3.1 and 3.4.1), written by `benches/junctions.py` and checked by a unit test.
A drain at vdd/2 then carries 12.6 aF per fin and 30.8 aF per device, and the SCL latch runs about 40% slower
than without them.

## 7 Files

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks, and the parents prescaler, counters, divider, pfd, lock_sampler and criquad |
| rtl/ | criquad_ctrl and its modules: sequencer, band_search, cp_trim, lock_detect, regs, fb_counter |
| tb/ | the Icarus reset test and the loop deck's wrapper of criquad_ctrl |
| model/ | the C++ loop model, its programs (criquad_model, logic_bench, fit_trim) and unit tests |
| benches/ | ngspice testbench decks, `deckrun.py` (deck assembly and runs), one script a bench (`pll.py` for the model and loop benches, `ring.py`, `spur.py`, `quad.py`, `divider.py`, `pfd.py`, `lock_sampler.py`, `reset.py`), the block and noise measurements, the gm/ID tables (`gmid.py`), the junction areas (`junctions.py`), the crossing runs (`crossings.py`), one deck at a time (`deck.py`) and the plots |
| signoff/ | the sign-off configuration, the locked limits copied from the specification, and the pending list |
| tests/ | unit tests of the measurements, the bench scripts and the circuit rules of every netlist, input cases (recorded parameter files among them) and the planted faults |
| doc/ | design review record, design failures, plots, the recorded sweeps (ring, 200 quad seeds, crossings) and the device tables in `doc/tables/` |
