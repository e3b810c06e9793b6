..
   ----------------------------------------------------------------------------
   datasheet.rst  Datasheet of the criquad quadrature clock PLL
   ----------------------------------------------------------------------------

=================
criquad datasheet
=================

1 Design
========

criquad is an integer-N charge-pump PLL that multiplies a 250 MHz reference by
N = 12 to 16 and delivers four CMOS clocks at 0, 90, 180 and 270 degrees
between 3.0 and 4.0 GHz in 250 MHz steps. It is designed for the PHY of a wide
stacked-memory interface on the ASAP7 predictive FinFET kit, at 0.7 V ±5% and
0 to 105 °C. Nothing is drawn. Every analog block is a transistor-level SPICE
subcircuit, resistors and capacitors are ideal elements scaled by the corner
parameters rscale and cscale, and every net carries the estimated wire load
cwire (0.15 fF).

The oscillator is a four-stage differential CML ring with 32 switched-capacitor
bands and a fine tune referenced to vss. The feedback divider, the
phase-frequency detector and the lock sampler are all built from one
source-coupled-logic (SCL) D-latch with clear and preset. A current-steering
pump with a 4-bit trim drives a third-order passive filter, a constant-gm
reference biases every block, and CML-to-CMOS converters drive the outputs. The
control logic, criquad_ctrl, runs on ref_clk. It starts the bias, searches the
band, sets the pump trim, releases the loop and detects lock.

1.1 Block diagram
-----------------

The blocks are connected as follows.

::

   ref_clk -> ref_rx -> pfd ----> charge_pump -> loop_filter -> vctrl -> ring_vco -> cml2cmos x4 -> clk_i clk_q clk_ib clk_qb
                 |       |  up,dn   ^ trim[3:0], hold                  ^ band[4:0]   | stage 2: divider input buffer
                 |       +-> lock_sampler -> lock_clean                |             | stage 4: matched dummy buffer
                 |       ^ fb (SCL)                                    |             v
                 |       +---------- program + swallow counters <- 4/5 prescaler   (div_clr on every latch)
                 |                              |
      criquad_ctrl (250 MHz: sequencer, band search, trim, lock detect, registers) <- fb_clk (cml2cmos), lock_clean

1.2 Pins
--------

The macro consists of the analog top subcircuit criquad and the control logic
criquad_ctrl. Its external pins are listed below.

==============================  =========  ============  ==========================================================
Pin                             Direction  Part          Description
==============================  =========  ============  ==========================================================
vdd, vss                        supply     both          0.7 V ±5% supply and ground
ref_clk                         input      both          250 MHz CMOS reference, received by ref_rx
rst_n                           input      criquad_ctrl  Asynchronous reset, active low, released after two ref_clk edges
clk_i, clk_q, clk_ib, clk_qb    output     criquad       CMOS clocks at 0, 90, 180 and 270 degrees, each sized for a kit BUFx4 and 2 fF
lock                            output     criquad_ctrl  Lock indicator, a flop on ref_clk
reg_addr[3:0], reg_wdata[7:0]   input      criquad_ctrl  Register address and write data, sampled on the rising edge of ref_clk
reg_we                          input      criquad_ctrl  Register write enable, sampled on the rising edge of ref_clk
reg_rdata[7:0]                  output     criquad_ctrl  Register read data, decoded from reg_addr without a clock
==============================  =========  ============  ==========================================================

The two parts are joined by the signals below. All are CMOS levels.

==================  ===================  ===============================================================
Signal              From, to             Function
==================  ===================  ===============================================================
en                  ctrl to criquad      Enables cgm_bias. Low stops the bias core and every mirror
div_clr             ctrl to criquad      Clears every prescaler and counter latch
hold                ctrl to criquad      Stops the pump and ties cp_out to the vss-referenced hold level
band[4:0]           ctrl to criquad      Ring band (pins band4 to band0), band 0 the slowest
trim[3:0]           ctrl to criquad      Pump current code (pins trim3 to trim0)
m_sel, s1, s0       ctrl to criquad      Divide ratio N = 4(3 + m_sel) + 2·s1 + s0
fb_clk              criquad to ctrl      Divider output through the slow cml2cmos converter
lock_clean          criquad to ctrl      High for reference cycles whose ref and fb edges find no pump pulse
==================  ===================  ===============================================================

1.3 Frequency plan
------------------

The divide ratio is N = 4M + S, with the 4/5 prescaler dividing by 5 for S of
the M program-counter cycles and by 4 for the rest. The five ratios are listed
below.

=====  =====  =====  ============  =============
N      M      S      DIVIDE        Output (GHz)
=====  =====  =====  ============  =============
12     3      0      0x18          3.00
13     3      1      0x19          3.25
14     3      2      0x1A          3.50
15     3      3      0x1B          3.75
16     4      0      0x20          4.00
=====  =====  =====  ============  =============

The ring covers the range in 32 bands. At tt the frequency at the hold level
runs from about 2.0 GHz (band 0) to 6.0 GHz (band 31) in steps of 2.6 to 3.9%,
and the control voltage tunes within each band over the window from 0.2 V to
vdd − 0.2 V. The band search picks the band at each start, so the corner and
the die decide which bands are used. clk_i and clk_ib are taken from ring stage
1 with opposite polarity, and clk_q and clk_qb from stage 3. Stage 2 drives the
divider through an SCL input buffer and stage 4 drives an identical dummy
buffer, so the four stages are equally loaded.

1.4 Modes of operation
----------------------

criquad_ctrl runs one state machine on ref_clk. Its states, the levels it
drives in each and their durations are listed below. The state number reads
back in STATUS[7:5].

=====  ===========  ==  =======  ====  ====  ==========================================
State  Name         en  div_clr  hold  lock  Duration
=====  ===========  ==  =======  ====  ====  ==========================================
0      reset        0   1        1     0     while rst_n is low and 3 edges after it rises
1      bias start   1   1        1     0     16 cycles (64 ns)
2      band search  1   0        1     0     6 steps of 68 cycles (1.632 µs)
3      trim         1   0        1     0     1 cycle
4      release      1   1        1     0     1 cycle
5      lock wait    1   0        1, 0  0     until lock, at most 256 cycles
6      locked       1   0        0     1     until loss of lock or restart
7      failed       1   0        1     0     until a restart is written
=====  ===========  ==  =======  ====  ====  ==========================================

Reset and bias start
   rst_n acts at once and is released through two ref_clk flops. In reset the
   bias is off, the divider is cleared and the pump is held. Bias start then
   enables the bias for 16 cycles with the divider still cleared, clears the fb
   counter, and loads band 16 (or BAND_SET with the band override) and the
   trim code.

Band search
   With vctrl held at the hold level and the pump off, each step sets a band,
   waits 4 cycles and counts fb over 64 reference cycles. The first five steps
   set band[4:0] from the MSB down and keep a bit while the count is below 64.
   The sixth step measures the other band of the pair that brackets the
   target, and the band whose count is nearer 64 is kept (the slower one on a
   tie). The fb count is a free-running 10-bit Gray counter read into the
   ref_clk domain at both ends of each window, so no window is lost and the
   ref side never waits on fb_clk.

Trim and release
   The trim state loads the pump code from the trim law of section 3.3 for the
   kept band and the running N. The release state pulses div_clr once more, so
   the divider restarts from a ref edge. hold falls one ref edge after div_clr,
   so the up pulse that the detector holds from the cleared cycle is ended by
   the first fb edge while the pump is still held. From reset release to loop
   release takes 429 cycles (1.716 µs).

Lock wait and locked
   lock is asserted after 32 consecutive clean cycles from lock_clean. In the
   locked state, lock is lost on the fourth unclean cycle within a block of 16,
   or when the fb count over 256 reference cycles is 254 or less or 258 or
   more. Loss of lock sets the sticky STATUS bit lost and restarts from bias
   start.

Calibration failure
   cal_fail is set when the kept count is off 64 by more than two, and the
   machine goes to the failed state. Where the search ends on band 0 with the
   count still above 64, or on band 31 with it still below, no band can come
   nearer and the band's window reaches further, so up to five counts are
   accepted there and the loop pulls in the rest. A lock wait that times out after 256
   cycles restarts from bias start. A second time-out with no lock in between
   sets lock_fail and goes to the failed state. In the failed state lock stays
   low and the pump stays held until a restart is written.

Warm start and overrides
   The CTRL register holds a band override and a trim override. With both set,
   bias start goes straight to release with BAND_SET and TRIM_SET, which serves
   a fast relock. With the band override alone the search is skipped and the
   trim law is applied to BAND_SET. With the trim override alone the search
   runs and TRIM_SET replaces the law. The override bits are read in bias
   start and in the trim state, so a change written at another time takes
   effect at the next restart.

Restart
   An accepted write of DIVIDE, a write of CTRL with bit 0 set, or a write of
   BAND_SET or TRIM_SET while its override is set restarts the machine from
   bias start in any state. A restart clears cal_fail and lock_fail.

2 Electrical characteristics
============================

Every figure in this section comes from the CI run on commit 05f35a9, in which
signoff ran every bench at the three corners. Figures marked schematic come
from the transistor netlists of spice/ with their junction areas and no
layout. Figures marked model come from the C++ loop model with the parameters
that the same bench measured on the schematic at that corner.

2.1 Operating corners
---------------------

The corners are defined as follows.

======  =======  ==========  ===========  ================  =======
Corner  Process  Supply (V)  Temperature  rscale, cscale    cwire
======  =======  ==========  ===========  ================  =======
tt      tt       0.700       25 °C        1.0               0.15 fF
ss      ss       0.665       105 °C       1.2               0.15 fF
ff      ff       0.735       0 °C         0.8               0.15 fF
======  =======  ==========  ===========  ================  =======

2.2 Specification rows
----------------------

The specification's electrical rows are met at every corner, as the table
below shows.

=========================================================  ==================  ========================  ========================  ========================  ====================================
Row                                                        Source              tt                        ss                        ff                        Limit
=========================================================  ==================  ========================  ========================  ========================  ====================================
Lowest frequency, band 0 at 0.2 V                          schematic, ring     1.799 GHz                 1.308 GHz                 2.739 GHz                 at most 3.0 GHz
Highest frequency, band 31 at vdd − 0.2 V                  schematic, ring     5.988 GHz                 4.333 GHz                 8.780 GHz                 at least 4.0 GHz
Least overlap of adjacent bands                            schematic, ring     80.2%                     74.2%                     82.7%                     at least 20%
Lock time, worst cold start                                model               1.996 µs (N = 12)         2.104 µs (N = 12)         1.960 µs (N = 12)         at most 2.5 µs
Least bandwidth after trim                                 model               10.19 MHz (band 10, 12)   8.91 MHz (band 25, 14)    8.92 MHz (band 1, 14)     at least 8 MHz
Greatest bandwidth after trim                              model               14.63 MHz (band 16, 12)   12.31 MHz (band 24, 12)   14.69 MHz (band 6, 13)    at most 16 MHz
Least phase margin                                         model               56.4° (band 16, 12)       56.7° (band 24, 12)       56.7° (band 6, 13)        at least 50°
Random jitter estimate, 1 to 100 MHz                       model               3.07 ps                   3.11 ps                   2.97 ps                   at most 5 ps (4 ps stretch)
Reference spur                                             schematic, spur     −68.2 dBc                 −64.5 dBc                 −65.7 dBc                 at most −32 dBc
Quadrature error, worst of 20 seeds at 3.0 and 4.0 GHz     schematic, quad     2.06°                     2.02°                     2.27°                     at most 3°
Power, whole loop and buffers at 4.0 GHz                   schematic, loop     6.63 mW                   5.12 mW                   9.55 mW                   at most 12 mW at tt (8 mW stretch)
Lock held on transistors (locked)                          schematic, loop     1                         1                         1                         1
Model against transistors (step_error_pct)                 model, schematic    15.17%                    13.57%                    14.90%                     at most 20%
=========================================================  ==================  ========================  ========================  ========================  ====================================

The bracket after a bandwidth or margin gives the band and N where it occurs.
Both stretch rows are met at tt. The random jitter is an estimate from the
ring's impulse sensitivity (24 charge kicks in one transient), its device noise
from .noise at 64 points of one cycle, the noise of its bias lines, and the
pump, filter resistor and reference noise, each shaped by its closed-loop
transfer. It is not the jitter of a transient, which carries no device noise.

2.3 Closed loop on transistors
------------------------------

The loop bench runs the whole transistor loop at N = 16 with criquad_ctrl in
the deck. The bench writes the band and trim overrides before the first
reference edge, so the logic takes the warm start and releases the divider and
the loop itself. Its further figures, from the schematic, are listed below.

=========================================================  ============  ============  ============  ===========
Figure                                                     tt            ss            ff            Limit
=========================================================  ============  ============  ============  ===========
Logic's lock after loop release                            144 ns        144 ns        152 ns
Start phase error at the first ref edge after hold falls   281.6 ps      220.7 ps      342.7 ps
Worst phase error over the last 32 reference cycles        3.4 ps        7.0 ps        1.4 ps        ±20 ps
Band and trim of the run                                   22, 3         31, 6         9, 2
=========================================================  ============  ============  ============  ===========

2.4 Loop model
--------------

The model bench runs 36 to 40 cold starts from a restart at each corner (every
N, four ring start phases, on the measured ring and with the target midway
between two bands), and computes bandwidth, margin and jitter at every band
whose window holds a target. Its further figures are listed below.

=========================================================  =======================  =======================  ======================  ==========================
Figure                                                     tt                       ss                       ff                      Limit
=========================================================  =======================  =======================  ======================  ==========================
Cold starts locked                                         40 of 40                 40 of 40                 36 of 36
Ring L(1 MHz) estimate                                     −78.78 dBc/Hz (band 22)  −79.51 dBc/Hz (band 31)  −79.53 dBc/Hz (band 9)  −79 dBc/Hz budget
Lock sampler window, bisected in 20 ps steps               ±60 ps                   ±60 ps                   ±40 ps
Pump mismatch, worst in the window                         0.41%                    0.46%                    0.63%                   ±5% (project row)
One cold start in the model                                22 ms                    28 ms                    28 ms
=========================================================  =======================  =======================  ======================  ==========================

2.5 Ring
--------

The ring bench biases the ring from cgm_bias and loads it as in criquad. It
measures all 32 bands at the window's ends and at the hold level, and the bands
that 3.0 to 4.0 GHz can select over five points of their window at 0.665 and
0.735 V. The drift hold takes the band that the search picks at 0.735 V and
0 °C with its worst count error, and requires it to hold the target inside the
window at 0.665 V and 105 °C, and the reverse. The search at the range ends
takes, at both supply ends and both temperature ends of the corner's process
and at the hold level there, the band whose count lies nearest 64 for 3.0 GHz
and for 4.0 GHz. That band must read inside what the search accepts at every
fb phase, and its window must hold the target at all four ends. Its further
figures, from the schematic, are listed below.

=========================================================  ===================  ===================  ===================  =============================
Figure                                                     tt                   ss                   ff                   Limit
=========================================================  ===================  ===================  ===================  =============================
Least reach about the hold-level frequency                 8.53%                6.27%                9.47%                at least 5.2% (project row)
Gain spread over the window, selectable bands              6.71%                6.50%                6.98%                at most 20% (project row)
Local gain of the selectable bands                         1.79 to 3.10 GHz/V   1.62 to 2.26 GHz/V   2.06 to 3.34 GHz/V
Supply pushing, 0.665 to 0.735 V at fixed vctrl            0.41%                0.50%                0.53%                at most 1% (project row)
Drift hold margin, both directions                         1.81%                2.29%                2.41%                at least 0 (project row)
Search at the range ends, least margin                     0.98 counts          1.10 counts          0.54 counts          at least 0 (project row)
Window of the kept end band beyond its target              1.70%                2.32%                2.66%                at least 0 (project row)
Differential swing                                         0.264 to 0.302 V     0.261 to 0.310 V     0.264 to 0.306 V     0.25 to 0.32 V (project rows)
Hold level                                                 0.333 V              0.314 V              0.345 V
=========================================================  ===================  ===================  ===================  =============================

At ff, 0.735 V and 105 °C band 0 counts 68.46 for 3.0 GHz at the hold level
of 0.359 V, and at ss, 0.665 V and 0 °C band 31 counts 62.45 for 4.0 GHz. Both
lie inside the five counts that an end band accepts (section 1.4), and band 0's
window there runs from 2.905 to 3.533 GHz. The two rows of the range ends come
from the CI run on 0af35df.

2.6 Reference spur
------------------

The spur bench runs ref_rx, the detector, the pump and the loop filter with
ref and fb entering through 100 ohm with 20 ps edges, fb through a copy of the
divider's output latch and loaded with the fb converter, at trim 15 and at the
vctrl of the ring's highest local gain. fb is placed at the static offset,
taken at the detector's inputs, where the net charge per reference cycle is
zero, and the spur is
20·log10(Kvco·V1/(2·fref)), with V1 the ripple at 250 MHz. Its further figures,
from the schematic, are listed below.

=========================================================  ======================  ======================  ======================
Figure                                                     tt                      ss                      ff
=========================================================  ======================  ======================  ======================
Ripple at 250 MHz                                          53.7 µV                 132.7 µV                48.7 µV
Highest gain, band 31                                      3.61 GHz/V at 0.313 V   2.27 GHz/V at 0.299 V   5.31 GHz/V at 0.326 V
Static phase offset at the detector's inputs               4.69 ps                 6.07 ps                 4.02 ps
=========================================================  ======================  ======================  ======================

The pump bench gives every pump transistor a threshold offset drawn from a
Gaussian of 25 mV/√nfin over 20 named seeds, reads the DC up and down currents
at trim 0, 8 and 15 over the vctrl window with the balance node held at its
idle level, and runs the spur deck with the pump of the worst seed. Its
figures, from the schematic, are listed below.

=========================================================  ======================  ======================  ======================  ===========================
Figure                                                     tt                      ss                      ff                      Limit
=========================================================  ======================  ======================  ======================  ===========================
Up/down mismatch, one sigma over 20 seeds                  1.005%                  1.367%                  1.131%                  at most 2.5% (project row)
Worst seed                                                 20, 2.50%               20, 2.84%               20, 3.02%
Spur at the worst seed                                     −67.3 dBc               −66.2 dBc               −63.2 dBc               at most −32 dBc (project row)
Static offset at the worst seed                            0.93 ps                 0.78 ps                 0.98 ps
Lock sampler window                                        ±59.6 ps                ±60.6 ps                ±39.8 ps
Detector slope ratio through zero                          1.301                   1.361                   1.291                   0.8 to 1.2 (project row)
=========================================================  ======================  ======================  ======================  ===========================

The detector slope ratio is open (section 2.9).

2.7 Quadrature
--------------

The quad bench runs the ring at 3.0 and 4.0 GHz with its four converters, each
into a kit BUFx4 and 2 fF, and gives every transistor of the ring, the
converters and the stage-2 and stage-4 buffers a threshold offset drawn from a
Gaussian of 25 mV/√nfin over 20 named seeds (NumPy's default_rng, seeds 1 to
20). It judges the four intervals between the rising edges of clk_i, clk_q,
clk_ib and clk_qb. Its further figures, from the schematic, are listed below.

=========================================================  ===============  ===============  ===============  ============
Figure                                                     tt               ss               ff               Budget
=========================================================  ===============  ===============  ===============  ============
Sigma of the widest interval                               0.86°            0.87°            0.93°            0.85°
Worst seed                                                 9 at 4.0 GHz     9 at 4.0 GHz     9 at 4.0 GHz
=========================================================  ===============  ===============  ===============  ============

2.8 Power by block
------------------

The power at tt splits by block as follows, averaged over the last 32
reference cycles of the loop bench on the schematic.

==================================  ==========
Block                               Power (mW)
==================================  ==========
ring_vco                            4.139
cml2cmos, clk_i                     0.455
cml2cmos, clk_ib                    0.455
cml2cmos, clk_q                     0.455
cml2cmos, clk_qb                    0.455
divider with its input buffer       0.288
pfd                                 0.118
charge_pump                         0.045
ref_rx                              0.056
cgm_bias                            0.053
scl_buffer (stage 4 dummy)          0.052
lock_sampler                        0.049
cml2cmos, fb_clk                    0.014
Total                               6.633
==================================  ==========

2.9 Rows not met
----------------

The rows below are open. Each gives its best figure and the run that made it.

Four rows listed open in earlier editions are closed. On commit a03f8c0 the bias bench found icp_ref·R1
within 0.90, 0.58 and 3.63% of its value at the corner's own temperature from 0 to 105 °C at tt, ss and
ff (row_icp_ref_r, at most 5%), and the divider_fmax bench found every N from 12 to 16 counting right at
1.26 times band 31 at the window top (row_divider_fmax), while ``make divider-fmax`` put the divider's
highest frequency at 22.3, 18.1 and 27.1 GHz (doc/divider_fmax.txt). The logic bench on commit 6213274
drops lock by the fb count alone, 257 reference edges after lock, with lock_clean held high and the ring
1.5% off (row_loss_by_count). The loop's start error is the one that criquad_ctrl's release leaves, as
the review record gives under DR6 (row_loop_start_phase).

=====================  ==================================================================================================================
Row                    Best figure and run
=====================  ==================================================================================================================
pfd_dead_zone          Detector slope ratio 1.301, 1.361 and 1.291 at tt, ss and ff against 0.8 to 1.2, CI run on 05f35a9. The
                       detector's up and dn widths move 1.26 to 1.29 ps for each ps of input offset with either pump, and the balanced
                       pump delivers its DC current for each ps of width where the previous pump delivered about 0.90 of it. Eleven
                       attempts on the pump and the detector are recorded (failure record entry 59). The loop's small-signal gain
                       near lock lies that much above the DC current that the model takes.
row_ring_noise         Ring L(1 MHz) of −78.78 dBc/Hz at tt (band 22) against the −79 dBc/Hz of the jitter budget, model bench of the CI
                       run on 944e7f7. The tuning mirrors set it, and three attempts are recorded. The random jitter row that this
                       budget serves is met.
row_quad_200_seeds     Worst of 200 seeds 3.27, 3.14 and 3.64° at tt, ss and ff, all at seed 163, with a sigma of 0.83 to 0.93°
                       (make quad-200 on commit 0d3c766, before the band plan was lowered 5%). The row on its 20 named seeds is met.
row_range_mismatch     Threshold mismatch moves the ring with a sigma of 3.66% at tt over 40 seeds, and over 200 seeds band 31 at ss
                       falls to 3.88 GHz (seed 140), so some slow dice at ss would miss 4.0 GHz. Three attempts on the tuning block
                       are recorded, and the third gives 1.88% with every ring row met at tt and ss, not yet through a whole
                       sign-off run (runs on commit 3ae5118, failure record entry 43). The range rows are judged without mismatch.
=====================  ==================================================================================================================

3 Register map
==============

The registers sit on an 8-bit port with a 4-bit address, clocked by ref_clk. A
write takes effect on the rising edge of ref_clk with reg_we high. Reads are
decoded from reg_addr without a clock, and unused bits read 0. The map is
listed below.

=======  ==========  ======  =================================================================  ==========
Address  Name        Access  Fields                                                             Reset
=======  ==========  ======  =================================================================  ==========
0        CTRL        rw      [0] restart, reads 0. [1] band override. [2] trim override         0x00
1        DIVIDE      rw      [2:0] S. [5:3] M                                                   0x20
2        BAND_SET    rw      [4:0] band used while the band override is set                     16
3        TRIM_SET    rw      [3:0] trim used while the trim override is set                     8
4        TRIM_BASE   rw      [3:0] base of the trim law                                         6
5        TRIM_SLOPE  rw      [7:0] slope of the trim law, two's complement, codes per 8 bands   1
6        OFFSET_12   rw      [4:0] band offset of the trim law for N = 12                       24
7        OFFSET_13   rw      [4:0] band offset for N = 13                                       20
8        OFFSET_14   rw      [4:0] band offset for N = 14                                       28
9        OFFSET_15   rw      [4:0] band offset for N = 15                                       25
10       OFFSET_16   rw      [4:0] band offset for N = 16                                       27
11       STATUS      r, w1c  [0] lock. [1] lost. [2] cal_fail. [3] lock_fail. [4] reg_error.    0x00
                             [7:5] state
12       BAND        r       [4:0] band in use                                                  16
13       TRIM        r       [3:0] trim in use                                                  8
14       COUNT       r       [7:0] fb count of the search, saturating at 255                    0
15       ID          r       [7:0] identification                                               0xC4
=======  ==========  ======  =================================================================  ==========

3.1 Control and divide ratio
----------------------------

CTRL bit 0 is a strobe. Writing it as 1 restarts the sequencer and it always
reads 0. Bits 1 and 2 are the overrides of section 1.4. DIVIDE is written
whole. A write is accepted only when N = 4M + S lies from 12 to 16
and S does not exceed M, which leaves exactly the five values of section 1.3.
Bits 7 and 6 of the written value are ignored. An accepted write changes
m_sel, s1 and s0 at once and restarts the sequencer.

A refused DIVIDE write keeps the running ratio, causes no restart and sets
reg_error. It is the only write that the block refuses. Writes to BAND_SET,
TRIM_SET and the trim law are always stored, with the bits above each field
dropped. A write of BAND_SET or TRIM_SET while its own override is set also
restarts the sequencer. Writes to BAND, TRIM, COUNT and ID are ignored.

3.2 Status
----------

lock and state follow the sequencer. cal_fail and lock_fail are set by the
sequencer and cleared only by a restart. lost is set on each loss of lock and
reg_error on each refused DIVIDE write. Each is cleared by writing 1 to its own
bit of STATUS, and a setting event wins over a clear in the same cycle. BAND
reads the band in use, which changes at each step of the search. COUNT reads
the fb count of the latest search step, and after the sixth step the count of
the kept band.

3.3 Trim law
------------

Unless the trim override is set, the pump code is loaded at bias start and in
the trim state as

   trim = clamp(TRIM_BASE + ((TRIM_SLOPE · (band − OFFSET(N))) >>> 3), 0, 15)

where the shift is arithmetic, so a negative product rounds toward minus
infinity, and OFFSET(N) is OFFSET_16 for N = 16 and OFFSET_12 + S otherwise.
The reset values of the law were fitted by ``make trim-law`` on the model
bench's parameters at tt, ss and ff recorded in tests/cases/.

4 Area
======

4.1 Control logic
-----------------

criquad_ctrl is laid out by the kit's OpenROAD flow scripts on asap7
(``flow/flow.py``), synthesised at the slow corner and timed after routing at
the slow and fast Liberty corners with a 5% derate. ref_clk is constrained at
250 MHz and fb_clk at 1370 ps, the fastest band at ff over N = 12. The table
below gives the figures of the flow bench in the CI run on commit 05f35a9.

====================================  ====================
Figure                                Value
====================================  ====================
Cells, taps and ties included         1971
Core area                             369.6 µm²
Die area                              497.8 µm²
Utilization                           61.8%
Routing, antenna and placement        0 violations
Worst setup slack (slow, fast)        0.721 ns, 1.068 ns
Worst hold slack (slow, fast)         0.048 ns, 0.021 ns
Run time                              17.1 CPU min, 19.5 min
====================================  ====================

The violation count is the detailed router's DRC with the antenna and
placement checks. No KLayout DRC or LVS of the logic's GDS is run, because the
flow's LVS fails as installed.

4.2 Analog estimate
-------------------

No analog block is drawn, so its area is an estimate from the netlists, not a
layout. ``benches/area.py`` walks the instance tree from criquad down to the
leaf cells, with rscale = cscale = 1, and takes the following assumptions:

- Each fin device occupies nfin gate sites of 27 nm by 54 nm, the fin pitch
  and gate pitch of the ASAP7 PDK Design Rule Manual (tables 3.3.1 and 3.4.1).
  The kit draws a 20 nm gate only, so a longer device counts ceil(l / 20 nm)
  gates in series.
- A layout factor of 3 on the gate sites covers dummy gates, diffusion breaks,
  wells, guard rings and local routing. The kit's INVx4 and BUFx4 cells cover
  2.5 times their gate sites.
- The kit has no resistor or capacitor device. Resistors are taken as a sheet
  of 1 kΩ per square, 0.1 µm wide on a 0.2 µm pitch (0.02 µm² per kΩ), and
  capacitors as MOM fingers at 2 fF/µm². Both densities are assumptions.
- The wire loads (cwire) are routing and count zero.

The table below was generated by ``build/venv/bin/python3 benches/area.py`` on
the netlists of commit 05f35a9.

========  ============  ====  ==========  =============  ========  =======  ======  =======  ===========
Instance  Cell          Fins  Gate sites  Devices (um2)  R (Mohm)  R (um2)  C (pF)  C (um2)  Total (um2)
========  ============  ====  ==========  =============  ========  =======  ======  =======  ===========
xbias     cgm_bias       657         899            3.9     8.548    171.0  10.710   5355.0       5529.9
xrx       ref_rx          48          64            0.3     0.207      4.2   0.020     10.0         14.4
xpfd      pfd            492         718            3.1     0.860     17.2   0.001      0.3         20.6
xlock     lock_sampler   163         226            1.0     1.104     22.1   0.001      0.3         23.4
xcp       charge_pump   2052        8570           37.5     9.551    191.0   2.400   1200.0       1428.5
xlf       loop_filter      0           0            0.0     0.034      0.7   8.093   4046.5       4047.2
xvco      ring_vco      4625        6374           27.9    37.307    746.1   2.593   1296.4       2070.5
xdiv      divider        548         784            3.4     2.021     40.4   0.000      0.0         43.9
xdummy    scl_buffer      20          28            0.1     0.008      0.2   0.000      0.0          0.3
xbuf_i    cml2cmos       234         234            1.0     0.100      2.0   0.030     15.0         18.0
xbuf_ib   cml2cmos       234         234            1.0     0.100      2.0   0.030     15.0         18.0
xbuf_q    cml2cmos       234         234            1.0     0.100      2.0   0.030     15.0         18.0
xbuf_qb   cml2cmos       234         234            1.0     0.100      2.0   0.030     15.0         18.0
xbuf_fb   cml2cmos        36          36            0.2     0.667     13.3   0.030     15.0         28.5
Total                   9577       18635           81.5    60.707   1214.1  23.967  11983.5      13279.2
========  ============  ====  ==========  =============  ========  =======  ======  =======  ===========

The analog estimate is about 0.0133 mm². The capacitors take 90% of it, chiefly
the bias filter capacitor Cflt (10 pF), the loop filter's C1 (7.9 pF) and the
pump's balance capacitor Cdump (2 pF), so
the estimate follows the assumed capacitor density almost in proportion. The
ring's resistors (37 MΩ in all, nearly all of it band-plate bias) take most of
the resistor area. With the routed core of the logic in section 4.1, the macro
comes to about 0.0136 mm² before its analog blocks are drawn.

5 Changes from the synthesizer followed
=======================================

criquad follows the subthreshold MICS synthesizer of *Subthreshold Frequency
Synthesis for Implantable Medical Devices* (T. Khan, master's thesis, Ryerson
University, 2010). That synthesizer is an integer-N charge-pump PLL for 402 to
405 MHz on a 130 nm CMOS process at 0.7 V, built around an SCL D-latch with
clear and preset. The table below gives, block by block, what the thesis did,
what criquad does and why. The cases named DR and SR are rows of the criquad
design review record, and the entries are those of the criquad design failures
record.

.. list-table::
   :header-rows: 1
   :widths: 12 29 29 30

   * - Block
     - Thesis
     - criquad
     - Reason
   * - Overall
     - 402 to 405 MHz with N = 2681 to 2699, the oscillator running at twice
       the output on a 300 kHz reference. Lock in 250 µs and 700 µW in
       simulation (sections 3.3, 4.5.1 and 4.5.2).
     - 3.0 to 4.0 GHz from 250 MHz, N = 12 to 16, on ASAP7 at 0.7 V. Lock
       within 2.5 µs of reset release and power under 12 mW at tt are
       required (section 2.2).
     - The specification sets the band, the reference, the lock time and
       the power.
   * - Oscillator
     - Current-reuse quadrature LC oscillator, a PMOS core stacked on an
       NMOS core with one bias current, a 24.61 nH spiral inductor, NMOS
       varactors and a fixed MIM capacitor for 398 to 410 MHz (sections 3.2
       and 4.2).
     - Four-stage differential CML ring with 32 switched-capacitor bands in a
       graded bank. vctrl drives a degenerated NMOS against vss whose current
       is added to the input tails and taken from the cross-coupled tails. I
       and Q come from stages 1 and 3.
     - Covering 3.0 to 4.0 GHz at corners whose ring delay spreads from 0.64
       to 1.44 needs bands (DR4, DR14). The kit has no inductor, varactor or
       capacitor device. The vss reference holds supply pushing under 1%
       (DR11).
   * - Latch
     - A two-stage SCL latch with sensing and latching pairs, a buffer stage
       fed back, and a set/reset pair enabled by EN = CLR xor PRE. PMOS loads
       with the bulk tied to the drain give high resistance at a few µA in
       weak inversion (section 3.3.1).
     - One-stage SCL latch with track, hold and clock pairs. Clear and preset
       devices on the tail node are four times as wide as the clock device
       and 30 nm long. Resistor loads give 0.28 V of swing. The fast class
       runs 20 µA units on vbn_fast, the slow class 10 µA units on vbn_slow.
     - Clear and preset act without an enable gate, so div_clr reaches every
       latch directly (DR6). The prescaler must toggle above 1.1 times the
       ring's highest frequency. The 30 nm length cuts the idle leakage that
       pulled the swing down at ss (entry 7).
   * - Prescaler and counters
     - 32/33 prescaler of latches without clear, a 7-bit pulse counter and a
       6-bit swallow counter, both down counters with reload (sections 3.3
       and 4.3).
     - 4/5 prescaler of three flip-flops on the fast class. A two-flip-flop
       program counter (M = 3 or 4) whose state also decodes the swallow
       control, mc = s0·b + s1·(not b). Every latch is cleared by div_clr.
     - Five ratios need no down counters. A known start state lets the
       logic release the divider from a ref edge (DR6, DR15). The stage-2
       input buffer is matched by a dummy on stage 4 for quadrature (DR7).
   * - PFD
     - Two flip-flops of the proposed latch with CLR at the supply and PRE at
       ground, reset by an SCL AND/NAND gate on EN (section 3.4).
     - Two master-slave flip-flops of the same latch with both latches
       cleared. The reset runs from an SCL AND gate through a 4-unit buffer,
       and 0.3 fF hold-back capacitors set a reset overlap of 40 to 100 ps.
       The masters have two units.
     - The delayed reset removes the dead zone. With the junction areas a
       one-unit master was not cleared at ss and the detector stuck with up
       asserted (entry 39).
   * - Pump
     - A modified low-voltage pump. Each side is a differential pair with a
       mirror load and a diode load, with a wide-swing mirror and a pull-up
       that shuts the mirror. Iup = Idn = 1 µA (sections 3.4 and 4.4).
     - A 160-fin PMOS source and a 152-fin NMOS sink at 80 nm in weak
       inversion are steered by 120-fin slvt pairs through source followers.
       The idle side of each pair drains into a 2 pF node that a pmos pair
       holds at cp_out by trimming the down current against the up current.
       Replica branches (96 fins at 160 nm) give each reference the drain
       voltage of its source. A 4-bit resistor DAC sets 16 codes from
       icp_ref. hold stops the DAC and ties cp_out to an 8x copy of icp_ref
       in a resistor of the filter's type.
     - The trim holds 8 to 16 MHz across bands, N and corners (DR10, DR16).
       The followers give the steering pairs headroom from SCL levels, and
       the replicas keep the systematic mismatch under 5% (entries 9 and
       10). Threshold mismatch put some 14% one sigma on up/down before the
       balance loop (DR21, entries 54 and 57). The search needs a hold level
       referenced to vss (DR13).
   * - Filter
     - Third-order passive filter with C2 about a tenth of C1 (sections
       2.3.2 and 3.4).
     - R1 9.2 kΩ, C1 7.9 pF, C2 160 fF, R3 25 kΩ and C3 40 fF with the
       parasitics counted. C1/C2 is about 50, the zero lies near fc/5 and the
       R3C3 pole near 15 fc.
     - With half a reference period of sampling delay, a ratio of 15 gave
       43.8° of margin at tt (DR1).
   * - Bias
     - Bias voltages applied off chip, one shared bias for every logic
       circuit because of the pad count (section 4.5.2).
     - On-chip constant-gm reference in weak inversion with enable and
       start-up. vbn_fast is filtered by 1.5 MΩ and 10 pF and charged by a
       16x copy at start. vbn_slow serves the slow latches. icp_ref is PTAT
       plus CTAT.
     - A macro has no bias pins. icp_ref·R must hold over temperature for the
       bandwidth (DR2). The unfiltered bias set the ring's phase noise
       (entry 23).
   * - Output buffers
     - The four oscillator outputs go to probe pads through buffers on a
       supply of their own (section 4.2.2).
     - Five cml2cmos converters, each an inverter AC-coupled through 30 fF
       and held at its own threshold, with a wide slvt first inverter. The
       clocks drive a kit BUFx4 and 2 fF. fb_clk uses a small, slow variant.
     - The PHY takes CMOS clocks. The output crosses at the mean of the ring
       node whatever its common mode, and the wide first inverter cuts the
       offset under mismatch (entry 42).
   * - Calibration
     - None. A fixed MIM capacitor places the single tuning curve on the
       band, and the measured range came out narrower than designed (sections
       4.2 and 4.2.2).
     - Band search in criquad_ctrl at the hold level: five binary steps and a
       neighbour step, each counting fb over 64 reference cycles, then the
       pump trim law from band and N.
     - No single band reaches 3.0 to 4.0 GHz at every corner, and lock must
       follow within 2.5 µs of reset release (DR3, DR15, SR3).
   * - Lock detection
     - None. Lock is read from the control voltage of a simulation (section
       4.5.1).
     - The SCL lock sampler marks cycles whose ref and fb edges find no pump
       pulse. The logic asserts lock after 32 clean cycles and detects loss
       of lock and a lock-wait time-out.
     - Lock on equal frequency counts would be asserted at up to 3% error,
       and a strobe after ref read a leading fb as clean (DR5, SR2).

6 Sign-off
==========

6.1 Wire loads doubled
----------------------

On ASAP7 nothing analog is drawn, so doubled wire loads stand in for the
layout. ``make wire-study`` ran the ring, spur and quad benches at tt, ss and ff
with every net's wire load at 0.15 fF and at 0.3 fF, outside CI, on commit
bbec9f9 with only the pending list changed in the tree (the last spur runs on
bee4a9a, which changes only the quad bench's band search). The figures that the
specification names move as shown below, all on the schematic, from the record
that the run wrote (doc/wire_study.txt).

=========================================  ===================  ===================  ===================
Figure, 0.15 to 0.3 fF                     tt                   ss                   ff
=========================================  ===================  ===================  ===================
Lowest frequency                           1.799 to 1.798 GHz   1.308 to 1.308 GHz   2.739 to 2.738 GHz
Highest frequency                          5.987 to 5.907 GHz   4.333 to 4.280 GHz   8.780 to 8.658 GHz
Band overlap                               80.2 to 79.2%        74.2 to 73.1%        82.7 to 81.7%
Reference spur                             −46.9 to −46.9 dBc   −52.5 to −52.5 dBc   −57.2 to −56.7 dBc
Quadrature error                           2.06 to 2.12°        2.02 to 2.05°        2.27 to 2.37°
=========================================  ===================  ===================  ===================

The doubled wires cost the fastest band 1.2 to 1.4% of frequency and the
overlap about one point. They move the spur by 0.5 dB or less and the
quadrature error by 0.1° or less, and every figure stays within its limit.

6.2 Corner crossings
--------------------

Every bench of the sign-off run ran once at four crossings of the
specification's ranges, outside CI, with ``make crossings`` and
``make crossings-loop``. The crossings are ss at 0.665 V and 0 °C (ss_cold), ff
at 0.665 V and 105 °C (ff_hot_low), ss with R and C at 0.8 (ss_rc_low) and ff
with R and C at 1.2 (ff_rc_high). Every run was made on commit 2dc4480 and
recorded in
doc/crossings.txt and doc/crossings_loop.txt. ff at 0.735 V and 105 °C
(ff_hot_high) joined them after the band search failed there. Only its ring
and model benches have run, on commit 8903223, recorded in
doc/crossings_ff_hot_high.txt. The model and loop rows at each crossing are
listed below, all from the schematic.

=========================================  ============  ============  ============  ==============  ==============  ====================
Row                                        ss_cold       ff_hot_low    ff_hot_high   ss_rc_low       ff_rc_high      Limit
=========================================  ============  ============  ============  ==============  ==============  ====================
Lock time, model                           2.10 µs       1.97 µs       2.05 µs       bench stopped   2.08 µs         at most 2.5 µs
Least bandwidth, model                     10.55 MHz     8.05 MHz      7.98 MHz      bench stopped   7.10 MHz        at least 8 MHz
Greatest bandwidth, model                  15.85 MHz     11.79 MHz     11.35 MHz     bench stopped   15.04 MHz       at most 16 MHz
Least phase margin, model                  51.1°         56.0°         55.8°         bench stopped   52.5°           at least 50°
Random jitter estimate, model              3.31 ps       2.89 ps       2.74 ps       bench stopped   3.88 ps         at most 5 ps
Transistor loop locked                     locked        locked        not run       bench stopped   locked          locked
Model against transistors                  5.05%         2.34%         not run       bench stopped   8.01%           at most 20%
Power at 4.0 GHz, loop                     4.41 mW       8.57 mW       not run       bench stopped   7.19 mW         at most 12 mW at tt
=========================================  ============  ============  ============  ==============  ==============  ====================

The misses at the crossings are listed below. Each stands in
``signoff/pending`` with a first analysis of its cause.

===========  ================  =====================================  ==================================================
Crossing     Bench             Row or failure                         Figure
===========  ================  =====================================  ==================================================
ss_rc_low    divider           divider_clear                          35 of 35 start states count wrong
ss_rc_low    pfd               pfd_reset, pfd_dead_zone               −99.4 ps, slope ratio 0.158
ss_rc_low    lock_sampler      lock_sampler_reads                     3 of 7 cases read wrong
ss_rc_low    spur              bench stopped                          the charge falls as fb lags more
ss_rc_low    model, loop       bench stopped                          the divider's delay moves by 84 and 181 ps
ss_rc_low    ring              row_band_reach, row_ring_swing_low     4.65%, 0.211 V
ss_cold      ring              row_ring_swing_low                     0.248 V
ff_hot_low   pfd               pfd_dead_zone                          slope ratio 1.215
ff_rc_high   ring              row_kvco_ratio, row_drift_hold         34.1% on band 31, −1.32% on band 30
ff_rc_high   bias              row_icp_ref_r                          6.09% from 0 to 105 °C
ff_rc_high   model             bandwidth_low                          7.10 MHz
ss_cold      divider           divider_clear                          2 of 35 runs find no operating point
ff_hot_high  ring              row_ring_swing_high                    0.3245 V
ff_hot_high  model             bandwidth_low                          7.98 MHz on band 0 at N = 14
===========  ================  =====================================  ==================================================

The passives against the transistors are the hard crossings. With R and C at
0.8 on ss silicon every block built of the SCL latch fails, because the
latch's held swing falls with its load resistor while the tail current from
cgm_bias rises less than 1/R, and the ring's swing falls to 0.211 V as well.
The detector's slope ratio at ff_hot_low follows from the slow fb edge of the
failure record, entry 49. The quadrature error met its row at every crossing,
at 2.67° at worst (ss_rc_low). At ff_hot_high every cold start of the model
locks, the worst in 2.05 µs at N = 12 on band 0, which the search keeps with
its end limit. The least bandwidth there is band 0 at N = 14, which the model
judges because its window holds 3.5 GHz, although the search keeps band 3.
Below the vctrl window the idle pump sources up to 32 µA into cp_out there
(failure record, entry 62).

6.3 Verdict
-----------

The sign-off run of the CI run on commit 05f35a9, which this datasheet cites,
met 33 of its 34 rows at tt, ss and ff, with the flow bench's figures of
section 4.1, and ended SIGNOFF OPEN: the detector's slope ratio
(pfd_dead_zone) fails on the balanced pump and is listed (section 2.9). The
CI run on 944e7f7, on the previous pump, met all 32 of its rows and ended
SIGNOFF PASS. The logic bench reported 0 failures in 120 cases
around the model (0 in 138 in the CI run on 0af35df, with the end-band cases of
the search), and the Icarus reset test found no unknown or wrong output
bit after 36 resets. Each of the four planted faults failed its row: the loop
filter's C1 typed ten times small (phase_margin), lock declared after 3 clean
cycles (the logic bench), the pump's hold resistor tied to cp_out
(reference_spur) and the fb clock period typed as 137 ps in place of 1370 ps
(logic_setup_slack). The run took 460 CPU minutes against the bound of 200
(README section 2.10), with the machine to itself. The CI run on 0af35df,
which adds the search's end limit and the two rows of the range ends, also
ended SIGNOFF OPEN on pfd_dead_zone alone, with 35 of 36 rows met and the four
faults caught, in 72.7 minutes and 406 CPU minutes.

The project's own open items below are not judged by the sign-off. Each stays
open until it is met, or until three recorded attempts show it out of reach.

===============================  =========================================================================================
Pending item                     State
===============================  =========================================================================================
corner_crossings                 The misses of section 6.2, each with a first analysis of its cause
ci_cpu_minutes                   The bound of 200 CPU minutes and the aim of 30 minutes, missed by the CI run on 05f35a9
                                 (460 CPU minutes, 85.1 minutes) and the CI run on 0af35df (406 CPU minutes, 72.7
                                 minutes); the divider bench costs about 3 CPU minutes a corner more
row_ring_noise                   Section 2.9
row_quad_200_seeds               Section 2.9
row_range_mismatch               Section 2.9
row_latch_swing and others       The review's findings at the corners that are not built yet, and the 2.0 GHz mode, as
                                 ``signoff/pending`` lists them
===============================  =========================================================================================
