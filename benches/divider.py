# ------------------------------------------------------------------------------
# divider.py   divide-by-8 count and clock-loss detector
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hoyda import spice, waves  # noqa: E402

RATIO = 8
TOLERANCE = 0.25
CYCLES = int(spice.parameters("divider")["cycles"])
STEP = spice.parameters("divider")["step"]
SETTLE = 2e-9
LOSS_LIMIT = 10e-9


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Edge counting
# ------------------------------------------------------------------------------

def edge_list(edges, name):
    """Edge times as a finite, strictly rising array."""
    if edges is None:
        raise MeasurementError(f"no {name} edges were given")
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"the {name} edges hold a value that is not a number") from None
    if edges.ndim != 1:
        raise MeasurementError(f"the {name} edges are not a flat list")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"the {name} edges hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"the {name} edges do not rise in time")
    return edges


def count_errors(clock_rises, divided_rises, ratio=RATIO, tolerance=TOLERANCE):
    """Output periods after the first two output edges that are not ratio input periods.

    A period counts as right within tolerance input periods. Output edges missing after the
    last one seen, while the clock still ran, count as one error for each missing period.
    """
    clock_rises = edge_list(clock_rises, "clock")
    divided_rises = edge_list(divided_rises, "divided")
    if len(clock_rises) < 4 * ratio:
        raise MeasurementError(f"{len(clock_rises)} clock edges are too few to judge a divide-by-{ratio}")
    period = float(np.median(np.diff(clock_rises)))
    expected = ratio * period

    judged = np.diff(divided_rises[2:])
    wrong = int(np.sum(np.abs(judged - expected) > tolerance * period))

    last = divided_rises[-1] if len(divided_rises) else clock_rises[0]
    silent = clock_rises[-1] - last - tolerance * period
    missing = max(0, int(np.floor(silent / expected)))
    return wrong + missing


# ------------------------------------------------------------------------------
# Clock loss
# ------------------------------------------------------------------------------

def loss_figures(time, lost, level, start, stop, settle=SETTLE, limit=LOSS_LIMIT):
    """Judge the clock-loss flag: low from settle after start until stop, high within limit after.
    The run may end once the flag has risen; without a rise it must last until the limit.

    Returns (ok, rise, fall): the flag's first rise after stop and its last fall before
    start + settle, each measured from its reference edge, or nan where there is none.
    """
    try:
        time = np.asarray(time, dtype=float)
        lost = np.asarray(lost, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the clock-loss waveform holds a value that is not a number") from None
    if time.ndim != 1 or time.shape != lost.shape or len(time) < 2:
        raise MeasurementError("the clock-loss waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(lost))):
        raise MeasurementError("the clock-loss waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the clock-loss waveform has time running backwards")
    if not time[0] <= start < stop:
        raise MeasurementError("the clock-loss run does not span the clock")

    running = (time >= start + settle) & (time <= stop)
    if not np.any(running):
        raise MeasurementError("the clock ran for less than the settling time")
    quiet = bool(np.all(lost[running] < level))

    rises = waves.crossings(time, lost, level, "rise")
    after = rises[rises > stop]
    if len(after) == 0 and time[-1] < stop + limit:
        raise MeasurementError("the clock-loss run ends before the flag rises or the limit passes")
    rise = float(after[0] - stop) if len(after) else float("nan")
    falls = waves.crossings(time, lost, level, "fall")
    before = falls[falls <= start + settle]
    fall = float(before[-1] - start) if len(before) else float("nan")
    ok = quiet and len(after) > 0 and rise <= limit
    return ok, rise, fall


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="divide-by-8 count and clock-loss detector")
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on the largest time step")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "divider")
    corner = spice.CORNERS[os.environ.get("HOYDA_CORNER", "tt")]
    vdd = spice.corner_value("vdd", corner[1])
    fref = spice.corner_value("fref_ghz", 4.0) * 1e9

    began = clock.time()
    step = STEP * arguments.step_scale
    try:
        log, step = spice.run_stepped("divider", lambda at: spice.deck("divider", fref=fref, step=at),
                                      (step, step / 2), folder=folder, minutes=20)
        data = waves.read_wrdata(spice.run_folder(folder, "divider") / "divider.dat")
        time = data["time"]
        clock_rises = waves.crossings(time, data["v(clk)"], vdd / 2, "rise")
        clock_falls = waves.crossings(time, data["v(clk)"], vdd / 2, "fall")
        divided_rises = waves.crossings(time, data["v(div8)"], vdd / 2, "rise")
        if len(clock_rises) != CYCLES or len(clock_falls) != CYCLES:
            raise MeasurementError(f"the clock shows {len(clock_rises)} rising edges, not {CYCLES}")
        errors = count_errors(clock_rises, divided_rises)
        stop = max(clock_rises[-1], clock_falls[-1])
        ok, rise, fall = loss_figures(time, data["v(lost)"], vdd / 2, clock_rises[0], stop)
        power = -spice.measured(log, "divider_current") * vdd
    except (spice.SimulationError, waves.WaveformError, MeasurementError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    print(f"output_periods = {max(0, len(divided_rises) - 3)}")
    print(f"count_errors = {errors}")
    print(f"divider_power_mw = {power * 1e3:.5f}")
    print(f"clock_loss_ok = {int(ok)}")
    print(f"lost_rise_ns = {rise * 1e9:.3f}")
    print(f"lost_fall_ns = {fall * 1e9:.3f}")
    print(f"bench_seconds = {clock.time() - began:.0f}")
    print(f"time_step_ps = {step * 1e12:g}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
