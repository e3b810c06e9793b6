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

The table below gives the figures measured so far. Each names the run that made it. All come from
the schematic (transistor netlists, no layout); none comes from the model, which is not built yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Loop locks at tt (N = 16, 200 ps start error) | RESULT_LOCKED | 1 | loop bench at tt, schematic |
| Worst phase error, last 32 reference cycles | RESULT_WORST ps | ±20 ps | loop bench at tt, schematic |
| Phase error at the first three ref edges | RESULT_FIRST ps | | loop bench at tt, schematic |
| Power, whole loop and buffers at 4.0 GHz | RESULT_POWER mW | 12 mW | loop bench at tt, schematic |
| Ring range over bands and vctrl window at tt | 2.026 to 5.604 GHz | | ring_tb at tt, bands 0 and 31, schematic |
| Ring gain in the band used at 4.0 GHz | 1.39 GHz/V | | ring_tb at tt, band 21, schematic |
| Transistors in the loop (BSIM-CMG instances) | RESULT_TRANSISTORS | | loop bench count of spice/criquad.sp |
| Loop run timing at tt | RESULT_TIMING | 30 min a corner | loop bench at tt |

Power at tt splits by block as follows (loop bench at tt, averaged over the last 32 reference cycles).

RESULT_SPLIT

Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI
prints after every sign-off run.

## 3 Set-up and use

The project needs the `signoff` command, the machine's sign-off tool, beside ngspice 45 and the ASAP7 kit
under `$PDK_ROOT`. Only a sign-off run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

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

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks, and the parents prescaler, counters, divider, pfd, lock_sampler and criquad |
| benches/ | ngspice testbench decks of each block, and `characterise.py`, which runs the loop bench and the block sweeps |
| signoff/ | the sign-off configuration, the locked limits copied from the specification, and the pending list |
| tests/ | unit tests of the loop bench measurements, with their input cases |
| doc/ | design review record, design failures, plots |
