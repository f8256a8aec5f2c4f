.. ------------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------------------

===============
Design failures
===============

Each entry gives what failed, its cause and the fix, or says plainly that it is not fixed yet.
Figures come from the schematic at the corner named.

1 Corrector
===========

1.1 Replay ramp short of VDD
   Two series clocked PMOS left the replay ramp 20 mV below VDD, and edges came 17 ps early.
   Fixed with one wide PMOS per ramp, gated by a NAND of the clock and the slow enable.

1.2 Switch resistance dominated the ramp
   A resistor at the bottom of each discharge branch raised the switch sources, so the switch
   resistance and its mismatch set the slope. The resistor now sits at the ramp end and the
   switches go to ground with full gate drive.

1.3 Comparator level followed the tail
   A mirror-loaded first stage had a low level that followed the tail node (0.43 V with the
   replay ramp at VDD), above the next inverter's trip. Resistor loads and a second stage that
   compares the two load nodes replaced it.

1.4 Comparator delay followed the crossing level
   A single-ended trip made the delay follow the tail current, and the crossing level (set by
   the phase length) moved edges by 3 to 12 ps. The self-referenced second stage removed most of
   it. Exponential ramps also close faster at a higher crossing level, about 1 ps per 10% of
   input duty, so the replay resistors sit 16% below the measure resistor to cancel it at tt.

1.5 Output names swapped
   bclk came out with the inverted polarity of fclk. The outputs were renamed.

1.6 Toggle latch without a DC path
   The dynamic master latch of the toggle flops floated, and the operating point failed with
   mismatch on. A clocked keeper was added to the master.

1.7 Dummy loads at ff
   Dummy gate loads with drain and source on one rail gave a singular matrix at ff. They are
   skewed inverters with their own output node now.

1.8 No operating point at ff
   The flops and latches do not converge to an operating point at ff. The dcc bench ramps vdd
   from zero over 50 ps. The cause inside the blocks is not found yet.

1.9 Duty spread with mismatch (not fixed)
   More comparator input devices (12, 20, then 30 a side) did not shrink the seed spread as
   expected. The worst cycle at tt reached 47.55% at 60% input, because the long-phase finder
   crosses at a lower common mode where the first stage has less gain. A higher-gain first stage
   or offset cancellation in each finder's idle cycle is the next step.

1.10 Duty drifts with corner (not fixed)
   The rise and fall path balance and the replay-resistor correction are tuned at tt, and at ss
   the corrected duty falls to 47.7 to 48.9% without mismatch.

2 Delay line
============

2.1 Floating band unit
   A band unit left its switched node floating when off, and ngspice found no operating point.
   A PMOS keeper fixed tt but band 7 still failed at ss -40 °C. The capacitor gate now sits on
   the stage output, with its channel node driven hard to vss or vdd.

2.2 Other unit forms
   A PMOS capacitor on bt_k and an NMOS capacitor gated by bt_k both had no operating point at
   -40 °C even with rshunt. The NMOS-only unit stayed.

2.3 Too slow at ss 125 °C
   Band 0 at 80% of the window gave 271 ps. The p diode of line_bias went from 6 to 5 fins,
   which raised every starving current by about 20%.

2.4 Cold operating point of whole decks
   Decks with the line fail their operating point at -40 °C. Every deck that holds the line
   sets ``.options klu rshunt=1e10``.

2.5 Rise and fall delay (not fixed)
   At the tt 4.0 GHz lock a stage's rise and fall differ by 2.5 ps, against a 1 ps aim. Fixing
   it at tt moves the ff -40 °C 2.4 GHz lock below 20% of the window.

3 Detector and pump
===================

3.1 Reset pulse 40 ps
   A NAND reset with edge flops of four gates gave 40 ps at tt. The reset is now a NOR of the
   two hold nodes with the start gate in the arm node (11 ps before loading).

3.2 Keeper beat the arming stack
   An arm-node keeper held the node at 0.14 V. It was removed, since the node floats for one
   period at most.

3.3 Runt late output
   Without a reset delay the later output never crossed VDD/2. Two inverters of delay in the
   reset give full pulses.

3.4 Replica amplifier with two close poles
   A replica OTA driving vbp through a high-impedance node swung vrep from 0.17 to 0.52 V. vbp
   is now diode-biased with a correction current from the amplifier.

3.5 Replica unlike the pumping lines
   A one-line replica against four pumping lines gave -7.5% mismatch at VDD - 0.2 V. The replica
   is full size now (2.3% worst at tt).

3.6 Sources out of saturation at ss
   Mismatch reached -13% at VDD - 0.2 V. Longer sources, wider switches and full-line amplifier
   tails brought it to 5.2%.

3.7 Monitor ladder kickback
   Latch kickback moved the ladder taps by 40 to 80 mV. Each tap carries 50 fF now.

3.8 Reset pulse 32 ps at ss with the pump as load
   Wider clear, hold and first delay devices brought it to 27.5 ps.

3.9 Static offset 4.4 ps
   With zero phase error vctrl fell 0.29 mV a cycle at tt, so the loop balanced with tap 8
   4.4 ps late. Each steering pair hands over when its off-going switch cuts off, and upb and
   dnb came from a pass gate with slow edges, which gave an 18 ps up window against a 23 ps dn
   window. Local equal inverters now drive each switch pair, the pass gate is one fin and a half
   aligner pulls toward the open level. The balance is -0.90 ps at tt, -0.86 ps at ss and
   -1.62 ps at ff (pump bench, balance_ps).

3.10 Pump reference start-up 35 ns
   The amplifier slewed 150 fF with 2 uA from the zero-current operating point. A 15 kohm tail
   resistor and smaller compensation and reservoir capacitors give 2% settling in 2.6, 3.2 and
   2.2 ns at tt, ss and ff. At ss the current overshoots by 6.9% once.

4 Samplers, divider and clock loss
==================================

4.1 No operating point at ff -40 °C
   The lvt TSPC sampler and divider left nodes held only by leakage at DC, and decks with four
   or more samplers failed. Signal devices are slvt, keepers are single long rvt devices, and the
   sampler has a keeper on its precharged node.

4.2 Lock window off centre
   The sampler captures data that arrives up to 8 ps after its clock edge, so the window read
   -6.5 to +15.5 ps at tt. A first correction sped mid up, which moved the window the wrong way.
   A gate load on mid now delays it 7.4 ps, and the window reads -10.5 to +11.5 ps at tt.

4.3 Divider keeper
   A divider with a state keeper stuck at 1 and drew 56 uA. The divider has no keeper now.

5 Interpolator
==============

5.1 Bias-starved units kept a 100 ps memory after a code change. Selects are driven rail to
   rail and each unit current is set by a long device.

5.2 Equal select drivers let the 8-unit group sag (1.56 ps step from code 7 to 8). The drivers
   are sized with the group.

5.3 A stacked precharge bent the weighting (steps up to 8.7 ps between pairs). One precharge
   device driven by a NAND of the selected phases replaced it.

5.4 With the switch next to the summing node, unselected branches floated and shared charge.
   The current device sits next to the summing node now.

5.5 A weak precharge left the summing node up to 140 mV low. One 32-fin device replaced it.

5.6 The summing ramp was too slow at ss. It is set near 45 ps at tt by a MOS capacitor that
   tracks the unit current.

5.7 The precharge gate's Miller load made the second phase of a pair arrive 0.5 ps early. A
   minimum NAND with both stacking orders and a taper fixed it.

6 Benches
=========

6.1 Parallel runs in one folder rewrote ngspice's start-up file while another run read it, and
   the models went undefined. The file is written once, atomically.

6.2 Scratch runs of two corners shared one input file. Every bench builds its own inputs per
   run.

6.3 The mismatch offset was appended after each device's inline comment, where ngspice read it
   as part of the comment, so no bench drew any mismatch. The offset now goes ahead of the
   comment, and a test holds it there.

6.4 With the offset in place, every seed still drew the same sample under sign-off, because
   ngspice keeps the first seed option it reads and the header's came first. The bench's own
   seed now replaces the header's, and a test holds that too. Run A of the datasheet predates
   this fix.

7 Whole loop
============

7.1 The whole-core deck found no operating point at ss (transient operating point failed). The
   loop run now starts from power-up, with the supplies ramped from zero over 50 ps and vctrl
   set to its preset level.

7.2 With a 2 ps largest step the ff run stopped with a time step too small near 0.47 and 1.36
   ns, under both trapezoidal and Gear integration. A 1 ps largest step runs clean at every
   corner, and moved the tt static error by 0.07 ps against 2 ps.

7.3 The pump reference took about 35 ns to start, longer than the whole loop run (3.10). The
   loop now settles a 40 ps start in 24 cycles at tt 4.0 GHz.

7.4 With wire loads doubled at ss 4.0 GHz (run A, stretch point) the loop settled 11.3 ns after
   release, inside the 32 judged cycles, so that run reads locked = 0 with 2.84 ps of static
   error, and the detector's reset pulse reached 34.7 ps. Not fixed yet.
