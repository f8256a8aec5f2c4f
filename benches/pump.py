#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump.py   charge pump matching, current, reset width and balance
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hoyda import lockmeasure, spice, waves  # noqa: E402

SWEEP         = spice.parameters("pump_sweep")
DETECTOR      = spice.parameters("pump_detector")
RATE          = spice.parameters("pump_rate")
BALANCE       = spice.parameters("pump_balance")
POINTS        = int(SWEEP["points"])
PULSES        = int(DETECTOR["pulses"])
DELAYS        = tuple(BALANCE[f"fb_shift{k}"] for k in range(3))
FAST          = 4.0e9
SLOW          = 2.4e9
SETTLED       = 0.02


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_points(vdd, count=POINTS):
    """vctrl points spread evenly over 0.2 V to VDD - 0.2 V."""
    if count < 3 or count % 2 == 0:
        raise MeasurementError(f"the sweep needs an odd number of at least 3 points, not {count}")
    return list(np.linspace(0.2, vdd - 0.2, count))


def mismatch_pct(up, down):
    """|I_up - I_dn| over their mean, in percent, at each point."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.size == 0 or up.shape != down.shape:
        raise MeasurementError(f"{up.size} up and {down.size} down currents do not pair")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("a pump current is not a number")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("a pump current is zero or flows the wrong way")
    return 100 * np.abs(up - down) / ((up + down) / 2)


def worst_mismatch(up, down):
    """Largest mismatch over the window."""
    return float(np.max(mismatch_pct(up, down)))


def overlap(up_rises, up_falls, down_rises, down_falls):
    """Mean time that up and dn are both high, one pulse pair a cycle."""
    edges = [np.asarray(edge, dtype=float) for edge in (up_rises, up_falls, down_rises, down_falls)]
    if any(edge.size == 0 for edge in edges) or len({edge.size for edge in edges}) != 1:
        raise MeasurementError("the reset pulses do not pair up")
    if not all(np.all(np.isfinite(edge)) for edge in edges):
        raise MeasurementError("a reset pulse edge is not a number")
    up_rises, up_falls, down_rises, down_falls = edges
    widths = np.minimum(up_falls, down_falls) - np.maximum(up_rises, down_rises)
    if np.any(widths <= 0):
        raise MeasurementError("up and dn do not overlap at zero phase error")
    return float(np.mean(widths))


def balance(delays, drifts):
    """fb delay at which vctrl holds still, from a straight line through the drifts."""
    delays, drifts = np.asarray(delays, dtype=float), np.asarray(drifts, dtype=float)
    if delays.size < 2 or delays.shape != drifts.shape:
        raise MeasurementError(f"{delays.size} delays and {drifts.size} drifts do not pair")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(drifts))):
        raise MeasurementError("a vctrl drift is not a number")
    slope, offset = np.polyfit(delays, drifts, 1)
    if slope <= 0:
        raise MeasurementError("vctrl does not rise as fb comes later")
    return float(-offset / slope)


def settle_time(time, current, period, stop, tolerance=SETTLED, final_cycles=4):
    """Time from zero after which every cycle's mean current stays within tolerance of its mean
    over the last final_cycles cycles before stop. A current still moving by half the tolerance
    over those cycles has not settled."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasurementError("the current waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("the current waveform holds a value that is not finite")
    if stop > time[-1] or stop < (final_cycles + 1) * period:
        raise MeasurementError("the current waveform does not reach the end of the settling window")
    edges = np.arange(int(stop / period) + 1) * period
    try:
        means = lockmeasure.cycle_means(time, current, edges)
    except waves.WaveformError as error:
        raise MeasurementError(str(error)) from None
    final = float(np.mean(means[-final_cycles:]))
    if final == 0:
        raise MeasurementError("the current settles to zero")
    if abs(means[-1] - means[-final_cycles]) > tolerance / 2 * abs(final):
        raise MeasurementError("the current is still moving at the end of its window")
    settle = lockmeasure.settle_time(edges[:-1], (means - final) / final, 0.0, tolerance)
    if settle is None:
        raise MeasurementError("the current has not settled by the end of its window")
    return settle


def values(log, name, count):
    """name_0 .. name_{count-1} from a log."""
    return np.array([spice.measured(log, f"{name}_{k}") for k in range(count)])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="charge pump matching, current, reset width and balance")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on every deck's largest time step")
    arguments = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    fast, slow = 1 / FAST, 1 / SLOW
    scale = arguments.step_scale

    def run(name, defaults, tstop, fref):
        step = defaults["step"] * scale
        log, used = spice.run_stepped(name, lambda at: spice.deck(name, fref=fref, step=at), (step, step / 2),
                                      tstop=tstop)
        steps.append(used)
        return log

    steps = []
    warm, dwell = SWEEP["warm"], SWEEP["dwell"]
    log = run("pump_sweep", SWEEP, warm + POINTS * dwell, FAST)
    up = values(log, "iup", POINTS) * 1e6
    down = -values(log, "idn", POINTS) * 1e6
    spread = mismatch_pct(up, down)
    data = waves.read_wrdata(spice.run_folder(None, "pump_sweep") / "pump_sweep.dat")
    settle_fast = [settle_time(data["time"], data[name], fast, warm + dwell) for name in ("i(vcdown)", "i(vcup)")]

    log = run("pump_detector", DETECTOR, DETECTOR["warm"] + 8 * fast, FAST)
    edges = [values(log, name, PULSES) for name in ("uprise", "upfall", "dnrise", "dnfall")]
    reset = overlap(*edges) * 1e12
    power = -vdd * sum(spice.measured(log, name) for name in ("ipfd", "iref", "ipump")) * 1e6

    tstop = RATE["warm"] + RATE["dwell"]
    log = run("pump_rate", RATE, tstop, SLOW)
    slow_up = spice.measured(log, "iup_0") * 1e6
    slow_down = -spice.measured(log, "idn_0") * 1e6
    mismatch_pct([slow_up], [slow_down])
    data = waves.read_wrdata(spice.run_folder(None, "pump_rate") / "pump_rate.dat")
    settle_slow = [settle_time(data["time"], data[name], slow, tstop) for name in ("i(vcdown)", "i(vcup)")]

    settle, tstop = BALANCE["settle"], BALANCE["settle"] + BALANCE["hold"]
    log = run("pump_balance", BALANCE, tstop, FAST)
    cycles = (tstop - fast - settle) / fast
    drifts = (values(log, "vend", len(DELAYS)) - values(log, "vstart", len(DELAYS))) / cycles
    zero = balance(DELAYS, drifts) * 1e12

    # Every measure starts after the warm-up, the balance run after its release.
    latest = max(*settle_fast, *settle_slow)
    if latest > min(warm, BALANCE["release"]):
        raise MeasurementError(f"the pump current settles after {latest * 1e9:.2f} ns, later than the first measure")

    print(f"# pump at {corner}, reference at 4.0 GHz, vctrl held, no mismatch")
    print("#   vctrl V    up uA    dn uA   mismatch %")
    for volts, current_up, current_down, error in zip(window_points(vdd), up, down, spread):
        print(f"#   {volts:7.3f} {current_up:8.3f} {current_down:8.3f} {error:10.2f}")
    middle = POINTS // 2
    print(f"mismatch_pct = {worst_mismatch(up, down):.3f}")
    print(f"iup_ua = {up[middle]:.3f}")
    print(f"idn_ua = {down[middle]:.3f}")
    print(f"icp_ua_24 = {(slow_up + slow_down) / 2:.3f}")
    print(f"reference_settle_ns = {settle_fast[0] * 1e9:.2f}")
    print(f"reference_settle_24_ns = {settle_slow[0] * 1e9:.2f}")
    print(f"up_settle_ns = {settle_fast[1] * 1e9:.2f}")
    print(f"up_settle_24_ns = {settle_slow[1] * 1e9:.2f}")
    print(f"reset_ps = {reset:.2f}")
    print(f"power_uw = {power:.2f}")
    print("#   fb delay ps   vctrl drift mV a cycle, from mid-window on C_loop")
    for delay, drift in zip(DELAYS, drifts):
        print(f"#   {delay * 1e12:11.1f} {drift * 1e3:12.4f}")
    print(f"balance_ps = {zero:.2f}")
    print("# largest time steps that ran, ps: " + " ".join(f"{step * 1e12:g}" for step in steps))
    print(f"core_minutes = {spice.core_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
