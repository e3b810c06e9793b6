# criquad

criquad is a 3.0 to 4.0 GHz quadrature clock PLL for the PHY of a wide stacked-memory interface, designed
on the ASAP7 predictive FinFET kit at 0.7 V ±5% and 0 to 105 °C. It is an integer-N charge-pump loop that
multiplies a 250 MHz reference by N = 12 to 16 and delivers four CMOS clocks at 0, 90, 180 and 270 degrees.
The feedback divider, the phase-frequency detector and the lock sampler are built from one source-coupled-logic
(SCL) D-latch with clear and preset. A four-stage CML ring with 32 switched-capacitor bands and a degenerated
V-to-I fine tune is the oscillator, and a current-steering pump with a 4-bit trim drives a third-order passive
filter. Every analog block is a hand-written SPICE subcircuit in `spice/`.

## 1 Block diagram

```
ref_clk -> ref_rx -> pfd ----> charge_pump -> loop_filter -> vctrl -> ring_vco -> cml2cmos x4 -> clk_i clk_q clk_ib clk_qb
              |       |  up,dn   ^ trim[3:0], hold                  ^ band[4:0]   | stage 2: divider input buffer
              |       +-> lock_sampler -> lock_clean                |             | stage 4: matched dummy buffer
              |       ^ fb (SCL)                                    |             v
              |       +---------- program + swallow counters <- 4/5 prescaler   (div_clr on every latch)
              |                              |
   criquad_ctrl (250 MHz logic, not built yet) <- fb_clk (cml2cmos), lock_clean
```

## 2 Results

The table below gives the figures measured so far and names the run that made each. Every one comes
from the schematic (the transistor netlists of `spice/`, no layout); none comes from the model, which is
not built yet. "loop bench" is `make loop` (`characterise.py loop --corner tt`), run once on this design.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Loop locked at tt, N = 16, 200 ps start error | 1 | 1 | loop bench at tt |
| Worst phase error over the last 32 reference cycles | 10.0 ps | ±20 ps | loop bench at tt |
| Phase error at the first three ref edges | 200.0, 152.9, 104.0 ps | | loop bench at tt |
| Power, whole loop and buffers at 4.0 GHz | 5.66 mW | 12 mW | loop bench at tt |
| Band, trim and vctrl of the run | 21, 5 (86 uA), 0.336 V | | loop bench at tt |
| Ring gain in band 21 about 4.0 GHz | 1.40 GHz/V | | loop bench at tt |
| Ring range at tt, band 0 at 0.2 V to band 31 at 0.5 V | 2.026 to 5.604 GHz | | `characterise.py deck benches/ring_tb.sp` at tt |
| Transistors in criquad (BSIM-CMG instances) | 381 | | loop bench count of `spice/criquad.sp` |
| Loop run, 300 ns | 60,910 time points, 58.3 a second, 17.4 min | | loop bench at tt |
| Whole loop bench (search, calibration, loop run) | 19.9 CPU minutes | 30 min a corner | loop bench at tt |
| Loop locked at ss and ff | 1 and 1 (worst 10.1 and 9.0 ps) | 1 | sign-off run, loop bench at ss and ff |
| Power at ss and ff | 4.78 and 7.46 mW | | sign-off run, loop bench at ss and ff |

The lock transient of that run is shown below. It is made by `make loop`, which runs
`benches/plot_lock.py` on the bench's edge file.

![Lock transient at tt](doc/lock_transient_tt.png)

Power at tt splits by block as follows, averaged over the last 32 reference cycles of the same run.
The output converters are self-biased inverters, so most of the 2.1 mW planned for them is not spent.

| Block | Power (mW) |
|---|---|
| ring_vco | 4.877 |
| divider with its input buffer | 0.288 |
| charge_pump | 0.160 |
| pfd | 0.104 |
| ref_rx | 0.056 |
| cgm_bias | 0.053 |
| scl_buffer (stage 4 dummy) | 0.052 |
| lock_sampler | 0.042 |
| cml2cmos, four outputs and fb_clk | 0.029 |
| Total | 5.660 |

The loop bench stays under 30 minutes a corner. In the sign-off run, which starts the three corners
together, it took 19.1, 18.7 and 20.9 CPU minutes at tt, ss and ff (16.8 to 17.3 minutes of loop run at
59 to 61 time points a second), and the whole CI run took about 29 minutes. The whole transistor loop
therefore serves at every corner, and the two-run form is not needed.

Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI
prints after every sign-off run.

## 3 Set-up and use

The project needs the `signoff` command, the machine's sign-off tool, beside ngspice 45 and the ASAP7 kit
under `$PDK_ROOT`. Only a sign-off run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, and that is how the run ends today, because the model, the
logic and several benches are not built yet.

Two commands do all the set-up and run the work. The first runs the main job, the closed transistor loop at
the typical corner, and leaves the lock transient in `doc/lock_transient_tt.png`. The second runs the unit
tests and the whole sign-off, then prints the pending list. It is the command that CI runs.

```
make loop
make check
```

`make loop CORNER=ss` runs the loop at another corner. Each installs its Debian packages (Python with NumPy,
Matplotlib and pytest) on first use and works in `build/`.

## 4 Files

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks, and the parents prescaler, counters, divider, pfd, lock_sampler and criquad |
| benches/ | ngspice testbench decks of each block, `characterise.py` (loop bench, divider, pfd and lock sampler sweeps, and single decks), its measurement module and the lock plot |
| signoff/ | the sign-off configuration, the locked limits copied from the specification, and the pending list |
| tests/ | unit tests of the measurements and of the circuit rules of every netlist, with their input cases |
| doc/ | design review record, design failures, plots |
