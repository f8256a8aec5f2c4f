#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   model bench and model-against-transistor agreement bench
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

# This script shares its name with the model package, so its own folder leaves the path.
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [path for path in sys.path if Path(path or ".").resolve() != ROOT / "benches"]
for path in (ROOT / "tb", ROOT):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import model  # noqa: E402
from hoyda import lockmeasure, rtlrun, spice, waves  # noqa: E402
from model import fit  # noqa: E402
from model import monitors  # noqa: E402
from model.line import LineTable  # noqa: E402

TEST_MODULE = "test_model_runs"
RATES = (2.4e9, 4.0e9)
DRIFT_FROM_C, DRIFT_TO_C = -40.0, 125.0
DRIFT_SCAN_HZ = np.linspace(2.4e9, 4.0e9, 161)
# The cold and hot lock points lie at least this far either side of the threshold, so the
# loop locks before the tracker acts and the ramp still crosses it.
DRIFT_MARGIN_V = 3e-3
STEP_MOVES = 16
STEP_S = 10e-12
SETTLE_CYCLES = 400
RESPONSE_CYCLES = 60
WINDOW_LOW, WINDOW_HIGH = 0.2, 0.8
BANDS = model.params.BANDS
RUN_LIMIT_US = 3.0
AGREEMENT_RATE = 4.0e9
AGREEMENT_LEAD = 1
AGREEMENT_CYCLES = 24
# The loop bench runs at 1 ps; 2 ps halves the cost here, and a stalled run is repeated
# with a finer step.
AGREEMENT_STEP = 2e-12
# The corrector replays the last high phase, so the first period after a step is off by a
# further half of the step; the fits start after it.
SKIP_PAIRS = 2


class BenchError(RuntimeError):
    pass


def loop_bench():
    """benches/loop.py as a module, without putting benches/ on the path."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Phase-step response in the model
# ------------------------------------------------------------------------------

def window_volts(params, fraction):
    return 0.2 + fraction * (params.vdd - 0.4)


def lock_points(params, fref, celsius=None):
    """(band, vctrl, held) of every band that locks fref with vctrl inside the control window,
    0.2 V to VDD - 0.2 V. held marks the points the loop can sit at: inside 20 to 80% of the
    window, where the drift tracker leaves the band alone, or beyond it at the end band the
    tracker cannot leave (band 0 above 80%, band 7 below 20%)."""
    table = LineTable(params)
    low, high = window_volts(params, WINDOW_LOW), window_volts(params, WINDOW_HIGH)
    points = []
    for band in range(model.params.BANDS):
        volts = table.lock_vctrl(band, fref, celsius)
        if volts is None or not window_volts(params, 0.0) <= volts <= window_volts(params, 1.0):
            continue
        held = low <= volts <= high or (band == 0 and volts > high) or (band == BANDS - 1 and volts < low)
        points.append((band, volts, held))
    return points


def step_core(params, fref, band, vctrl, record=True):
    """A core released at vctrl in a band with the pump reference settled, loop closed."""
    core = model.Core(params, fref_hz=fref, record=record)
    core.vctrl = vctrl
    core.set_controls(dcc_en=1, loop_en=1, preset=0, stage_bands=(band,) * 8)
    core.settle_reference()
    return core


def step_response(params, fref, band, vctrl, step_s=STEP_S, settle=SETTLE_CYCLES, cycles=RESPONSE_CYCLES):
    """Phase error each cycle after the input period steps by step_s, from a settled loop."""
    core = step_core(params, fref, band, vctrl)
    core.run_cycles(settle)
    before = len(core.trace())
    core.set_fref(1.0 / (1.0 / fref + step_s))
    core.run_cycles(cycles + 2)
    errors = core.trace()[before:, 1]
    # the first pair after the step still holds the old period
    return errors[1 + SKIP_PAIRS:cycles + 1]


def bandwidths(params):
    """Decay constant and bandwidth ratio at every lock point inside the window, both rates."""
    rows = []
    for fref in RATES:
        points = lock_points(params, fref)
        if not points:
            raise BenchError(f"no band locks {fref / 1e9:g} GHz inside the control window")
        if not any(held for _, _, held in points):
            raise BenchError(f"no lock point at {fref / 1e9:g} GHz that the loop can hold")
        for band, vctrl, held in points:
            tau = fit.decay_constant(step_response(params, fref, band, vctrl))
            rows.append((fref, band, vctrl, held, tau, fit.bandwidth_ratio(tau)))
    return rows


def drift_start(params, rates=DRIFT_SCAN_HZ):
    """(rate, band, cold, hot, threshold) of the drift run that must move the band: the input
    rate and band whose lock point crosses a drift threshold in the ramp by the largest margin
    on both sides, the cold lock point inside and the hot one beyond. The threshold is the 80%
    mark where the line slows with heat and the 20% mark where it speeds up, and the band must
    have a neighbour on that side. The search keeps a band near mid-window, so the run sets
    this band through the manual override and then hands it to the tracker."""
    table = LineTable(params)
    _, low, high, _ = monitors.thresholds(params, params.vdd)
    best, best_margin = None, -math.inf
    for rate in rates:
        for band in range(BANDS):
            cold = table.lock_vctrl(band, rate, DRIFT_FROM_C)
            hot = table.lock_vctrl(band, rate, DRIFT_TO_C)
            if cold is None or hot is None:
                continue
            if hot > cold and band > 0:
                margin, threshold = min(high - cold, hot - high), high
            elif hot < cold and band < BANDS - 1:
                margin, threshold = min(cold - low, low - hot), low
            else:
                continue
            if margin > best_margin:
                best, best_margin = (float(rate), band, cold, hot, float(threshold)), margin
    if best is None or best_margin < DRIFT_MARGIN_V:
        raise BenchError("no input rate from 2.4 to 4.0 GHz and band whose lock point crosses a drift threshold "
                         f"in the ramp by {DRIFT_MARGIN_V * 1e3:g} mV"
                         + (f" (best {best_margin * 1e3:.1f} mV)" if best else ""))
    return best


def largest_half_move(params):
    """Largest move of one half unit of one stage from the tables, over 20 to 80% of the
    window and every temperature row, s."""
    table = LineTable(params)
    low, high = window_volts(params, WINDOW_LOW), window_volts(params, WINDOW_HIGH)
    return max(float(table.half_moves(low, high, celsius).max()) for celsius in params.line_temps)


# ------------------------------------------------------------------------------
# RTL runs
# ------------------------------------------------------------------------------

def read_entries(path):
    """Run records of the cocotb module; both tests must have closed their records."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the run records {path}: {error.strerror}") from None
    entries, done = [], set()
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path} line {number} is not JSON") from None
        if not isinstance(entry, dict) or entry.get("kind") not in ("lock", "drift", "done"):
            raise BenchError(f"{path} line {number} is not a run record")
        if entry["kind"] == "done":
            done.add(entry.get("test"))
        else:
            entries.append(entry)
    missing = {"lock_from_reset", "drift"} - done
    if missing:
        raise BenchError(f"the RTL runs did not finish: {', '.join(sorted(missing))}")
    return entries


def run_rtl(folder, environment):
    return read_entries(rtlrun.run_module(folder, TEST_MODULE, ("HOYDA_MODEL_RESULTS", folder / "runs.jsonl"),
                                          environment))


def lock_figures(entries, fref):
    """Worst lock time (us), runs that never locked, and false locks, at one input rate.

    A run that never locks within the run limit counts at that limit, so its time still fails
    the row. A false lock is a run whose line spans zero or two periods once locked."""
    runs = [entry for entry in entries if entry["kind"] == "lock" and math.isclose(entry["fref_ghz"], fref / 1e9)]
    if not runs:
        raise BenchError(f"no lock runs at {fref / 1e9:g} GHz")
    times, missed, false = [], 0, 0
    for entry in runs:
        if not entry["locked"]:
            missed += 1
            times.append(RUN_LIMIT_US)
            continue
        times.append(entry["lock_time_s"] * 1e6)
        false += int(entry["periods"] != 1)
    worst = max(times)
    return {"runs": len(runs), "worst_us": worst, "missed": missed, "false": false,
            "bad_outputs": sum(entry["illegal_bands"] + entry["unknown_outputs"] for entry in runs)}


def drift_figures(entries, rates):
    runs = [entry for entry in entries if entry["kind"] == "drift"]
    if sorted(round(entry["fref_ghz"], 6) for entry in runs) != sorted(round(rate / 1e9, 6) for rate in rates):
        raise BenchError(f"drift runs at {[entry['fref_ghz'] for entry in runs]} GHz, not at "
                         f"{[rate / 1e9 for rate in rates]} GHz")
    return runs


def drift_peaks(runs, threshold_hz):
    """Largest phase error and largest tap error (ps) of the drift runs. A run that never
    locks counts 1000 ps, and so does the run at threshold_hz unless it made at least one
    whole band step, because a dead tracker would otherwise pass."""
    errors, taps = [], []
    for entry in runs:
        dead = math.isclose(entry["fref_ghz"], threshold_hz / 1e9) and entry.get("half_moves", 0) < STEP_MOVES
        if not entry["locked"] or dead:
            errors.append(1000.0)
            taps.append(1000.0)
        else:
            errors.append(entry["peak_error_s"] * 1e12)
            taps.append(entry["tap_error_s"] * 1e12)
    if not errors:
        raise BenchError("no drift runs")
    return max(errors), max(taps)


# ------------------------------------------------------------------------------
# Agreement: whole transistor deck against the model
# ------------------------------------------------------------------------------

def stepped_clock(period, step_at, step_s, tstop, duty=0.5, edge=20e-12):
    """fclk as a PWL source whose period grows by step_s from the rising edge at step_at on."""
    points, t = [], 0.0
    while t < tstop:
        high = duty * period
        points += [(t, 0.0), (t + edge, 1.0), (t + high, 1.0), (t + high + edge, 0.0)]
        t += period
        if t >= step_at:
            period = period + step_s if step_s else period
            step_s = 0.0
    text = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
    return f"vfclk fsrc 0 pwl({text})"


def step_edge(loop):
    """The input rising edge from which the period grows: AGREEMENT_LEAD cycles after the
    loop bench's release, on a whole cycle."""
    return (loop.start_cycles(AGREEMENT_RATE) + AGREEMENT_LEAD + 1) / AGREEMENT_RATE


def after_step(times, errors, step_at):
    """The errors of AGREEMENT_CYCLES reference edges, from the SKIP_PAIRS-th after the first
    edge that leaves the level before the step by half the step.

    The first response is found in the errors themselves, because the transistor corrector
    passes the step to rclk a cycle later than the model's does."""
    times, errors = np.asarray(times), np.asarray(errors)
    before = errors[(times < step_at) & (times > step_at - 8 / AGREEMENT_RATE)]
    if len(before) < 4:
        raise BenchError(f"only {len(before)} reference edges in the 8 periods before the step")
    moved = np.nonzero((times > step_at) & (np.abs(errors - np.median(before)) > 0.5 * STEP_S))[0]
    if not len(moved):
        raise BenchError("the phase error never answers the step")
    kept = errors[moved[0] + SKIP_PAIRS:]
    if len(kept) < AGREEMENT_CYCLES:
        raise BenchError(f"only {len(kept)} reference edges after the step")
    return kept[:AGREEMENT_CYCLES]


def matched_line(params, band, volts, rate=AGREEMENT_RATE, rounds=4):
    """The parameters with the line's delay table scaled so that the band spans one period at
    volts, the lock point of the line on transistors with the core's loads. The ring that the
    table comes from lacks those loads, and puts the lock a few ps away."""
    import dataclasses

    if not params.line_vctrl[0] < volts < params.line_vctrl[-1]:
        raise BenchError(f"{volts} V lies outside the line table")
    for _ in range(rounds):
        table = LineTable(params)
        lock = table.lock_vctrl(band, rate)
        if lock is None:
            raise BenchError(f"band {band} does not lock {rate / 1e9:g} GHz in the fitted model")
        scale = 1.0 + table.gain(band, lock) * (volts - lock) * rate
        if not 0.5 < scale < 2.0:
            raise BenchError(f"the line would need a delay scale of {scale:.3f} to lock at {volts:.4f} V")
        params = dataclasses.replace(params, line_delay=params.line_delay / scale)
    lock = LineTable(params).lock_vctrl(band, rate)
    if lock is None or abs(lock - volts) > 0.5e-3:
        raise BenchError(f"the scaled line locks at {lock} V, not at {volts:.4f} V")
    return params, lock


def transistor_step(folder, vdd, band, vctrl):
    """The loop bench's whole-core deck at 4.0 GHz: the pump group starts from its operating
    point with the clock stopped, vctrl from vctrl on C_loop with the preset off, the loop is
    released once the pump reference has settled, and the input period grows by STEP_S a few
    cycles later."""
    loop = loop_bench()
    period = 1.0 / AGREEMENT_RATE
    step_at = step_edge(loop)
    tstop = step_at + (AGREEMENT_CYCLES + SKIP_PAIRS + 4) * period
    state = loop.pump_state(vdd, vctrl, folder=folder)
    source = stepped_clock(period, step_at, STEP_S, tstop)
    body = loop.deck_body(AGREEMENT_RATE, band, 0.5, 0.5, tstop, AGREEMENT_STEP, vdd, fclk_source=source,
                          start_volts=vctrl, pump=state)
    fit.simulate(folder, "agreement", body, tstop, minutes=58)
    data = waves.read_wrdata(spice.run_folder(folder, "agreement") / "loop.dat")
    edges, errors = lockmeasure.phase_errors(data["time"], data["ref"], data["fb"], vdd / 2)
    return after_step(edges, errors, step_at), edges, errors


def model_step(params, band, vctrl):
    """The same run in the model, on the same timeline: corrector on from the start, preset
    off, vctrl on C_loop, the loop released half a cycle after the loop bench's start cycles
    and the period stepped at the same input edge. The pump reference starts with the clock
    as in the transistor deck."""
    loop = loop_bench()
    core = model.Core(params, fref_hz=AGREEMENT_RATE, enable_phase=0.5, record=True)
    core.vctrl = vctrl
    core.set_controls(dcc_en=1, loop_en=0, preset=0, stage_bands=(band,) * 8)
    core.run_cycles(loop.start_cycles(AGREEMENT_RATE))
    core.set_controls(loop_en=1)
    core.run_cycles(AGREEMENT_LEAD + 1)
    core.set_fref(1.0 / (1.0 / AGREEMENT_RATE + STEP_S))
    core.run_cycles(AGREEMENT_CYCLES + SKIP_PAIRS + 5)
    trace = core.trace()
    return after_step(trace[:, 0], trace[:, 1], step_edge(loop)), trace


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def fitted(folder):
    params = fit.fit_corner(folder / "fit")
    path = model.save(params, folder / "params.json")
    model.load(path)
    return params, path


def bench_model(folder, corner):
    params, path = fitted(folder)
    print(f"# model figures (edge-by-edge model fitted at {corner} by this run, RTL in Icarus)")
    cache = {"PYTHONPYCACHEPREFIX": str(folder / "pycache"), "NUMBA_CACHE_DIR": str(folder / "numba")}
    threshold_hz, threshold_band, cold, hot, threshold = drift_start(params)
    drift_rates = (*RATES, threshold_hz)
    entries = run_rtl(folder, {"HOYDA_MODEL_PARAMS": str(path), **cache,
                               "HOYDA_MODEL_DRIFT_START": f"{threshold_hz / 1e9:.6f}:{threshold_band}"})

    slow, fast = (lock_figures(entries, rate) for rate in RATES)
    drifts = drift_figures(entries, drift_rates)
    rows = bandwidths(params)
    move = largest_half_move(params)

    for fref, band, vctrl, held, tau, ratio in rows:
        place = 100 * (vctrl - 0.2) / (params.vdd - 0.4)
        print(f"# step {fref / 1e9:.1f} GHz band {band} at {vctrl:.3f} V ({place:.0f}% of the window): tau "
              f"{tau:.2f} cycles, bandwidth ratio {ratio:.4f}" + ("" if held else ", a point the tracker leaves"))
    print(f"# drift threshold run at {threshold_hz / 1e9:.3f} GHz from band {threshold_band}: lock point "
          f"{cold:.4f} V at {DRIFT_FROM_C:g} C and {hot:.4f} V at {DRIFT_TO_C:g} C, drift threshold {threshold:.4f} V")
    for entry in drifts:
        print(f"# drift {entry['fref_ghz']:.3f} GHz: locked {int(entry['locked'])}, band "
              f"{entry.get('band_start')} to {entry.get('band_end')}, {entry.get('half_moves')} half moves")
    ratios = [ratio for _, _, _, held, _, ratio in rows if held]
    print(f"lock_time_us = {slow['worst_us']:.4f}")
    print(f"lock_time_4g_us = {fast['worst_us']:.4f}")
    print(f"lock_runs = {slow['runs'] + fast['runs']}")
    print(f"lock_missed = {slow['missed'] + fast['missed']}")
    print(f"false_locks = {slow['false'] + fast['false']}")
    bad = sum(entry.get("illegal_bands", 0) + entry.get("unknown_outputs", 0) for entry in drifts)
    print(f"rtl_bad_outputs = {slow['bad_outputs'] + fast['bad_outputs'] + bad}")
    # a drift run that never locks counts as a drop as well
    unlocked = [entry for entry in drifts if not entry["locked"]]
    peak, tap_peak = drift_peaks(drifts, threshold_hz)
    print(f"drift_error_ps = {peak:.3f}")
    print(f"drift_tap_error_ps = {tap_peak:.3f}")
    print(f"lock_drops = {sum(entry['lock_drops'] for entry in drifts if entry['locked']) + len(unlocked)}")
    for entry in drifts:
        name = "threshold" if math.isclose(entry["fref_ghz"], threshold_hz / 1e9) else f"{entry['fref_ghz'] * 10:.0f}"
        if entry["locked"]:
            print(f"drift_error_{name}_ps = {entry['peak_error_s'] * 1e12:.3f}")
            print(f"drift_tap_error_{name}_ps = {entry['tap_error_s'] * 1e12:.3f}")
        print(f"drift_half_moves_{name} = {entry.get('half_moves', 0)}")
    print(f"drift_threshold_ghz = {threshold_hz / 1e9:.3f}")
    print(f"half_move_ps = {move * 1e12:.3f}")
    print(f"bw_ratio_min = {min(ratios):.5f}")
    print(f"bw_ratio_max = {max(ratios):.5f}")
    print(f"core_minutes = {spice.process_minutes():.3f}")


def bench_agreement(folder, corner):
    loop = loop_bench()
    params, _ = fitted(folder)
    vdd = params.vdd
    band = loop.PRESET_BAND[(corner, 4.0)]
    table = LineTable(params)
    vctrl = table.lock_vctrl(band, AGREEMENT_RATE)
    if vctrl is None:
        raise BenchError(f"band {band} does not lock 4.0 GHz in the fitted model at {corner}")
    # Each run starts at its own lock point, so that both decays start from the step alone:
    # the model's line lies a few ps from the transistor line with the core's loads.
    start, _, points = loop.transistor_lock_point(folder, AGREEMENT_RATE, band, vdd, vctrl, table.gain(band, vctrl))
    matched, matched_volts = matched_line(params, band, start)
    measured, _, _ = transistor_step(folder, vdd, band, start)
    modelled, _ = model_step(matched, band, matched_volts)
    tau_transistor = fit.decay_constant(measured)
    tau_model = fit.decay_constant(modelled)
    error = 100 * abs(tau_model - tau_transistor) / tau_transistor
    print(f"# agreement at {corner}, 4.0 GHz, band {band}, input period stepped by {STEP_S * 1e12:g} ps; model "
          f"figures against the schematic")
    print(f"# transistors released at {start:.4f} V, the lock point of the line on transistors with the core's "
          f"loads (" + ", ".join(f"{level:.4f} V: {error * 1e12:+.2f} ps" for level, error in points) + "); the "
          f"fitted line locks at {vctrl:.4f} V, and the model runs with its delay table scaled to lock at "
          f"{matched_volts:.4f} V")
    print("# transistor errors after the step (ps): " + " ".join(f"{value * 1e12:.2f}" for value in measured))
    print("# model errors after the step (ps):      " + " ".join(f"{value * 1e12:.2f}" for value in modelled))
    print(f"tau_model_cycles = {tau_model:.4f}")
    print(f"tau_transistor_cycles = {tau_transistor:.4f}")
    print(f"step_error_pct = {error:.3f}")
    print(f"core_minutes = {spice.process_minutes():.3f}")


def main():
    parser = argparse.ArgumentParser(description="model bench and agreement bench")
    parser.add_argument("bench", choices=("model", "agreement"))
    parser.add_argument("--folder", default=None, help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / arguments.bench).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = fit.corner_name()
    try:
        if arguments.bench == "model":
            bench_model(folder, corner)
        else:
            bench_agreement(folder, corner)
    except (BenchError, rtlrun.RtlError, fit.FitError, model.ParamsError, spice.SimulationError, waves.WaveformError,
            OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
