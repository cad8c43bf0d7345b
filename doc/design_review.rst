=====================
Kaitrim design review
=====================

1. Review of the plan
=====================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown by a concrete case
and corrected in the plan. No limit was eased. The table gives the failing
case, its severity, the fix, and the bench or run that covers it. Benches are
named as in the sign-off configuration and run with ``signoff sim`` or
``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At N = 16 the loop gain came out at 0.256, not 0.30, and a 2x spread
       over corners gave 5.9 MHz of bandwidth against 5 MHz.
     - high
     - C = 5.4 pF, beta 0.12 at N = 8 and 0.24 at N = 16, a spread of at most
       1.9x either way, and one bias cell for the pump's unit current and the
       delay line's V-to-I.
     - The model bench's bandwidth rows at every corner. The model is not
       built yet, so these rows are pending. The dline bench prints K_T of
       every band at both window ends, from which beta follows.
   * - R2
     - SEL fell a fixed delay after the injected edge. With the ring 1.6%
       slow, OUT dropped for 170 ps and rose again, and the runt clocked the
       counter twice.
     - high
     - SEL is cleared only when REF and DLO are both high.
     - r2_ring: the ring of delay_line, injection_mux and select_counter 2%
       and 10% slow and fast, printing the shortest OUT pulse and the count.
   * - R3
     - A detector without reset paired each FB edge with the previous REF
       edge at a ring start and pumped VCTRL to the rail.
     - high
     - RSTB on pfd, bang_bang and select_counter, held until the first
       reference edge is injected, and FBEN low out of reset.
     - r3_start: the whole IP from reset release, printing the UP and DN
       widths of the first three reference cycles at N = 16 and N = 8.
   * - R4
     - A band search that judged the window after 24 cycles kept a band that
       locks near the window's edge, and LOSS then restarted the same search
       for ever.
     - high
     - Each search step decides on VCTRL against VMID after 12 cycles, the
       chosen band settles 64 cycles before the window check, LOSS is masked
       for 48 cycles after a search or standby exit, and a repeated band sets
       CALFAIL.
     - The logic bench and the model's cold_start and relock rows. The
       controller is not built yet, so these are pending.
   * - R5
     - At sf_n40C_1v71 an NMOS-input latch cannot resolve VCTRL against VLO
       within REF's high phase, and a PMOS one cannot reach VHI. The replica
       follower had the same dead band.
     - high
     - comparator_n (lvt NMOS inputs) for VHI and VMID, comparator_p (lvt
       PMOS inputs) for VLO, and a complementary lvt follower for +/-100 uA.
     - r5_comparators at each threshold +/-10 mV at sf_n40C_1v71 and
       ss_125C_1v71, and the pump bench's mismatch over VCTRL 0.55 to 1.25 V.
   * - R6
     - A StrongARM sampler clocked by REF decides 30 to 60 ps after REF, so
       the trim nulled its aperture and left 49 ps of period error.
     - high
     - A symmetric arbiter (bang_bang) fed through copies of the mux's two
       input legs.
     - The inject bench (period_error_mismatch) and the lock bench
       (period_error).
   * - R7
     - With TRIM loaded and frozen, no run closed the trim loop, and a
       settling test on an absolute error failed for a locked loop with an
       offset.
     - medium
     - TRIM is a start value and the trim loop runs in the lock deck; settling
       is judged on the change of the detector error; the agreement compares
       sequences less their own means.
     - The lock bench judges settling on the change of the detector error.
       Until the controller exists, TRIM is found by a search on the detector,
       pump and arbiter before the whole deck and held static in it; the trim
       loop in the deck and the agreement come with the controller and model.
   * - R8
     - With +/-16 steps of 1.5% on UP only, a -10% pump mismatch left
       -17 ps of reach at a 150 ps reset against 18 ps needed.
     - high
     - Six bits at 1.25% a step, added to UP or DN by sign, with a 220 ps
       reset, for +/-80 ps at 2.7 ps a step.
     - The inject bench prints TRIM's reach against the untrimmed offset, and
       the pump bench the step on each side.
   * - R9
     - 20% of band margin at both ends covered 1.44x of the 1.78x by which an
       extracted ring can differ.
     - medium
     - 320 to 1000 MHz at every corner with wire estimates, in geometric
       band steps of about 1.3x.
     - The dline bench prints the margin to 320 and 1000 MHz.
   * - R10
     - The planned runs summed to 218 CPU-minutes, and a step at a fixed
       cycle came before settling at the slow corner.
     - medium
     - The step follows detected settling, the transistor run is held to
       15 minutes a corner, and CI to about 160 CPU-minutes.
     - The CI run's own time, printed at the end of every run.
   * - R11
     - A divider reset under a running clock sent a 0.5 ns pulse into the
       267 MHz domain.
     - medium
     - divider_mux gates CLKDIV through a kit clock-gate cell clocked by
       CLKDIV, closed at least one CLKDIV period before any reset.
     - r11_divmux: divider_mux through a standby entry and a DIVSEL change,
       printing the shortest CLKDIV pulse.

2. Second review of the plan
============================

A second reading of the plan and the specification found the cases below.
Each was run on transistors where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At a standby exit the first injected REF edge sets UP while FBEN is
       still low, so no FB edge clears it. UP stays on for a whole reference
       cycle and VCTRL jumps by 0.3 V at N = 8.
     - high
     - The detector has its own reset, RSTB_PFD, released after the first
       injected reference edge and before the next FB edge.
     - r3_start, which also runs the old sequence once at N = 8 to show the
       jump that the separate reset removes.
   * - S2
     - With the ring 10% slow, SELREQ comes while REF is already high, and
       the mux would join the high REF to an OUT that has just fallen.
     - high
     - SELREQ sets SEL only while REF is low. Otherwise the ring supplies
       that edge itself.
     - r2_ring, the 10% slow case.
   * - S3
     - LOCK needs two TRIM reversals, which cannot happen within the 60-cycle
       relock limit after standby, so the outputs stay closed.
     - high
     - After standby, TRIM is frozen and LOCK is set by a settling count.
       After a search, a balanced arbiter sum is also accepted. The relock
       and cold-start figures end at LOCK.
     - The logic bench: the standby cases of 1, 10 and 100 us relock with TRIM
       frozen and LOCK by the settling count, and LOCK is never set above
       40 ps of period error (R21): 53 cycles each, no failure (logic bench
       at 9c6c157). The model bench's relock is 56 cycles for every N at all
       five corners (runs at 9c6c157).
   * - S4
     - After a 50 ps phase step, the first error is 50 ps whatever the loop
       gain, so the agreement row passed a model with half the gain, or none.
     - high
     - The agreement figure is the larger of the present figure and the
       difference after the first sample as a share of the transistors'
       response there, with a larger step and TRIM frozen.
     - The lock bench's step_err_pct, whose measure is tested with a model of
       half and of twice the gain (tests/test_lock.py). On transistors the
       lock bench at tt (493a81b) gave 13.13%, and its model step rerun once
       from the same run folder with half the fitted pump current gave
       49.64%, over the 20% limit.
   * - S5
     - The period error is signed but its row has only a maximum, so any
       negative error passed.
     - medium
     - period_err_ps is the largest magnitude over the 8 reference cycles,
       and residual_ps is a magnitude.
     - The lock and inject benches, whose measurements are tested with
       errors of both signs.

3. Results of the review runs
=============================

The runs below were made with ``signoff sim`` on the schematics, one bench at
one corner, nominal unless samples are named. ``make review`` repeats them.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Item
     - Bench, corner
     - Result
   * - R2, S2
     - r2_ring, tt and ff_n40C_1v89
     - The count was 16 between select requests in every case. With the ring
       2% and 10% fast, every reference edge was injected and the shortest
       OUT pulse was 549 to 599 ps. With the ring 10% slow, SELREQ came while
       REF was already high, so no edge was injected, the ring ran on its own
       edges and the shortest pulse was a normal half period (666 to 678 ps).
       With the ring 2% slow at tt, the injected edge left a 160 ps low pulse
       on OUT, which the delay line swallowed in 2 of 5 reference cycles, so
       the ring stalled for a reference period. At ff the same case gave 327
       ps and no stall. The injection window of R13 mended the stall.
   * - R3, S1
     - r3_start, tt
     - With the detector released 3 ns after the first injected edge, the
       first three UP pulses were 229 to 237 ps (the reset overlap) and the DN
       pulses 290 to 427 ps at N = 16, and VCTRL moved by -8.8 mV over three
       cycles. At N = 8 the figures were 232 to 234 ps, 307 to 339 ps and
       -4.2 mV. With the detector released together with the rest, as in the
       first plan, the first UP pulse at N = 8 lasted 19.6 ns and VCTRL rose
       by 707 mV.
   * - R5
     - r5_comparators, tt, sf_n40C_1v71, ss_125C_1v71
     - Every comparator decided right at its threshold +/-10 mV at all three
       corners, within 652 to 1246 ps of REF's edge. In 16 samples at tt the
       offset sigma was 6.4 mV (VHI), 3.5 mV (VMID) and 8.0 mV (VLO), and 5
       samples decided wrong at +/-10 mV.
   * - R6, R8
     - inject, tt, ss_125C_1v71, ff_n40C_1v89, and tt with 16 samples
     - Residual after an ideal trim 0.6 to 1.1 ps over the corners and at
       most 7.4 ps in 16 samples. The untrimmed offset was 11.8 to 12.4 ps
       against a reach of -44.9 to -121.1 ps and +80.5 to +141.1 ps, at 2.0
       to 4.2 ps a step.
   * - R9
     - dline, all five corners
     - The slow end reached 149 to 190 MHz, 40 to 53% below 320 MHz. The fast
       end reached 977 MHz at tt and 753.2 MHz at ss_125C_1v71, which misses
       the 800 MHz row. The mux's legs were doubled since (R12).
   * - R11
     - r11_divmux, tt, ss_125C_1v71, ff_n40C_1v89
     - The shortest CLKDIV pulse through a standby entry and a DIVSEL change
       was 1811 ps, with no runt.

4. Review of the first loop and of the plan for the controller
==============================================================

The first loop and the plan for the controller, the model, the layout and
the flow were reviewed by reading the netlists, benches and runs. Each
finding below names its failing case and the run or test that now covers it.
Figures come from the named benches on the schematics, or from the model
fitted to them where the model is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At ss_125C_1v71 the fastest band reached 753.2 MHz, because the mux's
       DLO-to-OUT delay took half the period and OUT drove every block.
     - high
     - The output buffer and the dividers hang off a ring buffer, and the mux
       legs were doubled with lvt NMOS devices and a static select latch, the
       arbiter's copies with them.
     - dline at every corner: 927 MHz at ss_125C_1v71 after the change (run
       at ed8bd80).
   * - R13
     - With the ring 2% slow the injected edge cut OUT's low phase to 160 ps
       and the delay line swallowed it, and at sf the first injected edge
       found no FB edge.
     - high
     - The injection waits for a window from the delay line's own taps (N3,
       or N2 in bands 5 to 7), so the low phase is never cut below what the
       line passes.
     - r2_ring at every corner with the ring 1, 2, 3, 5 and 10% slow and
       fast; the lock bench at sf_n40C_1v71, which locks from a first valid
       error of -221.9 ps and settles at cycle 15 (CI at cec5502).
   * - R14
     - The loop gain spreads over the bands, the window and the corners by
       more than the bandwidth rows allow.
     - high
     - At ICP = N x ICPG / 4 the gain at the lock points spanned 0.115 to
       0.544 over the corners, and the bandwidth reached 8.103 MHz. That
       spread fits the rows, so the pump current was scaled once: ICP is
       N x ICPG / 8 with ICPG 5 at reset, still in proportion to N.
     - The model bench, which prints beta at the lock point and both window
       ends for every N: beta 0.067 to 0.325 at the lock points and 0.590
       to 3.977 MHz over the five corners (runs at 9c6c157).
   * - R15
     - The preset meant for 100 ps gave -20 ps at the first valid sample,
       after a 200 ps start-up sample.
     - medium
     - The detector is released after the second injected edge, and the
       preset aims at 250 ps with the ring early.
     - The lock bench prints the first valid error: -157 to -287.6 ps over
       the five corners with the deck at 15 ps (runs at 493a81b), and -70.74
       (fs_125C_1v89) to -221.9 ps at 25 ps (CI at cec5502), where fs falls
       short of the 100 ps aim.
   * - R16
     - CLKDIV was about 1% narrower than CLKO (47.07% at ss from a 47%
       input).
     - medium
     - An always-enabled copy of the clock gate ahead of the real one gives
       both edges the same stage; the /1 and /2 legs are a NAND-NAND select
       too.
     - The divider bench prints CLKDIV's duty and its difference from CLKO's:
       within 0.17% at every corner (runs at 37384ce).
   * - R17
     - The bias cell's pfet at L = 20 um failed ngspice's model check at ss,
       which the runner had switched off.
     - medium
     - Three pfets of L = 6 um in series; the check stays on in every run.
     - Every bench at every corner; an operating point of each cell at each
       corner rejected no device.
   * - R18
     - Six schematics were written by Python generators.
     - style
     - The schematics are the sources, edited in xschem's format; the
       generators and their tests are gone.
     - Reading the tree.
   * - R19
     - Every bench was a Python script that writes its deck.
     - style
     - Not yet done: the block benches become plain decks with .meas.
     - Pending with the layout work.
   * - R20
     - Single comparator samples near VMID would dither the band search.
     - low
     - Each window decision is the majority of 4 samples.
     - The logic bench's cases with comparator offsets of +25 and -25 mV,
       both locked.
   * - R21
     - A relock figure ending at a LOCK set by a fixed count could not fail.
     - high
     - Relock and cold start end at the later of LOCK's rise and the first
       cycle from which the period error stays within 40 ps for 16 cycles,
       and every LOCK rise above 40 ps fails the logic bench.
     - The logic bench and the model bench's relock and cold_start figures.
   * - R22
     - The model started from its own phase error, so a 0.5% error in the
       fitted period gave 100 ps at N = 16.
     - high
     - The model starts from the transistors' first valid error, found by a
       secant search on VCTRL's start, and the two lock voltages are printed
       apart.
     - The lock bench: 0.9839 V on transistors and 0.9725 V in the model at
       tt (run at 493a81b).
   * - R23
     - Standby pulled the pump's mirror gate to VDD, and at exit it recharged
       for about 490 ns.
     - high
     - EN cuts the steering alone and the mirrors stay biased.
     - The pump bench's standby exit at every corner: first UP charge 99.99
       to 100% of the steady charge, enable time 0.24 to 0.41 ns. A lock run
       on the old pump showed 8 reference cycles without correction after the
       release.
   * - R24
     - The trim decided before the loop had moved.
     - high
     - Each trial code waits 13 cycles (3/beta at the search's ICP) before
       its 8 decisions.
     - The logic bench at beta 0.061 with a 47 ps offset: final TRIM 16
       against an ideal of 17, inside the tracking range of 15 to 19 (logic
       bench at a02a73e).
   * - R25
     - The lock deck would pass 30 CPU-minutes at the slowest corner, and the
       two-run form had no step.
     - medium
     - The deck prints its CPU time, and every deck solves with KLU, which
       took the deck at sf_n40C_1v71 from 30 to 19.35 CPU-minutes. The review
       and block benches run from ``make review`` and ``make crossings``,
       outside ``signoff run``. The two-run form is not built.
     - The lock bench's CPU time at every corner in CI, and CI's time in
       each closing note. A 15 ps step, which lets the loop settle at
       sf_n40C_1v71, took 41.12 to 49.56 CPU-minutes a corner in CI at
       50ab571, so the deck stays at 25 ps (16.27 to 23.59 CPU-minutes in
       CI at cec5502) and the two-run form is pending.
   * - R26
     - OE reached the clock gates unsynchronised and could cut a pulse.
     - medium
     - OE passes two flops on the gated clock before each gate.
     - r11_divmux with OE swept over 16 phases: no runt at tt, ss and ff;
       shortest CLKOUT pulse 611.6 ps, CLKDIV 1854 ps (runs at 797440c).


5. Crossings beyond the sign-off corners
========================================

``make crossings`` ran each block's shortest bench once at the four
crossings that the specification's ranges allow, on the schematics at
66f9684. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 65

   * - Crossing
     - Bench
     - Result
   * - all four
     - divider
     - duty3 and duty5 met at each crossing.
   * - ff_125C_1v71
     - dline
     - Met: 265.5 to 1202 MHz over the bands, band overlap 28.19%.
   * - ss_125C_1v71, low res and cap
     - dline
     - Band overlap -6.86% against 10%. The band MIMs at their low value
       leave a gap between neighbouring bands. Still open, see R32 below.
       On 5d901bb, with the bias of f487e3f, -8.03% and 229.8 to 929.5 MHz;
       the run before it (da033e9) had stopped at the last step of one ring
       run, which the ring runs now avoid.
   * - ss_n40C_1v71 and ff_n40C_1v89, high res and cap
     - dline
     - The bench stopped, since band 0 at 0.525 V gave 10 and 11 rising edges
       against the 12 that its run needs. The bench now reruns such a ring
       three times longer (02569f3). Not yet rerun there, and pending.
   * - ss_n40C_1v71
     - pump
     - The bench stopped with its replica 12.2 mV from the target at the end
       of the search. Pending while it is looked into.

A second pass at 4beeba6 ran the other benches at the same crossings. Its
figures were read from the run's output, which was not kept (the machine
that ran it was replaced), and are listed here as they were read.

.. list-table::
   :header-rows: 1
   :widths: 22 13 65

   * - Crossing
     - Bench
     - Result
   * - ff_125C_1v71, ff_n40C_1v89 high res and cap, ss_125C_1v71 low res and cap
     - counter
     - One FB edge a reference cycle and a count of 8 at N = 8.
   * - ss_n40C_1v71
     - counter
     - Fails at the bench's 1.1 GHz top: a count of 2 for N = 8, with five FB
       edges a reference cycle. A one-off copy of the deck at 800 MHz gave one
       FB edge a cycle and a count of 8, so the counter works over the
       product's range there but not with the bench's margin. Pending.
   * - all four
     - inject
     - Residual 1.43 to 6.60 ps; the trim reaches -46.57/+45.33 ps at
       ss_n40C_1v71 and -34.25/+49.99 ps at ff_n40C_1v89 with high res and cap.
   * - all four
     - pfd
     - Reset pulse 158 to 343 ps; RSTB holds both outputs low.
   * - all four
     - bias
     - Starts at every crossing; the off current is 441 nA at ff_125C_1v71
       and 12.9 nA at ss_125C_1v71 with low res and cap.
   * - all four
     - outbuf
     - Duty at /1 48.05 to 49.02%.
   * - all four
     - r11_divmux
     - No runt: CLKOUT's shortest pulse at least 611.6 ps and CLKDIV's at
       least 1830 ps while OE toggles.
   * - all four
     - r5_comparators
     - Every comparator decides; the slowest resolves in 1368 ps at
       ss_n40C_1v71 at VLO.

The dline reruns at ss_n40C_1v71 and ff_n40C_1v89 with high res and cap,
and the pump's search at ss_n40C_1v71, had not finished when that machine
stopped; they stay pending.


6. Review of the calibrated loop
================================

The calibrated loop (controller in d_cosim, fitted model, five corners) was
reviewed by reading its waveforms, benches and the CI run of c40ed7d, which
took 2914 s on 8 cores and 272 CPU-minutes. The rows below are the findings
that this pass mends. The others (R27 to R29 and R33 to R36) stand in
``signoff/pending`` where they touch a row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - CI took 272 CPU-minutes, over 136 minutes on a machine of 2 cores
       against CI's 120. The divider bench ran /1 and /2 at a 5 ps step in
       runs that no row reads, and the lock deck ran 31 cycles after the
       release where the slowest corner settles at 17.
     - high
     - ``.ci/run`` prints its CPU-minutes and every command bench its own.
       /1 and /2 run only at the corners at a 50% input, and each divider
       run corrects its sources from one short run instead of two (28 s a
       run at tt against 36 s). The lock deck ends five cycles after the
       slowest settling, its trim search runs one pump event at the deck's
       25 ps step, and the arbiter's balance comes from the fit (lock bench
       at tt: 16.12 CPU-minutes against 24.8, same trim and period error).
     - ``.ci/run``'s CPU-minutes at every landing, and the table of benches
       in the README. The CI run of a9eb9ff took 3581 s and 286.0
       CPU-minutes. With one fit a corner shared by the lock and model
       benches (8b6dcee), the model testbench built optimised (56b8577), the
       inject bench's search runs cut at the decision (38ca04f) and the bias
       wait cut to 10 cycles (f487e3f, da033e9), the CI run of 934f29e in a
       fresh clone took 2337 s and 184.5 CPU-minutes: lock 86.4, divider
       34.7, dline 31.0, inject 9.1, model 1.2, logic 0.4, faults, set-up
       and tests 21.6. The CI run of 43debf4 in a fresh clone, green with
       the three faults caught, took 2077 s and 165.7 CPU-minutes: lock
       85.5, divider 27.4, dline 24.2, inject 9.2, model 1.1, logic 0.4,
       faults, set-up and tests 17.8.
   * - R31
     - The slipped pump DAC made the model bench's enable-time fit refuse the
       pump at four corners, so bandwidth_low had no value and the fault was
       not counted as caught.
     - medium
     - The enable times are the charge lost against the pump's own DC
       current at the same codes, with no check on where the current ends.
       The fit refuses only a current that never flows or flows the wrong
       way. The patch is unchanged.
     - The pump_unit_width fault in CI. With the patch the model bench gave
       bandwidth_low 0.1062 MHz at tt and 0.1214 MHz at ss_125C_1v71 (model
       bench at 292f3b3). In the CI run of 934f29e the patched pump left
       N = 8 out of lock at fs_125C_1v89, the bench refused the corner, and
       the fault was not counted though the other four corners gave 0.1245
       to 0.3701 MHz. A ratio out of lock is now a result: its cold start
       and relock are printed one past their runs and its bandwidth as 0
       (da655db). With the patch at fs_125C_1v89 the bench then gave
       bandwidth_low 0 MHz, cold_start 561 and relock 201 cycles (model
       bench at da655db with the patch), and the CI run of 43debf4 counted
       the fault as caught.
   * - R32
     - At ss_125C_1v71 with low res and cap adjacent bands overlapped by
       -6.86%. The floor current rises as 1/R^2 there and each band's span
       shrinks to 1.16 to 1.24x, while the MIM steps stayed near 1.25x.
     - high
     - Not mended yet. Each band MIM and its switch were sized from the step
       that band measured at that crossing, to about three quarters of its
       span (1.12 to 1.18x a band, d487e0e). That gave 15.92% overlap at the
       crossing and 83.49% at ff_n40C_1v89 with high res and cap, but it put
       N = 8 at ff_n40C_1v89 in band 0, where the trim at ICP 31 has a loop
       gain near 2.2. The trim search there ended 21 codes off and cold start
       took 487 cycles (model bench at b3bc25b), and N = 16 reached 5.89 MHz
       at ICPG 5. The former bands are back until the trim runs at its own
       ICP (R34). A floor copy of 1x IFLOOR (W = 2 um against 2.5) widened
       every band at its slow end: 22.58% at the crossing and 85.69% at
       ff_n40C_1v89 with high res and cap (dline, make crossings' corners, on
       da033e9 with that width), but K_T at VMID steepened at the fast corner
       and flattened near VHI at the slow one, so with one ICPG for every band
       bandwidth_high reached 5.14 MHz at ff_n40C_1v89 (N = 14 in band 3 at
       0.966 V) and bandwidth_low fell to 0.5604 MHz at ss_125C_1v71 (model
       bench, same tree). A floor copy of 1.1x (W = 2.2 um) gave 10.78% at the
       crossing (dline on 5d901bb with that width), but bandwidth_high
       reached 5.141 MHz at sf_n40C_1v71 and 4.97 MHz at ff_n40C_1v89 (model
       bench, same tree). Both were dropped. The floor can come down once
       ICP carries a per-band factor (R35), which holds the bandwidth rows
       while K_T steepens.
     - ``make crossings`` keeps the run at ss_125C_1v71 with low res and cap
       (-6.98%, dline at 704adc0; -8.03% at 5d901bb); pending after three
       attempts.
   * - R38
     - The block runs and fit cost about 8 CPU-minutes a corner and are paid
       fifteen times (lock, model and the pump fault at five corners).
     - high
     - The fit's shape band sizes the other bands' ring runs at each VCTRL,
       every run reads the same three cycles however long it is, and the
       counter run takes a 10 ps step, so a fast corner no longer simulates
       twice the cycles it reads. The lock bench takes the arbiter's balance
       from the fit. New block runs come under the same limit of about 2
       CPU-minutes a corner. A 50-step ring run was tried and dropped, since
       the lag run at ff_n40C_1v89 then scattered by 8 ps before its step.
     - Every command bench prints its cpu_min; the figures of the CI run are
       in the README's table of benches. The lock and model benches read one
       fit a corner from a shared, locked cache keyed by the cells and the
       fit's code (8b6dcee), about 2.2 CPU-minutes a corner at ss_125C_1v71
       (ring runs 1.7 of them); in the CI run of 934f29e the model bench
       took 0.13 to 0.66 CPU-minutes a corner and the lock bench 14.44 to
       22.46 with its deck.


7. Loop gain and step response
==============================

This pass mends the findings of the review of the calibrated loop (R27 to
R29 and R33 to R36). The figures below come from single runs of the named
bench at the named corner on the schematics (lock bench with the controller
in d_cosim; model bench with the model fitted to the block runs), on the
tree of da0c173 unless another commit is named. The sign-off run of CI
repeats them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The transistor loop overshot and the model did not; model_agreement
       20 to 42%.
     - high
     - Block runs at the N = 16 lock point found the detector and pump's
       charge 1.4 to 2.1 times the DC current's a picosecond of error near
       zero, while the ring followed a VCTRL step driven through the pump and
       filter within 7% of the fitted lag (design notes, "The pump's charge
       near zero error"). The fit now tables the charge beyond the pulses
       against the phase error at two ICP codes (about 25 s a corner) and the
       model adds it at each detector event. Against the transistor errors of
       the CI run of 99dd0cb the model then agreed to 3.4% at tt and 7.8% at
       sf_n40C_1v71, and 41% at ss_125C_1v71 and ff_n40C_1v89, where the ring
       in the loop moves faster after the first event than the stepped ring
       does; that is not found yet.
     - model_agreement: 19.75% at tt (met), 31.9% at sf_n40C_1v71, 142.1%
       at fs_125C_1v89 from a first error of 55 ps, none at ss_125C_1v71 and
       ff_n40C_1v89, which did not settle (lock bench at each corner). The
       model bench prints the N = 16 step's overshoot beside the peaking:
       0.36 to 1.39% with 0 dB of peaking at the five corners.
   * - R28
     - The lock bench chose ICPG by corner.
     - high
     - The lock bench writes the controller's ICPG 5 and the deck runs the
       pump code that the controller takes from it (6 to 11 at N = 16); the
       model bench runs the controller as it is. ``lock.gain_code`` is gone.
     - The lock bench's printed icpg, icp and beta at every corner.
   * - R29
     - The first valid detector error was 71 ps at fs_125C_1v89.
     - medium
     - Not mended. With the product's gains the first valid errors were
       -116.5 (tt), -192.4 (sf_n40C_1v71), -137.3 (ss_125C_1v71), -73.45
       (ff_n40C_1v89) and -55.25 ps (fs_125C_1v89): the preset aims at
       250 ps from the whole IP's ring runs, whose lock voltage misses the
       closed loop's by several millivolts at the fast-K_T corners. The
       correcting short run is not built.
     - Pending in ``signoff/pending`` (review_r29_preset).
   * - R33
     - Relock was set by a count of 40, four cycles from its limit.
     - low
     - The model bench prints for each cold start and relock both the cycle
       from which the error stays within 40 ps and LOCK's cycle. The latest
       settling after standby was 27 cycles after the exit (ss_125C_1v71,
       100 us), 11 into the count, so the count is 24, 13 cycles of margin.
     - The model bench: relock 40 cycles at every corner (limit 60); cold
       start settles within 40 ps 67 to 197 cycles after the enable.
   * - R34
     - Search, band settling and trim ran at ICP 31, a loop gain near 1.4
       at ff_n40C_1v89.
     - high
     - The search and settling run at the tracking code and the trim at
       twice it, a gain of 0.32 at the middle of the typical corner's range
       and 0.2 at its least, so the wait is 15 cycles.
     - The logic bench's beta_ff case (tracking gain 0.44 and trim gain 0.88
       with ff's lag of 8.46 ns) and beta_r24 case (0.049 and 0.098), both
       passing. Cold start on the model: 325 to 392 cycles at tt,
       ff_n40C_1v89 and sf_n40C_1v71, 432 and 433 at fs_125C_1v89 and
       ss_125C_1v71 (pending, design notes "Cold start at the slow corners").
       The transistor trim trial at ff at the trim's code is not run
       (pending, review_r34_trim_trial).
   * - R35
     - No single ICPG held beta within the bandwidth rows.
     - high
     - ICP = N x ICPG x a factor by band and by the side of VMID, from the
       typical corner's fit, with the loop capacitor doubled to 10.8 pF so
       that the codes are 4 to 11 (design notes, "One pump setting for every
       band, corner and N").
     - The model bench prints beta at the lock point and both window ends
       for every N and corner, the detector and pump's charge included
       (0.056 to 0.41 at the lock points). bandwidth_low 0.5568 MHz
       (ss_125C_1v71), bandwidth_high 4.85 MHz (ff_n40C_1v89), peaking 0 dB.
       The neighbouring band's gain at the lock point is not printed.
   * - R36
     - The two-run form could not give the settled period error.
     - high
     - Not built. At ss_125C_1v71 the product's gain of 0.066 at N = 16
       leaves 25 ps of the 137 ps step after the deck's 24 cycles, and at
       ff_n40C_1v89 the 25 ps step's noise (3 to 6 ps a cycle) keeps the
       error from the 2 ps rule; a deck at reltol 1e-4 settled there at cycle
       17 but took 37.51 CPU-minutes (lock bench on d550acf with that option).
     - Pending in ``signoff/pending`` (lock_corners, review_r36_two_run).
   * - R32
     - (see section 6) Band overlap at the passive crossing.
     - high
     - A fourth attempt with the new pump table: a floor copy of 1x gave
       22.58% at ss_125C_1v71 with low res and cap (dline on da0c173 with
       W = 2 um) but bandwidth_high 6.753 MHz at ff_n40C_1v89 (model bench,
       same tree), since the table was set on the typical corner's fit with
       the 1.25x floor. Dropped.
     - Pending after four attempts (crossing_band_overlap_rclow).
   * - R30
     - (see section 6) CI within 200 CPU-minutes.
     - high
     - The CI run of 5242c77 in a fresh clone was green (exit 0, spec 16
       of 24, faults 3 of 3) but took 3119 s and 239.6 CPU-minutes: lock
       125.6, divider 37.4, dline 32.4, inject 11.8, model 1.6, faults 817 s.
       Not cut yet.
     - Pending (ci_time).


8. Loop gain across the window and the controller at its limits
===============================================================

This pass answers the review of the loop-gain pass (R39 to R46; R41, R45 and
R46 belong to the lock work that follows). The figures come from single runs
of the named bench at the named corner on the schematics, with the model
fitted to the block runs where the bench is the model bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - Band overlap of -8.03% at ss_125C_1v71 with low res and cap.
     - high
     - The V-to-I is an lvt NMOS of 2/1 um over 14.5 kOhm of xhigh poly and
       the floor copy 0.7x IFLOOR, so the V-to-I carries most of the current
       and grows as 1/R with the floor (design notes, "Pump unit from the
       line's own current").
     - make crossings' dline run at 1cc5c6e (schematic): 46.54% at ss_125C_1v71 with low
       res and cap, 85.73% at ff_n40C_1v89 with high res and cap, 55.14 to
       83.97% at the five corners. Met; crossing_band_overlap_rclow leaves
       the pending list.
   * - R39
     - Beta over the window spanned 0.017 to 1.08.
     - high
     - The delay line has ICOPY, a copy of its whole starving current, and
       the V-to-I is degenerated (gm x R 0.3 to 0.4 at VLO and 1.6 to 2.6 at
       VHI). The ring follows its current less as the current rises (0.73
       to 0.22 in d(ln f)/d(ln I) at tt), and less at the hot corners, so the
       copy as the pump's unit spread beta 8.8 times over the corners at the
       lock points (0.069 to 0.607) against 6.3 on the bias's IREF. The pump
       keeps the bias's IREF (design notes, "The line's copy as the pump's
       unit"). The controller's factor table is gone: ICP = N x ICPG / 8.
     - The model bench judges the rows at the lock points and prints
       bandwidth, peaking and beta at both window ends at the lock frequency
       for every N: bandwidth_low 0.5723 MHz (ss_125C_1v71) and
       bandwidth_high 4.861 MHz (ff_n40C_1v89) at the lock points; 0.4305 to
       10.2 MHz and 1.069 dB at the window ends (pending, window_end_gain),
       model, CI run of 1728b4e. The dline bench prints span, N x K_T and M
       at VLO, VMID and VHI (schematic, 1cc5c6e); the pump bench prints Icp
       over the copy (spread 3.70 to 8.14%, schematic, 81d415f and 218a441).
   * - R40
     - cold_start, met once, was listed as pending.
     - high
     - The trim's wait of 17 cycles from the least gain, and the early end
       of a band's settling (R44). Not met: 416 cycles at ss_125C_1v71 and
       431 at fs_125C_1v89 (design notes, "Cold start at the hot corners").
     - The model bench's cold_start at every corner: 341 to 416 cycles in
       the CI run of 1728b4e (408 at fs_125C_1v89, 431 there in the model
       bench's run at 6cd6231), model. Pending.
   * - R42
     - A degenerated V-to-I alone cannot flatten the gain and keep the
       overlap.
     - high
     - The spans are 1.277 to 2.878 with 10% overlap kept everywhere, but
       the self-biased unit does not divide out the window as the finding
       expected, since the ring's period is not set by its current alone.
     - As R39.
   * - R43
     - A drift past VHI ended in CALFAIL.
     - high
     - A restart by LOSS first settles the neighbour band on the side that
       was crossed, with the window check and no search; CALFAIL only when
       that band and the search both fail, or at the end band.
     - Logic bench drift cases at beta 0.09 and 0.3, past VHI and past VLO:
       each changes band and locks again 249 to 265 cycles after LOSS, with
       no CALFAIL; loss_same_band still raises CALFAIL (logic bench on
       021b1cd, model at design values).
   * - R44
     - Cold start over 400 at ss and fs with a flat gain alone.
     - high
     - A band's settling ends early once VCTRL has been outside the window
       for 4 samples with the last 8 decisions all outward; the trim's wait
       is 17 cycles, from beta 0.09 in the tracking and 0.18 in the trim,
       with 0.6 in the trim at the fastest corner under the limit of about
       0.7 with one cycle of lag.
     - Logic bench: window_high, N = 16 and the cold cases pass (cold start
       301 to 370 cycles, logic bench on 021b1cd, model at design values). The transistor trim trial at ff
       is not run (review_r34_trim_trial). Cold start at the hot corners as
       R40.


9. Two lock runs and the step in lock
=====================================

This pass answers R29, R36, R41, R45 and R46 with the two-run form of the
lock bench, and R30 and R38 with the CI time. Unless another run is named,
the figures come from the sign-off run in the CI run of 5495b47 in a fresh
clone (schematic, and the fitted model for the agreement), at tt,
ss_125C_1v71, ff_n40C_1v89, sf_n40C_1v71 and fs_125C_1v89 in that order.
Each lock figure names its run: the settling run (behavioural ring, the other
blocks on transistors, the controller in d_cosim) or the transistor run (the
whole IP on transistors, started in lock).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - The whole deck could not settle every corner and give the period
       error and the step within 30 CPU-minutes a corner.
     - high
     - The whole deck would need about 68 cycles at ss_125C_1v71, 33
       CPU-minutes, and ff_n40C_1v89 needs 15 ps steps at 41 to 50 (design
       notes, "What the whole deck would cost"). Two runs serve: the settling
       run on ``ring_model`` and a transistor run started in lock that counts
       8 cycles, takes a 300 ps late step and runs 6 more.
     - The lock bench at every corner. Settling run: settled at cycles 16,
       30, none, 32 and 20; at ff_n40C_1v89 a period-4 pattern of -2.8 to
       +0.9 ps keeps the 2 ps rule from holding (design notes, "A period-4
       pattern at ff_n40C_1v89"), so lock_corners stays pending. Transistor
       run: the right count in every cycle at all five, and a correction of
       the right sign (+27.3, +15.6, +60.6, +43.7 and +20.6 ps after step
       samples of -294.1 to -307.5 ps); period error 17.68, 23.4, 10.34,
       32.87 and 46.46 ps, the last over 40 (period_error, pending). The lock
       bench took 13.96 to 20.01 CPU-minutes a corner, the transistor run
       5.55 to 6.21 of them.
   * - R29
     - The first valid error was 71 ps at fs_125C_1v89.
     - medium
     - The settling run's preset aims at 200 ps early, and short runs of the
       settling deck with the codes held on the pins correct it until the
       first valid error lies within 100 to 300 ps.
     - The lock bench's first_valid_error_ps (settling run): -145.8,
       -155.1, -134.5, -158.9 and -127.6 ps, each after one short run.
   * - R46
     - The transistor run would start at the fitted ring's lock voltage.
     - high
     - A calibration run with the ring early by the fit moves the behavioural
       ring's curve onto the transistors' lock voltage, and short transistor
       runs from the settling run's VCTRL correct it by the secant method
       until the first valid error is within 5 ps; the period error is read
       only within 10 ps.
     - The lock bench's accepted_error_ps (transistor run): +0.41, -2.67,
       +6.68, -1.56 and +2.15 ps after 2, 2, 5, 2 and 2 short runs. At
       ff_n40C_1v89 the five runs, all that the bench allows, ended 1.68 ps
       over the 5 ps aim, within the deck's noise there (8.28 ps a cycle);
       listed under lock_corners. The error then jumps by +14.7, -25.5,
       -40.5 and +46.2 ps at tt, ss, sf and fs at the pump's first event
       (design notes, "The ring's step after the pump's first event"), not
       found yet.
   * - R41
     - The release transient set the agreement, and the bench's gain
       overstated the hot corners.
     - medium
     - The agreement is judged on the step in lock, not on the release. The
       bench prints beta from the fit beside the transistors' response.
     - model_agreement (transistor run against the model from the same
       state): 22.69, 8.406, 20.98, 11.8 and 29.05%, each the share at the
       first 25 ps change; the largest-difference share is 6.1 to 18.6%.
       Pending over 20% at tt, ff and fs.
   * - R45
     - The second share of a 100 ps step was set by the deck's noise.
     - medium
     - The step is 300 ps late. The shares are taken on the step's phase
       response, the sum of the errors from the step less the mean of the
       four samples before it, since in an MDLL the step reaches the detector
       as one sample (design notes, "The step's response in an MDLL"). The
       cycle-to-cycle noise in lock is printed beside both.
     - tests/test_lock.py: a known gain with +/-2 ps of noise passes at
       gains of 0.06, 0.15 and 0.4, half and double gain fail in either
       order, short, garbled and stepless sequences fail. Noise in lock
       1.60, 0.56, 8.28, 6.12 and 7.80 ps on transistors, 0.04 to 0.16 ps
       on the model.
   * - R30
     - CI took 224.0 CPU-minutes (1728b4e) and 213.8 (d284a65) against 200.
     - high
     - The two lock runs, the dline bench's 41 runs a corner, the fit's ring,
       lag and counter runs kept under the cells that they hold (so the pump
       fault's copy remakes only the runs that hold the pump), and a trim
       search that runs the code range's ends only when needed (design
       notes, "What CI costs").
     - The CI run of 5495b47: 1914 s and 168.9 CPU-minutes on 8 cores, faults
       238 s; the CI runs of 88ac163 and 9ecab4f, same figures: 2233 s and
       179.1, 2335 s and 199.9. ci_time has left the pending list; the
       missing margin stands as ci_time_margin.
   * - R38
     - The block runs and fit would be paid fifteen times at about 2
       CPU-minutes a corner.
     - high
     - One fit a corner for the lock and model benches, and the pump fault's
       fit keeps the runs that do not hold the pump.
     - The whole fit costs about 3.6 CPU-minutes a corner and the pump
       fault's part about 1.1 at tt (model bench alone on 5495b47), so CI
       pays about 24 against the 30 that fifteen fits of 2 would; the figure
       a corner stays pending (fit_time).

10. The drawn divider
=====================

This pass draws the odd divider in Magic and puts its extracted netlist into
the divider and lock benches. The first figures came from the CI run of
09f0495 in a fresh clone, on the extracted divider, where
signoff/odd_divider.toml gave SIGNOFF PASS (DRC, LVS and extraction passed,
duty3_drawn 48.04 to 52.05%). The input buffer and the delay's stages were
then sized for matching at the slow corner (design notes, "Mismatch at the
slow corner"), and the CI run of 7722350 in a fresh clone, on the extracted
divider, gave SIGNOFF PASS on signoff/odd_divider.toml again (duty3_drawn
48.66 to 52.29%), duty3 48.59 to 52.41% and duty5 49.21 to 51.47% at every
corner, duty3_mismatch 48.94 to 52.87% and duty5_mismatch 49.35 to 51.42% in
16 samples at tt, and a drawn area of 371.13 um2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - Once the divider has its layout key, a fault patch that edits only
       the schematic no longer reaches the simulated netlist.
     - high
     - tests/faults/divider_input_buffer.patch makes the same slip in both
       views: the delay and the matched buffer left out of the schematic and
       the layout script, the correction's gate on CKI in both, and its build
       (make netlists layout) redoes the layout and the extraction. A second
       planted fault, tests/faults/divider_contact.patch, leaves one mcon out
       of the layout script, for LVS of the divider's own configuration.
     - The faults check in the CI runs of 09f0495 and 7722350: both divider
       faults caught. In signoff/kaitrim.toml the input-buffer fault took duty3 out
       of 47 to 53% (18.04% at tt from a 47% input in a single run of the
       patched copy at 5ffe48f), and in signoff/odd_divider.toml the missing
       mcon failed LVS (three unmatched nets of the matched buffer).
   * - R19
     - The divider bench was a Python bench that wrote its own decks, so
       signoff could not swap the extracted netlist in.
     - style
     - benches/divider.spice, a plain deck with .meas and a control loop
       that settles each driver's duty (design notes, "Divider bench as a
       deck").
     - The deck's figures at tt against the Python bench's agree to four
       digits (5550c07, schematic). The other block benches are still
       Python benches (pending, review_r19_decks).
   * - Slow-corner mismatch
     - The 16-sample mismatch run at ss_125C_1v71, outside the rows, gave
       46.94% in one sample on the schematic and two samples under 47% on
       the first extracted divider.
     - medium
     - The last flop's clock-to-Q dominates the spread; the input buffer
       and the delay's first and third stages were resized, within the
       drawn row's two fill slots.
     - The same run on the extracted divider (a67cba0, signoff sim):
       duty3 47.60 to 50.44% (sigma 0.67%), duty5 48.55 to 49.89%; printed
       in the README's block-bench table.
   * - R30
     - The CI run of 09f0495, the first with the drawn divider, took 204.6
       CPU-minutes against 200.
     - high
     - The divider deck runs with bypass (15 to 34% less CPU a run, duty
       within 0.003%) and the lock bench's correction runs pause at their
       first valid error and go on only if it is accepted (design notes,
       "CI with the drawn divider").
     - The CI run of 7722350 in a fresh clone: green, 2138 s and 190.8
       CPU-minutes; the thin margin stands as ci_time_margin.
   * - Stated conditions
     - The README gave the divider, power and period error rows without
       their conditions.
     - low
     - Each row names CLKDIV's load, the dividers' state or the trim code's
       source.
     - The README's results table.
