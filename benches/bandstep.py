#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bandstep.py   band step in lock, one half unit at a time
# ------------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

# benches/model.py would shadow the model package, so this script's folder leaves the path
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [path for path in sys.path if Path(path or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))
from hoyda import lockmeasure, spice, waves  # noqa: E402

loop = spice.bench_module("loop")

FREF              = 2.4e9
BAND_FROM         = 3
BAND_TO           = 4
STAGES            = loop.STAGES
UNITS             = loop.UNITS
MOVE_CYCLES       = 32         # four clk_div periods of eight reference cycles: one half moves each
MOVES             = 2 * STAGES  # half moves in a band step
STAGE_ORDER       = (1, 5, 3, 7, 2, 6, 4, 8)
LEAD_CYCLES       = 16         # from release to the first move; the run starts at the lock point
BASE_CYCLES       = 8          # cycles averaged for the settled error before a step
SETTLE_CYCLES     = 40         # last move to the next step
TAIL_CYCLES       = 40         # after the last move of the down step
SETTLED_DRIFT     = 0.5e-12    # two successive BASE_CYCLES means closer than this: settled
STEP              = 2e-12
# The logic's band output changes a fixed time after the rclk rising edge that is the
# clk_div edge: the divider's three TSPC stages and a flop's clock to output, estimated.
BIT_DELAY         = 70e-12
BIT_EDGE          = 20e-12     # logic output edge, 0 to 100%
BIT_SOURCE_OHMS   = 1000


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Band drive
# ------------------------------------------------------------------------------

def move_times(first_rise, period, first_cycle, moves, delay=BIT_DELAY):
    """Time of each half move, the first one first: delay after the rclk rising edge that
    starts a clk_div period, MOVE_CYCLES reference cycles apart."""
    if moves < 1 or moves > MOVES:
        raise BenchError(f"{moves} half moves, not 1 to {MOVES}")
    return [first_rise + (first_cycle + MOVE_CYCLES * move) * period + delay for move in range(moves)]


def moving_unit(band_from, band_to):
    """The one unit of each stage that a one-code band step switches; the logic's thermometer
    code adds unit k going from band k - 1 to band k."""
    if not (0 <= band_from <= UNITS and 0 <= band_to <= UNITS) or abs(band_to - band_from) != 1:
        raise BenchError(f"band {band_from} to {band_to} is not a one-code step")
    return max(band_from, band_to)


def half_order(unit, adding):
    """(stage, bit) of each half move of one unit, in the logic's order: the first halves in
    stages 1, 5, 3, 7, 2, 6, 4, 8, then the second halves in the same order, reversed when
    the unit is taken out."""
    order = [(stage, 2 * unit - 1) for stage in STAGE_ORDER] + [(stage, 2 * unit) for stage in STAGE_ORDER]
    return order if adding else order[::-1]


def bit_wave(start_level, changes, edge=BIT_EDGE):
    """An ngspice source value: start_level, then each (time, level) change as a ramp of
    edge; a constant when nothing changes."""
    if not changes:
        return "{vdd}" if start_level else "0"
    points = [(0.0, start_level)]
    for time, level in changes:
        if time <= points[-1][0]:
            raise BenchError(f"band change at {time:.4e} s does not follow the one before")
        points += [(time, points[-1][1]), (time + edge, level)]
    return "pwl(" + " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points) + ")"


def band_drive(band_from, band_to, up_times, down_times):
    """Source lines and the 112 port nets for each band bit through its own source resistance,
    as the logic drives it: band_from in every stage, the step to band_to one half at each of
    up_times and back one half at each of down_times."""
    unit = moving_unit(band_from, band_to)
    rising = band_to > band_from
    changes = {}
    for time, place in zip(up_times, half_order(unit, rising)):
        changes.setdefault(place, []).append((time, rising))
    for time, place in zip(down_times, half_order(unit, not rising)):
        changes.setdefault(place, []).append((time, not rising))
    start = spice.band_bits(spice.band_halves(band_from))
    lines = []
    for index, net in enumerate(spice.band_ports()):
        stage, bit = (int(part) for part in net[1:].split("_"))
        lines += [f"v{net} {net}_s 0 {bit_wave(start[index], changes.get((stage, bit), []))}",
                  f"r{net} {net}_s {net} {BIT_SOURCE_OHMS}"]
    return lines, loop.band_nets(shared=False)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settled_before(edges, errors, start, cycles=BASE_CYCLES):
    """Mean error over the last cycles reference edges before start, and its change from the
    mean of the cycles before those."""
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    before = errors[edges < start]
    if len(before) < 2 * cycles:
        raise waves.WaveformError(f"only {len(before)} reference edges before {start:.4e} s, "
                                  f"fewer than {2 * cycles}")
    last, earlier = np.mean(before[-cycles:]), np.mean(before[-2 * cycles:-cycles])
    return float(last), float(last - earlier)


def excursion(edges, errors, start, stop, settled):
    """Largest magnitude of the error minus the settled error over the reference edges from
    start to stop."""
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    inside = errors[(edges >= start) & (edges < stop)]
    if len(inside) == 0:
        raise waves.WaveformError(f"no reference edge from {start:.4e} to {stop:.4e} s")
    return float(np.max(np.abs(inside - settled)))


def words_one_period(time, clock, samples, level, since):
    """Whether the sampler word read at every clk_div rising edge after since spans one
    period, and the number of words read."""
    time = np.asarray(time, dtype=float)
    if len(samples) != STAGES + 1:
        raise waves.WaveformError(f"{len(samples)} sampler outputs, not {STAGES + 1}")
    edges = waves.crossings(time, np.asarray(clock, dtype=float), level, "rise")
    edges = edges[edges > since]
    if len(edges) == 0:
        raise waves.WaveformError("no clk_div rising edge to read the word at")
    good = True
    for edge in edges:
        values = [float(np.interp(edge, time, np.asarray(sample, dtype=float))) for sample in samples]
        good = good and lockmeasure.spans_one_period(values, level)
    return good, len(edges)


def divider_delay(time, rclk, clock, level, since):
    """Mean time from the rclk rising edge before each clk_div rising edge to that edge."""
    rises = waves.crossings(time, rclk, level, "rise")
    divided = waves.crossings(time, clock, level, "rise")
    divided = divided[divided > since]
    if len(divided) == 0 or len(rises) == 0:
        raise waves.WaveformError("no clk_div or rclk edge to time the divider")
    delays = [edge - rises[rises < edge][-1] for edge in divided if np.any(rises < edge)]
    if not delays:
        raise waves.WaveformError("no rclk edge before a clk_div edge")
    return float(np.mean(delays))


def step_figures(folder, fref, vdd, release, up_times, down_times, stop):
    """Excursions of both steps, the largest error, the word check and the settling checks."""
    data = waves.read_wrdata(folder / "loop.dat")
    word = waves.read_wrdata(folder / "word.dat")
    probe = waves.read_wrdata(folder / "probe.dat")
    level = vdd / 2
    edges, errors = lockmeasure.phase_errors(data["time"], data["ref"], data["fb"], level)
    if edges[-1] < stop - 1.5 / fref:
        raise waves.WaveformError("the run ends before its last judged reference edge")
    base_up, drift_up = settled_before(edges, errors, up_times[0])
    base_down, drift_down = settled_before(edges, errors, down_times[0])
    base_end, drift_end = settled_before(edges, errors, stop + 1e-15)
    since = up_times[0] - BASE_CYCLES / fref
    good, count = words_one_period(word["time"], probe["v(clk_div)"],
                                   [word[f"v(s{k})"] for k in range(STAGES + 1)], level, since)
    judged = errors[(edges >= since) & (edges < stop)]
    return {
        "excursion_up_ps": excursion(edges, errors, up_times[0], down_times[0], base_up) * 1e12,
        "excursion_down_ps": excursion(edges, errors, down_times[0], stop, base_down) * 1e12,
        "largest_error_ps": float(np.max(np.abs(judged))) * 1e12,
        "settled_before_up_ps": base_up * 1e12,
        "settled_before_down_ps": base_down * 1e12,
        "settled_end_ps": base_end * 1e12,
        "settled_ok": int(max(abs(drift_up), abs(drift_down), abs(drift_end)) < SETTLED_DRIFT),
        "word_one_period": int(good),
        "words_read": count,
        "clk_div_delay_ps": divider_delay(probe["time"], probe["v(xcore.rclk)"], probe["v(clk_div)"], level,
                                          release) * 1e12,
    }, edges, errors


def plot(path, fref, edges, errors, up_times, down_times, base):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    shown = edges > up_times[0] - 2 * BASE_CYCLES / fref
    axis.plot(edges[shown] * 1e9, errors[shown] * 1e12, ".", ms=3)
    for time in (*up_times, *down_times):
        axis.axvline(time * 1e9, color="grey", lw=0.5, ls="--")
    axis.axhline(base * 1e12, color="grey", lw=0.6)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tap 8 - tap 0 - T (ps)")
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="band step in lock, one half unit each four clk_div periods")
    parser.add_argument("--fref-ghz", type=float, default=spice.corner_value("fref_ghz", FREF / 1e9))
    parser.add_argument("--moves", type=int, default=MOVES, help="half moves in each step (short runs)")
    parser.add_argument("--lead-cycles", type=int, default=LEAD_CYCLES)
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--tail-cycles", type=int, default=TAIL_CYCLES)
    parser.add_argument("--bit-delay-ps", type=float, default=BIT_DELAY * 1e12)
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="largest time step")
    parser.add_argument("--plot", help="phase error figure")
    arguments = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    fref = arguments.fref_ghz * 1e9
    period = 1.0 / fref
    rate = round(arguments.fref_ghz, 1)
    name = "bandstep"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bandstep" / f"{corner}_{arguments.fref_ghz:g}")
    step = arguments.step_ps * 1e-12
    try:
        from model.params import nominal_params

        # lock point of the line on transistors, from the hand-set line table's guess
        spent = [spice.core_minutes()]
        guess, gain = loop.fitted_lock_point(nominal_params(corner), fref, BAND_FROM)
        lock_volts, gain, points = loop.transistor_lock_point(folder, fref, BAND_FROM, vdd, guess, gain,
                                                              loop.SPLIT_LOCK_STEP)
        spent.append(spice.core_minutes())

        # warm start at the lock point
        start = loop.split_start_cycles(corner, fref)
        release = loop.release_time(fref, 0.25, start)
        corrector, elapsed = loop.corrector_state(fref, 0.5, vdd, folder, loop.WARM_CYCLES, step)
        pump = loop.pump_periodic_state(vdd, fref, lock_volts, elapsed, folder, loop.PUMP_WARM_CYCLES[rate], step)
        spent.append(spice.core_minutes())

        # band changes at rclk edges counted from the first one of the core run
        first_rise = period - elapsed
        first_move = start + 1 + arguments.lead_cycles
        up_times = move_times(first_rise, period, first_move, arguments.moves, arguments.bit_delay_ps * 1e-12)
        down_first = first_move + MOVE_CYCLES * (arguments.moves - 1) + arguments.settle_cycles
        down_times = move_times(first_rise, period, down_first, arguments.moves, arguments.bit_delay_ps * 1e-12)
        stop = first_rise + (down_first + MOVE_CYCLES * (arguments.moves - 1) + arguments.tail_cycles) * period
        tstop = stop + loop.TAIL * period
        drive = band_drive(BAND_FROM, BAND_TO, up_times, down_times)
        unit = moving_unit(BAND_FROM, BAND_TO)
        probes = ("v(clk_div)", "v(xcore.rclk)", "v(xcore.tap1)", f"v(h1_{2 * unit - 1})")
        _, step = spice.run_stepped(
            name, lambda at: loop.deck_body(fref, BAND_FROM, 0.25, 0.5, tstop, at, vdd, start_volts=lock_volts,
                                            pump=pump, start=start, corrector=corrector, band_drive=drive,
                                            probes=probes),
            (step, step / 2), folder=folder, minutes=600, tstop=tstop)
        spent.append(spice.core_minutes())
        result, edges, errors = step_figures(spice.run_folder(folder, name), fref, vdd, release, up_times, down_times, stop)
    except (spice.SimulationError, waves.WaveformError, BenchError, ValueError, RuntimeError, OSError) as error:
        print(f"bandstep: {error}", file=sys.stderr)
        return 1

    print(f"# band step at {corner}, {arguments.fref_ghz:g} GHz, whole core (schematic)")
    print(f"# lock point of band {BAND_FROM} from the line deck (" + ", ".join(
        f"{volts:.4f} V: {error * 1e12:+.2f} ps" for volts, error in points) + f") at {lock_volts:.4f} V; the "
          f"run starts there with the corrector and pump group warm, released after {start} cycles")
    print(f"# band {BAND_FROM} to {BAND_TO} in {arguments.moves} half moves, one each {MOVE_CYCLES} reference "
          f"cycles, {arguments.bit_delay_ps:g} ps after the rclk rising edge, each bit through "
          f"{BIT_SOURCE_OHMS} ohm with {BIT_EDGE * 1e12:g} ps edges; {arguments.settle_cycles} cycles from the "
          f"last move to the step back, {arguments.tail_cycles} after the last move back")
    print(f"# settled error: mean of the {BASE_CYCLES} cycles before each step; settled_ok needs each such mean "
          f"within {SETTLED_DRIFT * 1e12:g} ps of the {BASE_CYCLES} cycles before it")
    print(f"# ngspice core-minutes: line deck {spent[1] - spent[0]:.2f}, corrector and pump runs "
          f"{spent[2] - spent[1]:.2f}, whole core {spent[3] - spent[2]:.2f}")
    print(f"time_step_ps = {step * 1e12:g}")
    print(f"lock_vctrl_v = {lock_volts:.6g}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_SELF)
    print(f"core_minutes = {spice.core_minutes() + (used.ru_utime + used.ru_stime) / 60:.2f}")
    if arguments.plot:
        plot(arguments.plot, fref, edges, errors, up_times, down_times, result["settled_before_up_ps"] * 1e-12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
