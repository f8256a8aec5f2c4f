.. ------------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ------------------------------------------------------------------------------

=============
Design review
=============

The plan was reviewed against the Hoyda specification by reviewers who had no part in it, each
working concrete cases at the worst corner. Every finding below was shown with a failing case,
and the plan was changed. No limit was eased. Rows 13 and 14 come from a second reading of the
plan. The last column says which test or run covers the row today, and plainly where that test
is not built yet (each such part stands in ``signoff/pending``).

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
       printing each run's duty and each finder's edge shift.
   * - 2
     - A 45° step spans three stages, so single devices give 5 to 8 ps of step error against a
       2 ps share.
     - high
     - Per-step budget under the loop constraint, parallel instances where an offset moves an
       edge by more than 0.3 ps.
     - The ``spacing`` bench, with line-only and buffer-only mismatch runs, is not built yet.
   * - 3
     - With vctrl held, any error in the line delay moves every step by 3/8 or 5/8 of it.
     - medium
     - The spacing bench closes the loop per seed.
     - The ``spacing`` bench is not built yet.
   * - 4
     - A pump mirrored from the line gives a bandwidth that follows the period and the
       capacitor spread, out of the window at ff 2.4 GHz.
     - high
     - Pump current from a switched-capacitor reference clocked by rclk, so the loop gain is
       set by capacitor ratios and g/I.
     - The ``pump`` bench prints the pump current at 2.4 and 4.0 GHz. The model's bandwidth
       rows are not built yet.
   * - 5
     - 10% pump mismatch over a 40 ps reset pulse at ss gives 5.5 ps of static error.
     - high
     - Replica-biased pump matched within 4% at lock, reset pulse under 30 ps at ss.
     - ``pump`` bench (mismatch over the window, reset width) and ``loop`` bench (reset width
       and static error at every corner).
   * - 6
     - The planned benches exceed the CPU budget before the block benches are counted.
     - medium
     - Device cost measured, run table kept, split runs where a loop run exceeds 30 minutes.
     - Run table in the datasheet, from a timed sign-off run.
   * - 7
     - A loop enable released between tap 8 and the next rclk edge pairs a reference edge with
       its own tap 8 edge and drives vctrl to the fast rail with no flag.
     - high
     - PFD held in reset while open, enable retimed by a flop on the falling edge of the
       buffered reference (row 13).
     - Transistor PFD and ``make release-sweep`` (tt, 4.0 GHz, 2 ps step, release at 0.1, 0.45
       and 0.8 of a period). All three locked from +39 ps with 0.33 ps static error and the same
       6.0 ns settling, because the retimed enable starts the detector on the same edge. The
       model's lock from reset is not built yet.
   * - 8
     - At ff, 2.1 GHz gives the same search decisions as 2.4 GHz, so either 2.4 GHz is refused
       or 2.1 GHz closes at a rail with no flag.
     - high
     - Window-edge comparators, and cal_fail only after 64 logic cycles at a window edge in
       band 0 or 7.
     - The comparators are built in ``vc_monitor``. The logic cases are not built yet.
   * - 9
     - A frequency step in lock leaves a large error while the word reads one period, and a
       stopped fclk freezes both flags.
     - high
     - Two window samplers (±10 ps), vctrl inside the window edges, a clock-loss detector that
       acts without clk_div.
     - ``window_delay``, the window samplers and ``clock_loss`` are built. The ``loop`` bench
       prints the window result and the ``divider`` bench the clock-loss result. The logic cases
       are not built yet.
   * - 10
     - Binary bands with a 3.4 ratio move a stage by 7 to 8 ps at 2.4 GHz, beyond the drift
       limit.
     - high
     - Equal unit band capacitors of at most 0.096 of the band-0 load, one unit a move.
     - The ``line`` bench prints the largest one-stage band move. The model's drift run is not
       built yet.
   * - 11
     - With 10% end margins the range ends lock near 14% and 86% of the window, beyond the drift
       thresholds.
     - medium
     - Both range ends inside 20 to 80% of the window at every corner, tracker holds at band
       0 and 7.
     - The ``line`` bench band table at 20% and 80% of the window. The model's drift run is not
       built yet.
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
     - Transistor PFD and the ``loop`` bench at ss 4.0 GHz. The model's lock from reset at 4.0
       GHz is not built yet.
   * - 14
     - A binary band step (011 to 100) switches four units on as three go off at no set time
       against the stage's edge, and can move that edge by about 15 ps.
     - high
     - Equal units switched one at a time, each change retimed to when its stage's output has
       settled.
     - Equal units built. The retiming and a transistor run that steps the band in lock are
       not built yet.
