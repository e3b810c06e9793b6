..
   ----------------------------------------------------------------------------
   design_review.rst  Review findings of the criquad plan and their cover
   ----------------------------------------------------------------------------

=============================
criquad design review record
=============================

1 Findings of the plan review
=============================

The plan was reviewed before design work by working concrete cases through it.
The table below gives each finding with its failing case, its severity, the fix
that was taken into the design, and the test or run that covers it. Where the
covering part is not built yet, the finding is listed in ``signoff/pending``
and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - With C1/C2 = 15, the R3C3 pole at 5 fc and half a reference period of
       sampling delay, the margin is 43.8 degrees at tt and 29 to 35 degrees
       at ss, so every corner misses the phase margin row.
     - high
     - C1/C2 near 50, the zero near fc/5 and the R3C3 pole near 15 fc
       (R1 9.2 kOhm, C1 7.9 pF, C2 160 fF, R3 25 kOhm, C3 40 fF, parasitics
       included), built into ``loop_filter``.
     - Model bench pm_min_deg over every band and N at tt, ss and ff (row
       phase_margin), with the sampling delay, the R3C3 pole and the
       measured divider delay in the open-loop gain. The unit test
       ``test_loop_gain`` rebuilds the old filter from its ratios and gets
       43.8 degrees at 10.2 MHz against the closed form.
   * - DR2
     - A plain constant-gm reference lets Icp·R1 grow 1.27 to 1.38 times from
       0 to 105 °C, which a band-only trim cannot see, so bw_max reaches
       17.4 MHz at ss.
     - high
     - icp_ref is PTAT plus CTAT through the filter's resistor type, within
       ±5% over temperature.
     - The model bench takes the pump current of every trim code and the
       filter values at each corner, and prints icp_ref·R1 (icp_r_v); the
       bandwidth rows hold at tt, ss and ff. The bias bench takes icp_ref·R1
       from 0 to 105 °C against its value at the corner's own temperature
       (row_icp_ref_r, at most 5%), 0.90, 0.58 and 3.63% at tt, ss and ff
       on commit a03f8c0.
   * - DR3
     - A five-step search ends on one side of the target, so at ss a binary
       bank leaves the band 4.2 to 6.3% off while a band reaches only ±3%.
     - high
     - Sixth search step against the neighbour, a graded bank with steps near
       3.2%, every band reaching ±5.2% about its frequency at the hold level,
       and a degenerated V-to-I stage for a flat Kvco.
     - criquad_ctrl runs the five binary steps and the neighbour step. The
       logic bench cases ``midway_*``, ``near_lower_*``, ``near_upper_*`` and
       ``on_band_*`` put the target midway, 1.5% from a band and on a band
       with the fb start phase swept (row logic_bench). The ring bench at tt,
       ss and ff gives each band's reach (row_band_reach, at least 5.2%) and
       the gain spread over the window (row_kvco_ratio, at most 20%).
   * - DR4
     - Band loads are capacitors, scaled by cscale 0.8 at ff, so a slowest
       band of 2.4 GHz at tt reaches only 3.23 GHz at ff.
     - high
     - The typical span is set from each end's worst corner (about 2.0 to
       6.0 GHz at the hold level at tt), and the reach closes the corners.
     - Ring bench at tt, ss and ff, with the wire loads as given and doubled
       (rows range_low, range_high, band_overlap and their wire2x rows), and
       at the four crossings, among them ss with R and C at 0.8 and ff with
       1.2 (``make crossings``, doc/crossings.txt).
   * - DR5
     - Lock on two equal frequency counts asserts lock at up to 3% frequency
       error, loss of lock needs 6.25%, lock wait has no time-out, and a stale
       count survives a restart.
     - high
     - Lock on phase from lock_clean (32 clean cycles), loss of lock on
       fb − ref or unclean cycles, a lock-wait time-out, fb-domain resets.
     - lock_sampler bench (row lock_sampler_reads at every corner). Logic
       bench cases ``pinned_0p8pct`` (lock stays low), ``drift_step_0p8pct``
       (loss of lock within one window), ``write_divide_same`` in mid-search,
       ``lock_wait_timeout`` and ``fb_stopped`` (row logic_bench). The Icarus
       reset test drops rst_n in every state with fb_clk running and still
       (row logic_reset). With lock_clean held high and the ring pinned 1.5%
       off, the count alone drops lock 257 ref edges after lock in
       ``count_loss_slow_1p5pct`` and ``count_loss_fast_1p5pct``, and lock
       holds on target in ``count_held_on_target`` (logic bench on 6213274).
   * - DR6
     - The divider had no clear, so the first fb edge lands anywhere in 0 to
       4 ns and unused states can persist.
     - high
     - div_clr reaches every prescaler and counter latch through its clear or
       preset. In the loop deck criquad_ctrl releases div_clr itself, so the
       first fb edge lands where the release and the divider delay put it,
       254.7, 206.7 and 299.9 ps after a ref edge at tt, ss and ff (CI run on
       39101df), in place of the plan's 200 ps. The model starts from that
       measured error, and model_agreement is judged over it, so a fixed
       200 ps would test the same response and no reference step was built.
     - Divider bench from each unused state and from random start values for
       N = 12 to 16 at every corner (row divider_clear); the loop bench prints
       the start error (start_phase_error_ps) and the phase error at the first
       three ref edges.
   * - DR7
     - 1.0 degree rms from the ring and 0.6 from the buffers fails the worst of
       20 seeds at a corner with a chance of 18 to 50%.
     - medium
     - 0.85 degree rms in all, matched loads on stages 2 and 4 (divider input
       buffer and an identical dummy), converters resized for 57.3·σVos/A,
       intervals judged between rising edges.
     - Quad bench at tt, ss and ff: 20 named seeds at 3.0 and 4.0 GHz with a
       threshold offset on every device of the ring, the converters and the
       stage-2 and stage-4 buffers (rows quadrature_error and
       quadrature_error_wire2x). ``make quad-200`` runs 200 seeds and records
       doc/quad_200_seeds.txt.
   * - DR8
     - The jitter integral through a 50 degree loop is F·a/fc with F of 4.3 to
       5.6, so the planned ring gave 4.5 to 5.2 ps; the power table missed the
       PFD latches, the counters, the fb buffer and the dummy.
     - high
     - Ring budget of −79 dBc/Hz at 1 MHz with flicker, a slow tail bias for
       the counters, PFD and lock sampler, a 9.4 mW table.
     - Loop bench prints power_mw with the split by block. The unit test
       ``test_jitter`` integrates a/f² alone and through a first-order
       high-pass against closed forms, tight enough to catch a factor of 2.
       The model bench estimates the ring from 24 charge kicks and .noise at
       64 points of one cycle, adds the pump, filter and reference, and
       prints rj_ps with its split at tt, ss and ff (row random_jitter).
   * - DR9
     - The 20-minute loop run was unmeasured and the loop bench reran every
       block bench, so 30 minutes of CI could not hold.
     - medium
     - The tt loop is timed first. The loop bench characterises only what its
       run needs (band, vctrl, pump trim) and runs 300 ns.
     - Loop bench prints cpu_minutes, loop_minutes and time points a second.
       With the logic in the deck it took 24.5 to 25.8 CPU minutes a corner
       at 76 to 77 points a second (CI run on 594df21), so the whole loop
       runs at every corner.
   * - DR10
     - At one corner N = 12 and N = 16 land about eleven band codes apart, so
       a trim law in the band code alone mistakes the divide ratio for the
       corner.
     - medium
     - trim = base + slope·(band − offset(N))/8, with five offsets set by the
       model.
     - The model bench runs cold starts at all five N at tt, ss and ff and
       prints the final band and vctrl of each. The trim law's base, slope
       and five offsets are fitted over the three corners' recorded
       parameters by ``make trim-law`` and are the registers' reset values.

2 Findings of the second review
===============================

A second reading of the plan and the specification gave four more cases. Each
was checked with the shortest run that shows it, where its part exists. The
table below keeps the cases that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - SR1
     - The search may end 3.4% from the target at ss and a band only has to
       reach ±4%, so 0.6% is left to follow temperature and supply with the
       band frozen. The ring bench at tt, band 21 and vctrl 0.35 V, moved
       −0.8% from 0 to 105 °C and −3.2% from 0.665 to 0.735 V.
     - high
     - The tuning is referenced to vss, the hold level is referenced to vss
       and centred at the lowest supply, and every band reaches ±5.2%.
     - Ring bench row_drift_hold at tt, ss and ff: the band that the search
       picks at 0.735 V and 0 °C with the worst search error must hold the
       target inside the window at 0.665 V and 105 °C, and the reverse, each
       at the hold level that the pump makes there.
   * - SR2
     - A cycle counted as clean when up and dn ended before one strobe after
       ref, so a feedback edge that leads the reference by 1 ns read as clean
       and lock could be asserted 240 ps off.
     - high
     - lock_sampler samples idle (neither up nor dn high), delayed by one
       loaded gate, at the ref edge and at the fb edge, and a cycle is clean
       only if it reads idle at both: a pulse that began some 40 to 80 ps
       before either edge makes the cycle unclean, whatever the reset width.
     - lock_sampler bench: fb leading and lagging by 0, 20, 100 and 1000 ps,
       row lock_sampler_reads at every corner.
   * - SR3
     - With bands 3.6% apart and the target midway, true counts of 62.9 and
       65.1 can read 62 and 66, so the better band is off by two and cal_fail
       holds a loop that would lock.
     - medium
     - cal_fail is set only when the kept count is off by more than two, and
       the lock-wait time-out catches the rest.
     - Logic bench cases ``midway_n12_phase0`` to ``midway_n16_phase7``, eight
       fb start phases with the target midway between two bands, on the
       recorded tt parameters and on a stressed set with 3.6% band steps
       (row logic_bench).
   * - SR4
     - The 8.2 to 13.8 MHz bandwidth budget counts only the trim residual. A
       ±20% gain change over the vctrl window, which the trim cannot see,
       gives 6.6 to 16.5 MHz.
     - medium
     - The model computes bandwidth and margin with the lowest and the
       highest local gain of each band's window, from band curves measured
       at five vctrl points on every band that the window of N = 12 to 16
       holds.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin at tt,
       ss and ff.

3 Findings of the review of the first cut
=========================================

After the first transistor loop locked at tt, ss and ff, its netlists,
benches and waveforms were read and the loop bench was run at further points
of the specification's ranges. The table below gives the cases that this
showed and where each stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR11
     - The ring's V-to-I stage is referenced to vdd while the filter holds
       vctrl against vss, so band 21 at tt moves −3.2% over the supply range
       at fixed vctrl.
     - high
     - vctrl drives a degenerated NMOS against vss, whose current is added to
       the input tails and taken from the cross-coupled tails, so the loop's
       sign is kept.
     - Ring bench row_supply_pushing (at most 1% from 0.665 to 0.735 V at the
       hold level, on the selectable bands) at tt, ss and ff.
   * - DR12
     - ring_tb biased the ring from an ideal 20 µA with capacitor loads, and
       the loop's ring ran 1.8% fast at tt and 7 to 12% fast at two
       crossings.
     - high
     - ring_tb, the ring bench, the pump grid, the spur and the PFD benches
       bias their blocks from cgm_bias and load them as in criquad.
     - Loop bench at tt, ss and ff (the ring bench's vctrl against the loop
       deck's, printed as ring_bench_offset_mv and loop_deck_ghz_at_ring_vctrl),
       and the loop bench at the four crossings, outside CI
       (``make crossings-loop``, doc/crossings_loop.txt, runs on commit
       2dc4480). The loop locks at ss_cold, ff_hot_low and ff_rc_high and
       stops at ss_rc_low, where the divider's delay moves by 181 ps with
       the ring period, so that crossing stays open in ``signoff/pending``
       (corner_crossings).
   * - DR13
     - The search holds vctrl at vdd/2 while the tuning follows vss, leaving
       3.9% of reach against the 5.2% that search error and drift need.
     - high
     - charge_pump holds vctrl at an 8x copy of icp_ref in a resistor of the
       filter's type, referenced to vss and about 0.33 V at every corner.
     - Ring bench row_drift_hold at tt, ss and ff, with the hold level read
       from the pump at each supply and temperature extreme (hold_tb).
   * - DR14
     - A tt floor of 2.2 GHz loses 3.0 GHz at ff.
     - high
     - The floor stays near 2.1 GHz at the hold level at tt, and each band's
       reach closes the corners.
     - Ring bench rows range_low and range_high at tt, ss and ff and at the
       crossings; model bench lock_time at every N at ff.
   * - DR15
     - A discarded first count and seven handshakes bring the lock time to
       2.53 to 2.57 µs.
     - high
     - The fb count is a free-running Gray counter read at both ends of each
       window, so no window is thrown away and no handshake adds to a step.
       At loop release div_clr is pulsed and released from a ref edge, and
       hold falls one edge later.
     - Model bench lock_time_us at every N with four ring start phases, on
       the measured ring and with the target midway between two bands, at
       tt, ss and ff (row lock_time).
   * - DR16
     - With icp_ref·R constant the trim range does not hold bandwidth at ff
       with the window's high-gain end.
     - medium
     - The pump's 16 codes now run from 29.6 to 88.2 µA at tt (Icp·R1 0.27 to
       0.81 V), centred on the ring's gain, and the trim law is refitted over
       the corners with each band's lowest and highest gain.
     - Model bench bw_min_mhz and bw_max_mhz at tt, ss and ff.
   * - DR17
     - Full sweeps on every bench and a model-row fault reach about 380 CPU
       minutes.
     - medium
     - Pushing, drift hold and gain are judged on the selectable bands only,
       the model bench measures every band once at the hold level and the
       selectable bands over the window, and the full sweeps are make
       targets (``make ring-sweep``, ``make quad-200``) whose results are
       recorded in doc/ring_sweep.txt and doc/quad_200_seeds.txt.
     - Every bench prints cpu_minutes. The README records the CI run's
       minutes and CPU minutes, with ngspice's time points and iterations of
       the benches whose work changed. The CI run on commit 39101df took 261
       CPU minutes against 200. The doubled-wire runs have since left the
       sign-off run for ``make wire-study``. The CI run on 05f35a9 took
       460 CPU minutes, so the bound stays open in ``signoff/pending``
       (ci_cpu_minutes).

4 Findings of the review at the corners
=======================================

After the self-calibrating loop passed its sign-off run at tt, ss and ff,
the netlists, benches, logic, model and documents were read again and short
runs were made at the crossings. The table below gives the cases found and
where each stands. The plan's revision for the 2.0 GHz mode was reviewed in
the same way, and its cases follow in the same table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR18
     - The divider, lock sampler, prescaler and shifter decks biased their
       blocks from ideal sources, the detector decks drove ref_rx from ideal
       pulses and took fb from a second ref_rx, and fb carried 4 fF. At
       ss_rc_low the divider counted 2.87 a period on the ideal bias and
       16.00 on cgm_bias.
     - high
     - Every block bench biases its block from cgm_bias, drives clocks and
       logic inputs through 100 ohm with 20 ps edges, takes fb from the
       divider or a copy of its output latch, and loads fb with the pfd,
       the lock sampler and the fb converter (doc/failures.md 48).
     - divider, divider_fmax, pfd, lock_sampler and spur benches at tt, ss
       and ff in the sign-off run, and every bench at the four crossings
       (``make crossings``, doc/crossings.txt).
   * - DR19
     - The divider latch's held swing falls to 0.187 V at ss_rc_low, its
       tail is compressed and the unused clear and preset inputs leak.
     - medium
     - Not yet fixed. The divider still counts wrong from every start state
       at ss_rc_low on the bench of DR18 (doc/failures.md 46).
     - divider bench at the crossings; open in ``signoff/pending``
       (corner_crossings, row_latch_swing).
   * - DR20
     - The ring's swing falls to 0.211 V at ss_rc_low and 0.248 V at
       ss_cold, and its slvt tail copies an lvt diode.
     - medium
     - Not yet fixed.
     - Ring bench row_ring_swing_low at the corners and crossings; open in
       ``signoff/pending`` (corner_crossings).
   * - DR21
     - The pump's mirrors run in weak inversion from 8-fin references, so
       threshold mismatch gives some 20% one sigma of up/down mismatch.
     - high
     - An idle balance loop trims the down current against the up current
       of the output devices themselves: the dump switches drain into a
       2 pF node that a pmos pair holds at cp_out. The switches (120 fins)
       and the reference replicas (96 fins at 160 nm) are sized for their
       offsets (doc/failures.md 54, 57 to 59).
     - Pump bench at tt, ss and ff in the sign-off run: row_pump_sigma,
       one sigma over 20 named seeds, and row_spur_mismatch, the spur at
       the worst seed. In the CI run on 05f35a9: 1.005, 1.367 and 1.131%
       one sigma at tt, ss and ff, and −67.3, −66.2 and −63.2 dBc at the
       worst seed. The detector slope that the balanced pump exposes
       (pfd_dead_zone) is open in ``signoff/pending``.
   * - DR22
     - The band-keyed trim law had never run at the crossings, where the
       bandwidth can leave its window, and the model bench stopped at one
       crossing on the divider.
     - high
     - The model bench runs at the four crossings (``make crossings``);
       its misses are listed with their figures.
     - Model bench at the four crossings, doc/crossings.txt. Every row is
       met at ss_cold and ff_hot_low; at ff_rc_high the least bandwidth is
       7.10 MHz against 8, and at ss_rc_low the bench stops on the divider
       (DR19). Both are open in ``signoff/pending`` (corner_crossings).
   * - DR23
     - The loop bench judges lock after a fixed 300 ns, so a loop still on
       its R1·C1 tail passes.
     - medium
     - Not yet built.
     - Loop bench settle_ps at each corner; open in ``signoff/pending``
       (row_loop_settle).
   * - DR24
     - The spur bench takes the highest gain from bands 30 and 31 alone.
     - medium
     - The spur bench measures all 32 bands at five even points of the
       window and takes the steepest segment of any band
       (``ring.highest_gain``); band 31 is the steepest at tt, ss and ff.
     - Spur bench at tt, ss and ff in the sign-off run; unit tests of the
       selection in rising and falling band order, with the peak on a low
       band, and of swapped or incomplete tables (tests/test_ring.py).
   * - DR25
     - The loop and model benches divide the detector's charge at trim 8 by
       another trim's current, take pump noise at trim 8, and fall back to a
       20 ps lock window without a run.
     - medium
     - The detector, the lock window and the pump noise are measured at the
       trims of the model's loop points (the loop bench at its own trim and
       vctrl), and the 20 ps end of the lock window is simulated; a
       missing measurement stops the bench. The dead zone stays at zero at
       tt, because the charge slope exceeds the DC current by 10 to 11% at
       the trims in use (doc/failures.md 56).
     - Model and loop benches at tt, ss and ff in the sign-off run; unit
       tests of the dead-zone path, the pump noise at the used trim, the
       simulated lock-window end and the reference noise floor
       (tests/test_blocks.py, tests/test_noise.py, tests/test_pll.py).
   * - DR26
     - The first search window reads one count low, and unclean cycles are
       counted in fixed blocks of 16.
     - low
     - Not yet built.
     - Logic bench cases with fb on target at step 0 and unclean cycles
       across a block; open in ``signoff/pending`` (row_logic_edges).
   * - DR27 to DR30
     - The 2.0 GHz mode's quadrature follows its clock's duty cycle, a
       multiplexer before each converter adds offsets, switching the
       unselected pair steps the ring, and the mode's benches cost about 40
       CPU minutes.
     - high
     - The mode is not built.
     - Open in ``signoff/pending`` (mode_2ghz).
   * - DR31
     - R1·C1 is 105 ns at ss and at ff with R and C at 1.2, and a settling
       test on two 8-cycle means passes with up to 4.8 ps of tail left.
     - medium
     - Not yet built; it is the settling test of DR23.
     - Open in ``signoff/pending`` (row_loop_settle).

5 Findings from runs after the reviews
======================================

A run at a supply and temperature end that no corner or crossing held found
the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - RL1
     - At ff, 0.735 V, 105 °C band 0 counts 68.5 at N = 12, so the
       search failed although its window holds 3.0 GHz.
     - high
     - End bands beyond the target accept five counts.
     - Ring rows row_end_search, row_end_hold; crossing ff_hot_high.
