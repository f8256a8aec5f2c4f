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
to 125 °C. Every analog block is an ASAP7 transistor schematic simulated in ngspice, and the
logic is synthesisable SystemVerilog. No layout exists yet, so every circuit figure below is
from the schematic, and every model figure says so.

The input buffer turns fclk into a complementary pair, bclk and bclkb, and the
duty-cycle-corrected analog synchronous mirror delay (DCC-ASMD) makes the reference rclk from
them. The corrector rests on one fact: the middle of the high phase and the middle of the low
phase are exactly half a period apart, whatever the input duty. Four
edge finders mark those middles. The two rise finders (odd and even cycles) mark the middles of
the high phases, which become the rising edges of rclk, and the two fall finders mark the middles
of the low phases, which become its falling edges.

Each edge finder holds two precharged ramps. The measure ramp (20 fF) discharges through a
36 kΩ resistor and a switch for one whole phase and then holds. One cycle later the replay ramp
(10 fF, a copy of the same resistor and switch) discharges from the start of the same phase.
Because it has half the capacitance behind the same branch, it falls at twice the rate whatever
the shape of the decay, and it crosses the held measure ramp at the middle of the phase. An
offset-stored comparator (ramp_comparator) fires at the crossing, a latch holds the decision, and
a fire pulse goes to the balanced clock generator. After the decision the finder precharges both
ramps and stores the comparator's offsets until its next measure phase, so each finder measures,
replays and restores over two cycles, and rclk is ready two input cycles after enable. A measure
ramp that has run down below the lowest crossing in range (a stopped clock, or a finder that
woke from power-up in no known state) makes its finder fire at once, so that its window
precharges both ramps again. The corrector therefore comes up with dcc_en held high, from a
power-up with fclk running and after a stop of fclk with it held high or low (section 5.2.9).

The switch clocks (switch_clock) are two-gate copies of bclk and bclkb, so every precharge and
offset store, which ends on the undelayed clock, is over before a measure starts. The toggle flops select the odd and even finders. The balanced clock generator makes both
edges of rclk from a rising fire pulse. A NOR merge of the two rise finders sets rclk and a like
NOR merge of the two fall finders resets it. The set path then passes an inverter and the reset
path a transmission gate of the same two device types, and both end in the same output buffer.
No element is trimmed or tuned at one corner.

The delay line has eight inverting stages, lightly starved, behind an input stage. rclk drives
an inverter and a whole stage on stage 1's band, whose output is tap 0, so stage 1 and the
detector see a tap 0 edge of the same shape and load as every other tap. Tap k is the output of
stage k, so tap 8 is tap 0 delayed by the line and the odd taps carry rclk's falling edge.
Output phase k is tap (5k mod 8), with tap 8 for phase 0. Each stage is a fixed inverter in
parallel with a current-starved inverter, so vctrl carries at most about 1.5:1 of the delay and
no starver runs at a high g/I. The band carries the rest of the range: each stage holds seven
equal units of about a fifth of its band-0 load, each split into two halves that switch
separately, so a band step is sixteen half moves. A half is a pair of MOS gate loads on the
stage output, one large above threshold and one below it, so that rise and fall see the same
load. The logic drives the 112 half bits directly (section 5.16). Every device that sets an edge
is split into parallel one-fin lines for matching, in the stages and in line_bias, and tap 8
drives a whole dummy stage, as every other tap drives its next stage.

The phase-frequency detector compares tap 0 and tap 8 through two detector buffers whose first
stage is skewed so that their delay hardly follows the input edge, so tap 0 and tap 8 see the
same delay when wire loads or corners move their slopes apart. A third buffer of tap 0 clocks
the nine tap samplers and the detector's start gate, so the two compared buffers carry equal
loads. A low enable clears the start gate at once, so the detector cannot pump the preset
vctrl at power-up. The detector is held in
reset while the loop is open, and its enable is retimed on the falling edge of the third
buffer's output, which pairs edges correctly for any line delay from half a period to one and a
half periods. Its up and down outputs drive a replica-biased steering charge pump onto a 60 fF
loop capacitor. The pump current comes from a switched-capacitor reference clocked by rclk, so
it follows the input rate and the loop factor per cycle does not follow the period. The eight
phase buffers are four tapered inverters that bring each wire end to the rails every half
period. Eleven samplers read the taps and a lock window around tap 0 (about ±10 ps at tt;
section 3.4 gives it at each corner), four clocked
comparators watch vctrl, a clock-loss detector watches rclk, and a TSPC divide-by-8 makes
clk_div for the logic.

The logic (section 3) searches the band, closes the loop, flags lock and loss of lock, and
tracks drift. The edge-by-edge model (section 4), fitted at each corner by its own block runs,
closes the loop around the logic for lock from reset, false lock, drift and bandwidth.

2 Ports
=======

The analog core (``hoyda_core``) has the following ports. In the transistor benches the control
inputs are driven as levels through 1 kohm; the logic drives them in the model runs.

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
   * - h1_1 to h8_14
     - in
     - band, fourteen half bits a stage, stage 1 at the line input: h<s>_<2u-1> and h<s>_<2u>
       are the first and second halves of unit u of stage s, in when high, and band k has the
       first 2k bits of every stage high. h<s>_<b> is band[14(s-1)+b-1] of the logic, which
       drives the bits directly (section 5.16.1)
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
     - window samplers; they read 0 and 1 when tap 8 lies inside the lock window around tap 0:
       -10.5 to +10.5 ps at tt, -14.0 to +16.5 ps at ss, -7.5 to +10.5 ps at ff (section 3.4)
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

The logic's ports are in section 3.2.

3 Logic
=======

3.1 Design
----------

The logic is synthesisable SystemVerilog, top module ``hoyda_logic`` in
``rtl/hoyda_logic.sv``, one module a file. It runs on clk_div (rclk/8, 500 MHz at most) with an
asynchronous active-low reset, and holds no latch and no combinational loop. It contains the
register block, the start-up sequencer with the binary band search, false-lock detection, the
lock and loss-of-lock flags and the drift tracker.

Every analog flag (the sampler word, w_early, w_late and the four vctrl monitors) passes a
two-flop synchroniser. The odd taps arrive inverted, so the logic re-inverts bits 1, 3, 5 and 7
of the word after the synchroniser. The clock-loss flag ``lost`` is used without clk_div, since
clk_div stops with the reference. Its rising edge sets a loss-of-lock flop of its own, and while
it is high it holds the sequencer in reset, so lock falls and the loop opens at once. The
sequencer's reset is released through a two-flop synchroniser on clk_div once the reference
returns, and the start-up sequence then runs again.

The corrector makes rclk, and clk_div is rclk divided by 8, so the corrector enable (dcc_en) is
held high through reset and clock loss. A logic that lowered it in reset could never raise it
again (failures list, logic). The corrector needs no low pulse on dcc_en: with dcc_en high it
comes up from a power-up with fclk running and after a stop of fclk, and runs at the input rate
with 50 ±2% duty from 2 ns after the supply is up or the clock returns (section 5.2.9).

The band output is 112 flip-flops, one for each half unit of the eight stages (section 5.16.1),
so no decode glitch reaches the band switches. loop_en and preset are flip-flops too.

3.2 Ports
---------

The module has the ports below. Band 0 is the fastest and band 7 the slowest.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Meaning
   * - clk_div
     - in
     - 1
     - logic clock, rclk/8, at most 500 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - reg_we
     - in
     - 1
     - register write strobe, synchronous to clk_div
   * - reg_addr
     - in
     - 4
     - register address
   * - reg_wdata
     - in
     - 8
     - register write data
   * - reg_rdata
     - out
     - 8
     - register read data, combinational from reg_addr
   * - word
     - in
     - 9
     - raw tap samplers s0 to s8, bit k = s_k, odd taps inverted
   * - w_early
     - in
     - 1
     - window sampler, 0 when tap 8 is no earlier than the lock window's early edge (10.5 ps
       early at tt, 14.0 at ss, 7.5 at ff)
   * - w_late
     - in
     - 1
     - window sampler, 1 when tap 8 is no later than the lock window's late edge (10.5 ps late
       at tt, 16.5 at ss, 10.5 at ff)
   * - vc_min, vc_low, vc_high, vc_max
     - in
     - 1 each
     - vctrl above 0.2 V, 20% of the window, 80% of the window and VDD - 0.2 V
   * - lost
     - in
     - 1
     - clock-loss detector, asynchronous
   * - dcc_en
     - out
     - 1
     - corrector enable, held high
   * - loop_en
     - out
     - 1
     - loop enable (the core retimes it)
   * - preset
     - out
     - 1
     - ties vctrl to mid-window while high
   * - band
     - out
     - 112
     - band[14*(s-1) + 2*(u-1) + h] is half h (0 first, 1 second) of unit u of stage s, the
       core's h<s>_<2(u-1)+h+1>; band k has the first 2k bits of every stage high
   * - pi_code
     - out
     - 7
     - lane-0 interpolator code
   * - lock
     - out
     - 1
     - lock flag
   * - lol
     - out
     - 1
     - sticky loss-of-lock flag, cleared by a register write or reset
   * - cal_fail
     - out
     - 1
     - calibration failed

3.3 Registers
-------------

The registers are written on the rising edge of clk_div while reg_we is high. A write to an
address not listed, or to a read-only register, is ignored, and an address not listed reads 0.
Bits not listed read 0. Reset clears every register.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x0
     - CONTROL
     - read and write
     - 0 restart (reads 0), 1 manual band override, 2 loop forced open, 3 lol clear (reads 0)
   * - 0x1
     - BAND
     - read and write
     - 2:0 manual band code, used when the override is set
   * - 0x2
     - PI_CODE
     - read and write
     - 6:0 interpolator code, driven on pi_code
   * - 0x3
     - STATUS
     - read only
     - 0 lock, 1 lol, 2 cal_fail, 3 band move in progress, 5:4 failed attempts
   * - 0x4
     - SEQUENCE
     - read only
     - 2:0 state (table in 4), 6:4 band code
   * - 0x5 to 0xF
     - none
     - none
     - read 0, writes ignored

A restart runs the start-up sequence again and clears the attempt count and cal_fail. While
the loop is forced open the sequencer stays in START, and clearing the bit starts the sequence.
With the override set, the sequence skips the search and closes the loop in the manual band, and
the drift tracker is off. The band code reads the code of the last completed move, so it lags
the stages during a move.

3.4 Sequence
------------

In reset the logic drives loop_en low, preset high, every stage at band 4, pi_code 0 and
lock, lol and cal_fail low, with dcc_en high. After reset the sequencer has five states. The
table gives each state's controls and every transition.
A restart or a forced-open loop sends any state to START, and clock loss resets the sequencer to
START asynchronously.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Controls
     - Next state
     - When
   * - 0
     - START
     - preset 1, loop_en 0
     - SEARCH
     - after 32 cycles with no band move in progress; band 4 is loaded
   * - 
     - 
     - 
     - CLOSE
     - the same with the override set; the manual band is loaded
   * - 1
     - SEARCH
     - preset 1, loop_en 0
     - SEARCH
     - every 6 cycles, one decision and the next trial band
   * - 
     - 
     - 
     - CLOSE
     - after the third decision, with the kept band loaded
   * - 2
     - CLOSE
     - preset 0, loop_en 1
     - LOCKED
     - 32 good samples in a row
   * - 
     - 
     - 
     - FAIL
     - vctrl at a window edge with no band left for 64 samples in a row
   * - 
     - 
     - 
     - START
     - a word of zero or two periods on 4 samples in a row, or 256 cycles without lock,
       on the first or second failed attempt
   * - 
     - 
     - 
     - FAIL
     - the same on the third failed attempt
   * - 3
     - LOCKED
     - preset 0, loop_en 1, lock 1
     - START
     - loss of lock, which sets lol and clears the attempt count
   * - 4
     - FAIL
     - preset 1, loop_en 0, cal_fail 1
     - START
     - restart only

A good sample has a word of exactly one period, w_early low and w_late high (tap 8 inside the
lock window around tap 0), and vc_min high and vc_max low (vctrl inside the window edges). The
lock window is two inverters of each window_delay chain wide and follows process: tap 8 may be
10.5 ps early to 10.5 ps late at tt, 14.0 ps early to 16.5 ps late at ss, and 7.5 ps early to
10.5 ps late at ff. These edges are from the model fit's window deck (``model/fit.py``, the
detector buffers, window delays and window samplers as in the core, with tap 8 stepped against
tap 0 on a grid of 3 to 5 ps), which the model takes as its window; hand runs of its
``run_window`` at tt, ss and ff on commit 339b3fa (schematic). Each edge is the midpoint of the
two grid offsets around it, so it holds to 1.5 ps (2 ps for the early edge at ss). The first two
samples after closing come from the open loop through the synchronisers, so CLOSE counts none of
them. No band is left when the band is 7 and vc_min is low, or the band is 0 and vc_max is high.

Loss of lock is any of the following in LOCKED: a word of other than one period on 4 samples in
a row, the window samplers failing on 2 samples in a row, or no band left. The clock-loss
input sets lol without clk_div. Each sample reaches the sequencer two cycles after the core took
it, so lol follows the second failing window sample by at most 3 logic cycles. The architecture
planned 16 failing window samples, but the loop pulls a step from 4.0 to 2.4 GHz back inside the
window within about three logic cycles (logic bench, case frequency_step), so a 16-sample rule
never saw that loss of lock. In lock the phase error stays within a few ps of zero, inside the
window, so two failures in a row mark a real loss.

3.5 Band search
---------------

The word counts the periods that the line spans as its low-to-high steps from tap k to tap k+1
after re-inversion: none below about half a period, one near a period and two near two periods.
With one period the position of the step says more. Half a period back lies near tap 4.5 for a
line of one period, so a step at tap 5 or above marks a clearly short line and a step at tap 3
or below a clearly long one. Near one period the window samplers give the sign.

The search takes three binary decisions from the most significant bit, starting at band 4 with
vctrl preset to mid-window. A line of no period, or of one period that is short or no later
than the lock window's late edge (section 3.4), keeps the bit (a slower band). A line of two
periods, or of one period that is long or later than that edge, clears it. The kept band is the slowest whose mid-window delay is not
over one period. Its slower neighbour is over one period, so the kept band is one of the two
nearest, and the loop then pulls vctrl below mid-window to lock. The samplers give only the sign
of the error, so the search cannot tell which of the two lies nearer. When every band is short
the search ends at band 7, and when every band is long at band 0. The loop then closes, and
cal_fail is set only if vctrl holds at the window edge with no band left for 64 cycles, so a
reachable range end is not refused.

A search step waits 6 cycles after each band load, so that the synchronisers hold samples of the
new band. The search loads every stage at once, which is allowed because the loop is open.

3.6 Drift tracker
-----------------

The tracker runs in CLOSE and LOCKED unless the override is set. vc_high high means the loop has
raised the starving current to keep a slow band at one period, so the band moves one code faster
(down). vc_low low moves it one code slower (up). Either condition must hold for 16 samples in a
row, and a move starts only 32 cycles or more after the last one ended. At band 0 or 7 the
tracker holds.

A move is sixteen half moves, one every four logic cycles: the first halves of the new unit in
stages 1, 5, 3, 7, 2, 6, 4 and 8, then the second halves in the same order, and the exact
reverse toward a faster band (section 5.16.1). A move therefore takes 64 cycles, and a started
move always makes all sixteen half moves. The band and the tracker
are reset by rst_n alone, so a move that a clock loss interrupts finishes when clk_div returns,
and the sequencer waits for it before it loads a band.

4 Model
=======

4.1 Structure
-------------

The model (``model/``, Python with NumPy and numba) follows the core one edge at a time. A
numba kernel (``model/core.py``) processes events in time order: forwarded-clock edges into
the corrector, corrected reference edges into the line, each edge's arrival at the next tap,
the end of the detector's reset pulse, the landing of a loop_en change, and the sampling
instants of the tap word and the window samplers. Between events it integrates vctrl on
C_loop with the pump currents, the leakage and the preset, and it moves the pump reference
current toward its settled value. A run starts with the line empty, rclk low and the
corrector off.

The blocks follow the circuit as below. Each is a small module of ``model/``.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - Corrector
     - rclk rises at the middle of the input's high phase and falls at the middle of its low
       phase, each replayed from the previous cycle, plus a delay and a residual duty error.
       rclk starts on the third input rising edge after dcc_en, so it is ready two input
       cycles after enable.
   * - Line
     - Each edge passes eight stages. A stage's delay is read from a table of delay against
       band code, vctrl, temperature and supply, separately for a rising and a falling
       output, with the stage's own band code and the vctrl at the instant the edge enters
       it. Tables are smooth in vctrl (monotone cubic in log delay), linear in temperature
       and exponential in supply.
   * - Detector
     - A state machine: an input sets its output on a rising edge when the retimed enable
       is high and the detector is out of reset. Both outputs high start the reset pulse,
       which clears both after the fitted width. loop_en is retimed on the falling edge of
       the reference, so the first event after release is the tap 8 edge of the reference
       edge that released it.
   * - Pump
     - Up and down currents against vctrl (compliance near the rails and mismatch included),
       scaled by the input rate and by the reference's start-up. The detector's net charge
       at zero error is carried as an extra down width at the end of each reset.
   * - Pump reference
     - A dead time and a first-order settling from the first rclk edge. With rclk stopped
       the current decays.
   * - vctrl
     - C_loop with the measured leakage of the idle pump and the preset, a first-order pull
       to mid-window while preset is high.
   * - Samplers
     - Nine samplers read the tap levels at the reference edge plus a sampling offset, odd
       taps raw (inverted). The window samplers read tap 8 at the reference edge minus the
       early edge and plus the late edge of the window.
   * - Monitors
     - Four thresholds as fractions of VDD, read at the end of each logic cycle.
   * - Clock-loss detector
     - lost is high from a fitted time after the last rclk edge until the next one, and
       before the first.
   * - Divider
     - A logic cycle is eight input periods.

The loop equations of the architecture hold in the model as they do in the circuit. Each
cycle the pump moves vctrl by I_cp times the error over C_loop, and the line answers with its
delay gain, so the error shrinks by (1 - β) with β = I_cp·K_line/C_loop. The bandwidth is read
from the phase-step response as F_ref/(2π·τ), τ being the decay constant in cycles. One
difference from an ideal first-order loop is kept on purpose. The correction lands while the
next edge is inside stage 1, so that stage still sees the old vctrl and the decay per cycle
is very slightly slower than (1 - β), by 0.16% of the rate at β = 0.1.

The package exports ``Core`` and ``nominal_params``.
``Core`` also takes ``enable_phase`` (0 to 1, where within the input period a loop_en change
lands after the start of a logic cycle) and ``record`` (keep the phase error and vctrl of every
reference edge), and has ``run_cycles``, ``settle_reference``, ``peak_error_s`` and ``trace``
for model-only runs. ``nominal_params(corner)`` holds hand-set values (line shape from the tt
line measured as a ring, pump currents, reset pulses and reference settling from the
datasheet) for development. ``model.fit.fit_corner`` returns fitted parameters, and
``model.save`` and ``model.load`` write and read them as JSON. A missing, garbled, incomplete
or physically impossible file fails with ``ParamsError``.

4.2 Fitting
-----------

``model.fit.fit_corner(folder)`` runs short decks at the corner in force (the deck header of
``hoyda/spice.py``, so signoff's header and netlist under sign-off) and returns the
parameters. Nothing is kept between benches: each bench fits its own model in its own folder.
The decks are listed below. Every deck has its blocks as transistors with their real loads
and stimuli through 200 ohm.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - What it gives
   * - line_corner
     - delay_line with its bias, a sampler, a phase buffer, its wire and lane load on every
       tap
     - Stage delay, rising and falling, in bands 0 and 7 at eight vctrl points (both rails
       and six across the window) at the corner's temperature, and the supply gain from two
       points at VDD x 1.05
   * - line_m40, line_p125 (or line_p42p5)
     - the same
     - The factor on the corner's table at the other temperatures, from bands 0 and 7 at
       10, 50 and 90% of the window
   * - pump_fast
     - pump_reference at 4.0 GHz, a down-alone pump, pfd with two phase buffers driving a
       pump, an idle pump with the preset on
     - Reference current, the detector's reset pulse and net charge at zero error, the
       preset's time constant
   * - pump_slow
     - pump_reference at 2.4 GHz, a down-alone pump
     - Pump current at 2.4 GHz against 4.0 GHz, and the reference's start-up
   * - pump_dc
     - pump_reference with rclk held, an up-alone, a down-alone and an idle pump, DC sweep
     - Up, down and leakage current against vctrl from rail to rail, 25 mV apart
   * - vctrl_cap
     - charge_pump with C_loop, line_bias, vc_monitor, small signal at 1 GHz
     - The capacitance on vctrl
   * - monitor
     - vc_monitor against a vctrl staircase, clock_loss with its clock stopped
     - The four thresholds, the clock-loss time
   * - window
     - two phase buffers, two window_delay chains and the two window samplers, tap 8 offset
       from -22 to +27 ps
     - The window's early and late edges

The line is measured on the whole line closed into a ring. Stages 1 to 4 feed back to the
input through a NAND, so every stage sees edges spaced by about four stage delays, as at lock,
in any band and at any vctrl, with all eight stages on their own bias. Bands 0 and 7 are
measured and the others taken linear in the code. At tt, 25 °C, a band 3 measured in the same
ring lay within 0.3% of the straight line between them (29.7 against 29.76 ps rising, 37.3
against 37.29 ps falling, at 0.38 V).

The following values are hand-set and not fitted: the corrector's delay (30 ps) and residual
duty error (none), which move no model row, the sampling offset of the tap samplers (23 ps,
a phase buffer and the sampler's capture time), and the reference's decay with rclk stopped
(5 ns), which matters only to the logic bench's clock-stop case.

The fit is cheap by design: 1.2 to 1.7 core-minutes a corner, with two ngspice runs at a
time (section 6). Its decks use the largest step that runs at every corner (8 ps for the ring,
5 ps for the pump, 3 ps for the monitor, 1.5 ps for the window samplers), and a deck that stalls
is repeated with a finer step.

4.3 Benches
-----------

``benches/model.py model`` fits the model and then runs the RTL (``rtl/``, Icarus) through
cocotb (``tb/test_model_runs.py`` on the logic's harness) against it. It prints the following
figures, all from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - lock_time_us, lock_time_4g_us
     - Lock from reset at 2.4 and 4.0 GHz: every band code in the line before reset, vctrl
       at 0 and at VDD, loop_en landing at ten phases over one input period (160 runs at each
       rate). The time runs from reset release to the lock flag. A run that never locks within
       3 µs counts as 3 µs and in lock_missed.
   * - false_locks
     - Runs that hold lock for 64 logic cycles with the line spanning zero or two periods.
   * - drift_error_ps, lock_drops
     - Lock at -40 °C, then the temperature ramps to 125 °C in 100 µs with the drift tracker
       of the RTL acting, at 2.4 and 4.0 GHz. The largest magnitude of the phase error at any reference edge
       of the ramp, and the number of falls of the lock flag (a run that does not lock counts
       1000 ps and one drop).
   * - band_move_ps
     - The largest line-delay change for one stage moving one code, from the tables, over 20
       to 80% of the window and every temperature row.
   * - bw_ratio_min, bw_ratio_max
     - From the phase-step response (input period stepped by 10 ps after 400 settled
       cycles, decay constant fitted from the third pair after the step) at every band that
       locks 2.4 or 4.0 GHz inside the control window.

``benches/model.py agreement`` fits the model and runs the loop bench's whole-core deck
(``benches/loop.py`` deck_body, every block transistors) at 4.0 GHz in the loop bench's band
for the corner. It first finds the lock point of the line on transistors with the core's loads
(the loop bench's lock-point deck, 5.3.1), because the ring that the model's table comes from
lacks those loads and puts the lock 4 to 8 ps away. The transistor run starts there: the pump
group from its operating point with rclk stopped, vctrl on C_loop with the preset off, the loop
released after 22.5 cycles (5.63 ns), once the pump reference has settled, and one cycle later
the input period grows by 10 ps through the clock's own 100 ohm. The model runs the same
timeline with its line table scaled so that it locks at the same vctrl. In each run the first
edge whose error leaves its level before the step by half the step marks the answer, because
the transistor corrector passes the step to rclk one cycle later than the model's. The two
edges from there are left out, because the corrector replays the last high phase, so the first
stepped period carries a further half of the step, and the decay constant of the phase error
(tap 8 against the reference at two identical phase buffers) is fitted over the next 24 edges.
step_error_pct is 100·abs(τ_model - τ_transistor) / τ_transistor.

4.4 Bench decks
---------------

Four benches keep their circuits in plain decks and set them through ``spice.deck(name,
**values)``. The function returns the lines after the title, up to ``.end``, with the value of
each named ``.param`` line replaced. It fails on a name that the deck does not set on exactly one
``.param`` line, and on a name given twice in any case, since ngspice ignores case. The bench then
runs the text through ``spice.run`` or ``spice.run_stepped`` with the header and cells as before.
The values that each bench sets are given below. Every other value is the deck's default.

.. list-table::
   :header-rows: 1

   * - Deck
     - Set by the bench
     - Read by the bench from the deck's defaults
   * - ``divider.sp``
     - ``fref``, ``step``
     - ``cycles``, ``step``
   * - ``pump_sweep.sp``
     - ``fref`` (4.0 GHz), ``step``
     - ``warm``, ``dwell``, ``points``, ``step``
   * - ``pump_detector.sp``
     - ``fref`` (4.0 GHz), ``step``
     - ``warm``, ``pulses``, ``step``
   * - ``pump_rate.sp``
     - ``fref`` (2.4 GHz), ``step``
     - ``warm``, ``dwell``, ``step``
   * - ``pump_balance.sp``
     - ``fref`` (4.0 GHz), ``step``
     - ``release``, ``settle``, ``hold``, ``fb_shift0`` to ``fb_shift2``, ``step``
   * - ``interp.sp``
     - ``step``, ``tstop``, and the code sources in ``interp_codes.inc``
     - ``step``
   * - ``dcc.sp``
     - ``fref``, ``duty``, ``step``
     - ``edge``, ``supply_ramp``, ``source_ohms``, ``first_edge``, ``enable_cycles``,
       ``run_cycles``, ``step``

Values that the control blocks need (measure windows, thresholds, the divider's stop time) reach
them through ``.csparam``, because ``.param`` values are not seen inside ``.control``. The
measures stay inside ``.control``, because a ``.meas`` card in the netlist makes ``ngspice -b``
run the whole analysis a second time after the control block.

Each bench ran at tt on 2026-12-21 (run J, schematic, typical header from ``HOYDA_CORNER=tt``,
0.7 V, 25 °C) on the tree of commit 8b46c04 and again after its own change, with the command below,
and every printed line was compared. Every figure is the same. Only ``bench_seconds`` and the
core-minutes differ, since the machine was shared.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Lines compared
     - Core-minutes before, after
   * - divider
     - ``HOYDA_CORNER=tt SIGNOFF_DIR=build/cmp/divider .venv/bin/python benches/divider.py``
     - 7 of 9 the same (``bench_seconds``, ``core_minutes`` differ), ``divider.dat`` byte for byte the same
     - 0.20, 0.23
   * - pump
     - ``HOYDA_CORNER=tt SIGNOFF_DIR=build/cmp/pump .venv/bin/python benches/pump.py``
     - 25 of 26 the same (``core_minutes`` differs)
     - 2.62, 3.35
   * - interp
     - ``HOYDA_CORNER=tt SIGNOFF_DIR=build/cmp/interp .venv/bin/python benches/interp.py``
     - 134 of 136 the same (``bench_seconds``, ``core_minutes`` differ)
     - 2.51, 3.32
   * - dcc
     - ``HOYDA_CORNER=tt SIGNOFF_DIR=build/cmp/dcc .venv/bin/python benches/dcc.py``
     - 61 of 62 the same (``dcc_core_minutes`` differs)
     - 10.6, 9.8

The interpolator row is its second attempt (failures list, 11.1). The pump bench ran a second time on the
committed decks, after two parameters of ``pump_sweep.sp`` were renamed (``vc_low``,
``vc_pitch``), and again printed the same figures (3.92 core-minutes). The figures printed at tt
are listed below (the same before and after). The
interpolator's and the corrector's per-code and per-seed lines are left out here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt
   * - divider
     - output_periods 5, count_errors 0, divider_power_mw 0.00417, clock_loss_ok 1,
       lost_rise_ns 2.714, lost_fall_ns 0.287, time_step_ps 2.5
   * - pump
     - mismatch_pct 2.326, iup_ua 19.018, idn_ua 18.967, icp_ua_24 12.274,
       reference_settle_ns 2.75, reference_settle_24_ns 3.33, up_settle_ns 4.00,
       up_settle_24_ns 4.17, reset_ps 15.85, power_uw 95.40, balance_ps -0.59, steps 2 1 2 2 ps
   * - interp
     - min_step_ps 1.8450, max_step_ps 2.3338, inl_ps 0.1935, delay_code0_ps 117.004,
       power_uw 67.32, time_step_ps 2
   * - dcc
     - duty_min_pct 48.891, duty_max_pct 50.512, dcc_power_uw 573.7,
       dcc_delay_bclk_to_rclk_ps 160.91

The divider was also compared at tt and 2.4 GHz (``SIGNOFF_FREF_GHZ=2.4``, the same command),
where every figure is the same (divider_power_mw 0.00252, lost_rise_ns 2.554, lost_fall_ns
0.455), and ``signoff sim signoff/hoyda.toml divider --corner tt`` ran the new deck through
signoff's header and netlist at 2.4 and 4.0 GHz with the same figures. The corrector at 2.4 GHz
and every bench at ss and ff were not run by hand after the change; the sign-off run of section
6 runs them. Their waveforms can differ from the old decks' in the last bit of a stimulus time
(failures list, 11.1), so a figure there may move in its last printed digit.

``make deck NAME=...`` ran once for each converted deck at tt on 2026-12-21 (schematic, typical
header, ``make -o .venv/.done deck NAME=...`` in a worktree whose ``.venv`` is a link). Every run
reached ``run_complete`` without an error line. Each was compared with the bench's own run of the
same deck at tt, as given below. The core-seconds are user and system time of the whole target.

.. list-table::
   :header-rows: 1

   * - Deck
     - Compared with the bench's run
     - Core-seconds
   * - divider
     - ``divider.dat`` byte for byte the same, divider_current -5.961279e-06 A
     - 13.7
   * - pump_sweep
     - every measure the same, ``pump_sweep.dat`` byte for byte the same
     - 59.2
   * - pump_detector
     - every measure the same
     - 34.7
   * - pump_rate
     - every measure the same
     - 18.2
   * - pump_balance
     - every measure the same
     - 128.1
   * - interp
     - ``interp.dat`` byte for byte the same as the bench's run over codes 0 to 63
     - 118.0
   * - dcc
     - ``dcc.dat`` byte for byte the same as the bench's run at 50% input without mismatch
     - 32.1

The line, loop, spacing and model benches still write their decks from Python. The logic bench
runs cocotb on Icarus and has no ngspice deck.

5 Results
=========

Every figure below names the run that made it, and says whether it comes from the schematic or
the model. The runs are the following, all on this machine.

.. list-table::
   :header-rows: 1

   * - Run
     - What it is
   * - A
     - ``bash .ci/run`` in a fresh clone of commit bdc6691 (2026-12-20), whose sign-off run
       held every corner. The line, pump, divider and interpolator circuits are unchanged
       since then; the benches now run at coarser steps (section 7).
   * - S
     - ``signoff sim signoff/hoyda.toml BENCH --corner C`` on the tree of this datasheet,
       2026-12-20: divider at ff, pump at ss, interp at ff.
   * - T
     - The time-step study at tt (``make step-study`` and the commands of section 7),
       2026-12-20, on the line, pump, divider and interpolator of this tree.
   * - D
     - ``HOYDA_CORNER=C .venv/bin/python benches/dcc.py --workers 4`` at tt, ss and ff on the
       corrector of this tree, 2026-12-20, and the same with ``--seeds 0``, ``--sensitivity``
       and the crossings as named.
   * - P
     - ``HOYDA_CORNER=C .venv/bin/python benches/loop.py --fref-ghz F`` in split mode on this
       tree, 2026-12-20, with ``HOYDA_WSCALE=2`` for doubled wires.
   * - F
     - ``HOYDA_CORNER=tt .venv/bin/python benches/loop.py --fref-ghz 4.0 --full``, the whole
       transient from a preset start, on this tree's circuits, 2026-12-20.
   * - M
     - ``HOYDA_CORNER=C .venv/bin/python benches/model.py model`` at tt, ss and ff,
       2026-12-20 (model, fitted by the run itself; the tt run repeated on this tree's logic).
   * - G
     - ``HOYDA_CORNER=C .venv/bin/python benches/model.py agreement``, 2026-12-20 (model
       against the schematic).
   * - L
     - ``.venv/bin/python benches/logic.py`` on this tree, 2026-12-20 (RTL against the model
       fitted at tt by the run itself).
   * - E
     - ``bash .ci/run`` in a fresh clone of commit 2abfc83 with an empty HOME, started on
       2026-12-21 at 06:09 UTC while other work ran on the machine at low priority: ``signoff
       run signoff/hoyda.toml`` with the spacing bench, the resized detector and the loop
       bench's warm start. Its spec check ended ERROR after 5588 s, because the interp bench
       passed its 10-minute time-out at tt and ss with the machine shared; its other figures are
       quoted from its bench logs. The time-out is now 20 minutes; the project's CI on the
       landing of commit e65bf3e, which carries it, passed in 3784 s (its report is not kept
       here).
   * - V
     - ``HOYDA_CORNER=C .venv/bin/python benches/loop.py --fref-ghz F`` with the warm start of
       section 7.3, at tt, ss and ff, 2026-12-21 (schematic, the detector before its resize),
       and the same on the cold start at tt for comparison.
   * - J
     - ``HOYDA_CORNER=tt SIGNOFF_DIR=build/cmp/NAME .venv/bin/python benches/NAME.py`` for the
       divider, pump, interp and dcc benches, on commit 8b46c04 and after each bench's change
       to a plain deck, and ``make deck NAME=...`` for each deck, 2026-12-21 (schematic, tt).
   * - SP0 to SP3
     - ``HOYDA_CORNER=C SIGNOFF_DIR=build/spacing/NAME .venv/bin/python benches/spacing.py``
       with 1 or 2 workers, 2026-12-21 (schematic): SP0 is ``--seeds 0 --duties 40`` at tt with
       and without ``--interpolator`` on commit 8b46c04; SP1 and SP2 are ``--seeds 0`` and seeds
       1 to 8 at tt on the commits of attempts 1 (e297dac) and 2 (06ffe17); SP3 is ``--seeds 0``,
       seeds 1 to 8, ``--mismatch line`` and ``--mismatch buffers`` at tt, and seeds 1 to 8 at
       ss and ff, on attempt 3 (930480f). None of them holds the band retiming.
   * - SP3L
     - ``signoff sim -j 1 signoff/hoyda.toml line --corner C`` at tt, ss and ff on commit
       930480f, and ``HOYDA_CORNER=ff .venv/bin/python benches/line.py`` at -40 °C and 0.735 V,
       2026-12-21 (schematic).
   * - SPS
     - Hand line decks at a held vctrl (the spacing bench's line deck, five periods, every tap
       saved) from a script outside the tree: stage rise and fall delays, buffer delays, and
       the change of each for +10 mV of delvtrand on one device name in every instance, tt,
       band 3, at each design's own lock point, 2026-12-21 (schematic).
   * - SM
     - The ring deck of the model's range-end fit (``model.fit.line_jobs`` and ``run_ring`` for
       bands 0 and 1) at ss from a short script outside the tree, on the merged line before and
       after the fixes of failures 12.3 and 12.4, and the loop, model, agreement and spacing
       benches at single points on commit 23c4187 (2026-12-21, schematic).
   * - R1
     - ``HOYDA_CORNER=tt .venv/bin/python benches/loop.py --fref-ghz 4.0`` before (a copy of
       commit 8b46c04) and after the band retiming, and ``HOYDA_CORNER=tt .venv/bin/python
       benches/line.py`` likewise, 2026-12-21 (schematic).
   * - R2
     - ``signoff sim signoff/hoyda.toml line --corner tt`` on the retimed line, 2026-12-21
       (schematic).
   * - R3
     - ``make band-step`` (``benches/bandstep.py --fref-ghz 2.4`` at tt), 2026-12-21, the whole
       core on transistors (schematic).
   * - R4
     - ``benches/bandstep.py --bypass --stages 1 --lead-cycles 12 --settle-cycles 16
       --tail-cycles 16`` and the same without ``--bypass``, tt, 2.4 GHz, 2026-12-21
       (schematic).
   * - H3
     - ``HOYDA_CORNER=ff .venv/bin/python benches/spacing.py --workers 2`` on the spacing decks
       of commit 6207e05 (1 GΩ node shunt, failures list 12.8), 2026-12-21, while run I shared
       the machine (schematic).
   * - H2
     - ``HOYDA_CORNER=ff HOYDA_WSCALE=2 .venv/bin/python benches/spacing.py --seeds 4
       --workers 1`` on commit 9c081c4 (third line deck), 2026-12-21 (schematic).
   * - H
     - ``HOYDA_CORNER=ss HOYDA_WSCALE=S .venv/bin/python benches/loop.py --fref-ghz 4.0`` with
       wscale 2 and 1, on commit 3550f84 (release after nine cycles at ss 4.0 GHz), 2026-12-21
       (schematic, model_* figures from the model).
   * - W
     - ``HOYDA_CORNER=C HOYDA_WSCALE=S .venv/bin/python benches/loop.py --fref-ghz F`` in split
       mode on the resized detector, 2026-12-21: ss with wscale 2 at 2.4 and 4.0 GHz, tt at
       4.0 GHz and ff at 2.4 GHz with wscale 1 (schematic, model_* figures from the model).
   * - W2, Y2
     - ``signoff sim signoff/hoyda.toml pump --corner C`` on the resized detector, 2026-12-21:
       W2 at tt and ss, Y2 at ff with the balance deck's 10 GΩ shunt (schematic).
   * - Z2
     - A detector deck with the core's loads on ref, fb, up, upb, dn and dnb, driven by two
       sources with 6 ps edges through 100 Ω, ten cycles at a 1 ps step, used for the sizing of
       the reset path (failures list, 3.11), 2026-12-21 (schematic, not kept as a bench).
   * - X
     - ``make crossings`` on 2026-12-21 (schematic): every block bench at SS, -40 °C, 0.665 V
       with rscale and cscale at 0.8, and at FF, 125 °C, 0.665 V with 1.2, the corrector
       without mismatch.
   * - Y
     - ``signoff sim -j 1 signoff/hoyda.toml B --corner C`` for the pump and interpolator at
       tt, ss and ff, 2026-12-21, with the 10 GΩ shunt of failures 6.11 (schematic).
   * - U
     - ``signoff run -j 1 --only faults signoff/hoyda.toml`` in a copy of the tree whose
       configuration held the divider fault alone, 2026-12-21 (schematic). Its fault result
       was complete; the clean copy's whole specification that follows was stopped.
   * - K
     - ``signoff sim -j 1 signoff/hoyda.toml divider --corner C`` at tt, ss and ff on the
       clean tree, 2026-12-21 (schematic); K2 is ``make wire-margins BENCHES=divider
       CORNERS=tt`` on the same tree.
   * - I
     - ``bash .ci/run`` in a fresh clone of commit a824d4c with an empty HOME, started on
       2026-12-21 at 12:51 UTC on a quiet machine, the first run of the changed line with every
       bench. It had not finished when this datasheet was last written; the items it had
       finished by then are named where they are quoted.
   * - BH
     - ``HOYDA_CORNER=C SIGNOFF_DIR=... .venv/bin/python benches/NAME.py`` for the logic, loop,
       model and agreement benches, and single ring decks of the model's fit run by hand with
       ngspice, 2026-12-21 from 16:16 to 18:45 UTC, on commits 6ade034 to 4b77a1d, each named
       where it is quoted (schematic, model figures from the model).
   * - BL
     - ``HOYDA_CORNER=C HOYDA_TEMP=T .venv/bin/python benches/line.py`` and a one-line write
       deck outside the tree, before and after the kept band gates (commits d4da14d, 21a153d
       and c83dccb), 2026-12-21 (schematic).
   * - BS
     - ``HOYDA_CORNER=C HOYDA_WSCALE=S .venv/bin/python benches/spacing.py`` before and after
       the operating point changes (commits d4da14d, fc1b80d, 57888e4, 4c60cc2 and 878257d,
       with ``--step-ps 1.5`` for the step study), and at tt and ff on the merged tree (commit
       4b77a1d), 2026-12-21 (schematic).
   * - BD
     - ``HOYDA_CORNER=ss .venv/bin/python benches/spacing.py --seeds 2 --duties 40 --workers 1
       --mismatch M`` for M of all, line, stages, bias and buffers, and ``--seeds 0``, on
       commit 8d035fc (the circuits of run B), 2026-12-21 (schematic).
   * - B
     - ``bash .ci/run`` in a fresh clone of commit e300caf with an empty HOME, started on
       2026-12-21 at 18:45 UTC on a quiet machine: every bench at every corner, at-condition
       and stretch point, and the planted faults (section 5.15).
   * - C
     - ``bash .ci/run`` in a fresh clone of commit e1846ea with an empty HOME, started on
       2026-12-20 at 23:37 UTC: ``signoff run signoff/hoyda.toml``, every bench at every
       corner, at-condition and stretch point, and the planted faults. Its circuits, benches
       and RTL are those of this datasheet; only the logic bench's import path changed after
       it (failures list, 6.9). Spec verdict OPEN (22 of 26 items passed, the four others not
       built), wall time 2982 s.

5.1 Block benches
-----------------

The table gives the block rows. Ranges give the least and greatest over the temperature and
supply ends at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lowest lockable frequency, band 7 at 0.2 V (GHz)
     - at most 2.4
     - 1.46 to 1.60
     - 1.28 to 1.43
     - 1.61 to 1.76
     - line, A
   * - Highest lockable frequency, band 0 at VDD - 0.2 V (GHz)
     - at least 4.0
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
   * - Interpolator least and greatest step
     - above 0, at most 4 ps
     - 1.85 / 2.33 ps
     - 1.87 / 2.38 ps
     - 1.84 / 2.39 ps
     - interp, T (tt), A (ss), S (ff)
   * - Pump up and down mismatch over the window
     - at most 10%
     - 2.33%
     - 5.27%
     - 1.76%
     - pump, T (tt), S (ss), A (ff)
   * - Pump current at 4.0 / 2.4 GHz
     - 
     - 19.0 / 12.3 µA
     - 20.4 / 13.4 µA
     - 18.2 / 11.8 µA
     - pump, T, S, A
   * - Detector reset pulse (pump bench)
     - under 30 ps at ss
     - 15.85 ps
     - 20.63 ps
     - 12.69 ps
     - pump, W2 (tt, ss), Y2 (ff)
   * - Divider count errors at 2.4 and 4.0 GHz
     - 0
     - 0
     - 0
     - 0
     - divider, T (tt), A (ss), S (ff)
   * - Clock-loss flag after fclk stops, 2.4 / 4.0 GHz
     - 
     - 2.55 / 2.71 ns
     - 
     - 1.60 / 1.73 ns
     - divider, T, S

The interpolator's per-code delays are monotonic at every corner (least step above 0).

5.2 Corrector
-------------

The corrector's figures are from run D (schematic).

5.2.1 Devices and their roles
.............................

The devices whose offset reaches an rclk edge are listed below, with their roles. Where a device
is split into parallel units, it is because the offset is drawn per instance, so the units
average it. Section 4 gives each group's measured effect.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Role
   * - edge_finder
     - Nnmsw1, Nnmsw2 and Nnrsw1, Nnrsw2
     - Measure and replay switches, two units of 4 fins each, alike in both branches, so their
       resistance scales with the two-to-one capacitance.
   * - edge_finder
     - Npmpre1, Npmpre2 and Nprpre
     - Ramp precharge, regular threshold, 32 fins each, two on the measure ramp and one on the
       replay ramp. They restore both ramps to VDD well inside the shortest zeroing window and
       leak little at 125 °C.
   * - edge_finder
     - Npgm1, Npgm2, Nngm1, Nngm2 and the replay copies
     - Gated clocks of the two switches, alike in both branches.
   * - edge_finder
     - Nnbuf1a to Nnbuf1d, Npbuf2a, Npbuf2b
     - Restoring buffer after the comparator, four units on the edge that times the decision.
   * - edge_finder
     - Nneval1, Nneval2, Nnfoot, Nppa2, Nppa3
     - Fire latch and fire pulse, two units on each timed edge.
   * - ramp_comparator
     - Nin1m1, Nin1m2, Nin1r, Rload1m, Rload1r
     - First stage, scaled two to one like the ramps. The regular-threshold pair keeps the same
       gain at the offset store (ramps at VDD) as at the crossing.
   * - ramp_comparator
     - Ntail1, Ntail2a to Ntail2f
     - Tails of the two stages. The second-stage tail has six units, because its current sets
       the gain and common-mode rejection of the stage that feeds the single-ended decision.
   * - ramp_comparator
     - Nnzero2m, Nnzero2r, Nnzero, Npzero, Nnzero3, Npzero3
     - Offset-store switches. They are small (1 or 2 fins), because the charge they leave when
       they open carries their threshold offset.
   * - ramp_comparator
     - Npdec1 to Npdec4, Npsharp1, Npsharp2
     - Decision inverters, zeroed at their own threshold, four and two units.
   * - balanced_clock
     - Nnsm1a to Nnrm2b, Npset1, Npset2, Nnpull1 to Nnpull4, Nppull1 to Nppull4
     - Set and reset merges and the rclk_b drivers, two or four units on each timed edge.
   * - ramp_bias
     - Nndiode1, Nndiode2, Nnzdiode
     - Tail bias and the offset reset level vaz, shared by the four finders.

All figures in this section come from the schematic, with 10 mV sigma threshold offsets drawn on
every transistor from fixed seeds 1 to 8 inside the bench, at 4.0 GHz, with a 200 Ω source of
20 ps edges and a 15 fF load on rclk. Each duty is one whole rclk cycle, from the third input
cycle after enable, four cycles a run. They were made on 2026-12-20 by
``SIGNOFF_DIR=build/c2/final_CORNER HOYDA_CORNER=CORNER .venv/bin/python benches/dcc.py --workers 4``
with CORNER set to tt, ss and ff (wscale 1). The seed-0 columns are the same bench with
``--seeds 0`` (folders build/c2/final_s0_CORNER), which runs without mismatch.

5.2.2 Corrected duty
....................

The table gives the least and greatest duty over the 96 cycles of 24 runs (three input duties,
eight seeds) at each corner, and the systematic duty of seed 0 at each input duty. The limits are
48% and 52%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (%)
     - Greatest (%)
     - Seed 0, 40% (%)
     - Seed 0, 50% (%)
     - Seed 0, 60% (%)
   * - tt
     - 48.891
     - 50.512
     - 50.118
     - 49.848
     - 49.658
   * - ss
     - 48.274
     - 50.572
     - 49.924
     - 49.603
     - 49.295
   * - ff
     - 48.976
     - 50.757
     - 50.384
     - 49.929
     - 49.646

Both rows are met at every corner. The low side has the least margin (0.27% at ss). Odd and
even finders now agree within 0.5% of duty in every run at ss (it was up to 1.8% in the design
the redesign reached first, failures list 1.13). What is left is a shift of the whole run per seed, up to -0.9% at ss
(seed 2), which comes from devices that both rise finders or both fall finders share, and a
systematic part at ss near -0.4% that falls by a further 0.6% from 40% to 60% input.

5.2.3 Power, delay and cost
...........................

The bench also prints the supply power of the input buffer and corrector at 50% input, the delay
from a bclk rising edge to the next rclk rising edge, and the core-minutes of its ngspice runs
(25 runs, user and system time). The machine was shared with other loop runs while these ran,
with a load of 4 to 8 on 8 cores, which inflates the CPU time of each run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power (µW)
     - bclk to rclk (ps)
     - Core-minutes
   * - tt
     - 573.7
     - 160.91
     - 12.1
   * - ss
     - 443.8
     - 192.37
     - 12.5
   * - ff
     - 787.8
     - 137.89
     - 11.2

The power at tt is inside the 0.60 mW budget of the input buffer and corrector. The cost misses
the 11 core-minute aim at every corner. An earlier version with the same device count
and a run 4% shorter took 8.5 to 8.7 core-minutes at tt and ff with two workers at a load near 5,
so part of the miss is contention, but it is not shown that an unloaded invocation stays under
11 core-minutes. Six invocations at this cost (about 12 each, more with doubled wires) exceed the
70 core-minute allowance of the dcc bench.

5.2.4 Time step
...............

The bench runs at a largest step of 2 ps (gear integration). The table compares every printed
figure at tt with the same bench at 1 ps
(``SIGNOFF_DIR=build/c2/final_tt1ps HOYDA_CORNER=tt .venv/bin/python benches/dcc.py --workers 4 --step-ps 1``,
2026-12-20, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1 ps
     - Largest change
   * - duty_min_pct (%)
     - 48.891
     - 48.870
     - 0.021
   * - duty_max_pct (%)
     - 50.512
     - 50.535
     - 0.023
   * - Mean duty of each of the 24 runs (%)
     - 48.936 to 50.486
     - 48.912 to 50.507
     - 0.031
   * - Least and greatest cycle of each run (%)
     - 48.891 to 50.512
     - 48.870 to 50.535
     - 0.045
   * - Edge shift of each finder, seeds 1 to 8 (ps)
     - -1.65 to +1.83
     - -1.68 to +1.94
     - 0.11
   * - dcc_power_uw (µW)
     - 573.7
     - 572.8
     - 0.9
   * - dcc_delay_bclk_to_rclk_ps (ps)
     - 160.91
     - 160.20
     - 0.71
   * - dcc_core_minutes
     - 12.1
     - 17.6
     - 5.5

Every duty figure holds within 0.05% of duty at half the step, so 2 ps stays. On an earlier step
of the design a 3 ps step ran one seed at tt (0.35 core-minutes a run), and 4 ps stopped with a
time step too small at fclk. A coarser step was not adopted, because it was not studied on the
final design or at ss and ff.

5.2.5 Doubled wires
...................

The doubled-wire run at ss (``SIGNOFF_DIR=build/c2/final_ssw2 HOYDA_CORNER=ss HOYDA_WSCALE=2
.venv/bin/python benches/dcc.py --workers 4``, 2026-12-20, schematic) fails, so the stretch rows
duty_low_wires and duty_high_wires have no figure. At 50% input every seed runs, with duty 48.648
to 51.683%. At 40% input every seed lacks rclk cycles (two or three whole cycles where four are
needed), and at 60% input six seeds lack cycles while seed 2 reads 42.369 to 48.414% and seed 5
21.826 to 74.093%. Seed 0 fails the same way. The finder that measures the 100 ps phase fires out
of turn: at 40% input without mismatch, rise_odd fires at 847, 1575 and 1889 ps where it should
fire every 500 ps. The probed run (seed 0, 40% input) shows the cause. The ramps cross about
50 ps into the 100 ps replay phase, and the comparator, buffer and latch then need about 85 ps,
while the latch may evaluate only until the replay select falls, one toggle-flop delay after the
phase ends (about 86 ps after the crossing). The latch switched 2 ps before the select fell, the
held state that starts the precharge and the offset store never formed, and the ramps fired again
out of turn a cycle later. The long-phase finder has 25 ps more time and works. The design this
work started from fails the same run in the same way (seed 0, ``SIGNOFF_NETLIST`` holding its
cells), and so do two variants tried here (a stronger precharge driver and the 16-fin precharge).
A select that ends later than the phase after the replay, or a shorter path from the crossing to
the latch, is the next step. It stands in ``signoff/pending`` as dcc-wires.

5.2.6 Crossings
...............

The crossings ran once without mismatch, each with a header that sets the process, temperature,
supply and passives:
``SIGNOFF_HEADER=HEADER HOYDA_CORNER=ss HOYDA_VDD=0.665 .venv/bin/python benches/dcc.py --workers 4 --seeds 0``
(2026-12-20, schematic), with HOYDA_CORNER=ff for FF hot. HEADER is a four-line file holding
the 7nm_SS or 7nm_FF model include, .temp, vdd = 0.665 V, and rscale, cscale and wscale. The
table gives the mean duty of each run
and the least and greatest cycle.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 40% input (%)
     - 50% input (%)
     - 60% input (%)
     - Cycles (%)
     - Power (µW)
     - bclk to rclk (ps)
   * - SS, -40 °C, 0.665 V, rscale and cscale 0.8
     - 50.817
     - 50.028
     - 49.186
     - 48.946 to 50.828
     - 447.4
     - 173.51
   * - FF, 125 °C, 0.665 V, rscale and cscale 1.2
     - 49.658
     - 49.721
     - 49.841
     - 49.631 to 49.872
     - 578.1
     - 160.82

The corrector works at both crossings. SS cold has the steepest slope with input duty (1.6% from
40 to 60% input), which is the zeroing-window effect of the failures list, 1.14 at the slowest edges. No
mismatch run was made at the crossings.

5.2.7 Sensitivity
.................

Each group of like devices (same terminals, model and size) was given +10 mV of threshold offset
alone, with no other mismatch, and the shift of each finder's rclk edges was measured against a
run without offsets. The run was
``SIGNOFF_DIR=build/c2/final_sens HOYDA_CORNER=tt .venv/bin/python benches/dcc.py --sensitivity --duties 50 --workers 4``
(tt, 4.0 GHz, 50% input, 2026-12-20, schematic). It offsets every device of the input buffer, the
shared blocks and the rise_odd finder, 183 groups in all. The other three finders are copies of
rise_odd. The run took 84.8 core-minutes and is not part of the sign-off.

The table lists the 36 groups that move some edge by 0.1 ps or more, largest first. The other 147
groups move every edge by less than 0.1 ps (at most 0.095 ps). The last column is the largest
shift divided by the number of units, which is what one unit's own offset does.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - rise_odd (ps)
     - rise_even (ps)
     - fall_odd (ps)
     - fall_even (ps)
     - Per unit (ps)
   * - Xrise_odd.Xcompare.Ntail2a
     - 6
     - -0.492
     - -0.005
     - -0.020
     - +0.012
     - 0.082
   * - Xrise_odd.Xcompare.Npdec1
     - 4
     - -0.323
     - +0.001
     - -0.004
     - +0.002
     - 0.081
   * - Xrise_odd.Nnbuf1a
     - 4
     - -0.266
     - +0.001
     - -0.004
     - +0.002
     - 0.066
   * - Xbias.Nndiode1
     - 2
     - +0.232
     - +0.239
     - +0.211
     - +0.210
     - 0.120
   * - Xrise_odd.Xcompare.Npsharp1
     - 2
     - -0.205
     - +0.001
     - -0.003
     - +0.001
     - 0.103
   * - Xclock.Nppull1
     - 4
     - +0.000
     - +0.000
     - -0.191
     - -0.191
     - 0.048
   * - Xrise_odd.Xcompare.Npzero
     - 1
     - -0.183
     - +0.000
     - -0.002
     - +0.001
     - 0.183
   * - Xclock.Nnrm1a
     - 2
     - +0.000
     - -0.000
     - -0.182
     - -0.000
     - 0.091
   * - Xclock.Nnrm2a
     - 2
     - +0.000
     - +0.000
     - -0.000
     - -0.182
     - 0.091
   * - Xrise_odd.Xcompare.Ntail1
     - 1
     - +0.181
     - -0.003
     - +0.015
     - +0.033
     - 0.181
   * - Xrise_odd.Xcompare.Nin2r1
     - 2
     - +0.175
     - -0.002
     - -0.014
     - +0.007
     - 0.088
   * - Xclock.Npbuf1a
     - 2
     - -0.155
     - -0.158
     - +0.018
     - +0.018
     - 0.079
   * - Xclock.Npout1
     - 4
     - -0.155
     - -0.156
     - +0.029
     - +0.029
     - 0.039
   * - Nnin
     - 1
     - -0.146
     - -0.142
     - -0.149
     - -0.150
     - 0.150
   * - Xclock.Nnout1
     - 4
     - +0.024
     - +0.026
     - -0.149
     - -0.149
     - 0.037
   * - Xclock.Nnbuf1a
     - 2
     - +0.016
     - +0.018
     - -0.146
     - -0.146
     - 0.073
   * - Xclock.Nnsm1a
     - 2
     - -0.143
     - -0.000
     - +0.000
     - +0.000
     - 0.072
   * - Xclock.Nnsm2a
     - 2
     - -0.000
     - -0.142
     - -0.000
     - +0.000
     - 0.071
   * - Npin
     - 1
     - -0.127
     - -0.126
     - -0.135
     - -0.136
     - 0.136
   * - Xclock.Npbuf2a
     - 2
     - +0.035
     - +0.037
     - -0.133
     - -0.133
     - 0.067
   * - Xclock.Nnbuf2a
     - 2
     - -0.131
     - -0.133
     - +0.029
     - +0.029
     - 0.067
   * - Xrise_odd.Nnrsw1
     - 2
     - -0.132
     - +0.001
     - -0.002
     - +0.001
     - 0.066
   * - Xrise_odd.Npgr2
     - 1
     - -0.130
     - +0.000
     - -0.002
     - +0.001
     - 0.130
   * - Xrise_odd.Nppa2
     - 2
     - -0.127
     - -0.000
     - +0.000
     - -0.000
     - 0.063
   * - Xbias.Nnzdiode
     - 1
     - -0.120
     - -0.123
     - -0.119
     - -0.120
     - 0.123
   * - Xclocks.Npt1a
     - 2
     - +0.001
     - +0.001
     - -0.121
     - -0.121
     - 0.061
   * - Xrise_odd.Nneval1
     - 2
     - -0.120
     - +0.001
     - -0.002
     - +0.002
     - 0.060
   * - Xrise_odd.Xcompare.Nnzero2m
     - 1
     - -0.119
     - -0.000
     - -0.001
     - +0.001
     - 0.119
   * - Xrise_odd.Npbuf2a
     - 2
     - -0.118
     - +0.000
     - -0.002
     - +0.001
     - 0.059
   * - Xclocks.Npc1a
     - 2
     - -0.111
     - -0.109
     - +0.001
     - +0.002
     - 0.055
   * - Xclocks.Nnt1a
     - 2
     - -0.000
     - -0.000
     - -0.105
     - -0.106
     - 0.053
   * - Xclock.Nnpull1
     - 4
     - -0.104
     - -0.106
     - -0.000
     - +0.000
     - 0.026
   * - Npc2
     - 1
     - -0.096
     - -0.096
     - -0.105
     - -0.104
     - 0.105
   * - Xrise_odd.Nnmsw1
     - 2
     - +0.104
     - -0.001
     - +0.002
     - +0.000
     - 0.052
   * - Xrise_odd.Nngm1
     - 1
     - -0.103
     - +0.005
     - -0.001
     - +0.000
     - 0.103
   * - Xrise_odd.Xcompare.Nnzero
     - 1
     - +0.100
     - -0.000
     - +0.001
     - -0.000
     - 0.100

No single device moves an edge by more than 0.183 ps (the PMOS half of the decision zeroing
switch), inside the 0.3 ps aim. Two groups move the rise_odd edge by more than 0.3 ps when all of
their units are offset together: the six second-stage tail units (0.492 ps) and the four
decision-inverter PMOS (0.323 ps). Their units carry independent offsets, so they add 0.20 and
0.16 ps rms.

Weighting each group by its number of units (group shift over the square root of the units)
gives the random error of one finder. The rise_odd edge has 0.70 ps rms at tt, and its
difference from the fall_odd edge, which sets a duty, has 0.68 ps rms (0.27% of duty). The
largest shares come from the comparator: the second-stage tail (0.20 ps), the decision zeroing
switch (0.18 ps), the first-stage tail (0.18 ps), the decision inverters (0.16 and 0.15 ps) and
the second-stage replay input (0.12 ps). The bias diodes and the input buffer move all four edges
alike, so they move the phase of rclk but not its duty.

5.2.8 Mismatch of the ramp ratio
................................

The ramp capacitors and resistors are ideal, so the two-to-one ratio itself has no mismatch.
The devices around them do. Each switch's resistance is in series with its branch resistor, the
precharge devices set each ramp's start level and leak onto it, and the comparator's input pair
reads the two ramps. The earlier statement that the 1:2 ratio carries no transistor mismatch is
therefore wrong. From the table of 5.2.7, these devices move the rise_odd edge by 0.104 ps
(measure switch, two units), -0.132 ps (replay switch, two units), 0.058 and -0.055 ps (measure
and replay precharge) and -0.028 and -0.076 ps (first-stage input units) for +10 mV. With every
unit drawn independently, they add 0.16 ps rms to one edge at tt, 50% input, which includes the
switches' timing as well as their resistance.

5.2.9 Restart
.............

The logic holds dcc_en high from power-up and through clock loss, so the corrector must come
up with it high. The dcc bench's restart runs (``benches/dcc_restart.sp``) hold the input
buffer and the corrector as hoyda_core instances them, with rclk loaded as in the core (the
line's input inverter and a whole stage with its own line_bias, the pump reference, the
clock-loss detector and the three divider stages) and 0.15 fF on every local net. dcc_en comes
from the supply through 1 kΩ, fclk is 4.0 GHz with 40% duty from a 200 Ω source with 25 ps
edges, following the supply while it ramps, and no transistor has an offset. There are three
runs at each corner: a 0.1 ns supply ramp, then fclk held high for 20 ns from the middle of a
high phase, or held low from the middle of a low phase, or a 20 ns supply ramp with fclk
running from time zero. Each reads every whole rclk cycle from 2 ns to 6 ns after the clock
returns or the supply is up (15 cycles), against the input period and 50% duty (rows
restart_*_period at most 2.5 ps, restart_*_duty at most 2%, in ``signoff/hoyda.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop held high: period error (ps) / duty error (%)
     - Stop held low
     - 20 ns supply ramp
   * - tt
     - 0.031 / 0.286
     - 0.031 / 0.286
     - 0.032 / 0.286
   * - ss
     - 0.035 / 0.204
     - 0.039 / 0.204
     - 0.039 / 0.204
   * - ff
     - 0.029 / 0.254
     - 0.029 / 0.254
     - 0.029 / 0.253

These are hand runs of ``signoff sim signoff/hoyda.toml dcc --corner C`` on the tree of commit
d732f08 (schematic), which also gave the corrected duty over seeds 1 to 8 and 40 to 60% input:
49.115 to 51.088% at tt, 48.710 to 50.781% at ss and 49.220 to 51.276% at ff, and with doubled
wires 49.203 to 51.333% at tt and 49.094 to 51.655% at ff (at ss seed 6 at 60% input gave 2 rclk
cycles, so there is no figure, as before). The power of the input buffer and corrector at 50%
input was 584.9 µW at tt, 452.7 µW at ss and 802.8 µW at ff. An invocation with the restart
runs took 16.1 to 17.1 core-minutes.

The restart works because a finder whose measure ramp has run down below 0.22 to 0.26 V fires at
once (section 1). In running, the lowest crossing in range is 0.43 V (60% input at 2.4 GHz,
ff), so the detector never acts then.

5.3 Closed loop
---------------

5.3.1 Split runs
................

Sign-off runs the loop bench (``benches/loop.py``) in split mode, the two runs that the
specification allows where one closed-loop transient would take over 30 minutes a corner.
``benches/loop.py --full`` keeps the whole transient from the preset start, which ``make demo``
and ``make release-sweep`` use. Each invocation of the split mode takes the corner, supply,
temperature and wire scale from the deck header, and the input rate from ``SIGNOFF_FREF_GHZ``
or ``--fref-ghz``. It makes three runs in its own folder, and nothing is read from an
earlier invocation.

1. Settling run (model). The edge-by-edge model (``model.Core``) runs the whole-transient
   run's start: the preset band of ``PRESET_BAND``, vctrl on C_loop at ``START_VOLTS``
   (about 26 ps from lock), the loop released 0.25 of a period after 22 cycles, then the
   settling cycles of the whole-transient run (25, or 45 at ss 4.0 GHz) and 32 judged
   cycles. The line of the preset band and one neighbouring band is fitted by the
   invocation's own ring deck (``model.fit.fit_range_end``) at the header's corner, supply,
   temperature and wire scale. The pump, reference, detector, samplers and corrector are set
   by hand for the corner (``model.params.nominal_params``), which the bench prints in a
   ``#`` line.
2. Lock point (schematic). A deck of the line alone on transistors, with the core's loads on
   every tap (sampler, phase buffer, distribution wire and four interpolator input stages),
   the detector's two phase buffers with their sampler, window and detector loads, and rclk
   driven at the input rate through 100 Ω with 6 ps edges (the corrector's rclk edges into
   the core, 10 to 90%), gives tap 8 - tap 0 - T at the buffers after five cycles. The first
   point is the fitted line's lock point. When its error is over 3 ps, a second point is run
   where the fitted gain puts lock, and the lock point is read between the two.
3. Transistor run (schematic). The whole-core deck of the loop bench starts from power-up
   with the pump group at its own operating point (rclk stopped, detector in reset) and vctrl
   on C_loop slow of the lock point, by 5 ps at 4.0 GHz and 8 ps at 2.4 GHz. vctrl rises by
   1.3 to 2.3 mV before release, so the error at release is smaller (failures list, 7.13). The loop is
   released 0.25 of a period after 19 cycles at 4.0 GHz (23 at ss) and 15 at 2.4 GHz (17 at
   ss), once ibias and the replica node have settled. The run then holds 10 check cycles and
   the 32 judged cycles.

The table gives every figure that the split mode prints and the run it comes from.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - model_locked, model_static_error_ps, model_settle_ns, model_initial_error_ps
     - settling run
     - lock, mean error of the 32 judged cycles, settling within 4 ps after release, error
       before release
   * - model_lock_vctrl_v, model_lock_error_ps
     - settling run, lock-point deck
     - the fitted line's lock point, and the transistor line's error there
   * - lock_vctrl_v, start_vctrl_v
     - lock-point deck
     - lock point of the transistor line, and the transistor run's start slow of it
   * - initial_error_ps, check_error_ps, check_vctrl_mv, correction_ok
     - transistor run
     - error before release (median of 4 cycles), error and vctrl move 10 cycles after
       release, and whether vctrl moved the way that shrinks the error and the error shrank
       from a start of 1 to 10 ps in size
   * - static_error_ps, power_mw, reset_ps, vctrl_final_v, word_periods, window_ok
     - transistor run
     - over the 32 judged cycles, and the samplers at the end
   * - reference_settle_ns, replica_settle_ns
     - transistor run
     - settling of the cycle means of ibias and of vrep - vctrl before release, -1 when
       either still moves at release
   * - locked
     - both
     - 1 only if model_locked, word_periods = 1, window_ok, correction_ok, every judged cycle
       inside 4 ps and both pump settling times before release
   * - time_step_ps, core_minutes
     - all
     - largest step of the transistor run, and the CPU time of the invocation (ngspice and
       the model)

The transistor run starts near lock, so its 32 judged cycles hold the tail of a start of a
few ps. At ss 4.0 GHz, where the loop factor is near 0.06 a cycle, the tail of a 4.5 ps start
adds about 1 ps to the mean. The settling from a large error is shown by the model.

5.3.2 Figures
.............

The table gives the split mode's figures (run P) from ``benches/loop.py`` with ``HOYDA_CORNER``
and ``SIGNOFF_FREF_GHZ`` as given (and ``HOYDA_WSCALE=2`` for the doubled wires), on 2026-12-20,
from the schematic except the model figures. The corrector was still being redesigned while
these runs were made: ss 4.0 GHz ran on its state at 21:37 UTC, every other column on a copy of
its state at 21:46 UTC. Its last changes (5.2, failures list 1.13 and 1.14) came after these
runs. Run C (5.6) measured the loop with the final corrector. The column for tt 4.0 GHz is
the step study's 2 ps run. The first table is at 4.0 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit or check
     - tt
     - ss
     - ff
     - ss, wscale 2
   * - time_step_ps
     -
     - 2
     - 2
     - 2
     - 2
   * - locked
     - 1
     - 1
     - 1
     - 1
     - 1
   * - static_error_ps (signed)
     - at most 4
     - 0.588
     - 1.468
     - -0.650
     - 1.856
   * - power_mw
     - at most 3 (tt)
     - 1.321
     - 1.064
     - 1.713
     - 1.144
   * - reset_ps
     - under 30 at ss
     - 20.57
     - 27.47
     - 16.06
     - 34.88
   * - initial_error_ps
     - 1 to 10 in size
     - 4.21
     - 4.49
     - 4.32
     - 3.68
   * - check_error_ps, check_vctrl_mv
     -
     - 1.90, 3.27
     - 2.67, 3.37
     - 0.97, 4.67
     - 2.66, 2.42
   * - correction_ok, word_periods, window_ok
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - reference_settle_ns / replica_settle_ns, release_ns
     - before release
     - 2.96 / 2.96, 4.81
     - 4.25 / 3.75, 5.81
     - 2.43 / 2.43, 4.81
     - 4.29 / 4.04, 5.81
   * - vctrl_final_v
     -
     - 0.3944
     - 0.4065
     - 0.4172
     - 0.4254
   * - lock_vctrl_v, start_vctrl_v
     -
     - 0.3945, 0.3876
     - 0.4093, 0.3997
     - 0.4155, 0.4086
     - 0.4313, 0.4197
   * - model_lock_error_ps
     -
     - -4.68
     - -8.33
     - -3.72
     - -8.24
   * - model_locked, model_static_error_ps, model_settle_ns
     - 1, at most 4
     - 1, 0.347, 5.03
     - 1, 0.260, 7.03
     - 1, 0.707, 4.28
     - 1, 0.954, 8.78
   * - core_minutes
     -
     - 13.78
     - 10.34
     - 11.17
     - 12.45

The next table is at 2.4 GHz, on the 21:46 UTC corrector, with the 8 ps start. The power limit is stated at
4.0 GHz only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit or check
     - tt
     - ss
     - ff
   * - time_step_ps
     -
     - 2
     - 2
     - 2
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - static_error_ps (signed)
     - at most 4
     - -0.444
     - 0.207
     - -1.514
   * - power_mw
     -
     - 0.971
     - 0.792
     - 1.252
   * - reset_ps
     - under 30 at ss
     - 20.32
     - 27.00
     - 15.80
   * - initial_error_ps
     - 1 to 10 in size
     - 5.27
     - 4.34
     - 4.63
   * - check_error_ps, check_vctrl_mv
     -
     - 1.09, 2.53
     - 1.28, 2.06
     - -0.13, 2.88
   * - correction_ok, word_periods, window_ok
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - reference_settle_ns / replica_settle_ns, release_ns
     - before release
     - 4.42 / 4.00, 6.35
     - 5.29 / 4.87, 7.19
     - 3.55 / 3.97, 6.35
   * - vctrl_final_v
     -
     - 0.3164
     - 0.3186
     - 0.2892
   * - lock_vctrl_v, start_vctrl_v
     -
     - 0.3159, 0.3115
     - 0.3187, 0.3137
     - 0.2879, 0.2838
   * - model_lock_error_ps
     -
     - -2.10
     - -7.25
     - -2.68
   * - model_locked, model_static_error_ps, model_settle_ns
     - 1, at most 4
     - 1, 0.330, 5.45
     - 1, 0.244, 6.70
     - 1, 0.333, 4.62
   * - core_minutes
     -
     - 16.39
     - 16.33
     - 17.25

The lock-point deck put the line on transistors within 0.5 to 1.3 ps of the core at 4.0 GHz,
from the start errors of 4.21 (tt), 4.49 (ss), 4.32 (ff) and 3.68 ps (ss, wscale 2) against
the intended 5 ps, of which 0.7 to 1.3 ps is the drift of vctrl before release (failures list, 7.9). The
fitted line of the settling run alone lies 2.1 to 8.3 ps from the transistor line
(model_lock_error_ps), which is why the lock point comes from the line deck.

No split run was made at 2.4 GHz with doubled wires.

5.3.3 Whole transient
.....................

Run F ran the whole transient at tt, 4.0 GHz, on this tree's circuits: the whole core from
power-up with the pump group at its operating point, vctrl on C_loop 26.4 ps slow of lock, the
loop released after 22.25 cycles and 57 cycles after release. It locked (locked = 1) with a
static error of 0.431 ps over the last 32 cycles, settled within 4 ps 4.39 ns after release,
drew 1.316 mW (0.544 mW of it the corrector and input buffer), and its reset pulse was 20.70 ps.
The pump reference and the replica settled 2.71 and 2.96 ns after power-up, before the release
at 5.56 ns. It cost 13.73 core-minutes at a 2 ps step. ``make demo`` makes this run and draws its
lock transient; the plot in ``doc/lock_transient.png`` is from the deck of commit 9441318, with
the corrector of that commit.

5.4 Model
---------

The model bench's figures follow (run M, model, RTL in Icarus). The tt run was repeated on this
tree's logic and gave the same figures in 4.12 core-minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lock from reset at 2.4 GHz, worst of 160 runs (lock_time_us)
     - at most 1.5 µs
     - 0.293
     - 0.287
     - 0.293
   * - Lock from reset at 4.0 GHz, worst of 160 runs (lock_time_4g_us)
     - 
     - 0.172
     - 0.174
     - 0.172
   * - Runs that never locked (lock_missed)
     - 
     - 0
     - 0
     - 0
   * - False locks (false_locks)
     - 0
     - 0
     - 0
     - 0
   * - Drift, largest phase error at 2.4 / 4.0 GHz (drift_error_ps)
     - at most 8 ps
     - 1.40 / 1.38
     - 0.86 / 1.45
     - 0.05 / 0.06
   * - Drift, lock flag drops (lock_drops)
     - 0
     - 0
     - 0
     - 0
   * - Largest one-stage band move from the tables (band_move_ps)
     - at most 5 ps
     - 3.22
     - 3.56
     - 3.36
   * - Least bandwidth over input rate (bw_ratio_min)
     - at least 0.01
     - 0.0141
     - 0.0109
     - 0.0185
   * - Greatest bandwidth over input rate (bw_ratio_max)
     - at most 0.04
     - 0.0283
     - 0.0240
     - 0.0329
   * - Bench cost (core_minutes)
     - 25 in all
     - 3.04
     - 3.60
     - 3.52

The least bandwidth at every corner is at 4.0 GHz in the slowest band the loop can hold,
near the top of the window (tt band 4 at 74%, ss band 0 at 85%, ff band 7 at 66%), where
g/I is lowest. Points that the tracker leaves are printed too: ss 4.0 GHz band 1 at 95% of the
window reads 0.0098 and tt 4.0 GHz band 7 at 96% reads 0.0092, but the loop cannot sit there.
In the drift runs the loop stayed in its band from -40 to 125 °C at every corner and rate (tt
bands 7 and 2, ss 7 and 0, ff 7 and 4).

The fitted values below come from the fit of each run (run M at tt, run G at ss and ff).

.. list-table::
   :header-rows: 1

   * - Value
     - tt
     - ss
     - ff
   * - Capacitance on vctrl
     - 150.6 fF
     - 180.6 fF
     - 120.7 fF
   * - Pump current at 4.0 / 2.4 GHz, mid-window
     - 18.96 / 12.26 µA
     - 20.40 / 13.38 µA
     - 18.25 / 11.85 µA
   * - Detector reset pulse
     - 21.0 ps
     - 28.3 ps
     - 18.8 ps
   * - Window edges, early / late
     - -7.5 / +16.5 ps
     - -10.5 / +20.0 ps
     - -4.5 / +10.5 ps
   * - Monitor thresholds
     - 0.200, 0.260, 0.456, 0.516 V
     - 0.190, 0.247, 0.418, 0.491 V
     - 0.210, 0.273, 0.478, 0.541 V
   * - Pump reference start (dead time, time constant, 2.4 GHz)
     - 1.39, 0.12 ns
     - 1.56, 0.14 ns
     - 0.93, 0.32 ns
   * - Preset time constant
     - 8.4 ns
     - 12.2 ns
     - 5.3 ns
   * - Clock-loss time after the last rclk edge
     - 2.67 ns
     - 3.78 ns
     - 1.73 ns
   * - Fit cost
     - 1.46 core-min
     - 1.65 core-min
     - 1.41 core-min

The two upper monitor thresholds sit about 16 mV above their ladder taps at every corner
(0.456 against 0.440 V at tt), an offset of the NMOS comparators. The window is not centred
on zero (tt -7.5 to +16.5 ps), although the samplers are driven here by sources with 20 ps
edges rather than by tap 8's own slower edge.

The agreement bench's figures follow (run G, model against the schematic, 2026-12-20, on this
tree). Each run found the lock point of the transistor line first; the fitted line alone locked
4.1 to 8.3 ps away from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Band (loop bench preset)
     - 
     - 3
     - 0
     - 7
   * - Lock point of the fitted line / of the transistor line
     - 
     - 0.4017 / 0.3945 V
     - 0.4252 / 0.4093 V
     - 0.4213 / 0.4155 V
   * - Decay constant, model (tau_model_cycles)
     - 
     - 10.03
     - 13.96
     - 8.59
   * - Decay constant, transistors (tau_transistor_cycles)
     - 
     - 8.98
     - 12.62
     - 8.55
   * - Difference (step_error_pct)
     - at most 20%
     - 11.70
     - 10.59
     - 0.37
   * - Bench cost, fit included (core_minutes)
     - 36 in all
     - 12.26
     - 12.36
     - 12.40

The transistor decay is faster than the model's at tt and ss. Before the line was matched and
the answer to the step found in the errors, the same decks read 56.3% at tt and 80.0% at ss
(failures list, 7.18).

5.5 Logic
---------

The logic bench (``benches/logic.py``, bench ``logic`` in ``signoff/hoyda.toml``) builds the
RTL in Icarus with cocotb 2.1 and runs ``tb/test_logic.py`` against the model, one model call
for each clk_div cycle through ``tb/harness.py``. It also runs the reset test
(``tb/reset_tb.sv``), Verilator's lint with every warning on and a generic Yosys synthesis. It
prints ``failures`` (failed checks of the self-checking bench) and ``reset_unknowns`` (output
bits unknown after reset, read at every register address, before any clock edge and again 8
cycles after release), and exits non-zero when a case stops before its end, a result file is
missing or garbled, or a tool fails. Its model is fitted in the same run: every block at tt
with ``model.fit.fit_corner``, and the line (bands 0 and 7) at ss and ff with the model's ring
decks, the other blocks at those corners from the nominal parameters. Every figure below is
from run L and from the model, none from the schematic.

.. list-table::
   :header-rows: 1

   * - Case or figure
     - Limit or expectation
     - Run L
   * - Failed checks (``failures``)
     - 0
     - 0 of 151
   * - Unknown output bits after reset (``reset_unknowns``)
     - 0
     - 0
   * - lock_2g4: lock from reset at 2.4 GHz, vctrl starting at 0 V
     - within 1.5 µs, one period
     - 0.293 µs, band 7, error -1.40 ps
   * - lock_4g0: lock from reset at 4.0 GHz, vctrl starting at VDD
     - one period
     - 0.172 µs, band 1, error -1.38 ps
   * - unreachable: 1.141 and 7.505 GHz (0.8 and 1.25 times the tt range ends, 1.427 and
       6.004 GHz)
     - cal_fail, never lock
     - cal_fail at 1.220 µs and 0.185 µs, no lock
   * - range_ff_low: ff range end 1.715 GHz, inside 1.801 GHz, outside 1.633 GHz
     - inside locks, outside cal_fail
     - lock at 0.391 µs, error -0.49 ps; cal_fail at 0.852 µs, no lock
   * - range_ss_high: ss range end 4.361 GHz, inside 4.143 GHz, outside 4.591 GHz
     - inside locks, outside cal_fail
     - lock at 0.170 µs, error -0.23 ps; cal_fail at 0.303 µs, no lock
   * - frequency_step: 4.0 to 2.4 GHz in lock
     - lol within 8 logic cycles, lock again at 2.4 GHz
     - lol 4 logic cycles after the step, lock again, error -1.40 ps, one period
   * - loss_rules: each rule forced in lock at 2.4 GHz (band 7)
     - 1 failing window sample or 3 wrong words keep lock; 2, or 4, or one sample with no
       band left set lol at most 4 cycles after the sample that completes the rule
     - lol 2 cycles after that sample for every rule, relock and lol clear after each
   * - closure_rules: false lock and time-out after closing
     - restart after 4 wrong words and after 256 cycles; cal_fail on the third attempt
     - 7 and 256, 256 closed cycles; cal_fail with attempts 3, loop open
   * - clock_stop: fclk stopped for 1 µs in lock at 2.4 GHz
     - lol while clk_div is stopped, lock low
     - lol 3 ns after the stop (the model's clock-loss delay, 1 ns steps), relock, lol sticky,
       cleared by CONTROL bit 3
   * - reset_in_lock: rst_n low for 4 cycles in lock at 4.0 GHz
     - flags cleared, relock within 1.5 µs
     - relock at 0.172 µs
   * - registers: unused addresses 0x5 to 0xF and read-only 0x3, 0x4 written with 0xFF,
       0x00, 0xA5 and 0x5A in lock; control bits
     - ignored, read 0, nothing changes
     - every check met
   * - drift_tracker: ramp in lock from 4.0 to 1.640 GHz and on to 5.223 GHz, 1500 cycles a
       leg
     - moves one stage a cycle, each finished, 32 cycles or more apart, lock held
     - 6 moves up (band 1 to 7), 7 down (7 to 0), every move clean, largest error 3.93 ps
   * - Verilator ``--lint-only -Wall``
     - no warning
     - 0
   * - Yosys ``synth -top hoyda_logic`` (generic cells)
     - no latch, no combinational loop
     - 740 cells, 164 flip-flops, 0 latches
   * - Bench cost (user and system time of the bench and its children)
     - 5 core-minutes
     - 2.85 core-minutes, of which 2.41 for the fits

The planted fault ``tests/faults/logic_tracker_direction.patch`` swaps the tracker's direction.
Applied with ``patch -p1`` to a copy of the tree, the bench gave ``failures = 4`` on the logic
before the window rule changed (the ff inside frequency did not lock, and the drift ramp moved
the band the wrong way and dropped lock for 87 cycles); sign-off applies it in every run. The
bench does not sweep the loop enable over a period or start from every band code, which the
model bench does.

5.6 Sign-off run
----------------

Run C gave every row below at every corner (schematic unless marked model). The loop's
figures there come from the final corrector, which the split runs of 5.3.2 preceded.

.. list-table::
   :header-rows: 1

   * - Row, figure
     - Limit
     - tt
     - ss
     - ff
   * - duty_low, duty_high: dcc.duty_min_pct, duty_max_pct
     - at least 48, at most 52
     - 48.891, 50.512
     - 48.274, 50.572
     - 48.976, 50.757
   * - lock_typical, lock_corners: loop.locked at 2.4 / 4.0 GHz
     - 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - static_error: loop.static_error_ps (signed) at 2.4 / 4.0 GHz
     - at most 4
     - -0.466 / 0.416
     - 0.213 / 1.486
     - -1.464 / -0.666
   * - power: loop.power_mw at 4.0 GHz
     - at most 3
     - 1.319
     - 
     - 
   * - Detector reset pulse at 2.4 / 4.0 GHz (loop bench)
     - under 30 at ss
     - 20.40 / 20.67 ps
     - 27.01 / 27.46 ps
     - 15.86 / 16.02 ps
   * - lock_time, false_lock, drift_error, drift_lock (model)
     - 1.5 µs, 0, 8 ps, 0
     - 0.293, 0, 1.404, 0
     - 0.287, 0, 1.411, 0
     - 0.293, 0, 0.059, 0
   * - bandwidth_low, bandwidth_high (model)
     - at least 0.01, at most 0.04
     - 0.01412, 0.02827
     - 0.01089, 0.02404
     - 0.01845, 0.03292
   * - agreement: step_error_pct (model and schematic)
     - at most 20
     - 11.684
     - 10.590
     - 0.368
   * - logic_bench, logic_reset (model fitted at tt; RTL)
     - 0, 0
     - 0 of 151, 0
     - 
     - 

With wire loads doubled (stretch rows), run C gave a static error of 0.377 to 1.913 ps over
the six loop points (met) and a duty of 48.965 to 50.847% at tt and 48.942 to 50.886% at ff
(met). At ss the dcc bench failed (5.2.5), so the duty rows have no figure there, and the
detector's reset pulse reached 34.34 ps at 2.4 GHz and 34.88 ps at 4.0 GHz. In run C the
planted circuit fault (C_loop halved) failed bandwidth_high as it should. The planted logic
fault did not run, because the bench imported the wrong module in the fault's copy (failures
list, 6.9); it was run again by hand on a copy with the fix, and gave ``failures = 4`` against
0 on the clean tree.

5.7 Crossings
-------------

Each block's bench ran once at the two crossings of the specification's ranges in run X,
outside CI. The target writes one header for each point and hands it to every bench through
``SIGNOFF_HEADER``, with the supply in ``HOYDA_VDD``, the divider's rate in
``SIGNOFF_FREF_GHZ`` and a run folder per bench. It then checks that every deck that a bench
wrote holds each line of the header, so the process, temperature, supply and passives of every
run are the crossing's. The two points are given below.

.. list-table::
   :header-rows: 1

   * - Point
     - Models
     - Temperature
     - VDD
     - rscale, cscale
     - wscale
   * - SS cold
     - 7nm_SS
     - -40 °C
     - 0.665 V
     - 0.8
     - 1.0
   * - FF hot
     - 7nm_FF
     - 125 °C
     - 0.665 V
     - 1.2
     - 1.0

All 28 decks of the two points held the header, and the target passed. The pump's balance
deck and the interpolator's decks carry a 10 GΩ shunt on every node, without which they find
no operating point at SS cold (failures list, 6.11). The table gives every row figure of run X
against its limit (schematic). The corrector ran without mismatch, so its duty rows, which are
stated for seeds 1 to 8, are held here against seed 0.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - SS cold
     - FF hot
   * - range_low (line.fmin_ghz)
     - at most 2.4 GHz
     - 1.3498
     - 1.6118
   * - range_high (line.fmax_ghz)
     - at least 4.0 GHz
     - 5.3665
     - 6.0370
   * - band_overlap (line.overlap_pct)
     - at least 10%
     - 96.4032
     - 94.6189
   * - duty_low (dcc.duty_min_pct, seed 0)
     - at least 48%
     - 48.946
     - 49.631
   * - duty_high (dcc.duty_max_pct, seed 0)
     - at most 52%
     - 50.828
     - 49.872
   * - pump_match (pump.mismatch_pct)
     - at most 10%
     - 0.483
     - 6.357
   * - divider at 2.4 and 4.0 GHz (divider.count_errors)
     - 0
     - 0, 0
     - 0, 0
   * - interp_monotonic (interp.min_step_ps)
     - above 0 ps
     - 1.8174
     - 1.8784
   * - interp_step (interp.max_step_ps)
     - at most 4 ps
     - 2.3155
     - 2.4160

Every row is met at both points. The other figures of run X are given below. None of them has
a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - SS cold
     - FF hot
   * - band_move_ps (line)
     - 3.30
     - 4.02
   * - Corrected duty at 40 / 50 / 60% input (%)
     - 50.817 / 50.028 / 49.186
     - 49.658 / 49.721 / 49.841
   * - iup_ua / idn_ua at mid-window, icp_ua_24 (pump)
     - 13.579 / 13.565, 8.674
     - 23.678 / 23.335, 15.690
   * - reset_ps, power_uw, balance_ps (pump)
     - 22.82, 69.63, -1.29
     - 20.41, 101.41, -0.83
   * - clock_loss_ok, lost_rise_ns at 2.4 / 4.0 GHz (divider)
     - 1, 1.641 / 1.777
     - 1, 3.834 / 4.021
   * - inl_ps, delay_code0_ps, power_uw (interpolator)
     - 0.1918, 127.625, 51.58
     - 0.2591, 121.839, 71.99

At SS cold the divider's 2.4 GHz deck ran at its fallback step of 1.25 ps (failures list,
6.6). The whole target used 23.63 core-minutes. Not run at the crossings are the corrector
with mismatch, the loop, the spacing bench and the stretch rows with doubled wires.

5.8 Planted faults
------------------

Three of the four planted faults are built. Each is a patch that sign-off applies to a copy of
the tree, and whose first lines say that it is a deliberate test bug. The table gives each one
with the row that must fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that fails
   * - ``logic_tracker_direction``
     - the drift tracker moves the band the wrong way
     - logic_bench (tt)
   * - ``circuit_loop_capacitor``
     - the loop capacitor is half its size
     - bandwidth_high (model, every corner)
   * - ``circuit_divider_rail``
     - the pull-down of the first divide-by-two's output buffer has its source and body on vdd
     - divider (every corner, 2.4 and 4.0 GHz)

The divider slip is the one made when the pull-up's line is copied and only the device type is
changed. Both output devices can then only pull up, so the first stage keeps toggling inside
while its output stays high, and the two stages after it get no clock. Run U applied it with
sign-off's own fault mechanism, and run K ran the clean tree. Each cell gives count_errors at
2.4 / 4.0 GHz (schematic), against a limit of 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - With the fault (run U)
     - Clean tree (run K)
   * - tt
     - 7 / 7
     - 0 / 0
   * - ss
     - 7 / 7
     - 0 / 0
   * - ff
     - 7 / 7
     - 0 / 0

With no output edge, the bench counts each of the seven whole output periods of its 64 input
cycles as an error, so the row fails by its figure and no run crashes. The clock-loss flag
still rises with the fault (clock_loss_ok = 1), because the detector takes rclk. The fault's
rerun took 1.91 core-minutes over its six invocations in run U. The slip in the layout of the
logic waits for the flow.

5.9 Wire margins
----------------

``make wire-margins`` runs every bench that holds a binding row, at tt, ss and ff, with wscale
1 and 2, through ``signoff sim``, and writes ``doc/wire_margins.rst`` with each row's margin at
both loads, its move and every failure, with the run's date and commit. The margin is the limit
minus the figure for a maximum and the figure minus the limit for a minimum, and a figure that
did not appear is printed as a failure. The logic bench has no corners, so wire loads do not
reach it. The target was tried on the divider at tt (run K2: count_errors 0 at both loads and
both rates, so a margin of 0 that did not move, at 0.69 and 0.98 core-minutes a point). The
whole target has not been run. From the run table it costs about 410 to 450 core-minutes, and
the record is pending.

5.10 Detector reset with doubled wires
--------------------------------------

The reset path of the detector is sized so that its local net capacitors do not set its
delay, and with wire loads doubled at ss the loop bench's reset pulse is 24.52 ps at 2.4 GHz
and 24.79 ps at 4.0 GHz (run W), against 34.34 and 34.88 ps in run C and the 30 ps aim of
design review row 5. Failures list 3.11 gives the sizing steps. The table gives run W's loop
figures (schematic, model_* figures from the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 2.4 GHz, wscale 2
     - ss 4.0 GHz, wscale 2
     - tt 4.0 GHz
     - ff 2.4 GHz
   * - reset_ps
     - 24.52
     - 24.79
     - 15.96
     - 12.26
   * - locked, word_periods, window_ok, correction_ok
     - 1, 1, 1, 1
     - 1, 1, 1, 1
     - 1, 1, 1, 1
     - 1, 1, 1, 1
   * - static_error_ps (signed)
     - 1.007
     - 2.163
     - 0.855
     - -1.634
   * - power_mw
     - 0.961
     - 1.144
     - 1.321
     - 1.247
   * - reference and replica settled, release (ns)
     - 5.33, 4.91, 7.19
     - 4.29, 4.04, 5.81
     - 2.96, 2.96, 4.81
     - 3.56, 3.97, 6.35
   * - core_minutes
     - 18.17
     - 12.76
     - 12.64
     - 17.76

The static error at tt 4.0 GHz rose from 0.416 to 0.855 ps, mostly because the pump's balance
moved from -0.98 to -0.59 ps (pump bench, runs W2 and Y2: -0.59, -0.73 and -1.31 ps at tt, ss
and ff). The later output still reaches the rail before the reset at ff, where the pulse is
shortest, and the vctrl drift against feedback delay keeps its slope through zero, so the
detector has no dead zone. The model's reset widths now follow the pump bench (15.9, 20.6 and
12.7 ps).

5.11 Phase spacing
------------------

The spacing row holds every step between adjacent phases within ±7 ps of 31.25 ps at 4.0 GHz,
with 40% and 60% input, seeds 1 to 8 and no trim, at tt, ss and ff. The stretch row
spacing_wires holds the same figure with wire loads doubled. Both read ``step_error_ps`` from
``benches/spacing.py``, the largest size of a step error over the eight steps of all 16 runs.
The row is not met at any corner, and the causes are in the line (failures list, 10).

5.11.1 Runs
...........

The figures of this section come from the following runs, all on this machine on 2026-12-21,
from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - What it is
   * - N
     - ``signoff sim signoff/hoyda.toml spacing --corner tt -j 1`` at commit 25bb151: the
       spacing row at tt and the spacing_wires point at tt with wscale 2. That commit's step
       pairing stopped on 7 of the 16 wscale 2 runs (failures list, 10.7), so the wscale 2
       figure is the final pairing of commit 516d4b3 applied to the waveforms that run N
       wrote.
   * - O
     - ``HOYDA_CORNER=ss SIGNOFF_DIR=build/sp_ss2 .venv/bin/python benches/spacing.py`` at
       commit 25bb151, and the same at ff (``build/sp_ff3``) at commit 3c74727.
   * - Q
     - ``make spacing-sources`` at commit 3c74727 (tt): mismatch in the line only, in the
       phase buffers only, the detector held with tap 8 - tap 0 = T + 4 ps, and no mismatch.
       Two hand runs add mismatch in ``line_bias`` only and in ``delay_stage`` only, seeds 4
       and 6 at 60% input, made with a version of the bench that has these two choices and is
       not in this tree.
   * - R
     - The time-step study (``--step-ps 1.5`` at tt), the load check (``--seeds 0
       --interpolator`` at tt) and a 3 ns probe of the seed 0 loop run at tt with every tap
       saved, at commit 3c74727.

5.11.2 Bench
............

Each invocation takes the corner, supply, temperature and wire scale from the deck header, and
makes all its runs in its own folder. For each seed it runs the following, all with the seed's
offsets (10 mV sigma of delvtrand on every transistor).

1. A line deck and a detector deck find the seed's own lock point. The line deck holds the
   line, the detector's buffers, the detector, the eight phase buffers and wires, the nine tap
   samplers and the two window delays, with vctrl held and rclk driven through 100 Ω with 6 ps
   edges. The first runs at the corner's lock guess (0.3167 V at tt, 0.3365 V at ss, 0.3770 V
   at ff, the transistor lock points of the loop bench's line decks at 4.0 GHz, hand runs of
   commit c8ded74). The detector deck drives tap 0 and a copy of it shifted by -5, 0 and +5 ps into the
   seed's own detector buffers, PFD and pump, and gives the offset of tap 8 - tap 0 - T at
   which they hold no net charge a cycle. A second line deck runs 1.5 mV past the lock that
   this balance gives, and the lock point is read between the two decks by a straight line in
   1/D, since the starved current, and so 1/D, follows vctrl. A third deck runs only when the
   lock lies outside the two.
2. One operating point, with rclk low, the detector's start gate in reset and vctrl and the
   pump reference held, starts every run of the seed. The pump reference comes from one
   clocked pump deck of the invocation, because a switched-capacitor reference has no
   operating point to start from.
3. Two held runs, at 40% and 60% input, with vctrl held at the lock point. fclk comes from a
   source through 200 Ω with 20 ps edges, and the corrector powers up from zero and is enabled
   1.25 periods after the first input edge, as in the dcc bench. Two measured cycles, because
   the corrector's two edge finders take turns and rclk's odd and even periods differ, each
   hold the eight steps launched by rclk from phase 5 (tap 1, launched by the falling edge)
   round to phase 5.
4. One closed-loop run a corner, on the seed and duty with the worst held step, releases the
   loop 3.35 periods after the enable. Until the release vctrl, ibias, the reference's gate
   and internal nodes and the pump's replica node are held at the operating point's values
   through 10 mS, so that the loop closes from the state that the held run measured. Its worst
   step must lie within 0.5 ps of the held run's, or the bench prints no row figure.

A loop run holds inbuf and dcc_asmd, the line, the detector's buffers, the PFD, the pump
reference and charge pump with C_loop, eight phase buffers with dist_wire and four lane inputs
on every phase, the tap samplers, the window delays, and the clock-loss detector and first
divider stage on rclk. It leaves out the vctrl monitor (four comparator gates on vctrl beside
the 60 fF loop capacitor, clocked by clk_div), the second and third divider stages (they load
div2, not rclk) and the window samplers (behind the window delays' output buffers, two gates
from ref and fb). The lane interpolator is a fourth pi_load copy on each phase. With the
interpolator itself in its place no step moved by more than 0.01 ps (run R, tt, no mismatch).

The seed offsets move the lock point far. At tt the line decks put it between 0.3053 and
0.4481 V, and tap 8 - tap 0 at the corner's lock point ran from -54.99 to +44.31 ps. With a
loop factor near 0.12 a cycle a run from the corner's lock point would need about 30 cycles
to settle, so each run starts at its seed's own lock point and the loop acts on the last two
detector events of the run. The bench prints the remaining phase error, the mean of tap 8 - tap
0 - T at the detector's buffers over the measured cycle, so that a reader sees how far each
run still is from its own lock.

The bench prints the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - step_error_ps
     - largest size of a step error over every step of every run (the row figure)
   * - step_error_sS_dD_ps
     - the run's worst step error, with its sign (a ``#`` line above it gives all eight)
   * - duty_sS_dD_pct
     - corrected duty of the rclk cycle that launches the measured phases
   * - phase_error_sS_dD_ps
     - remaining phase error, tap 8 - tap 0 - T at the detector's buffers
   * - vctrl_move_sS_dD_mv
     - move of vctrl from the first measured rclk rise to the end of the run
   * - start_vctrl_sS_v
     - the seed's lock point from the line decks, where the loop runs start
   * - time_step_ps, finest_step_ps
     - the largest time step of the loop runs and the finest that any run needed
   * - start_core_minutes, core_minutes
     - CPU time of the line, pump and operating-point runs, and of the whole invocation

A failed simulation, a missing column or edge, or a measured cycle that does not close makes
the bench exit with 1 and print no row figure.

5.11.3 Figures
..............

The table gives the row figure and its spread at each corner. No corner meets the row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - tt, wscale 2
   * - step_error_ps
     - at most 7
     - 21.282
     - 34.645
     - 25.014
     - 45.39
   * - Worst run
     -
     - seed 8, 60%, phase 3 to 4
     - seed 6, 40%, phase 0 to 1
     - seed 8, 60%, phase 3 to 4
     - seed 6, 40%, phase 0 to 1
   * - Worst step of each run (ps)
     -
     - 6.30 to 21.28
     - 11.35 to 34.65
     - 3.80 to 25.01
     - 11.4 to 45.4
   * - Remaining phase error (ps)
     -
     - -2.03 to +1.25
     - -2.75 to +0.73
     - -1.11 to +1.52
     - -3.36 to +2.51
   * - Corrected duty (%)
     -
     - 49.538 to 50.563
     - 49.219 to 50.636
     - 49.401 to 50.823
     - 49.53 to 50.84
   * - Lock points (V)
     -
     - 0.3053 to 0.4481
     - 0.3269 to 0.4582
     - 0.3105 to 0.4814
     - 0.3150 to 0.4619
   * - Time step, largest / finest (ps)
     -
     - 3 / 3
     - 3 / 3
     - 2.5 / 1.25
     - 3 / 3
   * - Core-minutes
     -
     - 11.05
     - 12.90
     - 19.50
     - 12.05
   * - Run
     -
     - N
     - O
     - O
     - N

In run E the spacing_wires point at ff stopped at seed 4, whose lock point lay beyond the reach
of its two line decks. The bench now runs a third line deck where their line crosses zero. With
``HOYDA_CORNER=ff HOYDA_WSCALE=2 .venv/bin/python benches/spacing.py --seeds 4 --workers 1`` on
2026-12-21 (run H2, schematic) the third deck at 0.4120 V read +0.21 ps, the loop runs started
from 0.4123 V, and seed 4's worst steps were +10.871 ps at 40% and -9.348 ps at 60% input
(2.31 core-minutes). The other seeds at ff with doubled wires were not run by hand.

Without mismatch the worst step is 7.43 ps at 40% and 9.51 ps at 60% input at tt (run Q), and
12.68 and 14.91 ps at ff (``HOYDA_CORNER=ff .venv/bin/python benches/spacing.py --seeds 0`` with
the code of commit 25bb151). The tt runs of run N follow. Each
row gives the eight step errors, phase 0 to 1 first.

.. list-table::
   :header-rows: 1

   * - Seed, input
     - Step errors (ps)
     - Duty (%)
     - Remaining phase error (ps)
   * - 1, 40%
     - -7.95 +13.62 -10.08 +12.71 -13.61 +12.33 -12.20 +4.87
     - 50.235
     - +0.095
   * - 1, 60%
     - -10.93 +16.20 -13.04 +15.67 -15.93 +14.55 -14.82 +7.57
     - 49.619
     - +0.547
   * - 2, 40%
     - +8.62 -4.27 +6.12 -6.16 +3.57 -2.42 +2.21 -6.87
     - 50.211
     - -1.416
   * - 2, 60%
     - +6.30 -2.18 +3.94 -3.80 +1.91 -0.45 +0.10 -4.70
     - 49.690
     - -0.980
   * - 3, 40%
     - +13.09 -4.54 +4.80 -11.73 +0.77 -0.40 +2.48 -5.04
     - 50.528
     - -0.697
   * - 3, 60%
     - +8.44 -1.23 +1.37 -7.94 -2.04 +3.69 -1.71 -0.69
     - 49.538
     - +0.588
   * - 4, 40%
     - +15.04 -7.95 +13.64 -15.17 -0.51 +0.56 +4.49 -8.63
     - 50.246
     - -2.034
   * - 4, 60%
     - +13.64 -7.30 +12.95 -14.42 -0.97 +1.71 +3.26 -7.32
     - 50.112
     - -1.353
   * - 5, 40%
     - -9.83 +14.80 -18.90 +19.25 -7.51 +10.11 -12.97 +5.92
     - 50.563
     - +0.258
   * - 5, 60%
     - -12.22 +16.16 -20.77 +21.11 -8.40 +11.89 -15.06 +8.00
     - 50.228
     - +1.250
   * - 6, 40%
     - +19.75 -13.93 +16.90 -14.50 -2.79 +10.37 -0.84 -14.82
     - 50.359
     - -1.013
   * - 6, 60%
     - +16.27 -12.39 +15.30 -12.69 -4.31 +13.05 -3.67 -11.69
     - 49.940
     - +0.635
   * - 7, 40%
     - -7.50 +9.42 -16.12 +17.24 -7.20 +2.99 -10.45 +11.44
     - 50.214
     - +0.166
   * - 7, 60%
     - -8.81 +9.84 -16.70 +17.83 -7.80 +3.92 -11.61 +12.59
     - 49.999
     - +0.948
   * - 8, 40%
     - -13.84 +17.04 -15.39 +19.48 -12.51 +11.97 -14.83 +8.59
     - 50.430
     - -1.458
   * - 8, 60%
     - -15.68 +18.56 -17.17 +21.28 -13.83 +13.35 -16.44 +10.19
     - 50.175
     - -1.050

5.11.4 Sources of the error
...........................

Run Q splits the tt error against the budget of section 6 of the architecture. A source's
figure is the largest change of any step from the same step without mismatch at the same input
duty, over the 16 runs, except where the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget (ps)
     - Measured at tt (ps)
     - From
   * - Corrector residual duty error
     - 2.50
     - 1.41
     - duty 49.538 to 50.563% over the 16 runs of run N, at most 0.563% of 250 ps
   * - Static phase error share
     - 1.25
     - 1.27
     - remaining phase error -2.03 to +1.25 ps (run N), times 5/8
   * - Line mismatch
     - 2.00
     - 23.64
     - line-only run, worst step 21.829 ps
   * - Phase buffer mismatch
     - 0.75
     - 4.06
     - buffer-only run, worst step 13.455 ps
   * - Stage rise and fall difference, halved
     - 0.50
     - 9.51
     - worst step without mismatch (it also holds the corrector's own 0.27% and 0.28 ps of
       remaining phase error)

The run with the detector held open and vctrl set for tap 8 - tap 0 = T + 4 ps read a phase
error 3.23 to 4.08 ps larger than the closed runs of the same seeds. Per picosecond of phase
error the steps moved by -0.40, -0.33, +0.57, -0.34, -0.40, +0.61, -0.35 and +0.61 ps on
average (phase 0 to 1 first), close to the -3/8 and +5/8 of a uniform line, so a static error
of e costs 5/8 e on the worst step as the budget has it. Its worst step was 21.010 ps, against
21.282 ps closed, because the worst step of that run moved the other way.

Two hand runs at 60% input split the line for seeds 4 and 6, whose line-only steps moved most
(-22.9 and +23.6 ps). With offsets on the five line_bias devices only, seed 6's lock point
moved by 53.5 ps at the corner's lock point and its steps by up to 7.8 ps, while seed 4's steps
moved by up to 0.7 ps. With offsets on the delay stages only, seed 4's steps moved by up to
11.9 ps and seed 6's by up to 5.9 ps. Both parts are far above the budget. The bias mirrors set the
ratio of pull-up to pull-down current in every stage at once, and the single switching devices
and band units of each stage act on its own edges. No one-device sensitivity run was made.

5.11.5 Error without mismatch
.............................

The probe of run R saved every tap of the seed 0 loop run at tt for 3 ns. In the last cycles,
at 60% input, every stage's falling output takes 34.4 to 35.5 ps and its rising output 27.4 to
28.0 ps (stages 2 to 7), 7 ps apart against the 1 ps that the budget assumes. Stage 1, driven
by rclk's sharp edges, rises in 24.8 ps. Stage 8 rises in 21.8 ps and falls in 28.8 ps, because
tap 8 carries two phase buffers and a sampler but no next stage. The loop locks the detector's
buffer outputs, and the feedback buffer, driven by tap 8's starved edge, is 4.6 ps slower than
the reference buffer, driven by rclk. Tap 8 - tap 0 at the taps is therefore T - 4.6 ps.

The rising edges of the odd taps, launched by rclk's falling edge, come 6.5 to 7.7 ps early
against k·T/8, and those of taps 2, 4 and 6 within 0.8 ps. Phase buffer and wire add 50.0 to
51.3 ps, about 1 ps more behind taps 2, 4 and 6. So the odd phases sit about 7 ps early and the
steps alternate between about -9 and +9.5 ps at 60% input, where the corrector's 0.27% low duty
adds 0.7 ps. At 40% input they read -7.4 to +7.4 ps. At ff the difference is larger (14.91 ps
worst at 60%) and at ss smaller.

5.11.6 Time step and loads
..........................

The loop runs use a largest step of 3 ps at tt and ss and 2.5 ps at ff, with 2.64 ps (2.2 ps at
ff) and then half the step after a stall. The line and pump decks use 3 ps. The study repeated
run N at tt at 1.5 ps, with the line and pump decks at 1.5 ps (run R). The table gives the
figures at both steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - 3 ps (run N)
     - 1.5 ps (run R)
     - Largest change
   * - step_error_ps
     - 21.282
     - 21.177
     - 0.105
   * - Worst step of a run, in size
     - 6.30 to 21.28
     - 6.24 to 21.18
     - 1.11
   * - Any one step
     -
     -
     - 1.18 (seed 6, 60%)
   * - Duty
     - 49.538 to 50.563%
     - 49.512 to 50.560%
     - 0.16%
   * - Remaining phase error
     - -2.03 to +1.25 ps
     - -1.74 to +1.82 ps
     - 0.73 ps
   * - Lock points
     -
     -
     - 0.22 mV
   * - core_minutes
     - 11.05
     - 21.74
     -

The row figure holds within 0.5% at half the step. Single steps move by up to 1.18 ps, in runs
whose odd phases move together, so the step is fit for a figure three times its limit but not
for a margin of a picosecond. At ff a 3 ps step stopped on 'Timestep too small' in every loop
run, and 2.5 ps in 3 of 16 runs of run O (one needed 1.25 ps). No step study was run at ss or
ff.

5.11.7 Cost
...........

The bench aims at 10 core-minutes an invocation at tt, and at most 15. Run N took 11.05 at tt
(2.31 of it in the line, pump and operating-point runs), over the aim and under the limit. ss
took 12.90 and ff 19.50, where the finer step and the runs that stalled and ran again cost
most. An ff run at commit 25bb151, with 2.5 ps line decks and four loop runs at 1.25 ps, took
16.96. The wscale 2 point at tt took 12.05, 9% more than at wscale 1. The wscale 2 points at
ss and ff were not run; if they cost 9% more too, the six sign-off invocations come to about
90 core-minutes against the 100 of the allowance.

A loop run took 0.55 core-minutes at tt and 0.67 at ss at 3 ps, and holds 1309 devices, 515
of them in the corrector. Dropping the two line decks of each seed would save about 2
core-minutes an invocation but start each run tens of picoseconds from its lock.

5.11.8 Not run
..............

No step study at ss or ff, no wscale 2 run at ss or ff, no crossings run, and no one-device
sensitivity run of the line or the phase buffers. The sources runs were made at tt only. The
loop acts on two detector events in each run, so the static error of the pump and detector
with mismatch is not measured by this bench (the loop bench measures it without mismatch).

5.11.9 Design attempts
......................

Three attempts at the row were made in the circuit, each kept as its own commit. Each builds on
the one before. The table gives, for each, the transistors of hoyda_core, the worst step without
mismatch (seed 0, 40% and 60% input), the row figure at tt, and the bench's CPU time.

.. list-table::
   :header-rows: 1

   * - Design
     - Commit
     - hoyda_core transistors
     - Seed 0 worst step, 40% / 60% (ps)
     - step_error_ps at tt
     - Core-minutes (seed 0 / all seeds)
     - Run
   * - Before the attempts
     - 8b46c04
     - 1667
     - 7.43 / 9.51
     - 21.284
     - 
     - CI run of commit 2abfc83, run Q (seed 0)
   * - Attempt 1, rise and fall
     - e297dac
     - 1723
     - 5.90 / 3.97
     - 20.749
     - 1.72 / 14.89
     - SP1
   * - Attempt 2, line mismatch
     - 06ffe17
     - 1826
     - 5.90 / 3.97
     - 10.385
     - 1.80 / 15.29
     - SP2
   * - Attempt 3, buffers and loads
     - 930480f
     - 1871
     - 2.36 / 2.46
     - 11.699
     - 2.44 / 17.87
     - SP3

The mismatch splits of attempt 3 at tt follow (run SP3), measured as in section 5.11.4: a
source's figure is the largest change of any step from the same step without mismatch at the
same input duty, over the 16 runs. The figures before the attempts are from run Q.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Budget (ps)
     - Before the attempts (ps)
     - Attempt 3 (ps)
     - Attempt 3 worst step (ps)
     - Core-minutes (attempt 3)
   * - the line only (delay_line, delay_stage, line_bias)
     - 2.00
     - 23.64
     - 8.31
     - 10.600
     - 13.87
   * - the phase buffers only
     - 0.75
     - 4.06
     - 3.24
     - 5.699
     - 14.93
   * - every transistor
     -
     -
     - 9.41
     - 11.699
     - 17.87

On the same measure the whole runs of attempt 1 and attempt 2 moved a step by up to 19.86 and
8.40 ps from seed 0. No split was run for attempts 1 and 2.

Attempt 3 at the other corners (run SP3) reads 14.483 ps at ss and 12.123 ps at ff, against
34.645 and 25.024 before the attempts. In both the worst run is seed 6 at 60% input, phase 1
to 2, as at tt. The ss run took 15.30 core-minutes at 3 ps. The ff run took 23.64 at 2.5 ps,
and some of its runs stopped on 'Timestep too small' and ran again at 2.2 ps. The corrected
duty ran from 48.660 to 50.654% at ss and from 49.010 to 50.576% at ff, and no operating
point failed at either corner.

5.11.10 Line rows of attempt 3
..............................

The line bench holds its rows with attempt 3 (run SP3L). The table gives the worst value over
the four temperature and supply points of each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lowest lockable frequency (GHz)
     - at most 2.4
     - 1.4261
     - 1.2800
     - 1.5532
   * - Highest lockable frequency (GHz)
     - at least 4.0
     - 5.0205
     - 4.3941
     - 5.6441
   * - Least adjacent-band overlap
     - at least 10%
     - 96.014%
     - 96.705%
     - 94.988%
   * - Largest one-stage band move at 2.4 GHz
     - at most 5 ps
     - 4.01 ps
     - 3.48 ps
     - 4.77 ps

The band move is the bench's band_move_ps, which the rows do not read. At tt and at three ss
points it comes from the invocations' logs. At ff and at ss, 125 C and 0.735 V, the logs were
overwritten by the next invocation before they were read, so the ff figure is the hand run at
-40 C and 0.735 V, and bands 0 to 6 of the other points, which the signoff summary printed,
give at most 4.51 ps at ff and 3.19 ps at ss, 125 C and 0.735 V. Before the attempts the
datasheet gave 4.00, 3.50 and 4.72 ps. The highest lockable frequency fell from 5.33, 4.64 and
6.04 GHz and keeps 0.39 GHz of margin at ss. Band 0 of attempt 1 was 3.8% slower than before
at tt at the same vctrl (run SPS), from the capacitance of the new devices with the units out.

The line invocations took 3.0 to 4.4 core-minutes each (13.7, 17.3 and 13.5 for the four
points of tt, ss and ff), since the line holds 417 transistors against 253 before.

5.11.11 Load check of the lane interpolator
...........................................

With the lane interpolator itself in place of the fourth pi_load copy on each phase, no step
of seed 0 at 40% input moved by more than 0.0069 ps (7.428 against 7.427 ps worst step, run
SP0, tt). The bench's INTERPOLATOR_CHECK_PS of 0.01 ps holds and was left as it is. The check
was made on the design before the attempts, and the attempts change no lane load.

5.11.12 Attempts: what was not run
..................................

Attempts 1 and 2 were run at tt only, with no mismatch split. The line bench was run for
attempt 3 only. No bench other than spacing and line was run with the attempts: the loop,
pump, model agreement and CI runs still hold the design before them. No wscale 2 point and no
step study was run. The lock point of seed 0 at tt moved from 0.3947 to 0.4167 V, so the
spacing bench's LOCK_GUESS (0.3945 V at tt) and the loop bench's START_VOLTS now lie further
from lock than their comments say. The spacing bench still finds each seed's lock from its
second line deck.

The design in the tree is attempt 3 with the band retiming of section 5.12 on top. The two
were made apart and first ran together in the sign-off run of section 6, whose figures
stand in the README's results table.

5.12 Band retiming and band step in lock
----------------------------------------

This section records the hard-starved line of an earlier tree, with 56 thermometer bits and a
retiming block a stage. The present line has neither: its 112 half bits come straight from the
logic (sections 2, 3.2 and 5.16.1). The runs of this section are named R1 to R4 in the run list.

5.12.1 Per-stage band ports
...........................

The line and the core take the logic's 56 band bits. They are named b<stage>_<unit>, stage 1 at
the line input, so b1_1 to b1_7 carry band[6:0] of ``rtl/hoyda_band.sv`` and b8_1 to b8_7 carry
band[55:49]. The ports of ``delay_line`` are now in, tap1 to tap8, b1_1 to b8_7, vctrl, vdd and
vss, and ``hoyda_core`` takes the same 56 bits in place of bt1 to bt7.

Every bench that drives one band in every stage ties the eight ports of each unit to one net
(``loop.band_nets()``), driven through 1 kΩ as before (``loop.band_sources()``). Those decks
are the circuit they were, with the retiming blocks of section 2 added. The files changed for
the ports are ``benches/loop.py`` (deck_body and lock_deck), ``benches/spacing.py``,
``benches/line.py``, ``model/fit.py`` (the ring deck of the line fit) and the behavioural
line ``analog/behavioural/delay_line.sp``, which now takes one band code a stage.
``hoyda/spice.py`` lists no ports and is unchanged.

5.12.2 Retiming circuit
.......................

Each stage has a retiming block, ``analog/band_retime.sp``, placed in ``delay_line``. It passes
the stage's seven bits to the gates of its unit switches through one transmission gate a bit,
opened by a strobe while the stage's output is high and the next tap is still high. That window
lasts about one stage delay and starts just after the stage's output rises, so a unit switches
while the output stands at the rail and never during its edge. Between windows each switch gate
is held by a weak keeper in the delay stage, an inverter from the unit's channel node x_k back to
the gate, so gate and x_k form a latch that the pass gates overwrite in the window. Stage 8
closes its window with tap 1 of the next reference edge.

The only load that a block puts on its tap is one minimum inverter (one fin each side). Its
output serves the block's own window and, as nextb, the window of the stage before, so every
tap carries the same load. The strobe is a NOR of the two inverted taps and an inverter for the
gates' other polarity. The pass gates are slvt, so that they write the gate and its keeper
well inside the window. The keeper is one fin of the kit's sram threshold at 80 nm. At ss,
125 °C, 0.665 V and a stage delay of 31 ps (4.0 GHz) the window of stage 1 lasts 27.3 ps, and
the gate passes half the supply 12.2 ps into it and 90% at 22.5 ps (run BL, failures list,
12.10).
Without the keepers the gates floated between windows. At -40 °C they sat between the rails at
a deck's operating point, and at 125 °C the pass gates' leakage drew them toward the next bit
before its window. A bench that measures from the operating point sets each kept gate to its
bit by an initial condition (the line bench, failures list 12.11). The other benches start
the gates low and write the band in their first cycles.

The next table gives the devices that the retiming adds.

.. list-table::
   :header-rows: 1

   * - Part
     - Transistors a stage
     - Whole line
   * - Tap inverter
     - 2
     - 16
   * - Window NOR and inverter
     - 6
     - 48
   * - Transmission gates, seven bits
     - 14
     - 112
   * - Keepers, seven bits (in the delay stage)
     - 14
     - 112
   * - Total
     - 36
     - 288

The core grows from 1667 to 1955 transistors and from 932 to 1020 capacitors (each new local
net carries {0.15f*wscale}: 56 switch gates, 8 inverted taps and 3 nets a block).

In a line deck of the loop bench at tt, 4.0 GHz, band 3 and vctrl 0.40 V (2026-12-21,
schematic), the strobe of stage 1 opened 23 ps after tap 1 rose and stayed open for 37 ps at
full swing. The retiming made the line 9.6 ps slower there (tap 8 - tap 0 - T went from
-3.92 to +5.64 ps), which is 1.2 ps a stage.

5.12.3 Static lock point and cost
.................................

The loop bench ran at tt, 4.0 GHz, band 3, before and after the retiming, on 2026-12-21, each
by ``HOYDA_CORNER=tt .venv/bin/python benches/loop.py --fref-ghz 4.0`` (split mode, schematic
for every figure below). The run before used a copy of commit 8b46c04. The run after put the
ring fit on one worker, so that one ngspice ran at a time, which changes no figure. The
following table compares the two.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - locked
     - 1
     - 1
   * - lock_vctrl_v
     - 0.394391
     - 0.408027
   * - static_error_ps
     - 0.926006
     - 0.979756
   * - power_mw
     - 1.3203
     - 1.35457
   * - power_line_mw
     - 0.0929332
     - 0.127132
   * - core_minutes
     - 8.24
     - 11.59
   * - whole core alone (core-minutes)
     - 6.87
     - 9.88

The static band decks lock as before, with the lock point 13.6 mV higher, because the tap
inverters slow the line. The static error moved by 0.05 ps. The line's power rose by 0.034 mW,
the switching of the tap inverters and strobes.

The two whole-core figures were taken at different loads on a shared machine, so they
overstate the cost. The first 4 ns of both whole-core decks, run one after the other at the
same load, took 166.4 s before and 180.5 s after, with 2190 accepted time points and 8990
against 9005 Newton iterations. The retiming adds about 8.5% to each whole-core deck (loop,
spacing, agreement) and no time points.

5.12.4 Line bench on the retimed line
.....................................

The line bench ran at tt (``HOYDA_CORNER=tt .venv/bin/python benches/line.py`` with one worker,
2026-12-21, schematic) on the retimed line. The table compares it with the same run on a copy
of commit 8b46c04.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - fmin_ghz
     - 1.4925
     - 1.4404
   * - fmax_ghz
     - 6.3108
     - 6.0137
   * - overlap_pct
     - 96.0577
     - 96.2821
   * - kline_ps_per_v
     - -1084.7
     - -1133.0
   * - band_move_ps
     - 3.74
     - 3.55
   * - core_minutes
     - 2.00
     - 2.96

The retiming slows the line, by 4.7% at the top of the range (fmax) and 3.5% at the
bottom (fmin), which moves every lock point up the window. At ss 4.0 GHz in band 0, which the
pending item range-end-ss puts near 79% of the window at 125 °C on transistors, this shift
may carry the lock point past the 80% drift threshold. That point was not run.

Sign-off's own run of the line bench at tt, ``signoff sim signoff/hoyda.toml line --corner tt``
(2026-12-21, schematic), took the retiming block from the cell list of ``signoff/hoyda.toml``,
which now names band_retime in the library and in the line, loop, spacing, model and agreement
benches. It ran the four supply and temperature ends of tt, and the next table gives its rows
and figures.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_move_ps
     - core_minutes
   * - -40 °C, 0.665 V
     - 2.1053
     - 5.9208
     - 99.881
     - 1.05
     - 3.34
   * - -40 °C, 0.735 V
     - 2.1401
     - 7.0573
     - 99.905
     - 1.52
     - 2.86
   * - 125 °C, 0.665 V
     - 1.4123
     - 5.076
     - 95.809
     - 3.28
     - 3.83
   * - 125 °C, 0.735 V
     - 1.4427
     - 5.8108
     - 96.233
     - 3.45
     - 3.65

The rows range_low (2.1401 GHz, at most 2.4), range_high (5.076 GHz, at least 4) and
band_overlap (95.81%, at least 10%) were met at tt. The ss and ff corners were not run. The
-40 °C rows of this table were measured with the band units idle, because the switch gates
then floated between the rails at the operating point (failures list, 12.7). With the kept
gates run B read fmin 1.5125 and 1.5603 GHz at tt, -40 °C (section 5.15).

5.12.5 Band step bench
......................

``make band-step`` runs ``benches/bandstep.py`` at tt, 2.4 GHz, outside CI. It takes the lock
point of band 3 from the loop bench's line deck on transistors (two points, the first from the
hand-set line table of ``model.params.nominal_params``), starts the whole core there with the
corrector and the pump group warm (``loop.corrector_state``, ``loop.pump_periodic_state``), and
releases the loop after 6 cycles. After 16 more cycles it steps the band from 3 to 4 one stage
at a time, stage 1 first, one stage every 8 reference cycles (a clk_div period), as the logic
does. 40 cycles after the last move it steps back from 4 to 3 the same way, and the run ends 40
cycles after the last move back.

Each of the 56 bits has its own source through 1 kΩ with 20 ps edges. A bit changes at a fixed
time, 70 ps, after the rclk rising edge that starts its clk_div period (the divider's three TSPC
stages and a flop's clock to output, estimated). The run measures the core's own clk_div 37 ps
after rclk, so the 70 ps leave 33 ps for the flop. The bits are not clocked by the core's
clk_div output.

The settling after each step is as many cycles as the error needs, not 32 clk_div cycles: a
one-stage move settled in about 16 cycles, and 40 cycles (5 clk_div periods) are left after the
last move of each step. The bench checks this. settled_ok is 1 only when the mean error of the
8 cycles before each step, and of the last 8 cycles, lies within 0.5 ps of the mean of the 8
cycles before it.

The bench prints the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - excursion_up_ps, excursion_down_ps
     - largest |error - settled error before the step| at any reference edge from the
       step's first move to the next step (up) or to the end (down)
   * - largest_error_ps
     - largest |error| at any reference edge from 8 cycles before the first move to the end
   * - settled_before_up_ps, settled_before_down_ps, settled_end_ps, settled_ok
     - mean error of the 8 cycles before each step and at the end, and the settling check
   * - word_one_period, words_read
     - 1 when the word s0 to s8 read at every clk_div rising edge from 8 cycles before the
       first move spans one period, and the number of words read
   * - clk_div_delay_ps
     - clk_div rising edge after the rclk rising edge before it
   * - core_minutes
     - ngspice and the bench's own process

5.12.6 Band step figures
........................

The run was ``make band-step`` (``HOYDA_CORNER=tt SIGNOFF_DIR=build/bandstep/tt_2.4
.venv/bin/python benches/bandstep.py --fref-ghz 2.4 --plot build/bandstep/band_step.png``) at
tt, 0.70 V, 25 °C, wscale 1, 2.4 GHz, on 2026-12-21, the whole core on transistors
(schematic). The lock point of band 3 from the line deck was 0.2805 V (0.2837 V: -6.30 ps,
0.2803 V: +0.26 ps), at a 2 ps step. The next table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - excursion_up_ps
     - 4.61031
   * - excursion_down_ps
     - 5.13405
   * - largest_error_ps
     - 5.31405
   * - settled_before_up_ps, settled_before_down_ps, settled_end_ps
     - -0.392174, -0.179996, -0.377321
   * - settled_ok
     - 1
   * - word_one_period (words read)
     - 1 (25)
   * - clk_div_delay_ps
     - 36.9648
   * - core_minutes
     - 58.59 (whole core 57.33, line deck 0.81, corrector and pump 0.38)

The phase error stayed within -5.31 to +4.92 ps of zero through both steps, and the tap word
showed one period at every clk_div edge. The error settled within about 16 cycles of the last
move of each step.

The moves are not alike. The following table gives the change of the error at the first
reference edge after each stage's unit switched, read from the same run's waveforms.

.. list-table::
   :header-rows: 1

   * - Stage
     - 3 to 4 (ps)
     - 4 to 3 (ps)
   * - 1
     - +4.84
     - -4.63
   * - 2
     - +0.30
     - -0.13
   * - 3
     - +4.33
     - -4.37
   * - 4
     - +0.63
     - -0.35
   * - 5
     - +3.81
     - -4.48
   * - 6
     - +1.19
     - -0.97
   * - 7
     - +3.92
     - -4.61
   * - 8
     - +0.61
     - -1.25

The detector compares the rising edge of tap 8, which leaves the odd stages as a falling
output. A unit is a gate load on the output with its channel held at ground, so it loads a
falling output from the rail far more than a rising one. An odd stage's move therefore shifts
the compared edge by 3.8 to 4.8 ps, and an even stage's by 0.1 to 1.3 ps. The line bench's
band_move_ps (3.55 ps at tt) is the mean over the stages of a whole-band change, so it
understates the largest single-stage move, which here stood at 4.84 ps against the 5 ps that
section 4 of the architecture allows. At ss and ff, and in other bands, the single-stage move was not
measured.

5.12.7 Retiming bypassed
........................

``benches/bandstep.py --bypass`` runs the same deck with every retiming pass gate held open
(gates tied to the rails), so each bit reaches its unit switches at once while the tap loads stay
as they are. To keep it cheap it moved stage 1 alone (``--stages 1 --lead-cycles 12
--settle-cycles 16 --tail-cycles 16``), with the bit 45 ps after rclk, which put the unit
switch gate's crossing on tap 1's falling edge (8213.69 against 8213.67 ps). The retimed run
with the same cycles moved the bit 70 ps after rclk and its gate crossed 34 ps after tap 1 rose.
Both ran at tt, 2.4 GHz, 2026-12-21 (schematic). The next table gives the error at the
reference edges around each move.

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - Error before (ps)
     - First edge after (ps)
     - Second edge after (ps)
   * - retimed
     - 3 to 4
     - -0.49
     - +4.62
     - +3.85
   * - bypassed
     - 3 to 4
     - -0.59
     - -2.12
     - +4.65
   * - retimed
     - 4 to 3
     - +0.12
     - -4.52
     - -4.10
   * - bypassed
     - 4 to 3
     - -0.27
     - +2.17
     - -4.54

With the retiming the error moves once, by the band move, and then decays. Without it the
unit that switched during the edge pushed that edge the wrong way, by 1.5 ps on the way up
and 2.4 ps on the way down, for one cycle before the move itself arrived. The excursions of
the two single-stage runs were alike (5.01 and 5.05 ps up, 4.67 and 4.74 ps down), because
that kick points against the move. Only one alignment was run, so a larger kick at another
alignment is not excluded. The runs cost 15.60 (retimed) and 13.52 (bypassed) core-minutes.

5.12.8 Band move in the model's drift run
.........................................

The model applies a band change to the next edge that enters the stage (``model/core.py``
computes each stage delay when the edge enters it, from the stage's band at that time). That is
the behaviour that the retiming gives on transistors, so the model has no edge disturbance to
add. In the model with the hand-set tables of tt, the same step (band 3 to 4 and back at
2.4 GHz, one stage each 8 cycles, from the lock point 0.2837 V) gives an excursion of 5.04 ps
up and 5.21 ps down (a one-off model run, 2026-12-21).

The drift run therefore needs no extra term for the edge itself. What it should carry is the
size of each move, and the model's line tables hold rising and falling stage delays for each
band, so an odd and an even stage move differently there too. The proposal is a check rather
than a change. The model bench should print the model's excursion for this same step at tt,
2.4 GHz, beside the transistor figure of ``make band-step``. Where the two differ by more than
1 ps, ``model.Core`` should take a one-edge extra delay on the moved stage, set from the
difference, so that the drift run's drift_error_ps carries it. The line fit
(``model/fit.py``) already runs the retimed line, since its ring deck instantiates
``delay_line``. Nothing in ``model/`` was changed beyond the ring deck's band ports, and its
tests pass.

5.13 Run I, as far as it went
-----------------------------

Run I is ``bash .ci/run`` in a fresh clone of commit a824d4c, the first whole run of the changed
line. It had not finished when this datasheet was last written, at 13:53 UTC. The next table
gives every bench invocation that had ended by then, with the figures that the rows read and
its core-minutes (schematic). An invocation that printed no figure failed; the failures list
gives the cause where it is known (12.7, 12.8). The rows of run I that are not listed here were
not reached.

.. list-table::
   :header-rows: 1

   * - Invocation
     - Figures
   * - dcc/ff
     - dcc_core_minutes 12.6, duty_min_pct 48.976, duty_max_pct 50.757
   * - dcc/ss
     - dcc_core_minutes 11.8, duty_min_pct 48.274, duty_max_pct 50.572
   * - dcc/ss_wscale_2.0
     - dcc_core_minutes 12.3
   * - dcc/tt
     - dcc_core_minutes 11.9, duty_min_pct 48.891, duty_max_pct 50.512
   * - dcc/tt_wscale_2.0
     - dcc_core_minutes 13.2, duty_min_pct 48.965, duty_max_pct 50.847
   * - divider/ff_fref_ghz_2.4
     - count_errors 0, core_minutes 0.61
   * - divider/ff_fref_ghz_4.0
     - count_errors 0, core_minutes 0.45
   * - divider/ss_fref_ghz_2.4
     - count_errors 0, core_minutes 0.34
   * - divider/ss_fref_ghz_4.0
     - count_errors 0, core_minutes 0.25
   * - divider/tt_fref_ghz_2.4
     - count_errors 0, core_minutes 0.36
   * - divider/tt_fref_ghz_4.0
     - count_errors 0, core_minutes 0.24
   * - interp/ff
     - min_step_ps 1.8435, max_step_ps 2.3862, core_minutes 4.74
   * - interp/ss
     - min_step_ps 1.8813, max_step_ps 2.3853, core_minutes 4.01
   * - interp/tt
     - min_step_ps 1.8450, max_step_ps 2.3338, core_minutes 4.08
   * - line/ff_temp_-40_vdd_0.665
     - fmin_ghz 2.6450, fmax_ghz 7.0671, overlap_pct 99.9200, core_minutes 5.48
   * - line/ff_temp_-40_vdd_0.735
     - fmin_ghz 2.7447, fmax_ghz 8.2937, overlap_pct 99.9316, core_minutes 5.24
   * - line/ff_temp_125_vdd_0.665
     - fmin_ghz 1.5669, fmax_ghz 6.0157, overlap_pct 95.2552, core_minutes 6.55
   * - line/ff_temp_125_vdd_0.735
     - fmin_ghz 1.5718, fmax_ghz 6.8238, overlap_pct 95.7637, core_minutes 6.47
   * - line/ss_temp_-40_vdd_0.665
     - fmin_ghz 1.9037, fmax_ghz 5.4217, overlap_pct 99.9600, core_minutes 6.04
   * - line/ss_temp_-40_vdd_0.735
     - fmin_ghz 2.0247, fmax_ghz 6.5112, overlap_pct 99.9653, core_minutes 5.50
   * - line/ss_temp_125_vdd_0.665
     - fmin_ghz 1.2623, fmax_ghz 4.6886, overlap_pct 96.8002, core_minutes 7.27
   * - line/ss_temp_125_vdd_0.735
     - fmin_ghz 1.2957, fmax_ghz 5.4025, overlap_pct 97.0981, core_minutes 6.83
   * - line/tt_temp_-40_vdd_0.665
     - fmin_ghz 2.2512, fmax_ghz 6.2348, overlap_pct 99.9430, core_minutes 5.18
   * - line/tt_temp_-40_vdd_0.735
     - fmin_ghz 2.3652, fmax_ghz 7.4001, overlap_pct 99.9483, core_minutes 5.26
   * - line/tt_temp_125_vdd_0.665
     - fmin_ghz 1.4321, fmax_ghz 5.3560, overlap_pct 96.1305, core_minutes 6.99
   * - line/tt_temp_125_vdd_0.735
     - fmin_ghz 1.4531, fmax_ghz 6.1171, overlap_pct 96.5190, core_minutes 6.58
   * - loop/ff_fref_ghz_2.4
     - locked 1, static_error_ps 1.32883, power_mw 1.32466, reset_ps 12.4379, core_minutes 23.22
   * - loop/ff_fref_ghz_4.0
     - locked 1, static_error_ps 0.0598838, power_mw 1.83459, reset_ps 12.7402, core_minutes 16.37
   * - loop/ss_fref_ghz_2.4
     - locked 1, static_error_ps 0.62712, power_mw 0.837217, reset_ps 20.3938, core_minutes 21.08
   * - loop/ss_fref_ghz_4.0
     - locked 1, static_error_ps 1.56055, power_mw 1.09842, reset_ps 20.6278, core_minutes 15.14
   * - loop/tt_fref_ghz_2.4
     - locked 1, static_error_ps 0.0014231, power_mw 1.0278, reset_ps 15.6505, core_minutes 22.07
   * - loop/tt_fref_ghz_4.0
     - locked 1, static_error_ps 0.876773, power_mw 1.40328, reset_ps 15.9116, core_minutes 16.90
   * - model/ff
     - lock_time_us 0.2933, false_locks 0, drift_error_ps 0.532, lock_drops 0, bw_ratio_min 0.01965, bw_ratio_max 0.03406, core_minutes 11.184
   * - model/ss
     - lock_time_us 0.2867, false_locks 0, drift_error_ps 1.257, lock_drops 0, bw_ratio_min 0.01239, bw_ratio_max 0.02582, core_minutes 7.011
   * - model/tt
     - lock_time_us 0.2933, false_locks 0, drift_error_ps 0.940, lock_drops 0, bw_ratio_min 0.01393, bw_ratio_max 0.02911, core_minutes 9.517
   * - pump/ff
     - mismatch_pct 1.762, reset_ps 12.69, core_minutes 4.19
   * - pump/ss
     - mismatch_pct 5.267, reset_ps 20.63, core_minutes 3.97
   * - pump/tt
     - mismatch_pct 2.326, reset_ps 15.85, core_minutes 3.40
   * - spacing/ff
     - core_minutes 4.51
   * - spacing/ss
     - core_minutes 20.28, step_error_ps 23.884
   * - spacing/tt
     - core_minutes 34.11, step_error_ps 19.270

5.14 Kept band gates, operating points and bench cost
----------------------------------------------------

The band retiming's switch gates are now kept by a weak inverter in each unit (5.12.2), and the
line bench starts them at their bits by an initial condition, with the operating point found by
a 0.5 ns settling transient from there (failures list, 12.7, 12.10 and 12.11). The next table
gives the line bench at ff, -40 °C before and after, from runs BL (schematic).

.. list-table::
   :header-rows: 1

   * - Line bench, ff, -40 °C
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_move_ps
     - core_minutes
   * - Floating gates, 0.735 V (d4da14d)
     - 2.7447
     - 8.2937
     - 99.93
     - 0.00
     - 4.06
   * - Kept gates, 0.735 V (c83dccb)
     - 1.7017
     - 8.2942
     - 95.77
     - 4.52
     - 5.44
   * - Kept gates, 0.665 V (c83dccb)
     - 1.6707
     - 7.0677
     - 95.16
     - 4.29
     - 6.53

At tt, 25 °C the bench read fmin 1.4578 GHz, fmax 6.3311 GHz, overlap 96.51% and band_move_ps
3.56 on the kept gates (6.51 to 6.91 core-minutes with the machine shared), the same within
0.02% as the old circuit under the new bench. The bench on the floating gates of commit d4da14d
found no operating point at tt. The loop bench at tt, 4.0 GHz locked on the kept gates with a
static error of 0.879 ps (run BL), and at ff, 4.0 GHz, where the preset band 7 is written in the
first cycles from gates that start low, with 0.063 ps (13.50 core-minutes, run BH, commit
9336d45).

The spacing bench's line and operating-point decks set the switch gates by initial conditions
while their operating point is found, and at tt they skip gmin stepping, which failed in most of
them (failures list, 10.15 and 10.16). The next table gives the bench before and after, from
runs BS (schematic, seeds 1 to 8, 40 and 60% input).

.. list-table::
   :header-rows: 1

   * - Spacing bench
     - step_error_ps
     - core_minutes
   * - tt, d4da14d
     - none (seeds 1, 3 and 5 found no operating point)
     - 19.99 for five seeds
   * - tt, 57888e4
     - 19.311
     - 14.29 to 16.88
   * - tt, 1.5 ps step (fc1b80d)
     - 18.699
     - 23.60
   * - tt, wscale 2 (57888e4)
     - 34.726
     - 11.84
   * - ff, wscale 2 (4c60cc2)
     - 24.447
     - 20.00
   * - tt, kept gates (4b77a1d)
     - 19.770
     - 16.01
   * - ff, kept gates (4b77a1d)
     - 15.282
     - 25.53

The model's ring decks no longer take vctrl to VDD itself, where ngspice stalled, and below 0 °C
they start at 2.9 ps (failures list, 13.2). The next table gives the benches that fit the model,
from runs BH on a quiet machine or with the helpers' runs beside them (schematic, model figures
from the model).

.. list-table::
   :header-rows: 1

   * - Invocation (commit)
     - Figures
     - core_minutes
   * - logic, before (6ade034)
     - 0 failures in 151 checks, 9 min 50 s
     - 11.96
   * - logic, fits side by side (84345db)
     - 0 failures in 151 checks, 2 min 45 s
     - 7.15
   * - loop tt 4.0 GHz, before (6ade034)
     - locked 1, static_error_ps 0.877, ring fit 3.47
     - 12.50
   * - loop tt 4.0 GHz, 3 ps step (d4da14d)
     - locked 1, static_error_ps 0.728, ring fit 1.55, whole core 7.30
     - 9.86
   * - loop ff 2.4 GHz (84345db)
     - locked 1, static_error_ps 1.329, ring fit 2.40, whole core 13.19
     - 16.40
   * - model tt (84345db)
     - every row met, bw_ratio_min 0.01383, bw_ratio_max 0.02878
     - 4.68
   * - agreement tt (84345db)
     - step_error_pct 9.157
     - 11.48

5.15 Run B
----------

Run B is ``bash .ci/run`` in a fresh clone of commit e300caf with an empty HOME, on a quiet
machine with 8 cores, started on 2026-12-21 at 18:45 UTC. Its spec check ended OPEN after
4117 s, with 22 of 26 items passed and the spacing row and the three flow rows failing, each
on the pending list. Its planted faults passed (3 of 3, 429 s), the verdict was SIGNOFF OPEN, and the whole run took 4586 s of wall time. The next table gives every bench invocation with the
figures that the rows read and its core-minutes, from the invocations' command logs
(schematic, model figures from the model). The invocations without a figure are the stretch
points at ss with doubled wires, where the corrector drops rclk cycles at 60% input for seeds 6
to 8 and the spacing bench's phases at the wire ends miss their edges (dcc-wires and
spacing-wires in the pending list).

.. list-table::
   :header-rows: 1

   * - Invocation
     - Figures
   * - agreement/ff
     - step_error_pct 3.724, core_minutes 15.103
   * - agreement/ss
     - step_error_pct 11.050, core_minutes 13.778
   * - agreement/tt
     - step_error_pct 9.346, core_minutes 14.057
   * - dcc/ff
     - duty_min_pct 48.976, duty_max_pct 50.757, dcc_core_minutes 8.5
   * - dcc/ff_wscale_2.0
     - duty_min_pct 48.942, duty_max_pct 50.886, dcc_core_minutes 7.3
   * - dcc/ss
     - duty_min_pct 48.274, duty_max_pct 50.572, dcc_core_minutes 8.1
   * - dcc/ss_wscale_2.0
     - dcc_core_minutes 6.8
   * - dcc/tt
     - duty_min_pct 48.891, duty_max_pct 50.512, dcc_core_minutes 8.3
   * - dcc/tt_wscale_2.0
     - duty_min_pct 48.965, duty_max_pct 50.847, dcc_core_minutes 7.3
   * - divider/ff_fref_ghz_2.4
     - count_errors 0, core_minutes 0.33
   * - divider/ff_fref_ghz_4.0
     - count_errors 0, core_minutes 0.22
   * - divider/ss_fref_ghz_2.4
     - count_errors 0, core_minutes 0.20
   * - divider/ss_fref_ghz_4.0
     - count_errors 0, core_minutes 0.17
   * - divider/tt_fref_ghz_2.4
     - count_errors 0, core_minutes 0.18
   * - divider/tt_fref_ghz_4.0
     - count_errors 0, core_minutes 0.17
   * - interp/ff
     - min_step_ps 1.8435, max_step_ps 2.3862, core_minutes 2.59
   * - interp/ss
     - min_step_ps 1.8813, max_step_ps 2.3853, core_minutes 2.46
   * - interp/tt
     - min_step_ps 1.8450, max_step_ps 2.3338, core_minutes 2.72
   * - line/ff_temp_-40_vdd_0.665
     - fmin_ghz 1.6707, fmax_ghz 7.0677, overlap_pct 95.1588, band_move_ps 4.29, core_minutes 6.51
   * - line/ff_temp_-40_vdd_0.735
     - fmin_ghz 1.7017, fmax_ghz 8.2942, overlap_pct 95.7730, band_move_ps 4.52, core_minutes 6.14
   * - line/ff_temp_125_vdd_0.665
     - fmin_ghz 1.5667, fmax_ghz 6.0159, overlap_pct 95.2564, band_move_ps 3.84, core_minutes 6.32
   * - line/ff_temp_125_vdd_0.735
     - fmin_ghz 1.5717, fmax_ghz 6.8241, overlap_pct 95.7649, band_move_ps 4.05, core_minutes 6.10
   * - line/ss_temp_-40_vdd_0.665
     - fmin_ghz 1.3393, fmax_ghz 5.4221, overlap_pct 96.8034, band_move_ps 3.11, core_minutes 7.17
   * - line/ss_temp_-40_vdd_0.735
     - fmin_ghz 1.3990, fmax_ghz 6.5117, overlap_pct 97.1666, band_move_ps 3.31, core_minutes 7.09
   * - line/ss_temp_125_vdd_0.665
     - fmin_ghz 1.2611, fmax_ghz 4.6888, overlap_pct 96.8015, band_move_ps 2.85, core_minutes 6.82
   * - line/ss_temp_125_vdd_0.735
     - fmin_ghz 1.2947, fmax_ghz 5.4027, overlap_pct 97.0977, band_move_ps 3.01, core_minutes 6.90
   * - line/tt_temp_-40_vdd_0.665
     - fmin_ghz 1.5125, fmax_ghz 6.2353, overlap_pct 96.1438, band_move_ps 3.60, core_minutes 6.80
   * - line/tt_temp_-40_vdd_0.735
     - fmin_ghz 1.5603, fmax_ghz 7.4008, overlap_pct 96.6066, band_move_ps 3.81, core_minutes 6.45
   * - line/tt_temp_125_vdd_0.665
     - fmin_ghz 1.4316, fmax_ghz 5.3563, overlap_pct 96.1312, band_move_ps 3.26, core_minutes 6.72
   * - line/tt_temp_125_vdd_0.735
     - fmin_ghz 1.4528, fmax_ghz 6.1174, overlap_pct 96.5194, band_move_ps 3.45, core_minutes 6.50
   * - logic/tt
     - failures 0, checks 151, reset_unknowns 0, core_minutes 8.036
   * - loop/ff_fref_ghz_2.4
     - locked 1, static_error_ps 1.3275, power_mw 1.32394, reset_ps 12.4382, core_minutes 16.94
   * - loop/ff_fref_ghz_2.4_wscale_2.0
     - locked 1, static_error_ps 1.03259, power_mw 1.67789, reset_ps 14.3332, core_minutes 17.75
   * - loop/ff_fref_ghz_4.0
     - locked 1, static_error_ps 0.0628011, power_mw 1.83327, reset_ps 12.7408, core_minutes 12.51
   * - loop/ff_fref_ghz_4.0_wscale_2.0
     - locked 1, static_error_ps 0.153367, power_mw 2.26484, reset_ps 14.5737, core_minutes 12.51
   * - loop/ss_fref_ghz_2.4
     - locked 1, static_error_ps 0.623271, power_mw 0.836958, reset_ps 20.3919, core_minutes 14.90
   * - loop/ss_fref_ghz_2.4_wscale_2.0
     - locked 1, static_error_ps 0.994208, power_mw 1.0095, reset_ps 24.5712, core_minutes 15.17
   * - loop/ss_fref_ghz_4.0
     - locked 1, static_error_ps 1.56051, power_mw 1.09841, reset_ps 20.6278, core_minutes 10.58
   * - loop/ss_fref_ghz_4.0_wscale_2.0
     - locked 1, static_error_ps 0.783105, power_mw 1.20184, reset_ps 24.2769, core_minutes 10.89
   * - loop/tt_fref_ghz_2.4
     - locked 1, static_error_ps 0.00508441, power_mw 1.02715, reset_ps 15.6476, core_minutes 15.13
   * - loop/tt_fref_ghz_2.4_wscale_2.0
     - locked 1, static_error_ps 0.163929, power_mw 1.30843, reset_ps 18.3664, core_minutes 14.78
   * - loop/tt_fref_ghz_4.0
     - locked 1, static_error_ps 0.878808, power_mw 1.40282, reset_ps 15.9121, core_minutes 10.45
   * - loop/tt_fref_ghz_4.0_wscale_2.0
     - locked 1, static_error_ps 1.09862, power_mw 1.6429, reset_ps 18.6796, core_minutes 10.93
   * - model/ff
     - lock_time_us 0.2933, false_locks 0, drift_error_ps 0.532, lock_drops 0, bw_ratio_min 0.01965, bw_ratio_max 0.03410, core_minutes 6.249
   * - model/ss
     - lock_time_us 0.2867, false_locks 0, drift_error_ps 1.258, lock_drops 0, bw_ratio_min 0.01241, bw_ratio_max 0.02582, core_minutes 5.387
   * - model/tt
     - lock_time_us 0.2933, false_locks 0, drift_error_ps 0.940, lock_drops 0, bw_ratio_min 0.01384, bw_ratio_max 0.02899, core_minutes 5.122
   * - pump/ff
     - mismatch_pct 1.762, reset_ps 12.69, core_minutes 2.04
   * - pump/ss
     - mismatch_pct 5.267, reset_ps 20.63, core_minutes 2.02
   * - pump/tt
     - mismatch_pct 2.326, reset_ps 15.85, core_minutes 1.85
   * - spacing/ff
     - step_error_ps 15.282, core_minutes 23.99
   * - spacing/ff_wscale_2.0
     - step_error_ps 25.699, core_minutes 20.30
   * - spacing/ss
     - step_error_ps 38.030, core_minutes 15.80
   * - spacing/ss_wscale_2.0
     - core_minutes 15.93
   * - spacing/tt
     - step_error_ps 19.770, core_minutes 16.51
   * - spacing/tt_wscale_2.0
     - step_error_ps 55.615, core_minutes 15.99

5.16 Lightly starved line
-------------------------

Each stage is a fixed inverter (11 slvt and 4 lvt pull-up lines and 11 lvt pull-down lines of
one fin, l=112n to 114n) in parallel with a current-starved inverter (two switch lines of three
fins a side, seven pull-up and eight pull-down starver lines of one fin). The slvt pull-up lines
and the eighth starver even the stage's rise and fall at every corner (failures list, 2.12 to
2.15). At the top of the window the starved part adds about half the fixed drive, so vctrl
carries at most about 1.6:1 of the delay in any band and the
starvers never work at a high g/I. The band carries the rest of the range. Seven units of about
20% of the band-0 load each, band 7 about 2.4 times band 0, are split into fourteen halves. A
half is an NMOS gate load on the output with its channel grounded while the half is in (it slows
the fall), a like load with its gate on the half's bit and its channel on the output (it slows
the rise, l=96n), and a two-device inverter whose four-fin NMOS grounds the first load's
channel at once when the half comes in and whose PMOS lifts it while the half is out.
line_bias holds the control device, the p diode, the mirror and the n diode as 16 lines of one
fin each at l=120n. An inverter and a whole stage on stage 1's bits make tap 0 from rclk, and
tap 8 drives a whole dummy stage that takes stage 8's bits. The logic drives
the 112 bits directly, with no retiming (failures list, 12.14).

The line's ports put the supply and control ahead of the band bits, because once an instance line
holds more than 99 nodes ngspice reads a later node named like a .param (vdd) as the parameter's
value (failures list, 2.7).

5.16.1 Band bits
~~~~~~~~~~~~~~~~

The band port of the line and of the core holds fourteen bits a stage, stage 1 first. The table
gives their order, which the logic's ``band[111:0]`` follows with stage 1's first bit at index 0.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bit
     - Meaning
   * - h<s>_<2u-1>
     - First half of unit u of stage s, in when high
   * - h<s>_<2u>
     - Second half of unit u of stage s, in when high
   * - Band k
     - The first 2k bits of every stage high (band 0 fastest, band 7 slowest)

The drift tracker moves a band one half every four logic cycles: the first halves of the new unit
in stages 1, 5, 3, 7, 2, 6, 4 and 8, then the second halves in the same order, and the exact
reverse toward a faster band. Band steps are at least 32 logic cycles apart, and a started step
always finishes.

5.16.2 One-device table
~~~~~~~~~~~~~~~~~~~~~~~

The table gives the shift of a stage's output edge, in ps, for 10 mV of threshold offset on one
instance alone, at the tt lock points of 4.0 GHz (band 1, vctrl 0.3104 V) and 2.4 GHz (band 6,
0.3846 V). Each sigma is the root-sum-square of each shift times the root of its count, and the
bias rows count once for the whole line. It was made by ``benches/line_sensitivity.py --lock
4.0:1:0.31036 --lock 2.4:6:0.38460`` at commit ff646b8 (schematic, 7.35 core-minutes), with the
lock points of the line bench at that commit. The band halves are counted as in, 2 at band 1
and 12 at band 6.

============== ====== ====== ========= ========= ========= =========
Cell           Device Count  Rise, 4.0 Fall, 4.0 Rise, 2.4 Fall, 2.4
============== ====== ====== ========= ========= ========= =========
delay_stage    Npf    15     -0.053    +0.010    -0.074    +0.010
delay_stage    Nnf    11     +0.008    -0.072    +0.009    -0.101
delay_stage    Nps    7      -0.059    -0.002    -0.065    -0.001
delay_stage    Npw    2      -0.034    +0.008    -0.150    +0.012
delay_stage    Nnw    2      +0.009    -0.035    +0.016    -0.141
delay_stage    Nns    8      -0.002    -0.076    -0.000    -0.105
delay_stage    Ncf    2 / 12 +0.035    +0.014    +0.030    +0.013
delay_stage    Ncr    2 / 12 +0.018    +0.035    +0.014    +0.029
delay_stage    Nxn    2 / 12 +0.000    +0.001    +0.000    +0.000
delay_stage    Nxp    2 / 12 +0.000    +0.000    +0.000    +0.000
line_bias      Nin    16     -0.050    -0.053    -0.054    -0.060
line_bias      Npd    16     +0.036    +0.039    +0.040    +0.044
line_bias      Npm    16     -0.011    -0.029    -0.014    -0.036
line_bias      Nnd    16     +0.015    +0.040    +0.020    +0.053
Stage          sigma         0.271     0.330     0.413     0.506
Stage and bias sigma         0.374     0.465     0.503     0.641
============== ====== ====== ========= ========= ========= =========

No single instance moves an edge by more than 0.15 ps. The edge sigma at 4.0 GHz is 0.37 ps on a
rise and 0.47 ps on a fall with the bias, against the 0.25 ps of the spacing budget, and the
fixed pull-down lines, the pull-down starvers and the control device's lines carry most of it.
At the tt 4.0 GHz lock a stage rises in 31.71 ps and falls in 31.41 ps, and at the 2.4 GHz lock
in 50.35 and 50.10 ps, within the 1 ps that the budget allows (failures list, 2.15).

The phase buffer is four lvt inverters of parallel one-instance lines (3n:4p one-fin input,
3n:4p, 5 x 2 fins each side, 14 x 4 n fins against 10 x 5 p fins). Its one-device table at tt,
50% duty, a 20 ps input edge and wscale 1 (``benches/phase_buffer.py --devices``, commit
8950393, schematic) follows. The root-sum-square edge sigma at the wire's far end is 0.229 ps on a
rise and 0.222 ps on a fall.

.. list-table::
   :header-rows: 1

   * - Device group
     - Lines
     - Shift on rise (ps)
     - Shift on fall (ps)
   * - Input n (1 fin)
     - 3
     - -0.100
     - +0.019
   * - Input p (1 fin)
     - 4
     - +0.015
     - -0.076
   * - Second n (1 fin)
     - 3
     - +0.006
     - -0.054
   * - Second p (1 fin)
     - 4
     - -0.039
     - +0.005
   * - Third n (2 fins)
     - 5
     - -0.043
     - +0.007
   * - Third p (2 fins)
     - 5
     - +0.007
     - -0.049
   * - Wire driver n (4 fins)
     - 14
     - +0.005
     - -0.016
   * - Wire driver p (5 fins)
     - 10
     - -0.023
     - +0.007

5.16.3 Tuning curves
~~~~~~~~~~~~~~~~~~~~

The figure shows the line's frequency, 1/(tap 8 - tap 0), against vctrl in every band at tt,
25 °C, 0.7 V (``benches/plot_tuning.py`` on the output of the line bench run by hand at
commit c8ded74, ``HOYDA_CORNER=tt .venv/bin/python benches/line.py``, schematic).

.. image:: tuning_curves.png

The line bench at each corner's own temperature and supply (hand runs of commit c8ded74 as above,
schematic) gives the figures below. The four temperature and supply ends of every corner are in
the last CI run (5.17).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fmin_ghz (at most 2.4)
     - 1.6288
     - 1.3329
     - 1.9417
   * - fmax_ghz (at least 4.0)
     - 6.2385
     - 4.6197
     - 8.0936
   * - overlap_pct (at least 10)
     - 61.88
     - 66.67
     - 51.48
   * - vctrl_ratio (at most 1.6)
     - 1.5542
     - 1.5398
     - 1.5193
   * - 4.0 GHz lock, band and % of window
     - 1, 36.79
     - 0, 54.15
     - 3, 57.74
   * - 2.4 GHz lock, band and % of window
     - 6, 61.53
     - 4, 64.34
     - 7, 44.00
   * - Largest half move at 4.0 / 2.4 GHz (ps)
     - 2.72 / 2.97
     - 2.81 / 3.44
     - 2.61 / 2.89
   * - Delay gain at the 4.0 GHz lock (ps/V)
     - 463
     - 276
     - 241

The line's delay gain is less than half that of the hard-starved line (1.1 ns/V at tt, 4.0 GHz),
so the loop capacitor went from 150 to 60 fF to keep the loop factor near 0.12 a cycle
(failures list, 3.16).


5.17 Run IS
-----------

The last CI run is run RD (``bash .ci/run`` in a fresh clone of commit 8587fa9, 2026-12-23,
SIGNOFF OPEN, section 6). It read the figures of run IS below within their last digit, except
the corrector's duty and restart (section 5.2.9, the same figures as its hand runs), the
spacing with seed 12 added (7.885, 9.711 and 6.813 ps at tt, ss and ff; section 8), the static
error (0.39 and 0.13 ps at tt, 0.08 and 0.23 ps at ss, 1.24 and 0.28 ps at ff, 2.4 and
4.0 GHz) and the agreement (9.781, 37.481 and 18.845%). The README's table gives run RD.

Run IS is ``bash .ci/run`` in a fresh clone of commit 5dfc93e, with an empty HOME and CI=true, on
this machine on 2026-12-22 (``signoff run signoff/hoyda.toml``: every corner, at-condition,
stretch point and planted fault). It took 4365 s of wall time on 8 cores and 478.9
core-minutes. Its spec check passed 22 of 26 items in 3801 s, with the agreement row at ss and
the three flow rows failing, each on the pending list. Its fault check caught the tracker and
divider faults but not the loop-capacitor fault, whose model bench at tt gave no figure, so the
run ended SIGNOFF FAIL (failures list, 13.4, where the fault's new value is measured). Every
figure below is from the schematic except the model bench's, which come from the model fitted
at the corner by the run's own decks, and the logic bench's (0 failures in 153 checks, 0
unknown outputs after reset). The pump bench read a mismatch of 2.326, 5.267 and 1.762% at tt,
ss and ff, the divider 0 count errors at every point, and the interpolator 1.84 to 2.39 ps
steps.

The line bench ran at each corner's four temperature and supply ends. The lock columns give the
band and the point in the window (%) where 4.0 and 2.4 GHz lock.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (%)
     - 4.0 GHz lock
     - 2.4 GHz lock
     - Half move, 2.4 GHz (ps)
     - vctrl ratio
     - Core-min
   * - ff, -40 °C, 0.665 V
     - 1.8305
     - 7.2081
     - 51.13
     - 2, 50.8
     - 6, 47.5
     - 2.82
     - 1.487
     - 3.78
   * - ff, -40 °C, 0.735 V
     - 1.9417
     - 8.0936
     - 51.48
     - 3, 57.7
     - 7, 44.0
     - 2.89
     - 1.519
     - 3.61
   * - ff, 125 °C, 0.665 V
     - 1.4668
     - 5.6004
     - 53.39
     - 1, 49.5
     - 5, 64.4
     - 3.50
     - 1.488
     - 3.05
   * - ff, 125 °C, 0.735 V
     - 1.5451
     - 6.2184
     - 53.79
     - 2, 76.5
     - 6, 69.8
     - 3.61
     - 1.519
     - 3.14
   * - ss, -40 °C, 0.665 V
     - 1.6866
     - 5.8887
     - 65.14
     - 1, 56.1
     - 5, 50.5
     - 2.76
     - 1.529
     - 3.71
   * - ss, -40 °C, 0.735 V
     - 1.8146
     - 6.7615
     - 65.40
     - 2, 54.0
     - 7, 60.5
     - 2.60
     - 1.571
     - 4.03
   * - ss, 125 °C, 0.665 V
     - 1.3329
     - 4.6197
     - 66.67
     - 0, 54.1
     - 4, 64.3
     - 3.44
     - 1.540
     - 3.44
   * - ss, 125 °C, 0.735 V
     - 1.4218
     - 5.2061
     - 66.84
     - 1, 67.5
     - 5, 60.8
     - 3.58
     - 1.575
     - 3.26
   * - tt, -40 °C, 0.665 V
     - 1.7806
     - 6.5874
     - 59.52
     - 2, 67.3
     - 6, 55.9
     - 2.94
     - 1.513
     - 3.42
   * - tt, -40 °C, 0.735 V
     - 1.9040
     - 7.4846
     - 59.74
     - 2, 36.5
     - 7, 47.3
     - 2.73
     - 1.550
     - 3.94
   * - tt, 125 °C, 0.665 V
     - 1.4188
     - 5.1500
     - 61.05
     - 1, 75.9
     - 4, 44.4
     - 3.25
     - 1.517
     - 2.97
   * - tt, 125 °C, 0.735 V
     - 1.5046
     - 5.7614
     - 61.31
     - 1, 42.8
     - 5, 45.3
     - 3.36
     - 1.550
     - 3.13

The dcc bench (seeds 1 to 8, 40, 50 and 60% input, 4.0 GHz) gave the following duty. At ss
with doubled wires the corrector drops rclk cycles, and the bench gives no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (%)
     - Greatest (%)
     - Core-min
   * - ff
     - 49.268
     - 50.857
     - 6.00
   * - ff (wscale 2)
     - 49.181
     - 51.355
     - 5.10
   * - ss
     - 49.055
     - 50.897
     - 6.00
   * - ss (wscale 2)
     - no figure
     - no figure
     - 4.80
   * - tt
     - 49.274
     - 50.831
     - 6.10
   * - tt (wscale 2)
     - 49.553
     - 51.318
     - 4.90

The spacing bench gave the following. The row's figure is step_error_ps, printed only when the
closed-loop run confirms the held runs within 0.5 ps, and the worst held step is printed in
either case. At ss with doubled wires the corrector drops cycles (dcc-wires), and the closed
run read 2.04 ps from the held one.

.. list-table::
   :header-rows: 1

   * - Corner
     - step_error_ps
     - Worst held step, seed and duty (ps)
     - Closed against held (ps)
     - Core-min
   * - ff
     - 5.370
     - 5.370 (s8_d40)
     - -0.476
     - 30.80
   * - ff (wscale 2)
     - 5.569
     - 5.569 (s7_d40)
     - +0.053
     - 24.71
   * - ss
     - 6.109
     - 6.109 (s6_d60)
     - -0.090
     - 23.50
   * - ss (wscale 2)
     - no figure
     - 55.260 (s6_d40)
     - +2.040
     - 19.52
   * - tt
     - 5.508
     - 5.508 (s6_d60)
     - -0.183
     - 22.72
   * - tt (wscale 2)
     - 5.884
     - 5.884 (s6_d60)
     - -0.112
     - 18.37

These figures are over seeds 1 to 8. Seed 12, which the bench has run since, misses the row at
tt and ss (section 8).

The loop bench's split runs gave the following.

.. list-table::
   :header-rows: 1

   * - Point
     - Locked
     - Static error (ps)
     - Power (mW)
     - Detector buffers (ps)
     - Reset (ps)
     - Core-min
   * - ff, 2.4 GHz
     - 1
     - 1.407
     - 1.817
     - -0.176
     - 12.9
     - 18.39
   * - ff, 2.4 GHz (wscale 2)
     - 1
     - 0.834
     - 2.185
     - -0.233
     - 14.8
     - 14.82
   * - ff, 4.0 GHz
     - 1
     - 0.282
     - 2.367
     - -0.089
     - 13.1
     - 11.80
   * - ff, 4.0 GHz (wscale 2)
     - 1
     - 0.729
     - 2.973
     - -0.048
     - 14.6
     - 10.42
   * - ss, 2.4 GHz
     - 1
     - 0.078
     - 1.053
     - -0.141
     - 20.8
     - 15.85
   * - ss, 2.4 GHz (wscale 2)
     - 1
     - 0.042
     - 1.350
     - -0.113
     - 24.8
     - 12.60
   * - ss, 4.0 GHz
     - 1
     - 0.233
     - 1.399
     - -0.007
     - 20.8
     - 11.12
   * - ss, 4.0 GHz (wscale 2)
     - 1
     - 0.133
     - 1.882
     - -0.007
     - 24.8
     - 9.00
   * - tt, 2.4 GHz
     - 1
     - 0.397
     - 1.348
     - -0.113
     - 16.3
     - 15.97
   * - tt, 2.4 GHz (wscale 2)
     - 1
     - 0.452
     - 1.681
     - -0.059
     - 19.0
     - 13.25
   * - tt, 4.0 GHz
     - 1
     - 0.124
     - 1.711
     - -0.056
     - 15.9
     - 12.85
   * - tt, 4.0 GHz (wscale 2)
     - 1
     - 0.453
     - 2.253
     - +0.026
     - 18.4
     - 9.10

The model bench gave the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock time (µs)
     - False locks
     - Drift error (ps)
     - Lock drops
     - Bandwidth ratio, least
     - Bandwidth ratio, greatest
     - Core-min
   * - ff
     - 0.287
     - 0
     - 2.311
     - 0
     - 0.0328
     - 0.0374
     - 6.72
   * - ss
     - 0.287
     - 0
     - 2.575
     - 0
     - 0.0256
     - 0.0319
     - 6.81
   * - tt
     - 0.287
     - 0
     - 3.764
     - 0
     - 0.0191
     - 0.0324
     - 7.27

The agreement bench gave the following decay constants. The row is not met at ss (failures
list, 9.12).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (cycles)
     - Transistors (cycles)
     - step_error_pct
     - Core-min
   * - ff
     - 4.552
     - 3.826
     - 18.980
     - 13.48
   * - ss
     - 6.224
     - 4.518
     - 37.746
     - 11.84
   * - tt
     - 4.918
     - 4.511
     - 9.025
     - 12.82


6 Run table
===========

Each bench prints ``core_minutes``, the user and system time of its ngspice runs (and, for the
model, logic and loop benches, of its own process), and ``make run-table`` sums them over the
folders of a sign-off run against the allowances of section 8 of the architecture. The table
gives those sums for run RD (``bash .ci/run`` in a fresh clone of commit 8587fa9, 2026-12-23),
which had the 8 cores to itself. The benches took 414.3 core-minutes against the 225 of their
allowances, and the whole ``.ci/run`` 442.7 against 240 in 4148 s, with the faults (534 s of
wall time) and the install and tests. The dcc bench now holds the corrector's restart runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Allowance
     - Invocations
     - Core-minutes, run RD
   * - line
     - 15
     - 12
     - 35.5 (over)
   * - dcc
     - 25
     - 6
     - 54.9 (over)
   * - spacing
     - 30
     - 6
     - 123.0 (over)
   * - pump
     - 6
     - 3
     - 4.2
   * - interp
     - 6
     - 3
     - 4.7
   * - divider
     - 3
     - 6
     - 0.9
   * - loop
     - 40
     - 12
     - 129.8 (over)
   * - model
     - 12
     - 3
     - 17.8 (over)
   * - agreement
     - 15
     - 3
     - 34.9 (over)
   * - logic
     - 5
     - 1
     - 8.6 (over)
   * - flow, jitter
     - 12, 6
     -
     - not built

Runs outside CI that documents cite: ``make spacing-seeds`` on commit 1a8c6e3 (245.7
core-minutes, ``doc/spacing_seeds.rst``) and on commit e33d284 with the pull-down of failures
list 10.32 (252.2 core-minutes, not kept), the dcc bench by ``signoff sim`` at tt, ss and ff on
commit d732f08 (section 5.2.9), and the model fit's window deck at tt, ss and ff on commit
339b3fa (section 3.4).

7 Time steps and bench changes for cost
=======================================

7.1 Bench changes
-----------------

The line bench groups its 34 line instances by window point (three decks) instead of by band
(eight decks), so each deck stops soon after its slowest tap 8 edge. A ``stop when`` on every
instance's tap 8 ends the transient at the first time point where all of them have risen, in
place of a fixed 1.2 ns with a rerun at twice the length. The largest step went from 1 to 2 ps.

The pump bench ran one 45 ns sweep with the detector in it, at 1 ps. The sweep now holds only
the reference and the two pumps, at 2 ps, with a 6 ns warm-up and 3 ns a point, averaged over the
last 1 ns (four periods). The detector's reset width and the power come from their own 8.5 ns
deck at 1 ps. The 2.4 GHz current deck averages over four whole periods, as before. The balance
deck keeps three references, one for each pump, because one shared reference moved the balance
by 0.1 ps, and runs 13 ns at 2 ps in place of 24 ns at 0.5 ps. The bench prints the settling of
the down current (reference) and of the up current (reference and replica amplifier), and fails
when either settles after the first measure.

The divider runs 64 input cycles in place of 88, which still judges five output periods, and
stops once the clock-loss flag has risen after the clock stops. The power is averaged over
cycles 16 to 56. The largest step went from 1 to 2.5 ps.

The interpolator bench went from a 0.5 ps to a 2 ps largest step.

Every bench runs each deck at its step and, when ngspice stops with "Timestep too small", once
more at half of it (``spice.run_stepped``), and prints the step that ran (``time_step_ps``). The
step study of 7.2 covers both steps. All benches take ``--step-scale``, a factor on
their steps, and ``make step-study`` runs every block and loop bench at tt at both steps.

The loop bench runs in split mode (5.3).

7.2 Step study
--------------

The corrector's study is in 5.2.4. Each table gives every figure that a bench prints at its step and at half of it, at tt, from
the commands given, on 2026-12-20 (schematic).

The line bench (``benches/line.py``, 25 °C, 0.70 V, ``--step-scale 0.5`` for 1 ps) moves by at
most 0.09% in any frequency. The table gives the figures with rows and the largest changes
among the 32 band points.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1 ps
     - Difference
   * - fmin_ghz
     - 1.4925
     - 1.4926
     - -0.0001
   * - fmax_ghz (band0_v100_ghz)
     - 6.3108
     - 6.3166
     - -0.0058
   * - overlap_pct
     - 96.0577
     - 96.0590
     - -0.0013
   * - band1_v100_ghz
     - 5.9091
     - 5.9137
     - -0.0046
   * - band0_v080_ghz
     - 5.6600
     - 5.6631
     - -0.0031
   * - band7_v000_ghz
     - 1.4925
     - 1.4926
     - -0.0001
   * - kline_ps_per_v
     - -1084.7
     - -1085.1
     - 0.4
   * - band_move_ps
     - 3.74
     - 3.74
     - 0

The pump bench (``benches/pump.py``, ``--step-scale 0.5`` halves the sweep, detector and
balance steps of 2, 1 and 2 ps) gives the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chosen steps
     - Half steps
     - Difference
   * - mismatch_pct
     - 2.326
     - 2.326
     - 0
   * - iup_ua / idn_ua (mid-window)
     - 19.018 / 18.967
     - 19.016 / 18.964
     - 0.002 / 0.003
   * - up and dn currents at the seven points
     - 
     - 
     - at most 0.003 uA
   * - icp_ua_24
     - 12.274
     - 12.272
     - 0.002
   * - reference_settle_ns / _24_ns
     - 2.75 / 3.33
     - 2.75 / 3.33
     - 0
   * - up_settle_ns / _24_ns
     - 4.00 / 4.17
     - 4.00 / 4.17
     - 0
   * - reset_ps
     - 20.55
     - 20.48
     - 0.07
   * - power_uw
     - 92.86
     - 92.81
     - 0.05
   * - vctrl drift at -2, 0, +2 ps (mV a cycle)
     - -0.143, 0.132, 0.441
     - -0.154, 0.134, 0.423
     - at most 0.018
   * - balance_ps
     - -0.98
     - -0.93
     - -0.05

The divider bench (``SIGNOFF_FREF_GHZ=2.4`` or ``4.0 benches/divider.py``, 2.5 and 1.25 ps)
gives the following at 2.4 / 4.0 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2.5 ps
     - 1.25 ps
     - Difference
   * - count_errors
     - 0 / 0
     - 0 / 0
     - 0
   * - output_periods
     - 5 / 5
     - 5 / 5
     - 0
   * - divider_power_mw
     - 0.00252 / 0.00417
     - 0.00251 / 0.00416
     - 0.00001
   * - clock_loss_ok
     - 1 / 1
     - 1 / 1
     - 0
   * - lost_rise_ns
     - 2.554 / 2.714
     - 2.550 / 2.712
     - 0.004 / 0.002
   * - lost_fall_ns
     - 0.455 / 0.287
     - 0.455 / 0.288
     - 0 / -0.001

The interpolator bench (``benches/interp.py``, 2 and 1 ps) gives the following. The 128
per-code delays move together by 0.24 ps, and by at most 0.05 ps about that shift, so no
per-code step moves by more than 0.061 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1 ps
     - Difference
   * - min_step_ps
     - 1.8451
     - 1.8257
     - 0.0194
   * - max_step_ps
     - 2.3332
     - 2.3501
     - -0.0169
   * - inl_ps
     - 0.1931
     - 0.2083
     - -0.0152
   * - delay_code0_ps
     - 117.005
     - 116.783
     - 0.222
   * - power_uw
     - 67.31
     - 67.23
     - 0.08
   * - per-code step, largest change
     - 
     - 
     - 0.061

The loop bench's table gives every figure of the split mode at tt 4.0 GHz at its steps and at half of
them (``benches/loop.py --step-scale 0.5``: the transistor run and the lock-point deck at 1 ps
in place of 2 ps, the ring fit at 4 ps in place of 8 ps), 2026-12-20 (run P).

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1 ps
     - Difference
   * - locked, correction_ok, word_periods, window_ok
     - 1, 1, 1, 1
     - 1, 1, 1, 1
     - 0
   * - static_error_ps (signed)
     - 0.588
     - 0.634
     - -0.046
   * - power_mw
     - 1.3209
     - 1.3202
     - 0.0007
   * - power of each supply group, largest change
     -
     -
     - 0.0005 mW (dcc)
   * - reset_ps
     - 20.57
     - 20.44
     - 0.13
   * - initial_error_ps
     - 4.207
     - 4.251
     - -0.044
   * - check_error_ps
     - 1.903
     - 1.895
     - 0.008
   * - check_vctrl_mv
     - 3.269
     - 3.305
     - -0.036
   * - reference_settle_ns / replica_settle_ns
     - 2.956 / 2.956
     - 2.955 / 2.955
     - 0.001
   * - vctrl_final_v
     - 0.39439
     - 0.39433
     - 0.00006
   * - lock_vctrl_v (line deck)
     - 0.39453
     - 0.39445
     - 0.00008
   * - model_lock_vctrl_v
     - 0.4010
     - 0.3993
     - 0.0017
   * - model_lock_error_ps
     - -4.68
     - -3.52
     - -1.16
   * - model_locked
     - 1
     - 1
     - 0
   * - model_static_error_ps
     - 0.347
     - 0.302
     - 0.045
   * - model_settle_ns
     - 5.03
     - 4.78
     - 0.25
   * - model_initial_error_ps
     - 35.76
     - 34.50
     - 1.27
   * - core_minutes
     - 13.78
     - 23.90
     -

Every transistor figure moves by at most 0.13 ps or 0.0007 mW. The model figures move more,
because the ring fit at 4 ps puts the fitted lock point 1.2 ps away from the fit at 8 ps. The
8 ps step is the model bench's own (``model.fit.LINE_STEP``), and the lock point of the
transistor run does not depend on it.

7.3 Warm start of the loop's transistor run
-------------------------------------------

The loop bench's transistor run no longer starts the whole core cold. Two short runs of the
same invocation come first: the input buffer and corrector alone for seven input cycles from
power-up, with their design load on rclk, and the pump reference and pump alone, clocked at the
input rate by a bench clock with real edges through 100 Ω, from their operating point with the
clock stopped (16 cycles at 2.4 GHz, 24 at 4.0 GHz). Their last node voltages start the core
run, whose operating point holds each given node, and every other group starts from zero
supply. The run is released a few cycles after rclk runs, once ibias and the replica meet the
same settling test as before, and still has its 10 checked and 32 judged cycles. The start
offset became 5.5 ps at 2.4 GHz and 4 ps at 4.0 GHz, and the split runs' line deck runs at
3 ps, which moved its lock point by 0.06 ps against 1.5 ps.

The table compares the whole-core part of one invocation before and after, in hand runs of
``HOYDA_CORNER=C .venv/bin/python benches/loop.py --fref-ghz F`` at a 2 ps step on 2026-12-21
(run V, schematic, with the detector before its resize). A 3 ps step was studied as well and
not kept, because at tt 2.4 GHz it moved the static error by 0.23 ps against 1.5 ps.

.. list-table::
   :header-rows: 1

   * - Point
     - Whole core before (core-minutes)
     - After
     - Static error after (ps)
     - locked
   * - tt 2.4 GHz
     - 16.18
     - 11.63
     - 0.442
     - 1
   * - tt 4.0 GHz
     - 11.20
     - 7.61
     - 0.484
     - 1
   * - ss 2.4 GHz
     -
     - 10.84
     - 0.284
     - 1
   * - ss 4.0 GHz
     -
     - 7.68
     - 1.450
     - 1
   * - ff 2.4 GHz
     -
     - 12.42
     - 1.399
     - 1
   * - ff 4.0 GHz
     -
     - 7.72
     - 0.624
     - 1

The tt static errors before were 0.466 and 0.416 ps. The two warm-up runs and the line deck
cost about 1.3 to 1.8 core-minutes an invocation.

In run E the loop at ss 4.0 GHz with doubled wires was released after seven cycles, before its
replica had settled, and read locked 0 with a static error of 0.82 ps. The release there now
comes after nine cycles. In run H that point locked with a static error of 0.819 ps
(replica settled 0.79 ns after the start, 7.88 core-minutes), and the same point with wscale 1
locked with 1.773 ps (9.30 core-minutes), as in run E. Section 6 gives the loop bench's cost in the
last CI run.

7.4 Solver
----------

The corrector deck (``benches/dcc.sp``) now runs on ngspice's KLU solver. Two pairs of hand runs
of ``benches/dcc.py --workers 1`` on 2026-12-21 (schematic) printed the same duties to the last
digit with and without it: tt, seeds 1 and 2 at 40% input, 57.8 against 43.6 core-seconds,
run one after the other, and ss, seed 3 at 40 and 60% input, 45.1 against 39.5 core-seconds,
run side by side. The pump and interpolator decks were tried the same way at tt and were not
changed: the pump printed the same figures but took longer (3.95 core-minutes against 2.6 to
3.4), and the interpolator took longer too (3.98 against 2.5 to 3.3) and moved min_step_ps and
max_step_ps in their last digit (1.8451 and 2.3340 against 1.8450 and 2.3338). The loop,
spacing, line and model decks already used KLU.

8 Open items
============

Every row not met, every part not built and every find not mended stands in
``signoff/pending`` with its reason and figure, which CI prints. The spacing row is measured and
not met. The spacing bench's seeds 1 to 8 met it in run IS (5.508, 6.109 and 5.370 ps at tt, ss
and ff), but over seeds 1 to 32 (``make spacing-seeds``, ``doc/spacing_seeds.rst``) seed 12 at
60% input reads 7.885 ps at tt and 9.711 ps at ss, and 6.813 ps at ff. Seed 12 is now one of the
bench's seeds; its odd taps sit early by 4.9 to 6.8 ps, of which rclk's 48.64% duty gives 3.4 ps
and the line's stage-by-stage offsets the rest (failures list, 10.29). No change to the line
has met the row at every corner, and on the draws that still miss, rclk's duty and the detector's
offset carry much of the error (failures list, 10.30 to 10.33). The agreement row is
missed at ss. The parts not built are the logic's layout flow, the
jitter estimate, the plain decks of the line, loop, spacing and model benches, the planted slip
in the layout of the logic, and design review rows 24 to 28 and 33. The band step in lock is
built and has not been run on the present line. The wire-margins target is built and has not
been run whole. Measured and not met are the CPU cost of the whole run and of the line and
spacing benches, the corrector with doubled wires at ss, the detector buffers with slow edges
and doubled wires, and the phase buffer's rise and fall with doubled wires. The finds are the
model's line offset, the lock window's offset from centre at ss and ff, and the offset of the upper
vctrl monitors.
