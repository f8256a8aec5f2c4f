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

1.9 Duty spread with mismatch
   More comparator input devices (12, 20, then 30 a side) did not shrink the seed spread as
   expected, and the worst cycle at tt reached 47.55% at 60% input. One-device runs showed that
   each branch's switch resistance sat in series with its resistor, so the 1:2 resistor ratio
   carried the switches' mismatch, and that the 30-unit averaged comparator still moved an edge
   by about 5 ps sigma. Fixed by the redesign of 1.11.

1.10 Duty drifts with corner
   The rise and fall path balance and the replay-resistor correction were tuned at tt, and at ss
   the corrected duty fell to 47.7 to 48.9% without mismatch. Fixed by the redesign of 1.11:
   nothing is tuned at one corner, and seed 0 reads 49.295 to 50.384% at tt, ss and ff (run D).

1.11 Redesign of the edge finder and the clock generator
   The corrector was redesigned around the two failures above. The replay ramp has half the
   measure ramp's capacitance behind a copy of its resistor and switch, so the two-to-one rate
   needs no resistor ratio. Each finder's comparator stores its own offset while both ramps sit
   at VDD (ramp_comparator), switch clocks end every precharge before a measure starts
   (switch_clock), and both rclk edges start from a rising fire pulse through like NOR merges
   into one output buffer (balanced_clock). The first complete version (2026-12-20, seeds 1 to
   8, 40 to 60% input) read 48.467 to 51.204% at tt, 46.787 to 51.790% at ss and 48.387 to
   51.403% at ff, and a later one 47.601 to 52.059% at ss, where the odd and even finders
   differed by up to 1.8% of duty. Entries 1.13 to 1.24 follow from there.

1.12 Stalled time step in the old corrector
   The loop at ff stopped with "Timestep too small" at a 2 ps step near 0.47 and 1.36 ns with the
   corrector of commit 37fdd3c. With the redesigned corrector the whole core runs at 2 ps at ff
   (run P), so the stall followed the old corrector's circuit.

1.13 Odd and even finders disagreed
   Before the changes below the odd and even finders differed by up to 1.8% of duty at ss
   (47.601 to 52.059%). Mismatch in one block at a time (three seeds, ss, 60% input) gave an rms
   edge shift of 0.89 ps from the edge-finder devices, 1.10 ps from the comparator and 0.36 ps
   from the balanced clock generator. The one-device table at ss, 60% input, summed in quadrature
   to 1.37 ps a finder. Its largest entries were the second-stage tail (three units, 1.16 ps
   together), the first-stage tail (0.43 ps), the PMOS half of the decision zeroing switch
   (0.43 ps), the restoring buffer NMOS (two units, 0.55 ps together), the replay switch (0.30 ps)
   and the measure precharge (two devices, 0.40 ps together, through its leakage at 125 °C). The
   fix splits the second-stage tail into six units, each switch into two, and the buffer NMOS into
   four, halves every offset-store switch, and makes the precharge regular-threshold.

1.14 Ramps not restored in the short zeroing window
   The zeroing window runs from the decision to the finder's next measure phase, so the finder
   that measured the long phase gets the shorter window (83 ps against 108 ps at ss, 60% input).
   The 16-fin precharge left the replay ramp 1.1 mV below the measure ramp at the end of the short
   window and 0.2 mV in the long one, and the comparator stored the difference as offset, about
   1 ps. The duty therefore fell as the input duty rose, most at ss. Each precharge device now has
   32 fins. The seed mean at ss moved from 50.65, 49.97 and 49.36% (40, 50 and 60% input) to
   50.24, 49.86 and 49.50%.

1.15 Low-threshold comparator input pair (reverted)
   A low-threshold first-stage pair with 6 and 12 kΩ loads gave the tail more headroom at the
   crossing and met both rows at every corner (tt 49.245 to 51.100%, ss 48.806 to 51.549%, ff
   49.228 to 51.158%). The sensitivity run then showed the replay input device moving its edge by
   1.109 ps for 10 mV at tt, 50% input (the two measure units 1.122 ps together). The pair leaves
   saturation while the ramps sit at VDD during the offset store, so the offset it stores is not
   the one it has at the crossing. The regular-threshold pair with 4 and 8 kΩ loads is back, and
   its replay device moves the edge by 0.076 ps.

1.16 Lower tail bias (reverted)
   Doubling the bias diode and every tail lowered vbn from 0.419 to 0.369 V at ss and put the
   tails in weak inversion, where 10 mV moves their current most. The rms edge shift at tt rose
   from 1.19 to 2.60 ps, and the duty read 47.732 to 52.896% at tt and 47.958 to 52.760% at ff.

1.17 Longer tails (reverted)
   Tails of 160 nm length slowed the comparator (42.6 ps from crossing to decision at ss, against
   37.1 ps) and made the crossing level matter more: seed 0 at ss read 51.220% at 40% input and
   48.315% at 60%.

1.18 Resistor tail in the second stage (reverted)
   A resistor tail removes the tail's mismatch, but it passes the first stage's common-mode shift
   between the offset store and the crossing to the single-ended decision. At ss the seed mean
   went to 51.96% at 40% input and 48.23% at 60%, and the duty read 46.410 to 53.689%.

1.19 Higher offset reset level (reverted)
   A one-fin vaz diode raised the second stage's common mode to give its tail more headroom. Seed
   0 at ss read 50.182% and 49.229% at 40 and 60% input, against 50.138% and 49.386% before.

1.20 Three-unit first-stage tail (not kept)
   Splitting the first-stage tail into three units, with the low-threshold pair of 6.3, drew new
   offsets for every seed and gave 48.650 to 51.961% at tt (rms edge shift 1.61 ps). It was
   dropped with the low-threshold pair, whose replay device dominated that run.

1.21 Earlier enable in the bench (reverted)
   With enable 0.75 periods after the first input edge instead of 1.25, seed 0 at ss, 40% input,
   read 50.11 to 50.69% over its four cycles (50.105 to 50.168% before), because the bias had not
   settled. The bench keeps 1.25 periods.

1.22 Too few rclk cycles with doubled wires at ss
   The run ended 5.05 periods after the third input edge. At ss with doubled wires the rclk
   latency puts the first measured rising edge nearly a period after that input edge, and seed 8
   at 60% input had three whole cycles, so the bench failed. The run now lasts 5.45 periods past
   that edge, which costs 4% more time.

1.23 Late decision of the short-phase finder with doubled wires (not fixed)
   At ss with wscale 2 the finder that measures the 100 ps phase decides about 85 ps after its
   ramps cross, while its latch may evaluate for only about 86 ps, until the replay select falls.
   The latch then misses its held state, the precharge and offset store do not start, and the
   finder fires out of turn. Section 5.2.5 of the datasheet gives the figures. Not fixed.
   Attempt (not kept): the replay on a window clock one gate after bclk, the switch clocks three
   gates after it, and the latch foot and precharge held to the armed window, so that the
   finder's latch keeps its whole evaluation time. ``signoff sim signoff/hoyda.toml dcc
   --corner ss`` with wscale 2 on 2026-12-21 (schematic) ran every duty run, with single-cycle
   duties from 49.61 to 51.86% at 40% input, 48.97 to 50.47% at 50% and 47.94 to 50.35% at 60%,
   but the edge-shift runs of seeds 1, 6 and 7 lost an rclk edge, so the bench failed and the
   change was not taken. It was not run at tt or ff.

1.24 Attempts at the duty rows
   The table lists every design measured since 1.11, with the least and greatest duty over
   seeds 1 to 8 and 40, 50 and 60% input, or seed 0 where only that ran.

.. list-table::
   :header-rows: 1

   * - Design
     - tt (%)
     - ss (%)
     - ff (%)
   * - First complete version (1.11)
     - 48.467 to 51.204
     - 46.787 to 51.790
     - 48.387 to 51.403
   * - Later version (1.11, 1.13)
     - not rerun
     - 47.601 to 52.059
     - not rerun
   * - Split tails, switches and buffer, low-threshold pair, regular-threshold precharge
     - 49.224 to 51.164
     - 48.594 to 52.073
     - 49.176 to 51.246
   * - The same with lower tail bias (1.16)
     - 47.732 to 52.896
     - seed 0: 50.351, 49.437
     - 47.958 to 52.760
   * - Longer tails (1.17)
     - not run
     - seed 0: 51.220, 48.315
     - not run
   * - 32-fin precharge (1.14)
     - 49.245 to 51.100
     - 48.806 to 51.549
     - 49.228 to 51.158
   * - Resistor tail in the second stage (1.18)
     - not run
     - 46.410 to 53.689
     - not run
   * - Higher offset reset level (1.19)
     - seed 0: 50.011, 49.867
     - seed 0: 50.182, 49.229
     - not run
   * - Three-unit first-stage tail (1.20)
     - 48.650 to 51.961
     - not run
     - not run
   * - Regular-threshold pair restored (final)
     - 48.891 to 50.512
     - 48.274 to 50.572
     - 48.976 to 50.757

Seed 0 entries give the duty at 40% and 60% input. The starting design was run at ss only
(``SIGNOFF_DIR=build/dcc_ss_now HOYDA_CORNER=ss .venv/bin/python benches/dcc.py --workers 4``).

1.25 Where the low reading at ss came from
   The ss low of 48.274% (commit 82305f2, ``HOYDA_CORNER=ss benches/dcc.py``, schematic) is
   seed 2 at 60% input. At 50% input seed 2 read 48.727% against 49.603% for seed 0, with its
   two fall finders' edges 1.63 and 1.59 ps early and its rise finders' edges 0.39 and 0.75 ps
   late. The seed was run again with its offsets multiplied by zero outside one group of cells,
   so that every draw stayed in place. With offsets in the edge finders and comparators alone it
   read 48.855 to 48.970%, and with offsets in the shared blocks alone 49.291 to 49.424%, so two
   thirds of the shift came from the finders' own devices. The one-device run of the shared
   blocks at ss, 50% input (``--sensitivity --duties 50``, 9.8 core-minutes) gives them 0.57 ps
   rms on a duty, 0.39 ps of it from the output buffer of the balanced clock generator. The rest
   of the low reading was systematic. Seed 0 read 49.924, 49.603 and 49.295% at 40, 50 and 60%
   input, and its saved ramps showed that the finder which had measured the long phase decided
   1.1 ps later than the other. That finder zeroes in the short phase, so this is the
   zeroing-window effect of 1.14. The changes of 1.27 and 1.30 removed it (seed 0 at ss then
   read 50.082, 50.045 and 50.008%).

1.26 Fire latch closed before a late decision with doubled wires (kept)
   An evaluate device on the window clock (Nnlate), in parallel with the foot on the replay
   select, keeps the fire latch able to switch after the select falls. The window clock is high
   from the end of the replay phase to the start of the next measure phase, when the comparator
   output is either decided or held. At ss with wscale 2, seed 0, the short-phase finders then
   fired in turn, but the duty read 50.220 to 58.925% at 40% input and 42.816 to 49.631% at 60%.
   The decision delay of fall_odd at 40% input grew from 64 to 78 and 100 ps over three cycles.
   pre_b fell over 30 to 40 ps, because a stack of 6 and 8 fins drove the 96 fins of the
   precharge gates, so the ramps and the offset store were not restored by the end of the
   100 ps zeroing window, and each late decision shortened the next window.

1.27 Stronger precharge and zeroing drivers (kept)
   The decision device of the pre_b stack went from 6 to 12 fins and the window device from 8
   to 16, and the zeroing pull-up stack from 2 to 4 fins, with Nnlate kept. Both ramps are then
   within 0.7 mV of each other at the end of the short zeroing window at ss with wscale 2. With
   wscale 1 (commit 4bb0eff) the duty read 49.274 to 50.831% at tt, 49.055 to 50.897% at ss and
   49.268 to 50.857% at ff. With wscale 2 at ss the run failed: seed 6 at 60% input had too few
   whole rclk cycles, the other seeds read 51.060 to 67.078% at 40% input and 26.371 to 49.881%
   at 60%, and the long-phase finders' decision delay still grew from cycle to cycle.

1.28 Stronger first offset-store switches (reverted)
   Nnzero2m, Nnzero2r and Nnzerod at 4 fins in place of 2, to settle the first stored offset
   faster, made the doubled-wire run at ss much worse (seed 0, 66.231 to 66.764% at 40% input,
   34.427 to 36.536% at 60%). The switches share vaz between the four finders, and the larger
   ones disturb it more when a finder starts or ends its zeroing.

1.29 Switch clocks from the other input clock (not kept)
   Each switch clock as one inverter of the other input clock (sclk from bclkb, sclkb from
   bclk) moved every crossing and decision one gate earlier. With wscale 1 seed 0 read 49.114,
   48.879 and 48.622% at 40, 50 and 60% input at ss, about 1% low. bclkb falls 1.0 ps after
   bclk rises and rises 3.0 ps before bclk falls at ss, so the rise and fall finders' midpoints
   moved apart by the mean of the two skews.

1.30 Window clocks one gate after bclk and bclkb (not kept)
   The switch clocks stay two-gate chains of their own input clock, so each measured phase is
   set as before. The precharge, the zeroing, the latch reset and Nnlate now run on window
   clocks that are one inverter of the other input clock (wclk from bclkb, wclkb from bclk), in
   switch_clock. A window clock sets no measured phase, so the skew of 1.29 does not reach the
   edges through it, and every zeroing window gains one gate.

1.31 Cross-coupled switch clocks (not kept)
   Half-size cross-coupled inverters between the two switch-clock chains moved seed 0 at ss
   from 50.082, 50.045 and 50.008% (40, 50 and 60% input) to 49.904, 49.790 and 49.678%.

1.32 More units in the decision chain and the switches (not kept)
   The one-device run of rise_odd at ss, 50% input, on the design of 1.30 (13.1 core-minutes)
   gives 0.84 ps rms on one finder's edge, spread over about twenty groups. The largest are the
   second decision inverter's PMOS (0.26 ps), the restoring buffer's NMOS (0.26 ps), the
   second-stage tail (0.26 ps), the replay switch (0.21 ps), the PMOS half of the decision
   zeroing switch (0.21 ps) and the first decision inverter's PMOS (0.20 ps). Doubling the units
   of the largest groups read 48.726 to 50.989% at ss and took 5.1 core-minutes against 4.3.
   The spread of the seed means at 50% input was 0.46% against 0.37%, so eight seeds show no
   gain for 72 more devices.

1.33 Coarser time step and fewer cycles (not taken)
   On the design of 1.27 at ss the bench read 49.027 / 50.925% at a 1.5 ps step, 49.055 /
   50.897% at 2 ps and 49.139 / 50.883% at 3 ps. The 3 ps step moves the low figure by 0.112%,
   so the step stays at 2 ps. The third measured cycle of a run differs from the first by up to
   0.179% at ss, and it sets the greatest duty of some runs, so the four measured cycles stay.
   On the design of 1.30 at ss a 1 ps step against 2 ps moved every run's mean by at most
   0.029% and every edge shift by at most 0.05 ps.

1.34 Duty within 49 to 51%
   With the changes of 1.26, 1.27 and 1.30 (commit be94a80, schematic, hand runs of the dcc
   bench) every run gave figures, with doubled wires too, and seed 0 at ss read 50.082, 50.045
   and 50.008% at 40, 50 and 60% input. The high side exceeded 51% at every corner, set by seed 5
   at 40% input, whose rise_even and fall_even edges sat 1.45 ps early and 2.87 ps late at ss.
   The design of 1.27 alone (commit 4bb0eff) meets 49 to 51% at every corner with wscale 1, and
   is the one kept (1.36). Both designs have about the same spread (standard deviation of the
   seed means at ss, 50% input, 0.33% and 0.37%), so its margin inside 49 to 51% rests partly
   on the eight seeds' draws. Holding 49 to 51% over any eight seeds needs the finder's 0.84 ps
   rms at ss (1.32) roughly halved.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 1.27, wscale 1 (%)
        - 1.30, wscale 1 (%)
        - 1.30, wscale 2 (%)
      * - tt
        - 49.274 to 50.831
        - 49.505 to 51.518
        - 49.621 to 51.785
      * - ss
        - 49.055 to 50.897
        - 49.334 to 51.484
        - 48.919 to 53.579
      * - ff
        - 49.268 to 50.857
        - 49.496 to 51.544
        - 49.434 to 52.023

1.35 Seed 0 falls with input duty at tt and ff (not found)
   The seed-0 duty of the design of 1.30 still falls with input duty at tt and ff (50.513,
   50.232 and 49.991% at tt, 50.741, 50.274 and 49.974% at ff, for 40, 50 and 60% input). A
   24-fin precharge release in place of 12 changed it little (50.573, 50.292 and 50.063% at
   tt), so the release is not the cause. The cause is not found.

1.36 Window clocks dropped an rclk cycle at 2.4 GHz (reverted)
   The loop bench at tt, 2.4 GHz with wscale 2 stopped with "rclk does not run at the input
   rate 7 cycles after power-up" on the corrector of 1.30: rclk fell at 2.140 ns and next rose
   at 2.763 ns, a whole period late. The same corrector deck with the circuits of 1.27 (commit
   4bb0eff) and with those before 1.26 ran every cycle (rises at 2.353 and 2.769 ns). The dcc
   bench runs at 4.0 GHz only, so it had not shown this. The window clocks of 1.30 are taken
   out, and the corrector is that of 1.27, which leaves the doubled-wire point at ss, 4.0 GHz
   without a figure, as before 1.26.

1.37 Finder left with a run-down measure ramp after a clock stop or power-up (mended)
   With dcc_en high from the start, as the logic drives it, the corrector stayed at half the
   input rate: rclk at 500 ps and 25.1% duty from 2 to 6 ns after fclk returned from a 20 ns
   stop held high at tt and ff, 500 ps and 75.2% after a stop held low at ff and after a 20 ns
   supply ramp with fclk running at ff; ss came up right (restart runs of the dcc bench, 40%
   input at 4.0 GHz, no mismatch, hand runs of ``benches/dcc.py --duties 50 --seeds 0`` on
   commit 96431fd, schematic). Cause: a finder precharges its ramps only while it has fired or
   decided and its window clock is high, and decides only when the replay ramp crosses the
   measure ramp. A stop in a finder's measure phase runs its measure ramp down to 0 V; its
   replay then never crosses, so it never fires and never precharges again, and rclk is set
   and reset by the other three finders on alternate cycles. Only a low dcc_en cleared it, and
   every corrector deck raised dcc_en after the supply and the clock had started. Fix: a
   detector on the measure ramp, switching at 0.22 to 0.26 V, below the lowest crossing in
   range (0.43 V), fires the latch through the finder's foot; the finder then precharges in its
   window and measures afresh. A first form that fired only when both ramps had run down
   recovered too slowly after a stop held high at tt (a 507 ps cycle 2.1 ns after the return),
   because the replay ramp needed about five replays to run down. With the measure ramp alone
   every restart row is met at tt, ss and ff (0.029 to 0.039 ps and 0.204 to 0.286%), and the
   duty rows hold (hand runs named in section 5.2.9 of the datasheet).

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

2.6 Hard-starved line replaced
   The line of run B starved hard. vctrl carried about 70% of the range (2.7:1 a band),
   adjacent bands overlapped by 96%, the starvers ran near g/I = 12/V, and the spacing row read
   19.8, 38.0 and 15.3 ps at tt, ss and ff. Each stage is now a fixed inverter (22 pull-up and
   11 pull-down lines of one fin, l=114n) in parallel with a controlled part (two switch lines
   of three fins a side, seven pull-up and six pull-down starver lines), and seven units of two
   halves carry the range. A fixed part in parallel was chosen over one starved path with a
   large overdrive because the delay ratio then follows the ratio of two like currents and
   needs no bias near the rails. At the lock points of tt, ss and ff the line's gain dD/dvctrl
   over D reads 0.89 to 1.48 /V, and vctrl carries at most 1.46:1 of the delay in any band
   (line bench, hand runs of commit 8f9726f). A whole starver set offset by 10 mV moves a
   stage edge by at most 1.7% at the tt lock points (one-device table, datasheet).

2.7 Supply lost on the line instance
   The first deck of the new line found an operating point with every line node near 0 V and
   no current from the supply. Once an instance line holds more than 99 nodes, ngspice reads
   each later node that is named like a .param (here vdd) as the parameter's value, and that
   net is left floating. The delay_line instance holds 124 nodes, so with the supply at the end
   of the port list the supply and the band bits of stages 7 and 8 that were tied to vdd
   floated. The supply and control now come ahead of the band bits in delay_line's ports, the
   line bench ties its high bits to a node named vline, and a test of the spacing bench checks
   that no deck of the line, loop or model passes vdd past the 99th node.

2.8 Band loads of four fins
   With each half's two gate loads at l=100n and four fins, band 7 ran 2.2 times band 0
   against the planned 2.5, and at ff 2.4 GHz locked in band 7 at 21.2% of the window, with
   fmin 2.194 GHz (hand run of the tree of commit 34f0eb8 with four-fin loads). Five fins
   brought the band ratio to 2.4 and the ff lock to 55.3%, but slowed band 0 by 6%, and ss
   4.0 GHz then locked in band 0 at 75.6% with fmax 4.330 GHz (commit 34f0eb8). Fixed lines of
   l=114n in place of 120n made the line about 4% faster, and ss 4.0 GHz now locks in band 0 at
   63.0% with fmax 4.449 GHz (commit 8f9726f).

2.9 Rise slower than fall (not fixed)
   With 16 pull-up and 12 pull-down fixed lines a stage rose in 35.32 ps and fell in 30.11 ps
   at the tt 4.0 GHz lock (one-device runs, commit 42f5535), against the 1 ps that the spacing
   budget allows. 18 and 11 lines gave 34.46 and 30.58 ps (commit d2946a5). 22 and 11 give
   33.85 and 31.23 ps, and 54.43 and 51.75 ps at the 2.4 GHz lock (commit 8f9726f). The fixed
   pull-up's own gate load on the previous stage slows both edges as it grows, so the
   remaining 2.6 ps need the controlled part's ratio (seven pull-up against six pull-down
   starver lines) or the band halves' rise and fall loads to move as well.

2.10 Line bench cost (not met)
   The line bench simulates 24 line instances (every band at 0, 50 and 100% of the window) of
   about 1,100 transistors each with their tap loads. One invocation took 4.90 core-minutes at
   tt, 6.77 at ss and 14.12 at ff with the machine shared (commit 8f9726f), against about 1.2
   (15 for twelve invocations). At half the step (1 ps) the tt invocation of commit d2946a5
   took 11.79 core-minutes and moved fmax from 6.0059 to 5.9447 GHz and the vctrl ratio from
   1.504 to 1.548, and the 2.4 GHz lock went from band 5 at 40.7% to band 6 at 54.1%, as the
   mid-window delays of bands 5 and 6 lie nearly equally far from 2.4 GHz. The 2 ps step
   therefore does not leave the figures unchanged at the fast end. Trap took nine Newton
   iterations a time point on the line's edges and gear about five, which cut a one-line deck
   from 8.1 to 5.4 s with the delay moved by 0.1%, so the bench runs gear. The remaining levers
   are fewer instances (the range rows need only 0 and 100%), a two-pass lock search and a
   coarser step where the step study allows.

2.11 Line bench cost with one line a deck (not met)
   The four invocations of ``signoff sim signoff/hoyda.toml line --corner tt`` (-40 and 125 C
   at 0.665 and 0.735 V, two cores) took 4.88, 5.04, 3.20 and 3.06 core-minutes on commit
   c1a5bee, three decks of eight lines each. With one line a deck, two decks at a time, the
   clock's edge 10 ps after the operating point and each deck's largest step at 0.9% of its
   expected delay (1.5 ps for band 0 at the top of the window, at most 4 ps), they took 3.04,
   3.30, 3.02 and 2.86 (commit 1d136d6). Every band frequency stayed within 0.13% of the old
   bench, the lock points within 0.24 points of the window and kline within 0.25%. Half the
   step at -40 C, 0.665 V raised every band frequency by 0.05 to 0.10% and moved the 4.0 GHz
   lock from 38.46 to 38.21% (4.28 core-minutes). Steps from 4.3 ps up stopped some decks at
   -40 C (band 7 at 6 ps on tap 0's edge, Timestep too small at the input or at vbp, with or
   without the source resistor), and each such deck runs again at half its step, so the step is
   held to 4 ps. Twice the share with a 4.5 ps limit sent 10 of the 24 decks back to half their
   step, cost 3.58 against 3.38 core-minutes (hand runs at -40 C, 0.665 V) and moved fmax by
   0.4%. About a third of a deck's Newton iterations find its operating point (286 of 874 for
   band 7 at the top of the window, -40 C, 0.665 V). For band 7 at the bottom of the window,
   nodesets at the rails on the taps and band nodes raised them from 231 to 330, that deck's
   operating point as the nodeset of the top of the window gave 275, and only a deck's own
   solution brought them to 4. Without KLU the operating point took 3.5 times as long. Starting
   a deck by uic from another point's operating point, with the clock's edge at 150 ps, saved
   19% of the deck and was not taken. At ff the four invocations took 2.75, 2.78, 2.36 and 2.50
   core-minutes (one deck, band 5 at the top of the window, -40 C, 0.735 V, ran again at half
   of 2.8 ps). With ss not run, twelve invocations come to about 35 core-minutes against 15.
2.12 Rise and fall of one stage at each corner
   ``benches/stage_edges.py`` (commit 94f9daf, schematic, 0.5 ps step) times the third stage
   of a four-stage chain with the line's tap loads. At the lock points of the tree of 2.9 (tt
   band 1 at 0.3071 V and band 6 at 0.3623 V, datasheet 5.16.2; ss 125 °C 0.665 V band 0 at
   0.3821 V and band 4 at 0.3638 V, ff -40 °C 0.735 V band 3 at 0.3966 V and band 7 at
   0.3266 V, run LS) rise - fall read +2.668 and +2.699 ps at tt (4.0 and 2.4 GHz), -0.473
   and -0.241 ps at ss, and +4.158 and +3.458 ps at ff.

2.13 slvt pull-up and four-fin grounding switches (not kept alone)
   Eight pmos_slvt l=112n lines and eight pmos_lvt l=114n lines in place of the 22 pull-up
   lines, with Nxn of four fins so that the fall load comes in at once, read +0.600 and
   +0.119 ps at tt, -1.205 and -2.067 ps at ss and +0.636 and +0.308 ps at ff (same tool and
   lock points as 2.12, hand edits of the stage on commit 94f9daf, as in 2.14 and 2.15). The ss figure comes from the fixed inverter and the temperature: at
   ss and 25 °C the same design read -0.130 and -0.537 ps, and at band 0 and vctrl 0.25 V it
   read +0.648 ps at tt against -1.676 ps at ss.

2.14 Single changes on 2.13
   Shifts of rise - fall (tt, ss, ff at 4.0 then 2.4 GHz, ps, same tool and lock points):
   seven pull-down starvers +0.32 +0.83, +0.57 +1.03, +0.47 +0.53; six pull-up starvers
   +0.25 +0.69, +0.41 +0.74, +0.38 +0.43; a ninth slvt pull-up -0.63 -1.02, -0.52 -1.00,
   -0.54 -1.17; ten pull-down lines -0.79 -1.44, -0.62 -1.41, -0.71 -1.76; two lvt pull-down
   lines as one slvt -0.15 -0.47, -0.03 -0.37, -0.22 -0.78; two slvt pull-up lines as four lvt
   +0.14 -0.10, +0.09 -0.15, +0.10 -0.15; rise loads at l=90n -0.37 -1.86, 0 -1.22, -0.88
   -2.26. A fixed-part change moves tt and ss alike, the pull-down starvers move ss up to 1.8
   times as much as tt, and the rise load moves each point by its halves in, so ss can be
   lifted only with tt and ff held back by the others.

2.15 Eight pull-down starvers, eleven slvt pull-up lines, rise loads of l=96n (kept)
   Eleven slvt and four lvt pull-up lines, eight pull-down starvers and Ncr at l=96n read
   +0.277 and +0.030 ps at tt, -0.768 and -1.481 ps at ss and +0.531 and -0.610 ps at ff at
   the lock points of 2.12. Nine starvers with Ncr at l=94n read -0.348 and -0.933 ps at ss,
   but at their own tt lock (band 2 at 0.3782 V and band 6 at 0.3390 V, line bench at tt
   25 °C, 12.21 core-minutes) +0.772 and +0.071 ps at tt, over the aim. At that lock the kept
   design read +0.464 and -0.221 ps, and at its own (band 2 at 0.3929 V, band 6 at 0.3485 V,
   line bench at tt 25 °C, 12.47 core-minutes) +0.526 and -0.115 ps (commit d56d3e0). Its ss
   and ff figures above are at the lock points of 2.12, as the lock points of its own at ss
   and ff were not run. ``signoff sim signoff/hoyda.toml line --corner tt`` on commit d56d3e0
   met range_low (1.9863 GHz), range_high (5.3453 GHz) and band_overlap (58.75%) at the four
   ends, in 44.0 core-minutes. At 125 °C and 0.735 V it locks 4.0 GHz in band 2 at 79.8% of
   the window (band 1 at 46.0% in run LS), next to the 80% edge (not mended).

2.16 Edge sigma of the kept stage at 2.4 GHz (not mended)
   The one-device table of the stage of 2.15 at its tt lock points (``line_sensitivity.py
   --lock 4.0:2:0.3929 --lock 2.4:6:0.3485``, commit d56d3e0, schematic, 13.35 core-minutes)
   gives a stage sigma of 0.248 ps on a rise and 0.301 ps on a fall at 4.0 GHz (0.251 and
   0.321 ps in datasheet 5.16.2), but 0.457 and 0.572 ps at 2.4 GHz against 0.404 and 0.553
   ps, and 0.603 and 0.777 ps with the bias against 0.518 and 0.697 ps. The fifteen pull-up
   lines (-0.085 ps each on a rise, against -0.063 ps for each of 22), the pull-up starvers
   (-0.090 against -0.069 ps) and the control lines of the bias (-0.076 against -0.062 ps)
   carry the rise.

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

3.11 Reset pulse 34.9 ps at ss with wire loads doubled
   At ss with wscale 2 the reset pulse read 34.34 ps (2.4 GHz) and 34.88 ps (4.0 GHz) in run C,
   above the 30 ps aim, because each of the six stages of the reset path drove its
   0.15 fF·wscale net capacitor with one to four fins. A detector deck with the core's loads
   (run Z2, ss, wscale 2, 4.0 GHz) read 34.63 ps on the earlier sizes. Delay inverters at 3 and
   4 fins gave 32.47 ps, the release device at 5 fins 31.09 ps, the clear device at 5 fins
   33.84 ps, the series pair at 6 fins 32.35 ps and the set stack at 4 fins 35.39 ps. A wider
   output NMOS gave 32.10 ps but moved the overlap of upb and dnb apart from that of up and dn
   (3.9), so it was not kept. Together, the series pair at 6, the delay inverters at 3 and 4,
   the clear device at 5 and the release device at 6 fins give 24.39 ps in that deck, and the
   loop bench reads 24.52 ps (2.4 GHz) and 24.79 ps (4.0 GHz) at ss with wscale 2 (run W). The
   later output still crosses 0.9·VDD 5.09 ps before the reset at ff with wscale 1, where the
   pulse is shortest, and the pump's vctrl drift against fb delay keeps its slope through zero
   (0.149 mV a cycle per ps at tt), so no dead zone opened. The balance moved from -0.98 to
   -0.59 ps at tt.

3.12 No operating point at ff in the pump's balance deck with the resized detector
   With the resized detector the balance deck (1 TΩ shunt) found no operating point at ff
   (-40 °C). Five single size changes and seven sets of them failed the same way, while the
   deck converged with KLU, with a 10 GΩ shunt or with a nodeset on the start gate's latch, so
   the solver's path through nodes that only leakage holds failed, not the circuit. The 10 GΩ
   shunt of 6.11 serves here too, and the pump bench at ff then gives balance_ps -1.31 ps and
   mismatch 1.762% (run Y2).

3.13 Detector buffers unequal with the input edge
   The detector's buffers were phase buffers, and the reference buffer also clocked the nine
   samplers, the start gate and a window delay. At tt, 4.0 GHz, band 3, rclk rises in 4.8 ps
   and tap 8 in 59.7 ps (10 to 90%), and the buffers differed by 2.08 ps (line deck). A
   buffer's delay grows with its input's transition time whatever its trip point. In a hand deck
   of ramps from 4.8 to 60 ps into one buffer under a detector-like gate load, the phase buffer
   grew by 9.46, 10.85 and 7.87 ps at tt, ss and ff with an lvt input and by 4.91, 6.21 and
   3.57 ps with the slvt input NMOS of 10.13. Balanced chains did no better (4.54 ps at tt). A
   first stage skewed toward its pull-down takes a slow rising edge sooner and cancels the
   growth, and a small next stage keeps the growth small. A 2:1 stage of 3 fins left 0.94, 1.39
   and 1.24 ps. A 4:3 slvt stage of 7 fins into a one-fin stage, with the core's loads
   (benches/detector.py), left 0.56, 0.95 and -0.49 ps, and with its pull-ups at 22 nm 0.46,
   0.81 and -0.72 ps (commit 5fcf1d8). That stage is detector_buffer. The samplers and the
   start gate take clk, a third buffer of rclk, and ref and fb each drive the detector and one
   window delay, so both carry the same load. The phase buffer's input is lvt again. The loop
   bench at tt, 4.0 GHz read detector_buffer_diff_ps -0.066 ps and a static error of 0.248 ps,
   and at ss 0.555 and 0.034 ps, on the line of run B (commit 5fcf1d8).

3.14 Detector buffers at tap 8's slowest edges (not met)
   The skew that centres the range up to 60 ps takes slower edges too soon. With ramps of 80
   and 100 ps the detector deck reads -0.68 and -1.38 ps at tt, -0.04 and -0.66 ps at ss and
   -1.44 and -2.26 ps at ff (commit 3d1dda1). On the line of run B tap 8 rose in 99.6 ps at tt,
   2.4 GHz, band 7, and the loop bench there read -1.82 ps (commit 3d1dda1). Less skew raises
   the ss figure near 30 ps past 1 ps, and a coupling MOS from the input to the first node
   moved the 100 ps figure at tt by 0.1 ps only.

3.15 Detector buffers with doubled wire loads (not met)
   The first node's 0.15 fF·wscale capacitor doubles with wscale 2, which slows that node and
   raises the growth with the input's transition time. The loop bench at 4.0 GHz read 1.069 ps
   at tt and 1.750 ps at ss with wscale 2 on the line of run B (commit 5fcf1d8). A 6:5 first
   stage of 11 fins read 0.72, 1.28 and 0.32 ps there, but it puts 11 fins on tap 8 and was not
   kept.

3.16 Loop factor after the line's gain fell
   The lightly starved line's delay gain at the tt 4.0 GHz lock is about 0.37 ns/V against
   1.1 ns/V for the hard-starved line, so with the 150 fF loop capacitor the loop factor would
   have fallen to about 0.05 a cycle and the bandwidth ratio below its 1/100 limit. At 50 fF
   the model bench read bandwidth ratios of 0.01718 to 0.03278 at tt, 0.01836 to 0.03071 at ss
   and 0.03319 to 0.03690 at ff (hand runs of ``signoff sim signoff/hoyda.toml model``, commits
   5e2ac18 and d12656b), met but 8% inside the upper limit at ff. 60 fF moves the range toward
   the middle of the window, near the 0.116 a cycle of the plan at tt: 0.01398 to 0.02715 at tt
   and 0.02739 to 0.03059 at ff (hand runs, commit 63514f8). The model reads the capacitance
   from its own deck, and the planted fault now sets 40 fF (13.4).

3.17 Start gate cleared only by its clock
   The start gate's latch was cleared only through its clocked paths, so a latch that came up
   set at power-up could let the detector pump the preset vctrl before the enable rose. A low
   enable now
   sets the master and clears the slave at once (commit f03d227). The pump bench read 2.326% at
   tt, as in run LS, and the loop bench locked at tt 2.4 GHz with a static error of 0.547 ps
   (``signoff sim signoff/hoyda.toml pump --corner tt`` and ``loop --corner tt --at
   fref_ghz=2.4`` at commit 5288f2b, schematic).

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

6.5 Two threads of one bench share a process id, so the atomic rename of 6.1 still collided
   (FileNotFoundError, dcc at tt, seeds 1 and 2, fresh folder). Every ngspice run now has its own
   folder, and a test starts two runs from two threads in one fresh folder.

6.6 Coarse steps stop on the kit's gate tunnelling
   With a largest step above about 2 ps, ngspice stops with "Timestep too small" at a node
   driven through a resistor from an ideal source: fclk in the loop (tt at 3 and 4 ps, ff at
   2 ps), clk in the divider (ff at 2 and 2.5 ps, tt at 5 ps at 2.4 GHz) and rclk of the
   clock-loss detector. The input buffer alone reproduces it (ff fails at 4 to 6 ps over 20 ns),
   and it disappears with igcmod = 0 in a copy of the models at tt and ff, even at 8 ps, so the
   gate-to-channel tunnelling current of BSIM-CMG stops Newton converging; gidlmod = 0 does not
   help. Gear integration, reltol 1e-4 or 2e-3, abstol 1e-9 or 1e-10, vntol, itl4 = 100 or
   200, xmu, gmin, a 1 to 20 fF pad capacitor, a 1 mohm source, 40 ps edges and a sine source
   each moved the failure in time or corner but none removed it. The kit cannot be changed, so
   every bench now falls back to half its step when ngspice stops this way.

6.7 Stretched figures under a stopped transient
   The divider's power measure was a .meas card, which a transient stopped by ``stop when``
   does not reach. It is a control-block measure now. ngspice then prints "Too many iterations
   without convergence" after the stop in the divider's log, although the transient reached the
   stop condition (the flag at 0.354 V, 2.55 ns after the clock stops, as in a full run).

6.8 Reset width in steps of the time step
   The loop bench read the detector's reset pulse from sampled points, so it moved in steps of
   the time step (20.0 ps at 2 ps). It interpolates both edges now (20.59 ps at 2 ps, 20.45 ps
   at 1 ps).

6.9 The planted logic fault failed to run under sign-off. In the fault run's copy of the
   project ``benches/logic.py`` imported ``benches/model.py`` in place of the model package,
   because the project's root already stood on the path behind the script's own folder, so the
   bench did not move it to the front. The bench now removes its own folder from the path and
   puts the root and ``tb/`` first, and the fault was run again on a copy with the root on
   ``PYTHONPATH``.

6.10 The line ran at the crossings with its corner's own passives
   The first ``make crossings`` gave the line bench ``HOYDA_CORNER``, ``HOYDA_TEMP`` and
   ``HOYDA_VDD`` only, so the bench built its header from the corner's table, and SS cold ran
   with rscale and cscale at 1.2 and FF hot at 0.8, which is not the passive crossing. Every
   bench of the target now reads the point's header through ``SIGNOFF_HEADER``, and the target
   fails when any deck lacks a line of that header.

6.11 No operating point at SS cold in the pump's balance deck and the interpolator's decks
   At SS, -40 °C, 0.665 V with rscale and cscale at 0.8 (run X), the pump's balance deck (1 TΩ
   shunt) and both interpolator decks (no shunt) stopped at the transient's operating point.
   Dynamic and true gmin stepping and source stepping failed, naming rclk0 and ph0, the inputs
   driven through 200 Ω from the clock sources. The same decks start at every CI corner and at
   FF hot. An operating point alone failed with ``method=trap`` only, with ``klu``, and with
   shunts of 1 TΩ and 100 GΩ, and converged in about 3 s of CPU with a 10 GΩ shunt on every
   node. The cause is not isolated. The likely one is nodes that only leakage holds at DC,
   whose leakage is least with slow devices cold at low supply, with the kit's gate tunnelling
   at a node driven through a resistor (6.6).

   Both interpolator decks and the pump's balance deck now carry ``rshunt=1e10``, the line's
   remedy (2.4). Below VDD the shunt takes under 0.1 nA from any node and under 2e-20 C a cycle
   from C_loop. Against the CI run of commit 107bd13, the runs with the shunt (run Y) moved
   max_step_ps by at most 0.0011 ps, inl_ps by 0.0005 ps, the interpolator's power by 0.02 µW
   and balance_ps by 0.0046 ps, each under a quarter of its change at half the time step
   (7.2), and left every other pump figure unchanged to the last printed digit.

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
   error, and the detector's reset pulse reached 34.7 ps. The split runs (7.10 on) start the
   transistor run near lock and leave the settling to the model, which settles that point in
   8.78 ns (run P). The reset pulse, 34.9 ps in run P, is now 24.79 ps (run W, 3.11).

7.5 The ff start stops at 2 ps
   The loop at ff 4.0 GHz stopped at 2 ps near 0.47 and 1.36 ns, as the first landing found.
   A 300 ps supply ramp with fclk starting at 0.5 ns (stopped at 0.86 ns), fclk starting at
   0.5 ns alone (1.36 ns) and Gear (1.36 ns) did not help. The ff runs fall back to 1 ps, and
   cost about twice a tt run.

7.6 Reference from zero supply
   From power-up the pump current settled only 5.5 ns (tt) after power-up, because the
   reference's VDD/2 divider (200 kohm each side, 20 fF) starts at 0 V and the replica node of
   the pump starts near 0.58 V. The pump group now starts from its operating point with the
   clock stopped. From there the down current settles within 2% 2.75 ns (tt) and 3.0 ns (ss)
   after the clock starts, and the up current 4.0 ns (tt) and 4.75 ns (ss), so the pump bench's
   warm-up is 6 ns.

7.7 Start at mid-window at ff 4.0 GHz
   With band 7 and vctrl at mid-window (0.367 V) the line passed no edge to tap 8 at ff
   4.0 GHz. The loop only pulled in because the detector, seeing reference edges alone, pumped
   vctrl up to 0.43 V within 1 ns of release, and the initial error read 2.7 ns. The bench now
   starts at ff 4.0 GHz 23 to 27 ps fast of lock.

7.8 Slow loop at ss 4.0 GHz
   From a 60 ps start at ss 4.0 GHz the error shrank by 0.88 to 0.93 a cycle and was still
   1.0 ps after 72 cycles, a loop factor near 0.06 against the design's 0.116. The judged window
   starts 45 cycles after release there. The model's bandwidth_low row at ss 4.0 GHz should be
   checked against this.

7.9 Loop cost over its allowance, first attempts
   See the run table of the datasheet. Attempts: (1) 4 ps largest step, stopped at 0.87 ns (tt, 6.6); (2) 2.5 ps in
   a second stage restarted from the node voltages of a 1 ps first stage, 30 s a ns against
   38 s at 2 ps, with no gain worth the restart; (3) reltol 2e-3, 4085 against 4171 Newton
   iterations over 2 ns (no gain); (4) fewer cycles: the 32 judged cycles are fixed, the
   release must follow the pump current (22 cycles), and 25 settling cycles from a 26 ps start
   (45 at ss 4.0 GHz) are the least that keep the judged window near lock. The specification's
   split runs would not be cheaper here, because the settling run would still carry the
   transistor corrector and interpolator, which are most of the deck, and the static error is
   defined over 32 judged cycles of a closed-loop run.

7.10 Fitted line's lock point off by up to 8 ps
   The settling run's line, fitted from a ring of stages 1 to 4 and the median delay of
   stages 2 to 7, put the lock point 4.7 ps (tt 4.0 GHz), 2.1 ps (tt 2.4 GHz), 8.3 ps (ss 4.0
   GHz) and 3.7 ps (ff 4.0 GHz) slow of the transistor line, because it holds neither the
   first stage driven by rclk nor the two detector buffers on tap 0 and tap 8. A first split
   run that started 5 ps slow of the fitted point began at 0.3 ps at tt 2.4 GHz and at -4.1 ps
   at ss 4.0 GHz, too near zero for the correction's sign to show. The lock point now comes
   from a short deck of the line on transistors with the core's loads.

7.11 Slow rclk edges in the lock-point deck
   With rclk driven through 100 Ω with 20 ps edges, the lock-point deck put the lock 3.6 ps
   fast of the core at both tt 4.0 GHz (0.3901 V) and tt 2.4 GHz (0.3139 V), against the
   whole-transient runs' lock levels. The corrector drives rclk with 5 to 6 ps edges (10 to
   90%, tt, into 5 fF), and with 6 ps edges the deck put the lock at 0.3947 V at tt 4.0 GHz,
   0.2 ps from the core. In the split runs the error at release lay 0.5 to 1.3 ps below the
   intended start at 4.0 GHz and 2.7 to 3.7 ps below it at 2.4 GHz, mostly from the drift of
   vctrl before release (7.13).

7.12 Release before the pump group settled
   With the release after 5.06 ns at ss 4.0 GHz (20 cycles), 5.10 ns at tt 2.4 GHz (12 cycles),
   4.31 ns at tt 4.0 GHz (17 cycles) and 6.77 ns at ss 2.4 GHz (16 cycles), ibias or the
   replica still moved by 0.4 mV or more over the last four cycles, so the bench printed -1 and
   locked read 0. The tt 4.0 GHz run with the 17-cycle release passed every other test (static
   error 0.51 ps, 1.353 mW, correction from 4.19 to 1.84 ps with vctrl up 3.28 mV). rclk starts
   3 to 4 cycles after power-up, and ibias overshoots by about 7 mV before it settles (ss 4.0
   GHz, 258 mV against 251.5 mV). The release now follows a count for each corner and rate
   (``SPLIT_START_CYCLES``), and the bench fails the lock row when either settles after it.

7.13 vctrl drifts before release
   With the loop open, vctrl on C_loop rose by 1.3 to 1.8 mV at 4.0 GHz and 1.6 to 2.3 mV at
   2.4 GHz between its initial level and the release (ss 2.4 GHz, 315.5 to 317.8 mV over 6.8
   ns), which speeds the line by 0.7 to 1.3 ps at 4.0 GHz and 2.9 to 3.7 ps at 2.4 GHz. With
   a 5 ps start the error at release was then 1.21 ps at ss 2.4 GHz and 1.64 ps at ff 2.4 GHz,
   close to the 1 ps below which the correction's sign does not show.
   The start at 2.4 GHz, where the line's gain is 1.6 to 2.0 ps/mV, is now 8 ps slow of lock.

7.14 Warm start of the pump group (attempt, not kept)
   A deck of the pump reference and pump alone, with the clock running and then stopped for
   three cycles, shows that a stop drains ibias from 250 mV to 193 mV within 0.75 ns (tt 4.0
   GHz), and that it then settles within 0.8 mV 2.45 ns after the clock returns, against 3.0
   ns from the operating point with the clock stopped. The whole core holds rclk low for 3 to
   4 cycles after power-up while the corrector starts, so a warm pump state would save about
   two cycles and was not built.

7.15 Coarser step (attempt, not kept)
   The first 4 ns of the whole core at tt 4.0 GHz cost 2.71 core-minutes at 2 ps and 2.29 at
   3 ps (16% less) with the working tree's corrector. At 4 ps the run stopped with "Timestep
   too small" at 1.57 ns, 70 ps after an fclk edge, on dcc_en, and on fclk once dcc_en carried
   a 2 fF capacitor, so the stall lies in the corrector's start rather than at the named
   node. 3 ps was not adopted, because it alone does not reach the allowance (datasheet, section 6) and
   needs its own step study and fall-back at every corner.

7.16 The ff start at 2 ps
   With the working tree's corrector the whole core at ff 4.0 GHz ran at 2 ps without the
   fall-back, both in a 2 ns test and in the split run (time_step_ps = 2), where the corrector
   of commit 37fdd3c stopped near 0.47 and 1.36 ns. The stall therefore follows the corrector's
   circuit rather than the input source, in line with 7.15.

7.17 Loop cost over its allowance (not met)
   See the run table of the datasheet. Attempts: (1) split runs in place of the whole transient, from about 260 to
   about 173 core-minutes over the 12 runs; (2) a warm pump start (7.14), about two cycles
   saved, not built; (3) a 3 ps largest step (7.15), 16% less on the first 4 ns; (4) the least
   release counts that pass the settling check (7.12). The bound is the transistor run's 42
   cycles after release (10 checked and 32 judged). The whole-core deck cost 0.14 to 0.20
   core-minutes a cycle at 4.0 GHz and 0.24 to 0.28 at 2.4 GHz, so those 42 cycles alone take
   5.9 to 8.4 and 10.1 to 11.6 core-minutes, against 7.5 on average for the whole invocation.
   The allowance cannot be met at a 2 ps step with 42 transistor cycles after release.

7.18 Agreement after the 22-cycle release
   ``benches/model.py agreement`` read step_error_pct = 34.5% at tt (tau 10.37 cycles in the
   model, 7.71 on transistors) on the redesigned corrector, and 29.6% on the corrector of commit
   37fdd3c, against 20%. Two causes were found. The transistor run started at the fitted line's
   lock point, 4 to 8 ps from the transistor line's, so it met the step with a further error;
   started at the transistor line's lock point instead, it read 56.3% at tt, 80.0% at ss and
   35.1% at ff. The edges after the step were then taken from a fixed time, but the redesigned
   corrector passes the step to rclk one cycle later than the model's, so the transistor record
   began with the replayed half step. The bench now takes the lock point from the line on
   transistors with the core's loads, scales the model's line table to lock at the same vctrl,
   and finds the first answer to the step in each record. It reads 11.70% at tt, 10.59% at ss
   and 0.37% at ff (run G).

7.19 Release before the replica settled with doubled wires
   With the warm start, the loop at ss 4.0 GHz with doubled wires was released after seven
   reference cycles while the replica's cycle means still moved by 0.63 mV over the four cycles
   before release (-6.41 to -7.05 mV), so the bench printed replica_settle_ns = -1 and locked
   read 0, although the static error was 0.82 ps (CI run of commit 2abfc83). The means moved
   0.08 mV over the three cycles after, so the release at ss 4.0 GHz now comes after nine
   cycles. ``HOYDA_CORNER=ss HOYDA_WSCALE=2 .venv/bin/python benches/loop.py --fref-ghz 4.0``
   then read locked 1, replica_settle_ns 0.79, static error 0.819 ps and 7.88 core-minutes,
   and the same at wscale 1 locked 1 with a static error of 1.773 ps and 9.30 core-minutes
   (run H, 2026-12-21, schematic).

8 Logic
=======

The entries below were met while building the logic and its bench. The figures in 8.3 and 8.4 come
from hand runs of ``benches/logic.py`` on 2026-12-20 with the model's nominal parameters of that
time, before the fit existed.

8.1 Corrector disabled in reset
   The first sequencer held dcc_en low in reset and raised it in START. The corrector makes
   rclk and clk_div is rclk divided by 8, so no clk_div edge ever came to raise it, and no case
   of the bench locked. The model also raises the clock-loss flag while no rclk edge has come,
   which held the sequencer in reset as well. dcc_en is now held high.

8.2 Lock flag register with two asynchronous controls
   lol was first one flop set by lost and cleared by rst_n. Yosys (read_slang) refuses a flop
   with more than one asynchronous load. The clock-loss flag now sets a flop of its own, clocked
   by the rising edge of lost and cleared by rst_n or the lol clear, and lol is the OR of that
   flop and the clk_div flop.

8.3 Search judged by the tap sampler
   The first search took early or late from the tap 8 sampler, which is clocked by the buffered
   reference about 23 ps after rclk in the model. At 4.0 GHz, with the nominal tt tables of that
   time, it kept band 2 at 271 ps, where band 1 at 254 ps was nearer. The window samplers, which compare buffered
   tap 8 with buffered rclk, now give the sign.

8.4 Search misread a line of 1.6 periods
   With the nominal ss tables at 4.60 GHz, band 2 at mid-window spans 1.6 periods. The word read one
   period because of the late sampling clock, and the window samplers alias beyond half a period
   of error, so they read tap 8 as not late. The search kept band 2, the loop then pulled the
   line to two periods, and every attempt ended in false lock (no lock in 863 cycles). The search
   now reads the position of the word's step (tap 5 or above short, tap 3 or below long) and
   uses the window samplers only near one period.

8.5 Lock counted open-loop samples
   The lock counter took the two samples that were still in the synchronisers when the loop
   closed, which the open loop had made. CLOSE now counts no sample in its first two cycles, and
   the bench checks that the 32 samples before each lock were taken with the loop closed and
   met the lock rule.

8.6 Reset test saw no reset edge
   The reset test first declared rst_n with an initial value of 0, which is no negative edge, so
   the flops were never reset and 93 output bits read unknown. The test now drives rst_n high
   and lowers it at 50 ps.

8.7 Frequency step did not set lol
   Review row 9 expected a 4.0 to 2.4 GHz step in lock to leave a large error for microseconds.
   In the model the loop pulls the error back under 10 ps within 2 to 3 logic cycles, because
   the band that locks at 4.0 GHz reaches 2.4 GHz inside the window. The window samplers failed
   for 3 samples, fewer than the 16 that the first loss rule asked, so lol stayed low through a
   loss of lock of about 20 reference cycles. The rule is now 2 failing samples in a row, and
   the logic bench's frequency_step case sets lol 4 logic cycles after the step (due by 8) and
   locks again at 2.4 GHz (``benches/logic.py``, 2026-12-20, model fitted at tt).

9 Model
=======

The entries below were met while building the model and its fit. Figures are from the schematic
at the corner named.

9.1 Stage delay from short chains
   Three-stage chains (driver, stage under test, load stage) read the band 7 falling delay at
   tt, 0.35 V, as 49.7 ps with three chains on one bias and 54.1 ps with one chain. The other
   stages' switching kicks the shared bias through the starvers' gate-drain capacitance, so
   the delay depends on how many stages share the bias and when they switch. The delay also
   depends on how far the output settled before its next edge: with the input pulse at 3.6
   stage delays the same stage read 51.2 ps. The tables now come from the whole line closed
   into a ring through stages 1 to 4, which spaces every stage's edges by about four stage
   delays, as at lock.

9.2 Whole line clocked at the rate
   Three lines in one deck, clocked at 4.0 GHz with a vctrl ramp, cost 104 core-seconds for
   one temperature, and at vctrl = 0 a 125 ps half period swallowed the band 7 pulses. The
   ring deck measures one line, with the band bits stepped inside each vctrl point, and sets
   its own pace.

9.3 Stalled time steps
   ngspice stopped with "Timestep too small" in four decks: the ring with clocked TSPC
   samplers at a 10 ps step (tt), the ring at ff and -40 °C at 10 ps, the monitor deck at ff at
   5 ps and the window deck at ff at 2 ps. A 150 fF capacitor on vctrl, removing KLU,
   itl4=50 and gear integration did not help, and chgtol=1e-16 cured the ring but stalled
   the monitor. The samplers on the line's taps now have their clocks parked low, the ring runs
   at 8 ps, the monitor at 3 ps and the window at 1.5 ps, and a deck that still stalls is run
   again with 0.6 times the step, twice at most.

9.4 Pump current after a vctrl step
   With vctrl stepped every 1.5 ns, the up current read 16.2 µA at 0.2 V against 18.1 µA
   settled (tt), because the replica amplifier needs about 2 ns to settle after a step. Twelve
   pumps held at their own vctrl on one reference slowed the reference, whose current read
   17.9 against 19.0 µA at 4 ns. The shape against vctrl now comes from a DC sweep with the
   reference's diode fed through a resistor, scaled by the transient's down current, which
   mirrors ibias directly.

9.5 Up current read before the replica settled
   A first planted fault that swapped the loop capacitor with the replica node's capacitor
   read the up current at 17.3 µA at ss, because the larger replica capacitor slows the
   amplifier beyond the 4 ns deck. The up current is now taken from the DC sweep only (9.4).

9.6 Window edges from a coarse sweep
   Tap 8 offsets 6 ps apart around zero read the ff early edge as 0 ps, where a 1 ps sweep
   showed -5 ps. The sweep is 3 ps apart from -12 to +18 ps now (ff: -4.5 ps and +10.5 ps).

9.7 Quantised times
   The reference's start-up constant read 0.259 ns at both tt and ss, two whole periods at
   2.4 GHz over ln 25, and the reset pulse read 20.0 ps at tt and ff, the 5 ps step. Both are
   now interpolated (start-up from a running one-period average, reset from the crossings).

9.8 The corrector's replay in a step response
   After an input period step the corrector replays the previous high phase, so the first
   stepped period carries a further half of the step (12.5 ps for a 10 ps step at tt). A
   decay fitted from the first pair read τ = 9.05 cycles in band 3 at tt, 4.0 GHz, and from
   the third pair 10.19. Both the bandwidth and the agreement fits start at the third pair.

9.9 The model's reference in a short lead
   The model's agreement run first set the reference settled and released after four
   cycles, but the model's reference decays while rclk has not started and then waits its
   dead time, so the model decayed with τ near 13 cycles. The model now runs the transistor
   deck's own timeline from t = 0.

9.10 Agreement on the working tree
   The first transistor agreement run (tt, 14 core-minutes) had no rclk, because the
   corrector in the tree was being redesigned. The agreement was then run on a copy with the
   corrector's netlists of commit 37fdd3c. Section 5.4 of the datasheet gives the
   agreement on the redesigned corrector (7.18).

9.11 Ring decks of the line with its input stage
   With tap 0 a stage's output the ring closes from tap 4 through a NAND into the input
   stage. With a sampler and two detector buffers on tap 0, as in the core, the tt ring deck
   stopped with 'Timestep too small' at vctrl 0 at 8, 4.8 and 2.88 ps, which failed the loop
   bench at tt 4.0 GHz (commit c1a5bee). Without them it ran at 4.8 ps, and the same deck of
   the line before the input stage also stalled at 8 ps. Tap 0 now carries only its wire,
   since its loads set stage 0's delay, which the fit does not read, and a deck may retry
   three times. The ss -40 C probe deck then found no operating point (every gmin and source
   stepping failed on vbp, where the bias carries almost no current low in the window and
   cold); a nodeset near the bias (0.6 and 0.33 of VDD on vbp and vbn) found it and the deck
   ran to its end (commit d1a897d).

9.12 Agreement on the line with its input stage and even stage (not met at ss)
   The agreement bench read 9.025% at tt, 37.746% at ss and 18.980% at ff against 20%
   (commits d1a897d and 6e1dc18), where run LS read 14.08, 15.98 and 14.43%. The lock points
   moved low in the window, where the line's gain is higher, and the transistor loop now
   loses about 19% of the error a cycle at ss over the first five cycles against 16% in the
   model. With the settled value free the 24-cycle fit turns that and the transistors'
   unsettled tail (-0.7 to -0.3 ps, still moving) into 4.52 against 6.22 cycles, and the model
   settles to a static error of its own (-1.06 ps at tt, +2.26 ps at ff). With tap 0 moving
   with vctrl the transistor loop should be about an eighth slower than a model whose
   reference does not, so the rest lies in the pump, the capacitance or the detector's gain.
   Not mended.

10 Phase spacing
================

10.1 Step error without mismatch (not fixed)
   At tt the worst step is 9.51 ps with no mismatch (60% input, run Q), against 7 ps. A
   stage's rising output is 7 ps faster than its falling output (27.4 to 28.0 against 34.4
   to 35.5 ps), so the odd taps, launched by rclk's falling edge, arrive 6.5 to 7.7 ps early.
   Stage 1 (sharp input) and stage 8 (no next stage on tap 8) are faster still, and the
   detector's feedback buffer is 4.6 ps slower than its reference buffer, so the loop holds
   tap 8 at T - 4.6 ps. The fix is in the line: rise and fall balanced within 1 ps at every
   lock point (the starvers' pull-up to pull-down ratio), a dummy stage or a matched load on
   tap 8, and a detector reference whose input edge matches tap 8's.
   With attempt 3 (10.13) the worst step without mismatch is 2.46 ps (60% input) and 2.36 ps
   (40%) at tt (run SP3). Stage rise and fall agree within 1 ps at tt, tap 8 carries a load
   within 0.4 ps of the other taps', and the detector's buffers differ by 2.1 ps (10.11, 10.13).

10.2 Line mismatch ten times its budget (not fixed)
   Mismatch in the line alone moves a step by up to 23.6 ps at tt (run Q), against 2 ps.
   The line_bias mirrors (single devices) set the pull-up to pull-down ratio of every stage,
   and the stages' single switches and band units act on their own edges. Offsets in the bias
   alone moved a step of seed 6 by 7.8 ps, and offsets in the stages alone a step of seed 4
   by 11.9 ps. Parallel instances sized from one-device
   sensitivity runs, as the corrector got, are the next step.
   With attempt 3 mismatch in the line alone moves a step by up to 8.31 ps, from 23.64 ps,
   against 2 ps (run SP3; 10.12, 10.14).

10.3 Phase buffer mismatch five times its budget (not fixed)
   Mismatch in the phase buffers alone moves a step by up to 4.1 ps at tt (run Q), against
   0.75 ps. The wire drivers (Nn3, Np3) are single devices; the input pair is split in two.
   With attempt 3 it moves a step by up to 3.24 ps, from 4.06 ps (run SP3; 10.13).

10.4 A corner's lock point is no start for a seed
   A loop run started at the corner's lock point was 55 ps from the seed's own lock (seed 6,
   tt), which a loop with a factor near 0.12 would need about 30 cycles to remove. Each seed
   now gets its lock point from two line decks with its own offsets, which the loop run
   shares by listing the same blocks first. With a gain of 0.75 ps/mV at ss the second point
   missed lock by up to 7.3 ps and the loop runs started up to 3 ps away; the corner's own
   gain (0.58 ps/mV) brought the second point within 1.7 ps.

10.5 Pump reference from a stopped clock
   Started from the pump's operating point with rclk stopped, ibias was 0.08 V against 0.25 V
   running, and vrep sat 0.18 V above vctrl because the replica amplifier had no current. Each
   detector event then shared the source nodes' charge into vctrl and moved it by about
   0.7 mV, and vctrl drifted 2.4 mV in the measured cycle. The reference now starts from a
   clocked pump deck, and vrep follows vctrl in the operating point. vctrl then moved by at
   most 0.56 mV in any run at tt, ss and ff.

10.6 Start gate enabled from the operating point
   The detector's start-gate latch came out of the operating point enabled, and the
   corrector's first stray rclk edge gave a 250 ps up pulse that raised vctrl by 15 mV. A
   .nodeset did not hold under gmin stepping, so the gate's four nodes are now held in reset
   by .ic while the operating point is found.

10.7 Phases crossing with doubled wires
   With wscale 2 the phases at the wire ends swing 0.07 to 0.65 V, and in 7 of 16 tt runs a
   phase crossed VDD/2 before the phase ahead of it, which the first pairing rule took for a
   missing edge. Each phase is now paired with its edge nearest an eighth of a period on, so
   the step reads negative, and the tt figure is 45.39 ps.

10.8 Lock point beyond reach with doubled wires at ff
   In the CI run of commit 2abfc83 the spacing bench with doubled wires at ff stopped at seed
   4: its two line decks, at the corner's lock guess and one gain step from it, put the zero
   crossing at 0.4120 V, beyond the one spacing that the crossing may lie outside them. A third
   line deck now runs where their line crosses zero, if that lies inside the control window,
   and the lock point comes from the three. Seed 4 then ran at ff with doubled wires (run H2):
   third deck +0.21 ps at 0.4120 V, worst step 10.871 ps.

10.9 Time step at ff
   At ff every loop run stopped on 'Timestep too small' at 3 ps, with trouble reported at
   fclk, dcc_en, loop_en or a band bit, each driven through a resistor. cshunt, gear, 1 fF on
   those nodes, driving the static bits directly, vntol 10 µV and a 50-iteration limit each
   moved the stall elsewhere. 2.5 ps ran 13 of 16 runs, and a retry at 2.2 ps passed two of
   the other three.

10.10 Cost over the aim
   A first version ran each loop run from its own operating point with a measured cycle from
   phase 0, 16.3 core-minutes at ss. Sharing one operating point between a seed's two runs,
   ending the run on the phase 5 edge and a tail per corner brought tt to 11.05 and ss to
   12.90. A 3 ps step with reltol 2e-3 changed no figure and saved about 2% of the
   iterations; it was not kept. Enabling the corrector a period earlier saved 11% of the
   iterations but measured the second pass of an edge through the idle line, which moved a
   step by 0.9 ps.

10.11 Attempt 1, band units even about VDD/2 (not met)
   Each band unit was one NMOS gate load on the output, large above threshold, so it slowed a
   falling output and barely a rising one. At tt, band 3, a stage rose in 27.4 to 28.0 ps and
   fell in 34.4 to 35.6 ps, and from band 0 to band 7 the mean fall grew by 17.3 ps and the
   mean rise by 3.4 ps (run SPS). Each unit is now two equal NMOS gate loads of l=60n and one
   fin. The upper half keeps the old form. The lower half has its gate on bt_k and its channel
   on the output, so it is large while the output is below VDD - threshold. The lower half's
   gate sits on the band bit itself, which costs one device a unit against the three of a local
   inverter, and no operating point failed at tt, ss or ff. The pull-up to pull-down current
   ratio is Nnd / Npm in line_bias, and one fin in twelve moved it by 8%, so the bias was
   doubled (Nin, Nfix, Npd, Npm, Nnd) and set to 25 / 24. At tt, band 3, at the lock point,
   stages 2 to 7 then rise 0.3 to 1.0 ps slower than they fall, and at band 0 and band 7
   (0.3945 V) within -0.9 to +2.9 ps (run SPS). At ss, band 0, the rise is 2.1 to 2.9 ps
   faster than the fall, and at ff, band 7 and 2.4 GHz, 2.2 to 3.8 ps slower, because the p and
   n starver currents follow temperature and process differently. One fixed ratio cannot even
   both. hoyda_core went from 1667 to 1723 transistors. The worst step without mismatch fell
   from 9.51 to 5.90 ps and the row figure from 21.284 to 20.749 ps at tt (run SP1). The
   remainder was line mismatch, seed 5 alternating by up to 20.75 ps between odd and even
   phases, the mark of an offset in the bias ratio, and without mismatch tap 8, early by about
   6 ps.

10.12 Attempt 2, parallel lines against the line's offsets (not met)
   The bench draws one 10 mV offset a transistor whatever its size, as ASAP7 has no mismatch
   model, so it credits area only as parallel devices: n lines average their offsets to
   1/sqrt(n), which is what the area law gives for n times the area. One-device runs at tt,
   band 3 (run SPS) gave, for +10 mV, 0.5 ps on the rise from one of four pull-up starver
   lines, 0.9 ps on the fall from one of four pull-down lines, 0.5 ps on each edge from either
   switch, 0.03 ps from a band unit, and from the bias 2.1 ps (Npm) and 3.3 ps (Nnd) on the
   fall of every stage at once. Npd and Nin move every edge alike, which the loop removes. Each
   starver set became eight lines of one fin, each switch two lines, and Npm and Nnd twelve and
   thirteen lines with the same fins, so the delay range is unchanged and the nominal stage
   delays agreed within 0.01 ps. hoyda_core went from 1723 to 1826 transistors. The row figure
   fell to 10.385 ps at tt (run SP2), the worst step without mismatch stayed 5.90 ps, and most
   runs still had tap 8 early.

10.13 Attempt 3, tap 8 load, stage 1 and the detector's buffers (not met)
   Tap 8 drove no next stage, so stage 8 was 6.5 ps faster than the others. A full dummy stage
   made it 3.5 ps slower, because tap 8 also carries the detector's feedback buffer, so
   delay_line now holds a starved inverter with three fifths of a stage's switches on tap 8,
   which brings stage 8 within 0.4 ps. rclk's sharp falling edge made stage 1's rising output
   2.5 ps faster than the other stages', which put the odd taps early, and a gate load on tap 1
   that is large while tap 1 is low (l=90n, one fin) slows that edge alone. The detector's
   feedback buffer, with tap 8's slow edge, was 4.7 ps slower than its reference buffer, with
   rclk's sharp one. The phase buffer's input NMOS is now slvt, whose lower trip point takes a
   slow rising edge sooner, which brought the two within 2.1 ps, and its pull-up is split into
   five lines. hoyda_core went from 1826 to 1871 transistors. The worst step without mismatch
   fell to 2.46 ps, and 14 of the 16 runs read at most 6.94 ps, but seed 6 reads 8.99 ps at 40%
   and 11.699 ps at 60% input at tt (run SP3), above attempt 2's 10.385 ps. In that run phase 2
   is late. With mismatch in the line only the same step reads 10.600 ps, of which 8.31 ps is
   the line's offsets and 2.3 ps the error that remains at 60% input without mismatch. Seed 6
   locks at 0.3607 V, the lowest vctrl of any seed, where the starved current is least and an
   offset should move it most. The phase buffers alone move a step by up to 3.24 ps against
   0.75, from 4.06, because the input devices are still two lines of one fin a side. For 10 mV
   on one input NMOS line a buffer's delay moved by 0.45 ps, against 0.8 ps for the single
   pull-up before it was split (run SPS, lvt input).

10.14 What 7 ps needs
   With attempt 3 mismatch in the line alone moves a step by up to 8.31 ps from seed 0 at tt,
   against its 2.0 ps budget. By the area law this part falls as one over the square root of
   the matching area, so 2.0 ps needs (8.31 / 2.0)^2, about 17 times the area of the starvers,
   switches and bias mirrors of attempt 2, and 140 times that of the design before the attempts
   (23.64 ps). In the bench that means 17 times the parallel lines, about 138 starver lines and
   34 switch lines a stage side, some 3,000 transistors in the line against 417 now, which
   would make the core about 4,500 transistors and each spacing run about 2.4 times as long. In
   silicon the switches' 17 times the gate area is 17 times the tap load, which needs 17 times
   the starved current for the same delay. The phase buffers need about 19 times their matching
   area for 0.75 ps (3.24 ps now). Area alone therefore cannot reach the budget at a cost the
   project can carry. The remaining ways are lower sensitivity (10 mV on a whole pull-down set
   moved a stage's fall by about 12%, and a hand line deck with sixteen pull-down lines of
   l=120n and a like Nnd moved it by as much, 3.4 against 3.3 ps, so a longer channel at the
   same current did not help and was not kept), trimming each stage's delay after power-up from
   the tap samplers, or fewer stages between adjacent phases. Seed 6, the worst run, locks at
   the lowest vctrl, where the starved current is least, so a line that locks nearer mid-window
   at every seed may also help. The corrector's duty and the static phase error take the rest
   of the 7 ps.

10.15 Free unit switch gates at the operating point
   In a hand run of commit d4da14d at tt the first line decks of seeds 1, 3 and 5 found no
   operating point, and the bench gave no figure. In the CI run of commit 6ade034 the second
   line deck of seed 1 failed the same way with doubled wires at tt. Between retiming windows
   each of the line's 56 unit switch gates floated on its own capacitance, and gmin stepping
   stopped on a singular matrix there. The line and operating point decks now set the gates
   to their band bits by .ic while the point is found (the keepers of 12.10 came later and
   hold them after). Every seed then ran at tt with wscale 1 and 2 and at ff with wscale 2.
   The second edge of a line deck now reads within 1 ps of the settled line, against 2.3 ps
   before (seed 2), and the row figure at tt is 19.311 ps (hand run of commit 57888e4).

10.16 Operating points through failed gmin stepping
   At tt gmin stepping failed in 10 of 13 line decks and 3 of 4 operating point decks. Each
   failure cost 15 to 60 s before source stepping found the point, and an operating point
   deck took 37 to 101 s for one time step. At tt the decks now skip gmin stepping, which
   gave seed 2 the same node voltages in 5.6 s against 35.7 s, and a deck whose source
   stepping fails runs again with gmin stepping. At ff with doubled wires source stepping
   failed in 10 of 16 line decks and 6 of 8 operating point decks, so ss and ff keep gmin
   stepping first. The line, pump and operating point runs at tt fell from 12.11
   core-minutes for five seeds to 2.71 to 4.23 for eight, and the invocation from about 29
   to 14.29 to 16.88 core-minutes with the machine shared (runs BS).

10.17 Loop run step (not met)
   At half the step (1.5 ps) the row figure at tt moved from 19.311 to 18.699 ps, and a
   seed's worst step by up to 0.66 ps, because of the loop run's step alone. At 0.75 ps seed
   6 at 60% input read -18.546 ps, so the 3 ps figure is about 0.8 ps large, on the side of
   a larger error. A 4 or 5 ps step stalled with "Timestep too small" at fclk or dcc_en, also
   with gear and with xmu 0.45, and trtol of 1 or 3 changed no figure. The sixteen loop runs
   take about 12 core-minutes at tt, so the bench's aim of 12 for an invocation is not met,
   and a step that holds the figures within 0.1 ps (about 0.75 ps) would cost 2.5 times as
   much (runs BS, commit fc1b80d).

10.18 Line deck and spacing run out of step in the first cycle
   With the measured cycle launched by rclk's rise after the third input edge, the line had
   not settled from its start. Tap 8 followed rclk's successive rises by 238.3, 242.2 (the
   measured cycle) and 245.5 ps, against 245.4 ps in a ten-period line deck of the same seed
   at the same vctrl (ss, seed 2, line of run B). The corrector's first rclk pulse after enable
   is 359 ps high. A run held at the line decks' lock point therefore read tap 8 - tap 0 - T of
   -3.17 ps where the decks' balance was +1.25 ps, and a closed-loop run from the same point
   read a worst step 0.997 ps from the held run's, against the 0.5 ps that the bench allows.
   The bench now leaves one cycle out (SETTLE_CYCLES), which costs a period a run, and the
   difference fell to -0.426 ps.

10.19 Detector balance from the line decks (attempt, not kept)
   The first version of the spacing bench at each seed's lock point took the detector's
   balance from the line decks themselves, with the detector released and the pump feeding the
   source that holds vctrl. The charge of the one detector event that a 2.75-period deck allows
   was not a clean figure: the first event after the release, often tens of ps off, leaves the
   pump unsettled for the next, and the slopes read 14 to 129 aC/ps where the detector decks
   read 11 to 27 aC/ps. The balance now comes from a deck of the detector and pump alone,
   driven by rclk and a copy of it shifted by -5, 0 and +5 ps, with two settling events and one
   measured cycle a shift. Its charge a cycle settles within 1.3 aC (0.05 ps) from the third
   event on. The detector and pump are listed first in every deck, so that deck gives them the
   spacing runs' offsets, and every seed draws new offsets for the line and what follows it.

10.20 Spacing bench cost at each seed's lock point (not met)
   The spacing runs hold vctrl at each seed's lock point, and one closed-loop run on the worst
   seed and duty checks the figure. On the line of run B at tt, wscale 1, one invocation took
   12.31 core-minutes: 8.50 for the sixteen held runs, 1.97 for sixteen line decks, 0.67 for
   eight detector decks, 0.48 for eight operating points, 0.67 for the closed-loop run and 0.02
   for the pump deck, and 14.31 at ss. The bench before took 10.46 in the same conditions. The
   aim is about 5 an invocation (30 over six). A held run costs what a closed-loop run did,
   because its length is set by the corrector's start and the measured cycle, not by the loop.
   Levers not taken: both input duties in one run with the input duty stepped (about 20% of the
   held runs), a coarser step (4 ps stalls in the corrector's start, 10.17), and fewer line
   decks.

10.21 Phase buffers that did not settle on the wire
   At ss (seed 2, 40% input, 4.0 GHz) the phase buffers' wire ends never reached the rails
   within half a period: phase 0 swung 0.205 to 0.658 V and phase 3 0.013 to 0.567 V, with 10
   to 90% edges near 117 ps (12.13). The cause was a two-stage buffer whose wire driver (8 n
   fins, 5 x 2 p fins) saw a fan-out near 9 from a starved input edge, too weak for 30 fF of
   wire and four 2 fF lane inputs. The phase buffer bench (benches/phase_buffer.py: buffer,
   dist_wire and four pi_load at 6, 20 and 40 ps input edges and 40 to 60% duty) read the old
   buffer's wire end at ss as 0.830 of VDD at best on the high side and -0.87 ps per percent of
   duty, and -3.66 ps per percent at wscale 2. The buffer is now four lvt inverters of parallel
   one-instance lines (3n:4p one-fin input, 3n:4p, 5 x 2 each side, 14 x 4 n against 10 x 5 p).
   At ss the wire end comes within 1.5% of both rails at wscale 1 and 2, the delay moves by at
   most 0.027 ps per percent of duty, and rise and fall are within 0.91 ps at tt, ss and ff at
   wscale 1 (hand runs of commit 8950393). With doubled wires rise is slower than fall by up to
   1.66 ps at tt and 3.98 ps at ss (not fixed). The eight buffers take 0.684 mW at tt against
   0.504 mW before, and the input presents 0.41 fF against 0.24 fF. On the line of run B, seed 2
   at ss then gave a worst step of 11.21 ps at 40% input (hand run of the spacing bench), where
   the line's alternating odd and even steps remained.

10.22 Attempt 1 on the lightly starved line (not met)
   With the lightly starved line (2.6), the tapered phase buffers (10.21), the detector buffers
   (3.13) and the corrector of 1.27, run LS read a worst held step of 14.082 ps at tt, 13.494 ps
   at ss and 13.947 ps at ff, each from seed 5 at 60% input, against 19.770, 38.030 and 15.282 ps
   in run B. At tt and ff the bench failed its own check, the closed-loop run on that seed
   reading 0.737 and 0.749 ps from the held run, against 0.5 ps. Every seed's steps are of one
   sign (at ss from +5.3 to +13.5 ps), and the worst step at ss is phase 7 to 0 (tap 3 to tap 8),
   so a systematic part rides on the mismatch. The one-device table (datasheet 5.16.2) gives it:
   a stage rises 2.6 ps slower than it falls, which a step spanning an odd number of like edges
   carries in full, and the edge sigma is 0.34 ps on a rise and 0.41 ps on a fall at 4.0 GHz
   against 0.25. Seed 5's held runs also saw the corrector at 48.280% at tt and 47.950% at ss
   (60% input), about 2% from 50%, which puts about 5 ps on its odd steps. That seed draws
   other offsets in the spacing bench than in the dcc bench, whose seeds read 49.055 to
   50.897% in the same run. The next attempt evens the stage's rise and
   fall at the lock points (the controlled part's pull-up to pull-down ratio, 2.9) and halves
   the corrector finder's spread (1.32).

10.23 Closed-loop check from a wandering start
   In run LS the closed-loop run on the worst seed read 0.737 ps (tt) and 0.749 ps (ff) from
   the held run, against 0.5 ps. It started from the held run's operating point, but until the
   release vctrl floated on C_loop and the pump reference and replica node ran free, so the
   loop closed from another point than the held run measured. The closed-loop run now holds
   vctrl, ibias, the reference's gate, vref and xnode and the pump's replica node at their
   operating point values, each through 10 mS that opens over 20 ps at the release. On seed 5
   at 60% input, tt, the difference fell from +0.673 ps (vctrl moved by -1.638 mV over the
   measured cycles) to +0.070 ps (-0.098 mV) (``HOYDA_CORNER=tt .venv/bin/python benches/spacing.py
   --seeds 5 --duties 60 --workers 1`` at commit 3cdc2ac, with and without the pins,
   schematic).

10.24 One measured cycle saw one of rclk's two periods
   The corrector's two edge finders take turns, so rclk's odd and even periods differ, and
   one measured cycle saw only one of them. The bench now measures two cycles and takes the
   worst step of both. At tt the first cycles alone give 7.082 ps (seed 6, 40% input), and
   both give 7.352 ps (seed 7, 40% input, phase 5 to 6, -6.41 ps in the first cycle and
   -7.35 ps in the second), so the row is missed at tt. 7 of the 16 runs had their worst step
   in the second cycle (``signoff sim signoff/hoyda.toml spacing --corner tt`` at commit
   3cdc2ac, schematic).
   Seed 5's held run at 60% input costs 0.85 core-minutes against 0.72 with one cycle. The
   line's input stage puts every tap a stage later, and that run stopped 0.04 periods before
   the measured cycle's last phase 5 edge (hand run of commit c1a5bee). The tail is now 2.90
   periods at tt (3.10 at ss, 2.70 at ff) against 2.75.

10.25 Lock point extrapolated from a stale guess
   With the input stage the line decks without mismatch put the tt lock at 0.3344 V (0.3945 V
   -24.71 ps, 0.3600 V -11.75 ps, 0.3320 V +1.14 ps), and the gain in rate near it at -0.48
   ps/mV, against the bench's 0.3945 V and -0.75 ps/mV. Seed 5's two line decks then lay at
   0.3945 and 0.3598 V, and its lock point at 0.3345 V was extrapolated 25 mV beyond them (hand
   run of commit c1a5bee). The line's rate is not straight over that span, and a held run there
   (with the tail of 10.24) read tap 8 - tap 0 - T of +1.45 ps against a balance of +0.33 ps.
   The detector deck now runs with the first line deck at the corner's guess, and the second
   deck lands 1.5 mV past the lock that the balance gives, or 3 mV from the guess on the lock's
   side (the old rule put it on the far side). The guesses are now tt 0.3344 V, ss 0.3861 V
   (0.4093 V -6.39 ps, 0.3700 V +4.63 ps) and ff 0.3918 V (0.4155 V -8.95 ps, 0.3700 V +8.83
   ps), from the bench's line deck at seed 0. At tt every seed's lock then lay between its two
   decks, no third deck ran, and seed 5 read +0.743 ps against a balance of +0.406 ps (run of
   10.24). Seed 7 at 40% input locked between its decks at ss (0.3861 V +0.87 ps, 0.4047 V
   -4.17 ps, lock 0.4036 V, worst step -7.423 ps, check -0.005 ps) and at ff (0.3918 V +2.15
   ps, 0.4166 V -7.35 ps, lock 0.4150 V, worst step -8.551 ps, check -0.167 ps)
   (``HOYDA_CORNER=ss .venv/bin/python benches/spacing.py --seeds 7 --duties 40 --workers 1``
   and the same at ff, commit a1e2eec, schematic).

10.26 Spacing bench cost with two measured cycles (not met)
   At tt one invocation took 18.95 core-minutes: 14.11 for the sixteen held runs, 2.89 for
   sixteen line decks, 0.77 for eight detector decks, 0.37 for eight operating points, 0.79
   for the closed-loop run and 0.02 for the pump deck (run of 10.24, counted a run at a time
   since commit dbaaaec). The aim is 5. The line deck's step cannot grow: at 6 ps seed 5's
   line error at 0.3945 V read -21.38 ps against -23.54 ps at 3 ps and -23.68 ps at 1.5 ps,
   and the detector deck at 6 ps took 0.23 core-minutes against 0.10 at 3 ps (the bench's
   decks of commit c1a5bee, seed 5). The held runs stay the cost, and their step moves a
   figure (10.17). At ff seed 7's held and closed-loop runs both stalled at 2.5 ps and ran
   again at 2.2 ps, 1.65 and 1.38 core-minutes with the stalled attempt (runs of 10.25). Not
   mended.

10.27 Attempt 2 on the lightly starved line, tap 0 from a whole stage (not met)
   rclk reached stage 1 and the detector's reference buffer with the corrector's 6 ps edge,
   while every later stage and tap 8's buffer took a starved edge of 40 to 60 ps, so stage 1
   ran faster than the others and the detector compared edges of unlike slope. The line now
   makes tap 0 with an input inverter and a whole stage on stage 1's band, and the reference
   buffer, the clock buffer and sampler 0 take tap 0 (commit d5c55ec). The detector buffers
   then differ by -0.050 ps at tt 4.0 GHz with doubled wires (loop bench, commit c1a5bee,
   schematic). The worst held step fell from 14.082 ps (run LS) to 7.352 ps at tt (seed 7,
   40% input, run of 10.24), and seed 7 at 40% input read 7.423 ps at ss and 8.551 ps at ff
   (runs of 10.25). The largest steps now sit on phase 5 to 6 (tap 1 to tap 6), which spans
   five stages and so carries the stage's rise and fall difference (2.9). The next attempt
   evens the stage's rise and fall.

10.28 Attempt 3 on the lightly starved line, even rise and fall (met)
   With tap 0 from the input stage (10.27) and the stage of 2.15, whose rise and fall differ by
   +0.30 ps at the tt 4.0 GHz lock (datasheet 5.16.2), the worst held step read 5.508 ps at tt
   (seed 6, 60% input), 6.109 ps at ss (seed 6, 60%) and 5.326 ps at ff (seed 7, 40%), and the
   closed-loop run on that seed read -0.183, -0.090 and -0.252 ps from its held run
   (``HOYDA_CORNER=C .venv/bin/python benches/spacing.py`` at commit d730f1a with the lock
   guesses of the loop bench's line decks, schematic). The runs cost 19.79, 20.37 and 34.98
   core-minutes. At ff 14 of the 17 runs stalled at 2.5 ps and ran again at 2.2 or 1.25 ps,
   so ff now starts at 2.2 ps.

10.29 Other draws of the specified mismatch miss the spacing row (not mended)
   The spacing bench's eight seeds met the row (worst 5.508 ps at tt, 6.109 at ss, 5.370 at
   ff in run IS), but other draws of the same distribution miss it. ``make spacing-seeds`` ran
   the bench over seeds 1 to 32 at tt, ss and ff, both duties (commit 1a8c6e3, schematic,
   245.7 core-minutes; doc/spacing_seeds.rst). Seed 12 at 60% input missed at tt (7.885 ps,
   closed loop -8.103 ps) and at ss (9.711 ps, closed loop -9.590 ps); at 40% input it read
   5.430 and 7.458 ps. Every other seed met 7 ps at every corner (next worst 6.857 ps at tt
   and 6.984 ps at ss, both seed 21, and 6.813 ps at ff, seed 12). Seed 12 is now a case of
   the spacing bench (``MISSED_SEEDS``), and the row stands in signoff/pending. On seed 12 at
   tt, 60% input, the steps alternate in sign (-5.49, +6.88, -7.88, +6.32, -3.98, +4.84,
   -5.01, +5.12 ps): the odd taps, which carry rclk's falling edge, sit early against their
   even neighbours by 4.85, 4.93, 5.75 and 6.84 ps at taps 1, 3, 5 and 7. Of this, rclk's duty
   of 48.64% gives 3.4 ps at every odd tap (49.41% and 1.5 ps at 40% input), and the rest grows
   along the line by about 2 ps over six stages, the alternating sum of each stage's
   fall-minus-rise offset, whose sigma is about 0.43 ps a stage from the one-device table
   (datasheet 5.16.2). Splitting seed 12's error between the line, the corrector and the
   buffers has not been run; attempt 1 follows (10.30).

10.30 Attempt 1 on the spacing over seeds: twice the stage's lines (not met, not kept)
   Every edge-setting group of delay_stage (Npf, Nnf, Nps, Nns, Npw, Nnw) took twice its
   lines, the band halves twice their fins, and the line's input inverter 8:6 fins, so that the
   stage's own offsets average to 1/sqrt(2) of today's with the same delay against its own
   load. At tt the line locked 4.0 GHz at 0.3065 V (35.5% of the window, against 0.3167 V), and
   the spacing bench over seeds 1 to 32 (``benches/spacing.py --seeds 1 ... 32`` on a copy of
   commit f6570db with that change and LOCK_GUESS 0.3065 V, schematic, 95.6 core-minutes) read
   a worst step of 7.468 ps (seed 7, 60% input; closed loop -7.294 ps) and 7.003 ps at 40%
   input. The draws are not those of 10.29, since the seeds fall on more devices. The spread
   over the 32 seeds did not shrink: the mean and standard deviation of each seed's worst step
   were 3.30 and 1.30 ps at 40% input and 4.39 and 1.33 ps at 60%, against 3.41 and 1.07 ps
   and 4.19 and 1.42 ps for the present line (make spacing-seeds, 10.29). Halving the variance
   of the stages' offsets should have cut the spread by about 30% if they dominated it, so at
   tt they do not; the same bench without mismatch on that copy read 1.279 ps at 40% and
   3.005 ps at 60% input, with the odd phases about 2.2 ps early at 60% although rclk's duty
   was 49.715%, and the present line without mismatch read 1.987 and 3.648 ps (rclk 50.217 and
   49.743%; ``benches/spacing.py --seeds 0`` at tt on commit 1a8c6e3). A systematic part of
   about 3 ps at 60% input, which mismatch does not cause, therefore takes much of the 7 ps.
   The same run with the taps kept (``--duties 60 --probe tap0 ... tap8``, 3.72 core-minutes)
   splits it. Every phase buffer and wire adds 32.0 to 32.4 ps to its tap's rising edge, so the
   phases follow the taps. The odd taps' rising edges sit about 2.1 ps early against their even
   neighbours at every tap: rclk's high time of 124.33 ps gives 0.67 ps, and the line's input
   inverter and input stage pass rclk's fall 1.47 ps sooner than its rise, so tap 0 is high
   for 122.86 ps. The stages are not
   alike in delay: taps 0 to 6 step by 30.97 to 31.13 ps and the last two stages by about
   31.4 ps, tap 0 and tap 8 carrying the detector buffers and tap 8 the dummy stage, and tap 8
   locks 1.05 ps short of a period. The line alone from an ideal 50% source with the core's tap
   loads (a hand deck, tt) keeps its two waves within 0.33 ps of each other, and at 48% and
   52% they part by 0.12 ps a stage. The line of the tree is unchanged. Only tt was run; ss, ff, the line bench and
   the loop were not.

10.31 Attempt 2 on the spacing over seeds: a pull-down added to the line's input inverter (met at tt, not kept)
   A fourth pull-down line on the line's input inverter, Nni2 (nmos_lvt, l=160n, one fin,
   beside Nni1's three fins), speeds rclk's rise into tap 0 against its fall. In the hand deck
   of the line from an ideal 50% source (10.30) tap 0's rise path took 45.37 ps and its fall
   path 46.35 ps, against 46.90 and 45.97 ps without it (a whole fourth 20n fin overshot to
   42.06 and 46.19 ps, and l=60n to 43.60 and 46.22 ps). The spacing bench over seeds 0 to 32
   at tt (``benches/spacing.py --seeds 0 1 ... 32`` on a copy of commit e4f3e1f with that
   device, schematic, 129.7 core-minutes) read a worst step of 6.743 ps (seed 27, 40% input;
   closed loop -6.719 ps), every seed inside 7 ps. Seed 0 read 3.091 ps at 40% and 1.529 ps at
   60% input (1.987 and 3.648 ps before), so the device moves the systematic part from 60% to 40%
   input; the mean and standard deviation of the seeds' worst steps were 3.89 and 1.20 ps at
   40% and 3.14 and 0.94 ps at 60%. It is not in the tree: ss, ff, the line, loop, dcc and
   model benches were not run on it, and no CI has run it. Attempt 3 (10.32) took its place.

10.32 Attempt 3 on the spacing over seeds: a weaker pull-down (met at tt, missed at ss and ff, not kept)
   Nni2 of 10.31 at l=240n in place of 160n, to share the systematic part between the two
   input duties. The spacing bench over seeds 0 to 32 at tt (as in 10.31, 93.8
   core-minutes) read a worst step of 6.170 ps (seed 27, 40% input; closed loop -6.166 ps),
   every seed inside 7 ps; seed 0 read 2.543 ps at 40% and 1.771 ps at 60% input, and the
   seeds' worst steps had a mean of 3.46 and 3.24 ps and a standard deviation of 1.02 and
   0.96 ps at 40% and 60%. ``make spacing-seeds`` on the tree of commit e33d284 with that
   device (schematic, 252.2 core-minutes: 76.8, 80.0 and 95.4 at tt, ss and ff) repeated the
   tt figures and read a worst step of 7.108 ps at ss (seed 27, 40% input; closed loop -7.159
   ps) and 8.487 ps at ff (seed 30, 40% input; closed loop +8.799 ps), where seed 27 read
   7.09 ps too. The seeds' worst steps had a mean and standard deviation of 4.37 and 1.28 ps at
   ss and 40% input and 4.08 and 1.13 ps at 60% (4.36 and 1.25, 4.43 and 1.50 on the tree, 10.29),
   and 4.46 and 1.45 ps at ff and 40% input and 3.44 and 1.18 ps at 60% (3.54 and 1.36, 3.49 and
   1.33). It met the row at tt and gained at ss at 60% input, but lost at ff and 40% input,
   where the tree meets the row (6.813 ps), so it is not kept and the line is as before. The
   record of that run is not kept either, since doc/spacing_seeds.rst records the tree.

10.33 Where the spacing error lies after the three attempts (not mended)
   Runs of the spacing bench on the tree of 10.32 with Nni2 (schematic, hand runs with
   ``--seeds 0`` and with ``--mismatch line``, 3.5 to 4 core-minutes each) split the misses of
   10.32. Without mismatch the worst step read 2.837 ps at ss and 3.413 ps at ff at 40% input
   (2.543 ps at tt): the odd taps sit about 1.2 ps late at ss and 2.9 ps late at ff, so one
   device of l=240n levels the input path at tt and overshoots at ss and ff, since it does
   not follow the 20n devices over process. Seed 27 at ss with mismatch in the line only read
   2.298 ps, less than without mismatch; with every block's offsets its rclk duty was 50.81%
   at 40% input, which puts every odd tap 2.0 ps late, and its detector balanced at -2.48 ps
   against -0.77 ps without mismatch. Seed 30 at ff with mismatch in the line only read 4.116
   ps; with every block's offsets its detector balanced at +5.32 ps against -1.83 ps, the
   closed loop locked tap 8 5.1 ps late, and its steps differed by up to 2.3 ps between odd and
   even rclk periods. On the tree, seed 12's miss holds 3.4 ps of rclk's duty of 48.64% (10.29).
   So on the two draws that miss after the three attempts the line's own offsets are not what
   carries them past 7 ps: the corrector's duty (find dcc-target) and the detector's offset do, on top of a systematic part of 2 to 3.6 ps that one fixed device in the line does not
   level at every corner. The row stays pending with the tree's figures (7.885, 9.711 and
   6.813 ps at tt, ss and ff over seeds 1 to 32) and attempt 3's (6.170, 7.108 and 8.487 ps).

11 Bench decks
==============

11.1 Interpolator phases through numparam
   The first interpolator deck wrote its eight phase sources with expressions
   (``{first_edge + 3*period/8}`` and so on). At tt, 17 of its 136 printed lines changed in the
   last digit: 15 code delays or steps by 0.001 ps and max_step_ps from 2.3338 to 2.3339 ps. The
   cause is numparam, which writes every substituted value back into the line as 16 digits
   (``2.000000000000000e-11``, seen with ``listing e``). ngspice's number reader turns that text into
   a double one bit away from the one it reads from the short number (``2e-11``) in many cases,
   among them 40 ps and 165 ps, the delays of ph0 and ph4. The fix is to write the fixed phase
   sources as plain numbers, as the old deck had them. After it every figure matched.

   The same effect moves the currents of the pump rate deck at time zero (about 59 nA) by 8e-6 of
   their value (``{vdd/2}`` against ``0.3500``) and the 2.4 GHz clock period by 3e-16 s
   (``{1/fref}`` against ``4.16667e-10``). The corrector deck's ``{1/fref}``, input width and stop
   time differ in the same way. No printed figure at tt changed from it. Values that a run
   changes must go through ``.param``, so this cannot be avoided for them.

12 Band retiming
================

12.1 NAND strobe on the taps
   The first retiming block made its window with a two-input NAND on the stage's tap and the next
   tap, one fin a device. Each tap then carried two NAND inputs, and the line at tt, 4.0 GHz,
   band 3, vctrl 0.40 V ran 15.9 ps slower (tap 8 - tap 0 - T from -3.92 to +11.95 ps), 2 ps a
   stage. The cause is the gate load of four fins on each tap. The fix senses each tap with one
   minimum inverter and builds the window from the inverted taps with a NOR, which halved the
   added delay to 9.6 ps at a cost of 16 more transistors (176 in all, against 160 with the NAND).

12.2 Cost read from loaded runs
   The whole-core deck of the loop bench took 6.87 core-minutes before the retiming and 9.88
   after, which read as 44% more. The two runs were made at different machine loads. The same
   4 ns of both decks, run one after the other, took 166.4 and 180.5 s with the same time points
   and Newton iterations, so the retiming costs about 8.5%.

12.3 Balanced unit coupled into the held band bit
   Attempt 1 of the spacing work (10.11) put the gate of each band unit's lower half on the
   band bit itself, driven through 1 kΩ. The band retiming (datasheet, 5.12) holds that bit on
   its own capacitance between windows, so with both in the tree the output's swing coupled through the lower half's gate into the held bit. The
   model's range-end fit at ss then read a band 1 rise 0.5 ps faster than band 0's at the
   second vctrl point (86.05 against 86.59 ps a stage), and the loop bench stopped with "the
   band fit does not slow the stage at every higher code" (hand run at ss, 4.0 GHz,
   2026-12-21). The lower half's gate now sits on y_k, x_k inverted by a minimum inverter in
   the stage, two transistors a unit (112 in the line). The same fit then read 84.15 and
   88.77 ps for the rise and 88.18 and 92.46 ps for the fall in bands 0 and 1 (run SM).

12.4 Line fit before the retiming had acted
   The ring decks of the model's line fit changed the band inside each vctrl point and waited
   40 ps. The retiming passes a band change to a stage only just after that stage's output
   rises, up to one ring period (about 1.9 ns at the slow end of ss) later, so part of each
   band's segment still ran in the old band. The rise step from band 0 to 1 at the second
   vctrl point at ss read 0.7 ps against 4.8 ps with a long enough wait. The decks now step
   vctrl inside a band and wait 1.7 times the schedule's line estimate after each band
   change, and the estimate is 1.6 times the hand-set table (from 1.2), since the line now
   runs up to about 50% slower than that table at the slow end of ss, where a segment
   otherwise held only five stage falls. The range-end fit at ss took 101 core-seconds in
   this order against 195 with the wait after every band change.

12.5 4.0 GHz at the top of the window at ss
   The spacing attempts and the retiming slowed the line, and with both in the tree the
   model bench at ss locked 4.0 GHz in band 0 at 0.461 V, 99% of the control window, where
   the bandwidth ratio fell to 0.0094 against the 0.01 of row bandwidth_low
   (``signoff sim signoff/hoyda.toml model --corner ss``, run SM). One of the eight starver
   lines of each side now has two fins, nine in all, which makes the line about 11% faster
   with no transistor added. The same run then locked 4.0 GHz in band 0 at 0.413 V, 80% of
   the window, with bw_ratio_min 0.01239, and the line bench at ss read fmax 4.6886 GHz
   against 4.2095 (run SM).

12.6 The model's pump decks without an operating point at ff
   With the phase buffers' slvt inputs the model's pump_fast deck at ff found no operating
   point on KLU ("Transient op failed, timestep too small", gmin and source stepping failed)
   and the model bench stopped. The same deck on ngspice's default solver finds it, so the
   pump decks of the model's fit now run without KLU. The model bench at ff then met every
   row (run SM).

12.7 Band units idle in the line bench at -40 C
   The line bench measures the first edge through the line from the operating point, before
   any retiming window has opened. At the operating point each unit switch gate sat where the
   leakage of its slvt pass gate and the deck's 10 GΩ node shunt balance, which at -40 C is
   between the rails, so no band unit acted. At ff, -40 C, 0.735 V the lowest lockable
   frequency read 2.7447 GHz against at most 2.4, and the eight bands lay within 0.7% of one
   another. Starting the gates at their band by .ic on the floating gates ran the operating
   point for over 20 minutes, and 100 GΩ or 1 TΩ shunts left the operating point unsolved.
   Each switch gate now has a weak keeper from x_k, so it is a latch that the retiming writes
   in its window, and the line bench starts every kept gate at its bit by an initial
   condition (12.11). The same point then read 1.7017 GHz, with band 0 to band 7 from
   2.7258 down to 1.7017 GHz at the bottom of the window, and 1.6707 GHz at 0.665 V (hand
   runs BL, commit c83dccb). At tt the figures match those of the old circuit under the same
   bench within 0.02%.

12.8 Spacing line decks without an operating point at ff
   In run I every seed's line deck of the spacing bench at ff, -40 C found no operating point
   ("Transient op failed"; gmin and source stepping failed, singular at a held band gate, the
   balanced units' internal nodes and the feedback window delay), so the spacing row had no
   figure at ff there. Seed 1's first deck with a 1 GΩ node shunt in place of the 10 GΩ one
   found its operating point and ran to its end; a 100 MΩ resistor from each band bit to its
   held gate, or the default solver in place of KLU, did not. The spacing decks now use 1 GΩ.
   The whole bench at ff then ran every seed and read 18.043 ps (seed 6, 60% input, phase 2
   to 3; 34.53 core-minutes, run H3).

12.9 Spacing worse with the retiming (not analysed)
   Attempt 3 alone read 11.699 ps at tt and 14.483 ps at ss (run SP3). With the band
   retiming, the balanced units' local inverters and the nine-fin starvers added, run I read
   19.270 ps at tt (seed 6, 60% input, phase 2 to 3) and 23.884 ps at ss (seed 4, 40%, phase
   3 to 4). The run with the retiming alone on attempt 3 read 15.146 ps at tt (run SM). With
   the kept band gates (12.10) and the spacing decks' operating points mended (10.15), run B
   read 19.770 ps at tt, 38.030 ps at ss and 15.282 ps at ff. At ss seed 2's eight steps
   alternate in sign at both input duties (+38.03, -19.09, +27.54, -25.71, +15.80, -31.76,
   +31.02, -31.28 ps at 40%), which points at a difference between the line's rising and
   falling edges for that seed rather than at one stage. The keepers add 112 transistors, so
   every seed now draws its offsets onto different devices from the keepers onward. Single
   runs of seed 2 at ss, 40% input, with the offsets on some blocks only (run BD) read 38.030 ps
   with every block, 31.498 ps with the line alone, 25.623 ps with the delay stages alone,
   7.320 ps with the line bias alone, 6.557 ps with the phase buffers alone and 5.058 ps
   without mismatch, every one with the steps alternating in sign. The stages' own devices
   therefore set the rising edges apart from the falling ones at ss. Which devices of the
   stage do so was not found before the end of this work. Candidates are the retiming's sense
   inverter on every tap and its strobes, the starver line with two fins, whose offset now
   weighs twice that of the others, and the mismatch of the 56 new inverters (112 transistors).


12.10 Keeper write at ss, 125 C
   A keeper of one long fin holds each band gate against the pass gates' leakage and slows
   the write in the window. At ss, 125 C, 0.665 V and a stage delay of 31 ps (4.0 GHz), the
   window of stage 1 lasted 27.3 ps. The gate passed half the supply 12.2 ps into the window
   against 9.6 ps without the keeper, and 90% at 22.5 ps against 16.2 ps. An rvt keeper of
   80 nm reached 90% at 26.1 ps and an sram keeper of 40 nm at 24.1 ps, so the keeper is sram
   at 80 nm. Above the range, near 5 GHz in band 0 at ss, 125 C, the window's strobe peaks at
   0.42 V and the keeper restores the old bit, where the floating gate drifted to the new one
   through leakage. Tap 8's edge moved by 0.013 ps with the keepers in. The loop bench at tt,
   4.0 GHz locked with a static error of 0.879 ps (11.37 core-minutes), hand runs of commit
   21a153d.

12.11 Operating point of the line bench with kept gates
   A nodeset on each kept gate did not hold, because gmin stepping releases it and every
   latch fell low (ff, -40 C, bands within 1.2%). Initial conditions held the bits, but gmin
   stepping with them took 244 s for a deck of 16 lines against 28 s before, and the bench
   took 12.39 core-minutes. A settling transient from the initial conditions, with no gmin or
   source stepping, gave the same figures in 7.81 core-minutes over 1 ns and 5.44 over
   0.5 ns. After 0.5 ns every tap, load and bias node at ss, -40 C is within 1 mV of a 2 ns
   settle. A 10 ps settling step failed ("Transient op failed, timestep too small"). The
   other benches start the kept gates low and write the band in their first cycles (runs
   BL, commits 21a153d and c83dccb).

12.12 Line bench cost (not met)
   The line bench aims at 3.3 core-minutes an invocation, so that twelve fit its allowance of
   40. With the kept gates and the 0.5 ns settle it took 5.44 core-minutes at ff, -40 C and
   6.5 to 6.9 at tt with the machine shared, about half of it in the settling transient. A
   4 ps largest step saved 8% and moved fmax by 0.4%, so it was not kept (runs BL). In run B
   the twelve invocations took 79.5 core-minutes.

12.13 Seed 2's alternating steps at ss
   One spacing run of seed 2 at ss with 40% input on the line of run B, with rclk, every tap,
   the phase buffers' outputs and stage 1's internal nodes written, gave the same figures as
   run B (step errors +38.03, -19.09, +27.54, -25.71, +15.80, -31.76, +31.02, -31.28 ps, rclk
   duty 49.95%). The band gates, unit nodes and kept gates sat at their band 0 levels through
   the run (gates -5 to +6 mV, x_k 0.662 to 0.668 V, y_k within 4 mV of ground), and the steps
   read by hand from the edges match the bench's, so neither a band unit nor the bench's edge
   pairing is the cause, and rclk's fall was in place. The phase positions quoted for this case
   (+36.6 to +46.5 ps for the odd taps) are those at the phase buffers' outputs. At the taps
   themselves the odd taps sat 12.8 to 20.7 ps and the even taps 2.3 to 6.4 ps behind their
   places. Two effects add up.

   The line stretched the high phase of its even taps. From rclk's rise to tap 8's rise the
   line took 242.2 ps, and from rclk's fall to tap 8's fall 266.0 ps, against 246.7 and 250.0
   ps without mismatch. Tap 8's duty was 58.7% from a 50% rclk, tap 7's 40.6%. The seed's
   offsets shifted each stage's rising and falling outputs apart, and the shifts added along
   the line, all but one of the eight in the same direction for this seed. Stage 6 alone
   accounted for 9.3 ps (37.0 ps falling against 27.7 ps rising). The same line driven for ten
   periods by a 50% source kept tap 8 at 58.1%, so the stretch was the line's own.

   The phase buffers then turned each tap's duty into delay. With the wire and the four lane
   inputs at ss their outputs did not settle within half a period (phase 0 swung only from
   0.205 to 0.658 V, with 10 to 90% edges near 117 ps), so a phase whose tap was high for longer
   started its rise from higher up. The buffer and wire delay ranged from 35.7 to 61.6 ps,
   about 1.2 ps for each percent of tap duty, and the worst step grew from 15.8 ps at the taps
   to 38.0 ps at the wire ends.

   The fixes are the lightly starved line (2.6), whose one-device table bounds a stage edge's
   shift, and the tapered phase buffer (10.21). The case is kept as printed figures: the spacing
   bench prints each seed's worst step at each input duty and the stretch of tap 8's high phase
   at the detector's buffers (pulse_growth_s<seed>_ps, from the line decks). With the offsets of
   run B it read +22.35 ps for this seed at ss. The per-block runs of 12.9 did not keep the
   seed's offsets on the chosen block, because only the chosen devices drew: with the delay
   stages alone the stages took the draws that line_bias takes in the whole run, so 25.623 ps is
   another sample, and so is the phase buffers' 6.557 ps.

12.14 Band retiming removed
   With half moves of at most 5 ps the band bits are driven directly (the logic drives them
   through about 1 kohm), and the retiming, its kept gates and their keepers are gone. An edge
   that passes a stage while one of its halves switches sees a delay between the old and the
   new, so no edge is lost or doubled. The error is bounded by one half move, 2.44 to 3.20 ps
   at the lock points of tt, ss and ff (line bench, commit 8f9726f). The retiming had cost
   about 8.5% of every whole-core deck and tripled the line bench's cost, left the held gates
   to leakage and keepers, and moved the range ends by 3.5 to 4.7% (12.2, 12.10, 12.12).
   Keeping it for the split halves would have needed fourteen pass gates and keepers a stage.
   Each half's rising load now has its gate on the band bit itself, which 12.3 ruled out only
   while the retiming held that bit on its own capacitance. The band step in lock on
   transistors has not been run on the halves.

13 Sign-off time
================

13.1 Logic bench stopped by its time-out
   The CI run of commit 6ade034 ended SIGNOFF FAIL after 6333 s. The logic bench did not end
   inside its 10-minute time-out, so spec:logic_bench had no figure and the planted logic
   fault could not be judged against it. The bench fits the model at tt and the line at ss
   and ff before its cocotb cases, one fit after the other, and with the retimed line each
   ring deck cost about three times as much as before. A hand run of that commit on a quiet
   machine took 9 min 50 s (11.96 core-minutes, 0 failures in 151 checks). The three fits
   now run side by side in processes of their own, and the ring decks no longer stall at
   the top rail or start cold at a step that stalls (13.2). The bench then took 2 min 45 s
   and 7.15 core-minutes, 0 failures in 151 checks (hand run of commit 84345db), against its
   allowance of 5 core-minutes.

13.2 Ring decks stalled at VDD and when cold
   The model's ring decks stopped with "Timestep too small" about 70 ps after vctrl stepped
   to VDD (tt, 8 ps largest step) and ran again at 4.8 ps, so the ring fit of the loop bench
   at tt 4.0 GHz took 3.47 core-minutes. With the top vctrl point 5 mV below VDD the deck ran
   at 8 ps in 86 s, and the fit took 1.55 core-minutes (runs BH, commits 6ade034 and d4da14d). At ff, -40 C the decks
   also stalled at a mid-window vctrl, at 8 and at 4.8 ps, with the current into vc changing
   sign from step to step. A 10 fF capacitor on vc, vc driven with no resistor, method=gear,
   xmu=0.4, cshunt of 0.01 and 0.1 fF, gmin of 1e-11, rshunt of 1 GΩ and itl4 of 50 and 200
   all stalled within 0.4 ns of the same time. A deck below 0 C now starts at 0.36 of the
   step (2.9 ps), at which the ff deck ran.

13.3 Loop bench cost, further attempts
   The ring fit of 13.2 took the loop bench at tt 4.0 GHz from 12.50 to about 10.6
   core-minutes. Two more levers were tried there and not kept (hand runs of commit d4da14d).
   A 3 ps largest step in place of 2 ps cut the whole-core deck from 7.77 to 7.30
   core-minutes, because the edges and not the step set most time points, and it moved the
   static error from 0.877 to 0.728 ps. Sixteen judged cycles in place of 32 cut the deck to
   6.02 core-minutes (9.35 for the invocation, with the machine shared), and the loop still
   locked at tt and ss (static error 1.070 and 1.809 ps, as the tail of the start now
   weighs more). The architecture defines the static error as the mean over the last 32
   cycles of a run, so the 32 judged cycles stay.

13.4 Planted loop-capacitor fault gave no figure at tt
   In run IS the fault that halves C_loop (30 fF) raised the model's loop factor so far that
   the tt step response was no longer one exponential decay, and the model bench stopped with
   an error there, so bandwidth_high had no figure at tt and the fault check failed, although
   the row failed at ss (0.07028) and ff (0.08086). The fault now plants 40 fF, a loop factor
   half as large again, and the model bench gave a figure at every corner and failed the row
   at each (greatest bandwidth ratio 0.05068 at tt, 0.05009 at ss, 0.05789 at ff; hand runs of
   ``benches/model.py model`` on a copy of commit 5dfc93e with the planted value, model), and
   the fault run of ``signoff run signoff/hoyda.toml --only faults`` in a fresh clone of commit
   b2637b2 read the same three figures. The design's 60 fF is unchanged.

14 Band halves
==============

14.1 Drift runs that never moved the band
   The model bench's drift runs lock from reset at 2.4 and 4.0 GHz, and the search keeps a
   band whose lock point lies near mid-window. At tt the ramp from -40 to 125 C moved the lock
   point from 0.304 to 0.320 V at 2.4 GHz and from 0.358 to 0.395 V at 4.0 GHz, while the drift
   thresholds sit at 0.26 and 0.456 V, so both runs made no half move (model fitted at tt on
   the line of run B, RTL in Icarus, commit 4a86f0b). A dead tracker would have passed the
   drift rows. The bench now adds a third drift run at the rate and band whose cold and hot
   lock points lie farthest either side of a threshold, found by scanning 2.4 to 4.0 GHz in
   10 MHz steps. It locks in that band through the manual override, which is cleared in lock
   so that the tracker acts, and a run with less than one whole band step counts 1000 ps. At tt
   it ran at 3.840 GHz from band 7 (0.4238 V cold, 0.4888 V hot, threshold 0.4560 V) and
   stepped to band 5 in 32 half moves, with a largest phase error of 1.766 ps and a largest
   tap error of 1.777 ps.
