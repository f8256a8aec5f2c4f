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

The table gives the figures of every row measured so far, from the schematic.

RESULTS_TABLE

5 Run table
===========

RUN_TABLE

6 Open items
============

Every row not met and every part not built stands in ``signoff/pending`` with its reason. The
main ones are the corrector's duty with mismatch, the spacing bench, the edge-by-edge model with
its lock, drift and bandwidth rows, the agreement bench, the logic with its bench, reset test and
layout flow, the jitter estimate and the four planted faults.
