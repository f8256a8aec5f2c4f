# Hoyda

Hoyda is the eight-phase receive clock IP of a four-lane forwarded-clock serial receiver. A
multiphase delay-locked loop of eight lightly starved inverting stages, whose range is set by a
band of split gate-load units, runs from 2.4 to 4.0 GHz on ASAP7 at 0.7 V, and its reference
first passes a duty-cycle-corrected analog synchronous mirror delay (DCC-ASMD), so that the odd phases, launched by the reference's falling edge, keep their
spacing for 40 to 60% input duty. Every block is a hand-written SPICE subcircuit of ASAP7
transistors in `analog/`, simulated in ngspice. The logic that calibrates it is synthesisable
SystemVerilog in `rtl/`, and an edge-by-edge model in `model/` closes the loop around it. It is a
pre-layout design.

```
fclk -> inbuf -> DCC-ASMD -> rclk -+-> input stage -> tap 0 -> delay line (8 stages, band) -> taps 1..8 -> phase buffers -> wires -> 4 x PI
                                   |                            ^ vctrl                      |
                                   |       pump + C_loop <- PFD <- tap 0, tap 8 (released on tap 0's falling edge)
                                   |            ^ I_cp <- switched-capacitor reference (rclk)
                                   +-> divide-by-8 -> clk_div -> logic <- samplers, vctrl monitor, clock loss
```

## Results

The table gives the figures of the specification's rows. Each says whether it is from the
schematic (transistors, no extraction) or from the model, and names the run that made it. Run RD
is `bash .ci/run` in a fresh clone of commit 8587fa9 (`signoff run`, every corner, at-condition,
stretch point and planted fault) on this machine, with an empty HOME, on 2026-12-23. It took
4148 s of wall time on 8 cores and 442.7 core-minutes. It ended SIGNOFF OPEN (exit 0): its spec
check passed 27 of 32 items, with the spacing row at tt and ss, the agreement row at ss and the
three rows of the flow, which is not built yet, failing, each on the pending list, and its fault
check caught all three planted faults. Its circuits are those of this tree. The restart rows of
the corrector stand in `signoff/hoyda.toml`, not in the locked limits. Section 5.17 of
`doc/datasheet.rst` holds the full figures of an earlier run (run IS, commit 5dfc93e). Run RD
read the same line, interpolator, pump, divider, power, lock, drift, bandwidth and logic figures
as run IS (within the last digit shown in the table), and new figures for the corrector's duty and
restart, the spacing (with seed 12 added), the static error and the agreement, as given below.

| Row | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest lockable frequency, band 7 at 0.2 V, over temperature and supply ends (GHz) | at most 2.4 | 1.419 to 1.904 | 1.333 to 1.815 | 1.467 to 1.942 | schematic, line bench, run RD |
| Highest lockable frequency, band 0 at VDD - 0.2 V, over temperature and supply ends (GHz) | at least 4.0 | 5.150 to 7.485 | 4.620 to 6.761 | 5.600 to 8.094 | schematic, line bench, run RD |
| Least adjacent-band overlap (%) | at least 10 | 59.5 | 65.1 | 51.1 | schematic, line bench, run RD |
| Corrected duty, least / greatest, seeds 1 to 8, 40 to 60% input (%) | 48 / 52 | 49.115 / 51.088 | 48.710 / 50.781 | 49.220 / 51.276 | schematic, dcc bench, run RD |
| Restart: largest rclk period error / duty error, 2 to 6 ns after a 20 ns stop held high, held low, or a 20 ns supply ramp, dcc_en high (ps / %) | 2.5 / 2 | 0.032 / 0.286 | 0.039 / 0.204 | 0.029 / 0.254 | schematic, dcc bench, run RD (rows of signoff/hoyda.toml) |
| Phase step error, seeds 1 to 8 and 12, 40 and 60% input, 4.0 GHz (ps) | at most 7 | 7.885 (not met) | 9.711 (not met) | 6.813 | schematic, spacing bench, run RD (seeds 1 to 8 alone, in `make spacing-seeds` at commit 1a8c6e3: 5.285, 6.222, 6.159) |
| Interpolator least / greatest step (ps) | above 0 / at most 4 | 1.85 / 2.33 | 1.88 / 2.39 | 1.84 / 2.39 | schematic, interp bench, run RD |
| Loop locked at 2.4 / 4.0 GHz | 1 | 1, 1 | 1, 1 | 1, 1 | schematic and model, loop bench split runs, run RD |
| Static phase error at 2.4 / 4.0 GHz (ps) | at most 4 | 0.39 / 0.13 | 0.08 / 0.23 | 1.24 / 0.28 | schematic, loop bench split runs, run RD |
| Power at 4.0 GHz, locked (mW) | at most 3 | 1.71 | | | schematic, loop bench, run RD |
| Pump up and down mismatch over the window (%) | at most 10 | 2.33 | 5.27 | 1.76 | schematic, pump bench, run RD |
| Divider count errors at 2.4 and 4.0 GHz | 0 | 0 | 0 | 0 | schematic, divider bench, run RD |
| Lock from reset at 2.4 GHz, worst of 320 runs (µs) | at most 1.5 | 0.287 | 0.287 | 0.287 | model with the RTL, model bench, run RD |
| False locks in 320 runs from every band code and both rails | 0 | 0 | 0 | 0 | model with the RTL, model bench, run RD |
| Drift -40 to 125 °C in 100 µs, largest error (ps) | at most 8 | 3.76 | 2.58 | 2.31 | model with the RTL, model bench, run RD |
| Drift, lock drops | 0 | 0 | 0 | 0 | model with the RTL, model bench, run RD |
| Bandwidth over input rate, least / greatest | at least 0.01 / at most 0.04 | 0.0191 / 0.0324 | 0.0256 / 0.0319 | 0.0328 / 0.0374 | model, model bench, run RD |
| Step decay constant, model against transistors (%) | at most 20 | 9.78 | 37.48 (not met) | 18.85 | model and schematic, agreement bench, run RD |
| Logic bench failed checks | 0 | 0 of 153 | | | RTL against the model fitted by the run, logic bench, run RD |
| Output bits unknown after reset | 0 | 0 | | | RTL in Icarus, logic bench, run RD |

The loop rows come from the split runs of the specification (section 5.3 of the datasheet): a
settling run in the edge-by-edge model, fitted at the corner by the run's own transistor decks,
and the whole core on transistors started near lock for 10 checked and 32 judged cycles. Rows
not met, parts not built and finds not mended stand in `signoff/pending`, which CI prints. The
wire-doubled stretch rows are in the datasheet.

The lock transient below comes from `make demo` on the deck of commit 9441318 (tt, 4.0 GHz, the
whole transient from a preset start, with that commit's hard-starved line and corrector). It has
not been redrawn on the present line.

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
spacing-seeds` (the spacing bench over seeds 1 to 32 at tt, ss and ff, about 250 core-minutes,
recorded in `doc/spacing_seeds.rst`), `make
wire-margins` (every binding row's margin at single and doubled wire loads, recorded in
`doc/wire_margins.rst`), `make band-step` (the band stepped from 3 to 4 and back, one half unit
each four clk_div periods in the logic's order, in lock on the whole core at tt, 2.4 GHz; not run
on the present line), `make line-sensitivity` (the one-device table of the line at the tt lock
points), `make step-study` (every block and loop figure at its time step and at half of it),
`make run-table` (core-minutes of each bench in the last sign-off run) and `make behavioural`
(the loop closed on behavioural blocks, for development). `benches/phase_buffer.py` and
`benches/detector.py` are the phase buffer's and the detector buffers' own decks, run by hand.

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
