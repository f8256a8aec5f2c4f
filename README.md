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

RESULTS_TABLE

Rows not met and parts not built yet stand in `signoff/pending`, which CI prints.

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
