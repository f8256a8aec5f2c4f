#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dcc.py   corrected duty of the DCC-ASMD over input duty and mismatch
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hoyda import spice, waves  # noqa: E402

DUTIES = (40, 50, 60)
SEEDS = tuple(range(1, 9))
EDGE = 20e-12
SUPPLY_RAMP = 50e-12
SOURCE_OHMS = 200
LOAD = 15e-15
FIRST_EDGE = 100e-12
ENABLE_CYCLES = 2.75
SKIP_EDGES = 3
MEASURED_CYCLES = 6
MIN_CYCLES = 4


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_run(path):
    """The waveform columns the duty measurement needs."""
    data = waves.read_wrdata(path)
    missing = [name for name in ("time", "v(fin)", "v(en)", "v(rclk)") if name not in data]
    if missing:
        raise waves.WaveformError(f"waveform file {path} lacks {', '.join(missing)}")
    return data


def first_measured_edge(time, source, enable, level, skip=SKIP_EDGES):
    """The input rising edge that opens the measurement, the third one after en rises."""
    enabled = waves.crossings(time, enable, level, "rise")
    if len(enabled) == 0:
        raise waves.WaveformError("en never rises")
    rises = waves.crossings(time, source, level, "rise")
    after = rises[rises > enabled[0]]
    if len(after) < skip:
        raise waves.WaveformError(f"only {len(after)} input rising edges follow en")
    return after[skip - 1]


def cycle_duties(data, vdd, skip=SKIP_EDGES, least=MIN_CYCLES):
    """rclk duty in percent for each whole cycle that starts after the opening edge."""
    level = vdd / 2
    time = data["time"]
    start = first_measured_edge(time, data["v(fin)"], data["v(en)"], level, skip)
    rises, duties = waves.high_fractions(time, data["v(rclk)"], level)
    duties = 100 * duties[rises >= start]
    if len(duties) < least:
        raise waves.WaveformError(f"rclk has {len(duties)} whole cycles after the third input edge, "
                                  f"fewer than {least}")
    return duties


def input_delay(data, vdd, start):
    """Mean delay from a bclk rising edge to the next rclk rising edge, after start."""
    level = vdd / 2
    time = data["time"]
    inputs = waves.crossings(time, data["v(bclk)"], level, "rise")
    outputs = waves.crossings(time, data["v(rclk)"], level, "rise")
    inputs = inputs[(inputs >= start) & (inputs < outputs[-1])]
    if len(inputs) == 0:
        raise waves.WaveformError("no bclk edge is followed by an rclk edge")
    return float(np.mean([outputs[outputs > edge][0] - edge for edge in inputs]))


def supply_power(data, vdd, start, period, cycles=MIN_CYCLES):
    """Mean power drawn from vdd over whole input cycles from start."""
    time, current = data["time"], data["i(vdd)"]
    window = (time >= start) & (time <= start + cycles * period)
    if time[-1] < start + cycles * period or np.count_nonzero(window) < 2:
        raise waves.WaveformError("the run ends before the power window")
    return float(-np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd)


def edge_shifts(data, reference, vdd, start):
    """Mean shift of alternate rclk rising and falling edges from a run without mismatch, so each
    of the four edge finders shows its own error."""
    level = vdd / 2
    shifts = {}
    for edge in ("rise", "fall"):
        edges = [waves.crossings(run["time"], run["v(rclk)"], level, edge) for run in (data, reference)]
        edges = [times[times >= start] for times in edges]
        count = min(len(times) for times in edges)
        if count < 4:
            raise waves.WaveformError(f"too few rclk {edge} edges to pair with the reference run")
        offsets = edges[0][:count] - edges[1][:count]
        if np.any(np.abs(offsets) > 0.1 * (edges[1][1] - edges[1][0])):
            raise waves.WaveformError(f"an rclk {edge} edge has no partner in the reference run")
        shifts[f"{edge}_a"] = float(np.mean(offsets[0::2]))
        shifts[f"{edge}_b"] = float(np.mean(offsets[1::2]))
    return shifts


def duty_extremes(results):
    """Least and greatest duty over every cycle of every run."""
    every = [np.asarray(duties, dtype=float) for duties in results.values()]
    if not every or any(duties.size == 0 for duties in every):
        raise waves.WaveformError("a run has no measured cycles")
    every = np.concatenate(every)
    if not np.all(np.isfinite(every)):
        raise waves.WaveformError("a duty is not a number")
    return float(np.min(every)), float(np.max(every))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def body(name, fref, duty, tstop):
    # The supply ramps up from zero because the operating point of the flops and latches does
    # not converge at ff.
    period = 1 / fref
    enable = FIRST_EDGE + ENABLE_CYCLES * period
    width = duty / 100 * period - EDGE
    return "\n".join([
        ".options method=trap",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})",
        f"vfin fin 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {period:.6g})",
        f"rfin fin fclk {SOURCE_OHMS}",
        f"ven en 0 pwl(0 0 {enable:.6g} 0 {enable + EDGE:.6g} {{vdd}})",
        "xinbuf fclk bclk bclkb vdd 0 inbuf",
        "xdcc bclk bclkb en rclk vdd 0 dcc_asmd",
        f"cload rclk 0 {LOAD:.6g}",
        f".tran 0.2p {tstop:.6g} 0 0.5p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat v(fin) v(en) v(bclk) v(rclk) i(vdd)",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        "echo run_complete",
        ".endc",
    ])


def simulate(name, fref, duty, seed):
    period = 1 / fref
    tstop = FIRST_EDGE + (ENABLE_CYCLES + SKIP_EDGES + MEASURED_CYCLES + 1.25) * period
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "dcc")
    spice.run(name, body(name, fref, duty, tstop), folder=folder, seed=seed, tstop=tstop, minutes=10)
    return read_run(spice.run_folder(folder, name) / f"{name}.dat")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Corrected duty of the DCC-ASMD.")
    parser.add_argument("--fref-ghz", type=float, default=spice.corner_value("fref_ghz", 4.0))
    parser.add_argument("--duties", type=int, nargs="+", default=list(DUTIES))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS),
                        help="mismatch seeds, 0 for a run without mismatch")
    options = parser.parse_args()

    vdd = spice.corner_value("vdd", spice.CORNERS[os.environ.get("HOYDA_CORNER", "tt")][1])
    fref = options.fref_ghz * 1e9
    runs = [(seed, duty) for duty in options.duties for seed in options.seeds]
    probe = (options.seeds[0], 50)
    reference = (0, 50)
    extra = [reference] if probe in runs and probe[0] != 0 and reference not in runs else []

    def one(run):
        seed, duty = run
        name = f"dcc_seed{seed}_in{duty}"
        data = simulate(name, fref, duty, seed or None)
        return data, cycle_duties(data, vdd)

    results, waveforms, failures = {}, {}, []
    with ThreadPoolExecutor(max_workers=2) as pool:
        every = runs + extra
        for run, outcome in zip(every, pool.map(lambda run: _guarded(one, run), every)):
            seed, duty = run
            if isinstance(outcome, Exception):
                failures.append(f"seed {seed}, {duty}% input: {outcome}")
                continue
            data, duties = outcome
            waveforms[run] = data
            if run in extra:
                continue
            results[run] = duties
            print(f"dcc_seed{seed}_in{duty}_duty_pct = {np.mean(duties):.3f}"
                  f"   (cycles {len(duties)}, least {np.min(duties):.3f}, greatest {np.max(duties):.3f})")

    # supply power, delay and each finder's edge shift on the first seed at 50% input
    if probe in waveforms:
        data = waveforms[probe]
        start = first_measured_edge(data["time"], data["v(fin)"], data["v(en)"], vdd / 2)
        print(f"dcc_power_uw = {supply_power(data, vdd, start, 1 / fref) * 1e6:.1f}")
        print(f"dcc_delay_bclk_to_rclk_ps = {input_delay(data, vdd, start) * 1e12:.2f}")
        if reference in waveforms and probe != reference:
            shifts = edge_shifts(data, waveforms[reference], vdd, start)
            for finder, shift in shifts.items():
                print(f"dcc_seed{probe[0]}_in50_{finder}_edge_shift_ps = {shift * 1e12:.2f}")

    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    if failures or not results:
        sys.exit(1)
    least, greatest = duty_extremes(results)
    print(f"duty_min_pct = {least:.3f}")
    print(f"duty_max_pct = {greatest:.3f}")


def _guarded(function, argument):
    try:
        return function(argument)
    except (spice.SimulationError, waves.WaveformError) as error:
        return error


if __name__ == "__main__":
    main()
