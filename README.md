# Hoyda

Hoyda is the eight-phase receive clock IP of a four-lane forwarded-clock serial receiver. A
multiphase delay-locked loop of eight inverting current-starved stages runs from 2.4 to 4.0 GHz on
ASAP7 at 0.7 V, and its reference first passes a duty-cycle-corrected analog synchronous mirror
delay (DCC-ASMD), so that the odd phases, launched by the reference's falling edge, keep their
spacing for 40 to 60% input duty. Every block is a hand-written SPICE subcircuit of ASAP7
transistors in `analog/`, simulated in ngspice. The logic that calibrates it is synthesisable
SystemVerilog in `rtl/`, and an edge-by-edge model in `model/` closes the loop around it. It is a
pre-layout design.

```
fclk -> inbuf -> DCC-ASMD -> rclk -+-> delay line (8 stages, band) -> taps 1..8 -> phase buffers -> wires -> 4 x PI
                                   |        ^ vctrl                      |
                                   |   pump + C_loop <- PFD <- tap 0, tap 8 (released on rclk's falling edge)
                                   |        ^ I_cp <- switched-capacitor reference (rclk)
                                   +-> divide-by-8 -> clk_div -> logic <- samplers, vctrl monitor, clock loss
```

## Results

The table gives the figures of the specification's rows. Each says whether it is from the
schematic (transistors, no extraction) or from the model, and names the run that made it; the
runs are described in section 5 of `doc/datasheet.rst`, which holds the full tables, the run
table and the time-step studies. Run C is `bash .ci/run` in a fresh clone of commit e1846ea
(`signoff run`, every corner): spec OPEN, with only the parts not built failing, in 2982 s of
wall time on 8 cores. Run E is the same on commit 2abfc83, with the spacing bench, the resized
detector and the loop bench's warm start.

The line has changed since run E: parallel starver, switch and bias lines, balanced band units,
a tap 8 load, slvt phase buffer inputs, nine-fin starvers and the band retiming (datasheet,
5.11.9 and 5.12). The table still gives run E's figures. The rows that the change moves were
run by hand on the new line at single points (runs SP1 to SP3, R1 to R3 and SM): range_low is
now missed at ff, -40 °C (failures list, 12.7), the model's bandwidth rows hold at ss and ff
(bw_ratio_min 0.01239 at ss), the loop locks at ss 4.0 GHz with a static error of 1.56 ps, and
the spacing row reads 19.270 ps at tt and 23.884 ps at ss in run I and 18.043 ps at ff by hand
(run H3), and in run I the loop locked at all six wscale-1 points (static error 0.001 to 1.561 ps,
1.403 mW at tt 4.0 GHz). A CI run of the new tree
(run I, commit a824d4c) was started on 2026-12-21 at 12:51 UTC; section 5 of the datasheet says
how far it got.

| Row | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest lockable frequency, band 7 at 0.2 V (GHz) | at most 2.4 | 1.46 to 1.60 | 1.28 to 1.43 | 1.61 to 1.76 | schematic, line bench, run A |
| Highest lockable frequency, band 0 at VDD - 0.2 V (GHz) | at least 4.0 | 5.33 to 7.42 | 4.64 to 6.48 | 6.04 to 8.40 | schematic, line bench, run A |
| Least adjacent-band overlap (%) | at least 10 | 95.6 | 96.3 | 94.6 | schematic, line bench, run A |
| Corrected duty, least / greatest, seeds 1 to 8, 40 to 60% input (%) | 48 / 52 | 48.891 / 50.512 | 48.274 / 50.572 | 48.976 / 50.757 | schematic, dcc bench, runs D and C |
| Phase step error, seeds 1 to 8, 40 and 60% input, 4.0 GHz (ps) | at most 7 | 21.28 | 34.65 | 25.02 | schematic, spacing bench, run E (not met) |
| Interpolator least / greatest step (ps) | above 0 / at most 4 | 1.85 / 2.33 | 1.87 / 2.38 | 1.84 / 2.39 | schematic, interp bench, runs T, A, S |
| Loop locked at 2.4 / 4.0 GHz | 1 | 1, 1 | 1, 1 | 1, 1 | schematic and model, loop bench split runs, run E |
| Static phase error at 2.4 / 4.0 GHz (ps) | at most 4 | 0.16 / 0.93 | 0.75 / 1.77 | 1.56 / 0.14 | schematic, loop bench split runs, run E |
| Power at 4.0 GHz, locked (mW) | at most 3 | 1.32 | | | schematic, loop bench, run E |
| Pump up and down mismatch over the window (%) | at most 10 | 2.33 | 5.27 | 1.76 | schematic, pump bench, run E |
| Divider count errors at 2.4 and 4.0 GHz | 0 | 0 | 0 | 0 | schematic, divider bench, runs T, A, S |
| Lock from reset at 2.4 GHz, worst of 160 runs (µs) | at most 1.5 | 0.293 | 0.287 | 0.293 | model with the RTL, model bench, runs M and C |
| False locks in 320 runs from every band code and both rails | 0 | 0 | 0 | 0 | model with the RTL, model bench, run M |
| Drift -40 to 125 °C in 100 µs, largest error (ps) | at most 8 | 1.40 | 1.41 | 0.06 | model with the RTL, model bench, run C |
| Drift, lock drops | 0 | 0 | 0 | 0 | model with the RTL, model bench, run M |
| Bandwidth over input rate, least / greatest | at least 0.01 / at most 0.04 | 0.0141 / 0.0283 | 0.0109 / 0.0240 | 0.0185 / 0.0329 | model, model bench, run M |
| Step decay constant, model against transistors (%) | at most 20 | 11.68 | 10.59 | 0.37 | model and schematic, agreement bench, run C |
| Logic bench failed checks | 0 | 0 of 151 | | | RTL against the model fitted at tt, logic bench, run L |
| Output bits unknown after reset | 0 | 0 | | | RTL in Icarus, logic bench, run L |

The loop rows come from the split runs of the specification (section 5.3 of the datasheet): a
settling run in the edge-by-edge model, fitted at the corner by the run's own transistor decks,
and the whole core on transistors started near lock for 10 checked and 32 judged cycles. Rows
not met, parts not built and finds not mended stand in `signoff/pending`, which CI prints. The
wire-doubled stretch rows are in the datasheet.

The lock transient below comes from `make demo` on the deck of commit 9441318 (tt, 4.0 GHz, the
whole transient from a preset start, with that commit's corrector).

![Lock transient at tt, 4.0 GHz](doc/lock_transient.png)

## Use

Two commands set up a fresh machine and run the project. Both make the Python environment
(`.venv`, from `requirements.txt`) first.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole core on transistors at tt, 4.0 GHz, from a preset band with a phase error, prints the loop's figures and draws `doc/lock_transient.png` (about 14 core-minutes) |
| `make test` | Runs the measurement tests (pytest) and `signoff run signoff/hoyda.toml`, the project's sign-off; this is what `.ci/run` calls |

Other targets are `make plots` (tuning curves), `make release-sweep` (loop enable released at
three instants over one period), `make crossings` (every block bench at the crossings of the
ranges), `make spacing-sources` (the spacing bench with mismatch in the line only, in the phase
buffers only, with the detector held at tap 8 - tap 0 = T + 4 ps, and without mismatch), `make
wire-margins` (every binding row's margin at single and doubled wire loads, recorded in
`doc/wire_margins.rst`), `make band-step` (the band stepped from 3 to 4 and back, one stage each clk_div period, in
lock on the whole core at tt, 2.4 GHz, about 60 core-minutes), `make step-study` (every block and loop figure at its time step and at half of
it), `make run-table` (core-minutes of each bench in the last sign-off run) and `make
behavioural` (the loop closed on behavioural blocks, for development).

The circuits of the divider, pump, interpolator and corrector benches stand as plain ngspice
decks in `benches/` (`divider.sp`, `pump_sweep.sp`, `pump_detector.sp`, `pump_rate.sp`,
`pump_balance.sp`, `interp.sp` and `dcc.sp`). Each starts with its title line and holds a
`.param` line for every value that a run changes, with the typical value as default. The decks
hold no models or cells. `make deck NAME=divider` writes `build/deck/divider/` with the typical
header of `HOYDA_CORNER` (tt unless set) and every cell of `analog/` included after the title
line, runs ngspice there and prints the deck's figures. The deck in that folder can be edited and
run again with `ngspice divider.sp`. The interpolator deck includes its code sources from
`interp_codes.inc`, which the bench writes for each run and which `benches/interp_codes.inc`
holds for codes 0 to 63. The line, loop, spacing and model benches still write their decks from
Python.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit in `$PDK_ROOT`, Icarus Verilog, Verilator,
Yosys, Python 3.11 (NumPy, numba, cocotb and the rest of `requirements.txt`), GNU make and
`signoff`, the machine's sign-off command. `signoff run` prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason, and SIGNOFF FAIL or ERROR fails CI.

## Tree

| Folder | Contents |
|---|---|
| `analog/` | One block a file; `dcc_asmd`, `delay_line` and `hoyda_core` are parents |
| `analog/behavioural/` | Behavioural stand-ins used to close the loop first; never in a signed-off deck |
| `benches/` | ngspice benches: the circuits of the divider, pump, interpolator and corrector benches as plain decks (`NAME.sp`), and each bench's Python command, which sets their parameters, runs them and measures the waveforms; the other benches still write their decks from Python |
| `hoyda/` | ngspice runner and measurement code used by the benches |
| `model/` | Edge-by-edge model of the loop and its fit to the block decks |
| `rtl/` | Logic: register block, sequencer, band search, lock flags, drift tracker (SystemVerilog) |
| `tb/` | cocotb benches of the logic and the model runs, and the Icarus reset test |
| `tests/` | Tests of the measurement code and the model; `tests/faults/` holds the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, design failures and plots |
