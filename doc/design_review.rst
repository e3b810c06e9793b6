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
     - The filter values are in ``spice/loop_filter.sp``. The model bench
       (pm_min_deg over bands, N and corners) and the open-loop phase unit
       test are not built yet and are pending.
   * - DR2
     - A plain constant-gm reference lets Icp·R1 grow 1.27 to 1.38 times from
       0 to 105 °C, which a band-only trim cannot see, so bw_max reaches
       17.4 MHz at ss.
     - high
     - icp_ref is PTAT plus CTAT through the filter's resistor type, within
       ±5% over temperature.
     - The bias bench prints icp_ref·R at 0 and 105 °C. The project row on it
       is pending until the bias bench is a signoff bench.
   * - DR3
     - A five-step search ends on one side of the target, so at ss a binary
       bank leaves the band 4.2 to 6.3% off while a band reaches only ±3%.
     - high
     - Sixth search step against the neighbour, a graded bank with steps under
       3.6% at ss, every band reaching ±4% about f(vmid), a degenerated V-to-I
       stage for a flat Kvco.
     - The loop bench runs the same search on the ring at each corner. The
       ring bench rows (reach, Kvco ratio) and the logic bench cases are
       pending.
   * - DR4
     - Band loads are capacitors, scaled by cscale 0.8 at ff, so a slowest
       band of 2.4 GHz at tt reaches only 3.23 GHz at ff.
     - high
     - The typical span is set from each end's worst corner (about 2.15 to
       5.3 GHz at tt).
     - Ring bench at every corner, pending as a signoff bench; the ff/ss
       crossings with the other cscale are pending.
   * - DR5
     - Lock on two equal frequency counts asserts lock at up to 3% frequency
       error, loss of lock needs 6.25%, lock wait has no time-out, and a stale
       count survives a restart.
     - high
     - Lock on phase from lock_clean (32 clean cycles), loss of lock on
       fb − ref or unclean cycles, a lock-wait time-out, fb-domain resets.
     - lock_sampler bench (row lock_sampler_reads at every corner). The logic
       bench cases and the Icarus reset test are pending with the logic.
   * - DR6
     - The divider had no clear, so the first fb edge lands anywhere in 0 to
       4 ns and unused states can persist.
     - high
     - div_clr reaches every prescaler and counter latch through its clear or
       preset. The loop deck releases div_clr so that the first fb edge lands
       200 ps after a ref edge.
     - Divider bench from each unused state and from random start values for
       N = 12 to 16 at every corner (row divider_clear); the loop bench prints
       the phase error at the first three ref edges.
   * - DR7
     - 1.0 degree rms from the ring and 0.6 from the buffers fails the worst of
       20 seeds at a corner with a chance of 18 to 50%.
     - medium
     - 0.85 degree rms in all, matched loads on stages 2 and 4 (divider input
       buffer and an identical dummy), intervals judged between rising edges.
     - Quad bench and its 200-seed make target, both pending.
   * - DR8
     - The jitter integral through a 50 degree loop is F·a/fc with F of 4.3 to
       5.6, so the planned ring gave 4.5 to 5.2 ps; the power table missed the
       PFD latches, the counters, the fb buffer and the dummy.
     - high
     - Ring budget of −79 dBc/Hz at 1 MHz with flicker, a slow tail bias for
       the counters, PFD and lock sampler, a 9.4 mW table.
     - Loop bench prints power_mw with the split by block (5.66 mW at tt).
       The jitter integrator test and the ISF bench are pending.
   * - DR9
     - The 20-minute loop run was unmeasured and the loop bench reran every
       block bench, so 30 minutes of CI could not hold.
     - medium
     - The tt loop is timed first. The loop bench characterises only what its
       run needs (band, vctrl, pump trim) and runs 300 ns.
     - Loop bench prints cpu_minutes, loop_minutes and time points a second
       (19.9 CPU minutes and 58 points a second at tt, so the whole loop
       runs at every corner).
   * - DR10
     - At one corner N = 12 and N = 16 land about eleven band codes apart, so
       a trim law in the band code alone mistakes the divide ratio for the
       corner.
     - medium
     - trim = base + slope·(band − offset(N))/8, with five offsets set by the
       model.
     - Model sweep of all five N at each corner, pending with the model.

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
       band frozen. The ring bench at tt, band 21 and vctrl 0.35 V, moves
       −0.8% from 0 to 105 °C and −3.2% from 0.665 to 0.735 V, so the loop
       would leave the vctrl window and lose lock on a live clock.
     - high
     - Still open. Each band's reach must cover the search error plus the
       ring's whole temperature and supply drift, which needs a wider fine
       tune or a tune law that rejects the supply.
     - Ring bench runs at 0, 25 and 105 °C and at 0.665 and 0.735 V (ring_tb
       at tt). The row that picks the band at one extreme and holds lock at
       the other is pending.
   * - SR2
     - A cycle counted as clean when up and dn ended before one strobe after
       ref, so a feedback edge that leads the reference by 1 ns read as clean
       and lock could be asserted 240 ps off.
     - high
     - lock_sampler strobes up and dn about 150 ps after ref and again about
       150 ps after fb, and a cycle is clean only if both are low at both.
     - lock_sampler bench: fb leading and lagging by 0, 20, 100 and 1000 ps,
       row lock_sampler_reads at every corner.
   * - SR3
     - With bands 3.6% apart and the target midway, true counts of 62.9 and
       65.1 can read 62 and 66, so the better band is off by two and cal_fail
       holds a loop that would lock.
     - medium
     - Not built yet. cal_fail is set only when the kept count is off by more
       than two, and the lock-wait time-out catches the rest.
     - Logic bench sweep of the fb start phase with bands midway about the
       target, pending with the logic.
   * - SR4
     - The 8.2 to 13.8 MHz bandwidth budget counts only the trim residual. A
       ±20% gain change over the vctrl window, which the trim cannot see,
       gives 6.6 to 16.5 MHz.
     - medium
     - Not built yet. The model computes bandwidth and margin with the lowest
       and highest local gain of each band's window. The ring measured
       −5.3% to +4.2% of gain over the window in band 21 at tt.
     - Model bench rows over the local gain, pending with the model.
