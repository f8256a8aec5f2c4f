# Hoyda

Hoyda is the eight-phase receive clock IP of a four-lane forwarded-clock serial receiver. A
multiphase delay-locked loop of eight inverting current-starved stages runs from 2.4 to 4.0 GHz on
ASAP7 at 0.7 V, and its reference first passes a duty-cycle-corrected analog synchronous mirror
delay (DCC-ASMD), so that the odd phases, launched by the reference's falling edge, keep their
spacing for 40 to 60% input duty. Every block is a hand-written SPICE subcircuit of ASAP7
transistors in `analog/`, simulated in ngspice. It is a pre-layout design.

```
fclk -> inbuf -> DCC-ASMD -> rclk -+-> delay line (8 stages, band) -> taps 1..8 -> phase buffers -> wires -> 4 x PI
                                   |        ^ vctrl                      |
                                   |   pump + C_loop <- PFD <- tap 0, tap 8 (released on rclk's falling edge)
                                   |        ^ I_cp <- switched-capacitor reference (rclk)
                                   +-> divide-by-8 -> clk_div -> logic <- samplers, vctrl monitor, clock loss
```

## Results

The table gives the figures of the specification's rows measured so far. Each is from the
schematic (transistors, no extraction) and names the run that made it. The datasheet,
`doc/datasheet.rst`, holds the full tables and the run times.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest lockable frequency, band 7 at 0.2 V (GHz) | at most 2.4 | 1.46 to 1.60 | 1.28 to 1.43 | 1.61 to 1.76 | line bench, both temperature and supply ends, CI run A |
| Highest lockable frequency, band 0 at VDD - 0.2 V (GHz) | at least 4.0 | 5.33 to 7.42 | 4.64 to 6.48 | 6.04 to 8.40 | line bench, CI run A |
| Least adjacent-band overlap (%) | at least 10 | 95.6 | 96.3 | 94.6 | line bench, CI run A |
| Corrected duty, least and greatest (%) | 48 to 52 | 46.6 / 50.5 | 40.7 / 49.2 | 46.6 / 50.6 | dcc bench, one mismatch draw, CI run A (not met) |
| Corrected duty at 50% input, seeds 1 and 2 (%) | 48 to 52 | 47.4 / 54.0 | | | dcc bench, run B (not met) |
| Interpolator least and greatest step (ps) | above 0, at most 4 | 1.83 / 2.36 | 1.87 / 2.38 | 1.85 / 2.35 | interp bench, CI run A |
| Loop locked at 2.4 and 4.0 GHz | 1 | 1, 1 | 1, 1 | 1, 1 | loop bench, CI run A |
| Static phase error at 2.4 / 4.0 GHz (ps) | at most 4 | 0.31 / 0.40 | 0.10 / 1.89 | 1.50 / 0.62 | loop bench, CI run A |
| Power at 4.0 GHz, locked (mW) | at most 3 | 1.23 | | | loop bench, CI run A |
| Pump up and down mismatch over the window (%) | at most 10 | 2.33 | 5.27 | 1.76 | pump bench, CI run A |
| Divider count errors at 2.4 and 4.0 GHz | 0 | 0 | 0 | 0 | divider bench, CI run A |

Run A is `bash .ci/run` in a fresh clone of commit bdc6691 on this machine (`signoff run
signoff/hoyda.toml`, every corner). Its dcc bench drew the same mismatch sample for every seed,
because ngspice kept the header's seed. The bench's own seed now comes first. Run B is
`.venv/bin/python benches/dcc.py --duties 50 --seeds 1 2` at tt after that change.

Rows not met and parts not built yet stand in `signoff/pending`, which CI prints.

The lock transient below comes from `make demo` (tt, 4.0 GHz, the same deck as run A).

![Lock transient at tt, 4.0 GHz](doc/lock_transient.png)

## Use

Two commands set up a fresh machine and run the project. Both make the Python environment
(`.venv`, from `requirements.txt`) first.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole core on transistors at tt, 4.0 GHz, from a preset band with a phase error, prints the loop's figures and draws `doc/lock_transient.png` (about 20 minutes on one core) |
| `make test` | Runs the measurement tests (pytest) and `signoff run signoff/hoyda.toml`, the project's sign-off; this is what `.ci/run` calls |

Other targets are `make plots` (tuning curves), `make release-sweep` (loop enable released at
three instants over one period), `make crossings` (line bench at the crossings of the ranges)
and `make behavioural` (the loop closed on behavioural blocks, for development).

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit in `$PDK_ROOT`, Python 3.11, GNU make and
`signoff`, the machine's sign-off command. `signoff run` prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason, and SIGNOFF FAIL or ERROR fails CI.

## Tree

| Folder | Contents |
|---|---|
| `analog/` | One block a file; `dcc_asmd`, `delay_line` and `hoyda_core` are parents |
| `analog/behavioural/` | Behavioural stand-ins used to close the loop first; never in a signed-off deck |
| `benches/` | ngspice benches, each a Python command that builds and runs its decks |
| `hoyda/` | ngspice runner and measurement code used by the benches |
| `tests/` | Tests of the measurement code |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, design failures and plots |
