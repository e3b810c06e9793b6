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
     - The lock sampler is built. The logic bench cases and the Icarus reset
       test are pending with the logic.
   * - DR6
     - The divider had no clear, so the first fb edge lands anywhere in 0 to
       4 ns and unused states can persist.
     - high
     - div_clr reaches every prescaler and counter latch through its clear or
       preset. The loop deck releases div_clr so that the first fb edge lands
       200 ps after a ref edge.
     - Divider bench from each unused state and from random start values for
       N = 12 to 16; the loop bench prints the phase error at the first three
       ref edges.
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
     - Loop bench prints power_mw with the split by block. The jitter
       integrator test and the ISF bench are pending.
   * - DR9
     - The 20-minute loop run was unmeasured and the loop bench reran every
       block bench, so 30 minutes of CI could not hold.
     - medium
     - The tt loop is timed first. The loop bench characterises only what its
       run needs (band, vctrl, pump trim) and runs 300 ns.
     - Loop bench prints cpu_minutes, loop_minutes and time points a second.
   * - DR10
     - At one corner N = 12 and N = 16 land about eleven band codes apart, so
       a trim law in the band code alone mistakes the divide ratio for the
       corner.
     - medium
     - trim = base + slope·(band − offset(N))/8, with five offsets set by the
       model.
     - Model sweep of all five N at each corner, pending with the model.
