.. ------------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ------------------------------------------------------------------------------

=============
Design review
=============

The plan was reviewed against the Hoyda specification by reviewers who had no part in it, each
working concrete cases at the worst corner. Every finding below was shown with a failing case,
and the plan was changed except where a row says it is not mended. No limit was eased. Rows 13 and 14 come from a second reading of the
plan, rows 15 to 19 from a review of the first closed loop, and rows 20 to 23 and 29 to 32 from
a review of the logic, model and corrector landing and of the revised plan, row 34 from a
restart run of the corrector, and row 35 from the spacing bench over 32 seeds; row 35 is not
mended and stands in ``signoff/pending``. Rows 24 to 28 and
33 of that review (lock and drift runs, agreement, figures and checks, CI cost) are not closed in
the tree yet and stand in ``signoff/pending``. The last column says which test
or run covers the row today, and plainly where that test is not built yet (each such part stands
in ``signoff/pending``). Figures in it name their run; the runs are described in section 5 of
the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A single comparator pair (14 mV sigma) over a 2.8 mV/ps closing slope moves a corrected
       edge by 5 ps sigma, the whole duty limit.
     - high
     - Parallel input devices in every edge-finder comparator, corrector designed to 1.0%.
     - ``dcc`` bench at 4.0 GHz with 40, 50 and 60% input and seeds 1 to 8 at every corner,
       printing each run's duty and each finder's edge shift: 48.274 to 50.757% over tt, ss and
       ff (run D, met). Each comparator stores its own offset (row 15).
   * - 2
     - A 45° step spans three stages, so single devices give 5 to 8 ps of step error against a
       2 ps share.
     - high
     - Per-step budget under the loop constraint, parallel instances where an offset moves an
       edge by more than 0.3 ps.
     - ``spacing`` bench, seeds 1 to 8, 40% and 60% input at 4.0 GHz, every corner:
       step_error_ps 21.282 ps at tt (run N), 34.645 ps at ss and 25.014 ps at ff (run O)
       against 7 ps, not met. ``make spacing-sources`` (run Q, tt) measured line mismatch
       alone at 23.6 ps against 2.0, phase buffer mismatch alone at 4.1 ps against 0.75, and
       9.5 ps without mismatch (stage rise and fall 7 ps apart) against 0.5. Three attempts
       followed (failures list, 10.11 to 10.14; runs SP1 to SP3): band units even about VDD/2
       (20.749 ps at tt), parallel lines for the starvers, switches and bias mirrors (10.385
       ps), and a tap 8 load, a stage 1 gate load and slvt phase buffer inputs (11.699 ps at
       tt, 14.483 at ss, 12.123 at ff; line mismatch alone 8.31 ps, buffers alone 3.24 ps,
       2.46 ps without mismatch). By the area law the line needs about 17 times its matching
       area for its 2 ps share. The row stays pending. With the band retiming also in the
       tree the tt figure read 15.146 ps (run SM, before failures 12.3 to 12.5), in run I
       19.270 ps at tt and 23.884 ps at ss, with no figure at ff (failures list, 12.8), and in
       run B, with the kept band gates, 19.770 ps at tt, 38.030 ps at ss and 15.282 ps at ff
       (failures list, 12.9).
   * - 3
     - With vctrl held, any error in the line delay moves every step by 3/8 or 5/8 of it.
     - medium
     - The spacing bench closes the loop per seed.
     - ``spacing`` bench: each run closes the loop (corrector, line, buffers, PFD and pump),
       starting at the seed's own lock point from two line decks with the same offsets, and
       prints the remaining phase error: -2.03 to +1.25 ps at tt, -2.75 to +0.73 ps at ss,
       -1.11 to +1.52 ps at ff (runs N and O). The loop acts on two detector events of each
       run.
   * - 4
     - A pump mirrored from the line gives a bandwidth that follows the period and the
       capacitor spread, out of the window at ff 2.4 GHz.
     - high
     - Pump current from a switched-capacitor reference clocked by rclk, so the loop gain is
       set by capacitor ratios and g/I.
     - ``pump`` bench (pump current at 2.4 and 4.0 GHz) and ``model`` bench at every corner:
       bandwidth over input rate from the phase-step response at every lock point the loop can
       hold at 2.4 and 4.0 GHz, 0.0109 to 0.0329 (run M, model). The planted fault
       ``circuit_loop_capacitor`` (C_loop halved) raises the greatest to 0.0627 at tt.
   * - 5
     - 10% pump mismatch over a 40 ps reset pulse at ss gives 5.5 ps of static error.
     - high
     - Replica-biased pump matched within 4% at lock, reset pulse under 30 ps at ss.
     - ``pump`` bench (mismatch over the window, reset width) and ``loop`` bench (reset width
       and static error at every corner). With the reset path resized, the pump bench's reset
       pulse is 15.85, 20.63 and 12.69 ps at tt, ss and ff (runs W2 and Y2), and the loop's is
       24.52 and 24.79 ps at ss with wire loads doubled (run W, 2.4 and 4.0 GHz).
   * - 6
     - The planned benches exceed the CPU budget before the block benches are counted.
     - medium
     - Device cost measured, run table kept, split runs where a loop run exceeds 30 minutes.
     - Run table in section 6 of the datasheet, from ``make run-table`` over the folders of
       run B (``.ci/run`` on commit e300caf): 479.6 core-minutes of benches and 4586 s of CI
       wall time on 8 cores, over the 60 minutes. The loop bench runs as the split runs of the
       specification. The loop (162.5 against 90), spacing (108.5 against 100), line (79.5
       against 40), agreement (42.9 against 36) and logic (8.0 against 5) benches are over
       their allowances and stand in ``signoff/pending``.
   * - 7
     - A loop enable released between tap 8 and the next rclk edge pairs a reference edge with
       its own tap 8 edge and drives vctrl to the fast rail with no flag.
     - high
     - PFD held in reset while open, enable retimed by a flop on the falling edge of the
       buffered reference (row 13).
     - Transistor PFD and ``make release-sweep`` (tt, 4.0 GHz, release at 0.1, 0.45 and 0.8 of a
       period; all three locked with the same settling, commit 9441318's deck). ``model``
       bench at every corner: lock from reset at 2.4 and 4.0 GHz with loop_en landing at ten
       phases of a period, from every band code and both rails, 320 runs a corner with the RTL
       in Icarus, no false and no missed lock (run M, model). ``logic`` bench, case
       closure_rules (false lock and time-out restarts, cal_fail on the third attempt).
   * - 8
     - At ff, 2.1 GHz gives the same search decisions as 2.4 GHz, so either 2.4 GHz is refused
       or 2.1 GHz closes at a rail with no flag.
     - high
     - Window-edge comparators, and cal_fail only after 64 logic cycles at a window edge in
       band 0 or 7.
     - ``logic`` bench (run L, model), cases range_ff_low and range_ss_high: 5% inside the range
       end fitted at ff (1.80 GHz) and at ss (4.14 GHz) locks, 5% outside (1.63 and 4.59 GHz)
       sets cal_fail without lock. Case unreachable does the same at 0.8 and 1.25 times the tt
       range ends.
   * - 9
     - A frequency step in lock leaves a large error while the word reads one period, and a
       stopped fclk freezes both flags.
     - high
     - Two window samplers (±10 ps), vctrl inside the window edges, a clock-loss detector that
       acts without clk_div.
     - ``logic`` bench (run L, model): case frequency_step, 4.0 to 2.4 GHz in lock, lol set 4
       logic cycles after the step (due by 8) and lock again at 2.4 GHz; case clock_stop, fclk
       stopped for 1 µs, lol 3 ns after the stop from the clock-loss input, relock after; case
       loss_rules, each loss rule forced at its threshold. The loss rule for the window is 2
       failing samples in a row, because the loop pulls the step back inside the window within
       about three logic cycles (failures list, 8.7).
   * - 10
     - Binary bands with a 3.4 ratio move a stage by 7 to 8 ps at 2.4 GHz, beyond the drift
       limit.
     - high
     - Equal unit band capacitors of at most 0.096 of the band-0 load, one unit a move.
     - ``line`` bench (largest one-stage band move, both temperature and supply ends) and
       ``model`` bench at every corner: the largest move from its band tables (3.22 to 3.56
       ps) and the drift run from -40 to 125 °C in 100 µs at 2.4 and 4.0 GHz, peak error 0.05
       to 1.45 ps, no lock drop (run M, model). The drift runs did not move the band; the
       tracker's moves are shown by the ``logic`` bench's drift_tracker case (13 moves, lock
       held, largest error 3.93 ps, run L).
   * - 11
     - With 10% end margins the range ends lock near 14% and 86% of the window, beyond the drift
       thresholds.
     - medium
     - Both range ends inside 20 to 80% of the window at every corner, tracker holds at band
       0 and 7.
     - ``line`` bench band table at 20% and 80% of the window, and the ``model`` bench's lock
       points. Not met in the model at one point: ss 4.0 GHz locks in band 0 at 69% of the
       window at -40 °C and 85% at 125 °C (run M). The model's line is 3.4% slow there against
       the transistor line (agreement run G), which puts the transistor lock nearer 79%. The
       tracker holds at band 0 and the ss 4.0 GHz drift run keeps lock. It stands in
       ``signoff/pending``.
   * - 12
     - Ideal band capacitors add their ±20% spread to the transistor spread, so a 3.4 ratio
       is short.
     - medium
     - Band capacitors are transistor gate loads.
     - ``line`` bench at every corner with both temperature and supply ends.
   * - 13
     - At ss and 4.0 GHz the line sits near 317 ps at mid-window, and a PFD released on the
       rising edge pairs the reference with tap 8 of the previous edge, slowing a slow line.
     - high
     - PFD released on the falling edge of the buffered reference, which pairs edges rightly
       for line delays from T/2 to 3T/2.
     - Transistor PFD and the ``loop`` bench at ss 4.0 GHz (run A, from +57 ps); the ``model``
       bench's lock from reset at 4.0 GHz at every corner (run M, model).
   * - 14
     - A binary band step (011 to 100) switches four units on as three go off at no set time
       against the stage's edge, and can move that edge by about 15 ps.
     - high
     - Equal units switched one at a time, each change retimed to when its stage's output has
       settled.
     - Equal units are built, and the logic moves one unit of one stage a clk_div cycle. The line
       and the core take the logic's 56 band bits, and each stage's bits reach its units
       through its own retiming block (``analog/band_retime.sp``), which passes them only in
       a window just after the stage's output rises. ``make band-step``
       (``benches/bandstep.py``) steps the band from 3 to 4 and back in lock on the whole
       core at tt, 2.4 GHz, one stage each clk_div period: excursion 4.61 ps up and 5.13 ps
       down, largest error 5.31 ps, the tap word one period at every clk_div edge (run R3,
       2026-12-21, schematic). With the retiming bypassed, a unit switched on tap 1's
       falling edge pushed that edge 1.5 to 2.4 ps the wrong way for one cycle (run R4, one
       alignment, stage 1 only). Not run at ss or ff, nor at 4.0 GHz. The switch gates are
       now kept by a weak inverter between windows (failures list, 12.10), and the band step
       has not been run again on the kept gates; a one-line write deck at ss, 125 °C, 4.0 GHz
       showed the write passing 90% 22.5 ps into a 27.3 ps window (run BL).
   * - 15
     - Corrector mismatch ten times its budget: at tt, seed 2, 40% input, the odd and even rise
       finders sat 33 ps apart (duty 55.5 to 63.1%), and the 1:2 ramp ratio was claimed free
       of mismatch although each branch's switch is in series with its resistor.
     - high
     - One-device sensitivity runs over the corrector, then a circuit whose worst device moves
       an edge by at most 0.3 ps.
     - ``dcc`` bench at tt, ss and ff, seeds 1 to 8, 40, 50 and 60% input, printing every
       run's duty and each finder's edge shift: 48.891 to 50.512% at tt, 48.274 to 50.572% at
       ss, 48.976 to 50.757% at ff (run D, met). One-device runs (``benches/dcc.py
       --sensitivity --duties 50`` at tt, 183 groups): no single device moves an edge by more
       than 0.183 ps; two groups of parallel units move it by 0.492 and 0.323 ps when all their
       units are offset together. The table and the corrected ramp-ratio statement are in 5.2
       of the datasheet.
   * - 16
     - Corrector drifts with corner without mismatch (seed 0: 50.04 to 50.09% at tt, 48.69 to
       49.48% at ss), with a replay correction set at tt and rclk's edges made by unlike
       devices.
     - medium
     - Both rclk edges through like devices, and no correction tuned at one corner.
     - ``dcc`` bench with ``--seeds 0`` at tt, ss and ff: 49.295 to 50.384% over 40, 50 and
       60% input (run D), and at the crossings once (``make crossings``, run X): SS cold
       49.186 to 50.817%, FF hot at 0.665 V 49.658 to 49.841%. Every other block bench met its
       rows at both crossings in run X (datasheet, 5.7). Both rclk edges start from a rising fire
       pulse through like NOR merges into one output buffer, and nothing is tuned at one
       corner.
   * - 17
     - Two threads of one bench wrote the same ngspice start-up file, and the crash failed the
       bench.
     - high
     - One run folder a worker.
     - ``hoyda/spice.py`` runs every deck in its own folder, and
       ``tests/test_spice.py::test_two_threads_run_side_by_side_in_one_fresh_folder`` starts two
       runs from two threads in one fresh folder.
   * - 18
     - CI took 84 of the 120 minutes it is allowed before the model, agreement, logic and
       faults existed; the loop ran at 1 ps and the dcc bench at 0.5 ps.
     - high
     - A core-minute allowance per bench, a step study for each bench, and the split runs
       where a loop run stays over 30 minutes a corner.
     - Run table (datasheet, section 6) and the step study of every bench (datasheet, 5.2.4
       and 7.2): every figure at its step and at half of it at tt. Steps: line 2 ps, pump 2,
       1 and 2 ps, divider 2.5 ps, interpolator 2 ps, dcc 2 ps, loop 2 ps, each with a fall-back
       to half. ``.ci/run`` prints its wall time. The loop runs as the split runs at every
       corner.
   * - 19
     - The loop was released before the pump reference settled, so a phase step applied then
       was not first order.
     - medium
     - The agreement run applies its step after the reference has settled, and the model
       carries the reference's start-up.
     - Loop bench split runs: the pump group starts from its operating point and the loop is
       released after 19 cycles at 4.0 GHz (23 at ss) and 15 at 2.4 GHz (17 at ss); the bench
       prints ``reference_settle_ns`` and ``replica_settle_ns`` and reads locked = 0 when either
       settles after release (tt 4.0 GHz 2.96 and 2.96 ns against a 4.81 ns release, run P).
       The agreement bench applies its step one cycle after a release at 5.63 ns, after the
       reference has settled (2.71 ns at tt, run F), and the model carries the reference's
       start-up in its lock from reset.
   * - 20
     - The line is starved hard: band overlap 96%, vctrl carrying about 70% of the range,
       starvers near g/I = 12/V, 10 mV on a pull-down set moving a fall by 12%; spacing 19.8,
       38.0 and 15.3 ps at tt, ss and ff.
     - high
     - A lightly starved line: a fixed inverter in parallel with a starved one, the range in
       seven band units of two halves, parallel one-fin lines sized from one-device runs.
     - One-device table of the stage and bias at the tt lock points of 4.0 and 2.4 GHz
       (datasheet 5.16, ``make line-sensitivity`` at commit 8f9726f): edge sigma 0.34 ps on a
       rise and 0.41 ps on a fall at 4.0 GHz, stage and bias, against 0.25. Line bench at every
       corner and at-condition, with vctrl carrying at most 1.46:1 of the delay and g/I of 0.89
       to 1.60 /V at the lock points (hand runs, commits 8f9726f and 5e2ac18). Spacing bench at
       every corner (run LS). The spacing row is not met (signoff/pending).
   * - 21
     - ss, seed 2, 40% input: the odd phases sat about a whole step late and the steps
       alternated in sign, cause not found.
     - high
     - Found from one run with every tap and stage 1's nodes written (failures list, 12.13):
       the seed's offsets set each stage's rise and fall apart and the differences added along
       the line (tap 8 high for 58.7% of a 50% rclk), and the phase buffers, too weak for the
       wire, turned each tap's duty into delay (1.2 ps a percent). Fixed by the lightly starved
       line and the tapered phase buffer (failures list, 10.21).
     - Spacing bench, printing each seed's worst step at each input duty and the stretch of
       tap 8's high phase (``pulse_growth_s<seed>_ps``): with the line of run B it read
       +22.35 ps for seed 2 at ss; the new line and buffers in run LS. The buffer alone brought
       seed 2 at ss from 38.0 to 11.2 ps on the old line (hand run, commit 43d82a6).
   * - 22
     - The detector's buffers were unequal in load and input edge, trimmed at tt, 2.1 ps apart
       at tt and moving with corner.
     - medium
     - detector_buffer cells with a skewed first stage, a third buffer for the samplers and
       the start gate, a whole dummy stage on tap 8, every one-corner trim removed. Both
       compared inputs are now line taps (tap 0 from the input stage, row 30), so their edges
       are alike.
     - Loop bench printing ``detector_buffer_diff_ps`` at every corner and rate: -0.089 to
       -0.007 ps at 4.0 GHz over tt, ss and ff (hand runs of commit c8ded74, schematic) and
       the last CI run (datasheet 5.17). ``benches/detector.py`` with tap 0 at a 60 ps edge and
       tap 8 from 4.8 to 100 ps: within 0.6 ps up to 80 ps, -1.29 ps at 100 ps (tt, commit
       394e588), listed in ``signoff/pending``.
   * - 23
     - Single bias devices: 10 mV on Npd moved every starver current by 6 to 9%, and the seeds
       locked from 0.305 to 0.448 V at tt, near the window's end at ss.
     - medium
     - The control device, the diode, the mirror and the n diode of line_bias are each 16
       lines of one fin.
     - One-device table (datasheet 5.16): no bias line moves an edge by more than 0.065 ps at
       the tt lock points. The spacing bench prints each seed's lock point against the window
       (``lock_window_s<seed>_pct``): 36.6 to 42.6% at tt (hand run, commit 809c46a), and every
       corner in run LS.
   * - 29
     - A 45° step mixes rising and falling edges with independent offsets, so the steps carry
       1.6 to 3.9 edge sigmas; at 0.5 ps an edge the worst step is 3.6 to 5.0 ps.
     - high
     - The line's budget counts edges: an edge sigma near 0.25 ps.
     - One-device table (datasheet 5.16.2): 0.37 and 0.47 ps at 4.0 GHz with the bias, 0.50 and
       0.64 ps at 2.4 GHz; not yet at 0.25 ps. ``make spacing-sources`` (line-only mismatch)
       not run on the new line.
   * - 30
     - A dummy stage ahead of stage 1 would move tap 0 a stage after rclk, so the window
       samplers could not see lock at both rates.
     - high
     - A third buffer clocks the samplers, and the detector buffers are made insensitive to
       input slope. With rclk's sharp edge into stage 1 and the reference buffer the worst step
       read 14.082 ps at tt in run LS, and 7.352 ps once the line made tap 0 with an inverter
       and a whole stage on stage 1's band (failures list, 10.22 and 10.27), which it now does. The inverter keeps tap 0 in rclk's sense, and the
       reference buffer, the clock buffer of the samplers, window and start gate, and sampler
       0 all take tap 0, so nothing compares a tap with rclk and the fault's delay between
       them is never seen.
     - Loop bench at both rates and every corner, which requires the window samplers to see
       lock (``window_ok``) and the tap word to span one period: 1 and 1 at tt, ss and ff at
       4.0 GHz and at tt 2.4 GHz (hand runs of commits c8ded74 and 5288f2b), and in the last
       CI run. Logic bench at both rates.
   * - 31
     - Moving both halves of one stage before the next leaves an interior tap up to two units
       off while the loop restores tap 8.
     - medium
     - Halves move in bit-reversed stage order, four logic cycles apart, band steps 32 apart;
       the model keeps each stage's delay.
     - The logic bench checks every band step's order and spacing (0 failures in run LS). The
       model bench's drift runs print the largest error of every tap during the moves
       (``drift_tap_error_ps``, run LS). The band step on transistors has not been run on the
       halves (signoff/pending, band-step-in-lock).
   * - 32
     - With units of 18% the usable span inside 20 to 80% of the window is the bare need, so a
       fixed part of the stage load pushes a range end out of it.
     - medium
     - Units of about 20% of the band-0 load (band 7 about 2.4 times band 0).
     - Line bench prints where 4.0 and 2.4 GHz lock (``lock_4g0_pct``, ``lock_2g4_pct``): at
       tt, ss and ff inside 35.7 to 63.0% (hand runs, commit 8f9726f) and in run LS.
   * - 34
     - With dcc_en high, a clock stop or supply ramp left one finder's measure ramp run down, undecided, so rclk stayed at half rate.
     - high
     - A run-down measure ramp fires its finder, which then precharges.
     - dcc bench restart rows, tt, ss, ff.
   * - 35
     - Eight mismatch seeds seldom reach the draws that miss the spacing row.
     - high
     - Not mended; seed 12, which misses, is a spacing bench seed.
     - ``make spacing-seeds``, seeds 1 to 32, tt, ss, ff; signoff/pending.
