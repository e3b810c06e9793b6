# criquad

criquad is a 3.0 to 4.0 GHz quadrature clock PLL for the PHY of a wide stacked-memory interface, designed
on the ASAP7 predictive FinFET kit at 0.7 V ±5% and 0 to 105 °C. It is an integer-N charge-pump loop that
multiplies a 250 MHz reference by N = 12 to 16 and delivers four CMOS clocks at 0, 90, 180 and 270 degrees.
The feedback divider, the phase-frequency detector and the lock sampler are built from one source-coupled-logic
(SCL) D-latch with clear and preset. A four-stage CML ring with 32 switched-capacitor bands and a degenerated
V-to-I fine tune is the oscillator, and a current-steering pump with a 4-bit trim drives a third-order passive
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

Every figure below comes from the CI run on commit 594df21 (`bash .ci/run` in a clean clone with an empty
HOME), whose sign-off run ended SIGNOFF OPEN with everything that failed on the pending list. "Loop bench"
figures come from the schematic, the transistor netlists of `spice/` with no layout, and the logic running
in the same deck. "Model bench" figures come from the C++ model with parameters that the same bench measured
on the schematic at that corner.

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
| Logic's lock after loop release | 148 ns | 176 ns | 164 ns | |
| Start phase error at the first ref edge after hold falls | 234.7 ps | 436.4 ps | 391.0 ps | |
| Worst phase error over the last 32 reference cycles | 13.5 ps | 5.4 ps | 5.9 ps | ±20 ps |
| Model against transistors, step_error_pct | 2.40% | 6.58% | 3.15% | 20% |
| Power, whole loop and buffers at 4.0 GHz | 5.65 mW | 4.77 mW | 7.20 mW | 12 mW at tt |
| Loop run, 369 ns simulated (wall time) | 16.1 min | 16.2 min | 16.5 min | |
| Whole loop bench | 25.8 CPU min | 24.5 CPU min | 25.5 CPU min | 30 min a corner |

At tt the loop bench chose band 21 and trim 5. The ring bench reached 3.9997 GHz in that band, the loop deck
ran 0.15% slower at the same vctrl, and one correction brought it to 4.0000 GHz at 0.337 V. The phase errors at the first three compared edges were 234.7, 165.7 and 101.8 ps on
transistors, against 234.7, 164.0 and 101.4 ps from the model's step run. criquad holds 412 transistors.

![Lock transient at tt, transistors and model](doc/lock_transient_tt.png)

Power at tt splits by block as follows, averaged over the last 32 reference cycles of the same run.

| Block | Power (mW) |
|---|---|
| ring_vco | 4.870 |
| divider with its input buffer | 0.288 |
| charge_pump | 0.160 |
| pfd | 0.104 |
| ref_rx | 0.056 |
| cgm_bias | 0.053 |
| scl_buffer (stage 4 dummy) | 0.052 |
| lock_sampler | 0.042 |
| cml2cmos, four outputs and fb_clk | 0.029 |
| Total | 5.653 |

### 2.2 Loop model

The model bench measures the detector's reset pulse and dead zone, the pump currents of every trim code
over and beyond the vctrl window, icp_ref·R1, every band at the hold level and the bands that N = 12 to 16
can select over their window, the divider delays, the lock sampler's window and the noise sources. It then
runs the model: 36 to 40 cold starts from a restart (every N, four ring start phases, on the measured ring and
with the target midway between two bands), and bandwidth, margin and jitter at every band whose window holds
a target, with the lowest and highest local gain of each window. The table below gives its figures.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time, worst cold start | 1.988 µs (N = 12) | 2.140 µs (N = 16) | not locked at N = 12 | 2.5 µs |
| Cold starts locked | 40 of 40 | 36 of 36 | 32 of 36 | |
| Least bandwidth | 10.27 MHz (band 10, N = 12) | 9.10 MHz (band 24, N = 13) | 8.19 MHz (band 1, N = 14) | 8 MHz |
| Greatest bandwidth | 14.75 MHz (band 18, N = 14) | 12.65 MHz (band 25, N = 13) | 12.13 MHz (band 9, N = 16) | 16 MHz |
| Least phase margin | 56.9° (band 18, N = 14) | 56.8° (band 25, N = 13) | 56.3° (band 1, N = 14) | 50° |
| Random jitter estimate, 1 to 100 MHz | 1.56 ps | 1.43 ps | 1.65 ps | 5 ps (4 ps stretch) |
| Ring L(1 MHz) estimate | −84.0 dBc/Hz | −86.4 dBc/Hz | −83.5 dBc/Hz | −79 dBc/Hz budget |
| Pump mismatch, worst in the window | 3.9% | −6.4% | 4.4% | 5% (project row) |
| Model bench | 13.9 CPU min | 12.7 CPU min | 12.8 CPU min | |
| One cold start in the model | 12 ms | 18 ms | 27 ms | |

At ff band 0 runs 3.24 GHz at the hold level and 3.05 GHz at 0.2 V, so no band reaches N = 12 (3.0 GHz)
and those cold starts never lock. The ratios N = 13 to 16 lock within 1.944 µs there (`criquad_model --csv` on the
parameter file of the same run). The ring's range is open with the range rows.

The random jitter is an estimate from the ring's impulse sensitivity (24 charge kicks in one transient),
its device noise from .noise at 64 points of one cycle, and the pump, filter resistor and reference noise,
each shaped by its closed-loop transfer and integrated by the model's C++ integrator. It is not the jitter of
a transient, which carries no device noise. At the worst corner (ff, 1.65 ps at band 1 and N = 14) the ring
gives 75.7% of the variance, the pump 14.3%, the filter resistors 10.0% and the reference 0.03%. The plot
below shows the closed-loop phase noise by source there.

![Phase noise by source at ff](doc/phase_noise_ff.png)

One cold start of the model took 12 ms of CPU at tt, against 16.1 minutes for the 369 ns transistor loop run
of the same CI run, a ratio of about 80,000.

### 2.3 Control logic

The logic bench runs criquad_ctrl closed around the model on the recorded tt parameters and on a stressed
set with 3.6% band steps, in 57 cases each: lock from reset at every N, the target midway, near and on a
band with the fb start phase swept, rings that cannot reach the target, a ring pinned and drifting 0.8% off,
frequency steps and phase kicks, a lock-wait time-out, invalid divide ratios, writes and resets in mid-search.
It reported 0 failures of 114. The reset test in Icarus drops rst_n in 36 places, every sequencer state
and several cycles within a search step, with fb_clk running and stopped, and found 0 unknown or wrong
output bits after reset. Yosys (read_slang, synth) maps rtl/ of the same commit to 1497 generic cells
with 204 flip-flops and no latch.

### 2.4 Run time

The table below gives each bench's CPU minutes in the same CI run.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 25.8 | 24.5 | 25.5 |
| model | 13.9 | 12.7 | 12.8 |
| divider | 4.5 | 4.4 | 4.2 |
| lock_sampler | 3.4 | 3.1 | 3.1 |
| pfd | 1.4 | 1.3 | 2.1 |
| logic, reset (no corner) | 0.06, 0.02 | | |

The whole CI run took 36.5 minutes on 8 cores and 174 CPU minutes (user and system time of `bash .ci/run`),
against the aim of 30 minutes and the bound of 200 CPU minutes, so the aim is missed by 6.5 minutes. The
sign-off's benches took 28.4 minutes, with the three loop benches running together, and the two planted
faults 6.9 minutes, most of it the model bench rerun at three corners for the loop filter fault. Both faults
were caught: the loop filter's C1 typed ten times small fails phase_margin, and lock declared after 3 clean
cycles fails the logic bench. The operating points of the pump grid, which the bias start-up circuit slows,
take 2.8 to 3.9 CPU minutes of each loop and model bench and are the first place to save time. Skipping
gmin stepping there cut the run to a quarter at ss and ff with the currents unchanged within 0.1%, but one
operating point at tt then failed, so it was not taken.

Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI
prints after every sign-off run.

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
| 4 | TRIM_BASE | rw | [3:0] base of the trim law | 8 |
| 5 | TRIM_SLOPE | rw | [7:0] signed slope, codes per 8 bands | 3 |
| 6 to 10 | OFFSET_12 to OFFSET_16 | rw | [4:0] band offset of the trim law for N = 12 to 16 | 13, 13, 15, 17, 19 |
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
restart is a warm start, which skips the search. cal_fail is set when the kept count is off 64 by more than
two. Lock is lost when the fb count over 256 cycles is off by two or more, or on 4 unclean cycles in a block
of 16, and the sequencer restarts. The first lock-wait time-out (256 cycles) restarts the search and the
second sets lock_fail. With cal_fail or lock_fail the loop stays held and lock low until a restart is written.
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
Verilator, g++ and the ASAP7 kit under `$PDK_ROOT`. Only a sign-off run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and that is how the run
ends today, because the ring, spur and quad benches and the logic's flow are not built yet.

Two commands do all the set-up and run the work. The first runs the main job, the closed transistor loop at
the typical corner with the logic, and leaves the lock transient in `doc/lock_transient_tt.png`. The second
builds the model and the logic images, runs the unit tests and the whole sign-off, then prints the pending
list. It is the command that CI runs.

```
make loop
make check
```

`make loop CORNER=ss` runs the loop at another corner, and `make trim-law` refits the trim law. Each command
installs its Debian packages (Python with NumPy, Matplotlib and pytest) on first use and works in `build/`.

## 6 Files

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks, and the parents prescaler, counters, divider, pfd, lock_sampler and criquad |
| rtl/ | criquad_ctrl and its modules: sequencer, band_search, cp_trim, lock_detect, regs, fb_counter |
| tb/ | the Icarus reset test and the loop deck's wrapper of criquad_ctrl |
| model/ | the C++ loop model, its programs (criquad_model, logic_bench, fit_trim) and unit tests |
| benches/ | ngspice testbench decks, `deckrun.py` (deck assembly and runs), one script a bench (`pll.py` for the model and loop benches, `divider.py`, `pfd.py`, `lock_sampler.py`, `reset.py`), the block and noise measurements, one deck at a time (`deck.py`) and the plots |
| signoff/ | the sign-off configuration, the locked limits copied from the specification, and the pending list |
| tests/ | unit tests of the measurements, the bench scripts and the circuit rules of every netlist, input cases (recorded parameter files among them) and the planted faults |
| doc/ | design review record, design failures, plots |
