.. ------------------------------------------------------------------------------
.. datasheet.rst   Hoyda eight-phase receive clock datasheet
.. ------------------------------------------------------------------------------

=====================================
Hoyda eight-phase receive clock IP
=====================================

1 Design
========

Hoyda generates eight clock phases, 45° apart, from a forwarded clock of 2.4 to 4.0 GHz with 40
to 60% duty, for a four-lane receiver. It is a delay-locked loop on ASAP7 at 0.70 V ±5% and -40
to 125 °C. Every block is an ASAP7 transistor schematic simulated in ngspice; no layout exists
yet, so every figure below is from the schematic.

The input buffer turns fclk into a complementary pair, bclk and bclkb, and the duty-cycle-corrected
analog synchronous mirror delay (DCC-ASMD) makes the reference rclk from them. The corrector rests
on one fact: the middle of the high phase and the middle of the low phase are exactly half a
period apart, whatever the duty. Each of its four edge finders holds two precharged ramps. The
measure ramp discharges over one phase, and the replay ramp discharges at twice the rate from the
start of the same phase one cycle later, so it crosses the measure ramp at the middle of that
phase. The two rise finders (odd and even cycles) mark the middles of the high phases, which
become rclk's rising edges, and the two fall finders mark the middles of the low phases, which
become its falling edges. Each finder measures, holds, replays and precharges over two cycles,
so rclk is ready two input cycles after enable. The ramps discharge through resistor branches,
one for the measure ramp and two for the replay ramp, so the half-time relation holds whatever
the shape of the decay and the 1:2 ratio carries no transistor mismatch.

The delay line has eight inverting current-starved stages. Tap 0 is rclk and tap k the output of
stage k, so tap 8 is rclk delayed by the line and the odd taps carry rclk's falling edge. Output
phase k is tap (5k mod 8), with tap 8 for phase 0. Each stage carries seven equal band units,
each a MOS gate load switched in from the stage output, set by a thermometer code (band 0
fastest). The control voltage vctrl sets the starving current through line_bias.

The phase-frequency detector compares tap 0 and tap 8 through two buffers identical to the phase
buffers. It is held in reset while the loop is open, and its enable is retimed on the falling
edge of the buffered reference, which pairs edges correctly for any line delay from half a
period to one and a half periods. Its up and down outputs drive a replica-biased steering charge
pump onto a 150 fF loop capacitor. The pump current comes from a switched-capacitor reference
clocked by rclk, so it follows the input rate and the loop factor per cycle does not follow the
period. Eleven samplers read the taps and a ±10 ps window around tap 0, four clocked comparators
watch vctrl, a clock-loss detector watches rclk, and a TSPC divide-by-8 makes clk_div for the
logic.

2 Ports
=======

The analog core (``hoyda_core``) has the following ports. The logic that drives its control
inputs and reads its flags is not built yet, so the benches drive the control inputs as levels
through 1 kohm.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - fclk
     - in
     - forwarded clock, rail to rail, 2.4 to 4.0 GHz, 40 to 60% duty
   * - dcc_en
     - in
     - corrector enable; low holds the corrector idle and rclk low
   * - loop_en
     - in
     - loop enable; the detector acts from the next falling edge of the reference
   * - preset
     - in
     - ties vctrl to mid-window while high
   * - bt1 to bt7
     - in
     - band, thermometer code; bt1 to btb high selects band b
   * - code0 to code6
     - in
     - interpolator code, code x 360/128 degrees
   * - phase0 to phase7
     - out
     - eight phases at the far ends of their distribution wires
   * - pi_out
     - out
     - lane-0 interpolator output
   * - s0 to s8
     - out
     - tap samplers, taken by the buffered reference (odd taps inverted)
   * - w_early, w_late
     - out
     - window samplers; tap 8 lies within ±10 ps of tap 0 when they read 0 and 1
   * - vc_min, vc_low, vc_high, vc_max
     - out
     - vctrl above 0.2 V, 20% of the window, 80% of the window and VDD - 0.2 V
   * - lost
     - out
     - rclk has stopped for a few ns
   * - clk_div
     - out
     - rclk divided by 8
   * - vdd_dcc, vdd_line, vdd_buf, vdd_pump, vdd_div, vdd_pi, vdd_aux, vss
     - supply
     - separate supplies so that each group's power can be read

3 Operation
===========

After power-up the band is preset, vctrl is held at mid-window and the corrector is enabled.
After a few input cycles the loop is enabled, the detector starts at the next falling edge of
the reference, and the pump moves vctrl until tap 8 lies one period after tap 0. The loop is
first order, and each cycle the phase error shrinks by a factor (1 - β), with β near 0.12 at tt
4.0 GHz from the loop bench's transient. The band search, false-lock detection, lock flags and
drift tracking belong to the logic, which is not built yet.

4 Results
=========

The table below gives every figure measured so far. Run A is ``bash .ci/run`` in a fresh
clone of commit bdc6691 on 2026-12-20, whose sign-off run holds every corner. Its dcc bench
drew the same mismatch sample for every seed, because ngspice kept the header's seed, so its
duty figures stand for one draw. The bench's seed now comes first, and run B
(``benches/dcc.py --duties 50 --seeds 1 2`` at tt) shows the spread that follows. Ranges give
the least and greatest over the temperature and supply ends at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench, run
   * - Lowest lockable frequency, band 7 at 0.2 V
     - at most 2.4 GHz
     - 1.46 to 1.60
     - 1.28 to 1.43
     - 1.61 to 1.76
     - line, A
   * - Highest lockable frequency, band 0 at VDD - 0.2 V
     - at least 4.0 GHz
     - 5.33 to 7.42
     - 4.64 to 6.48
     - 6.04 to 8.40
     - line, A
   * - Least adjacent-band overlap
     - at least 10%
     - 95.6%
     - 96.3%
     - 94.6%
     - line, A
   * - Largest one-stage band move at 2.4 GHz
     - at most 5 ps
     - 4.00 ps
     - 3.50 ps
     - 4.72 ps
     - line, A
   * - Corrected duty, least and greatest, one mismatch draw
     - 48 to 52%
     - 46.6 / 50.5%
     - 40.7 / 49.2%
     - 46.6 / 50.6%
     - dcc, A (not met)
   * - Corrected duty at 50% input, seeds 1 and 2
     - 48 to 52%
     - 47.4 / 54.0%
     - 
     - 
     - dcc, B (not met)
   * - Corrector power with inbuf
     - 0.60 mW budget
     - 0.44 mW
     - 0.34 mW
     - 0.65 mW
     - dcc, A
   * - Interpolator least and greatest step
     - above 0, at most 4 ps
     - 1.83 / 2.36 ps
     - 1.87 / 2.38 ps
     - 1.85 / 2.35 ps
     - interp, A
   * - Loop locked at 2.4 and 4.0 GHz
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - loop, A
   * - Static phase error at 2.4 / 4.0 GHz
     - at most 4 ps
     - 0.31 / 0.40 ps
     - 0.10 / 1.89 ps
     - 1.50 / 0.62 ps
     - loop, A
   * - Initial phase error at 2.4 / 4.0 GHz
     - at least 20 ps
     - -58 / +39 ps
     - -30 / +57 ps
     - -122 / +43 ps
     - loop, A
   * - Time to settle within 4 ps at 2.4 / 4.0 GHz
     - 
     - 7.9 / 6.0 ns
     - 7.5 / 9.8 ns
     - 9.1 / 3.8 ns
     - loop, A
   * - Detector reset pulse in lock at 2.4 / 4.0 GHz
     - under 30 ps at ss
     - 20.3 / 20.1 ps
     - 27.0 / 27.1 ps
     - 15.5 / 15.5 ps
     - loop, A
   * - Power at 4.0 GHz, locked
     - at most 3 mW
     - 1.23 mW
     - 0.96 mW
     - 1.63 mW
     - loop, A
   * - Pump up and down mismatch over the window
     - at most 10%
     - 2.33%
     - 5.27%
     - 1.76%
     - pump, A
   * - Pump balance point (tap 8 late for zero net charge)
     - 
     - -0.91 ps
     - -0.87 ps
     - -1.63 ps
     - pump, A
   * - Pump current at 4.0 / 2.4 GHz
     - 
     - 19.0 / 12.3 uA
     - 20.4 / 13.4 uA
     - 18.2 / 11.8 uA
     - pump, A
   * - Divider count errors at 2.4 and 4.0 GHz
     - 0
     - 0
     - 0
     - 0
     - divider, A

The stretch rows with wire loads doubled (wscale = 2) gave, in run A, a static phase error of
0.33 to 2.84 ps over all six loop points (met, worst at ss 4.0 GHz) and a corrected duty of 35.2
to 50.7% from one mismatch draw (missed). The jitter and doubled-wire spacing rows have no bench
yet.

5 Run table
===========

Run A took 84 minutes of wall time on 8 cores (5064 s, as .ci/run prints it), with other runs sharing the machine
for part of it. One device evaluation of BSIM-CMG through OSDI costs about 9.5 us here,
measured with ``rusage`` on 2 ns of the whole-core deck (1604 transistors, 15 ms for each Newton
iteration). The table gives the wall time of each bench at tt in run A, with the machine fully
loaded.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at each corner
     - Wall time at tt
   * - line
     - 4 (temperature and supply ends), 8 decks each
     - 5.3 minutes a point
   * - dcc
     - 1, 25 decks (3 duties, 8 seeds, 1 without mismatch), plus the doubled-wire study
     - 26 minutes
   * - interp
     - 1, 128 codes in chunks
     - 7.7 minutes
   * - pump
     - 1
     - 11 minutes
   * - divider
     - 2 (2.4 and 4.0 GHz)
     - 1.5 minutes a point
   * - loop
     - 2 (2.4 and 4.0 GHz), plus the doubled-wire study
     - 31 minutes at 2.4 GHz, 22 minutes at 4.0 GHz

The loop at 2.4 GHz runs over the 30 minutes a corner that the specification allows before the
split runs take its place, and the split runs are not built yet.

6 Open items
============

Every row not met and every part not built stands in ``signoff/pending`` with its reason. The
main ones are the corrector's duty with mismatch, the spacing bench, the edge-by-edge model with
its lock, drift and bandwidth rows, the agreement bench, the logic with its bench, reset test and
layout flow, the jitter estimate and the four planted faults.
