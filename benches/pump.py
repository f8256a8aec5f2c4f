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

POINTS        = 7
WARM          = 6e-9       # pump current within 2% of its end by 4.75 ns at ss
DWELL         = 3e-9
AVERAGE       = 1e-9       # four periods at 4.0 GHz, so the switched-capacitor ripple averages out
EDGE          = 20e-12
PULSES        = 4
DELAYS        = (-2e-12, 0.0, 2e-12)
RELEASE       = WARM
SETTLE        = WARM + 1e-9
HOLD          = 6e-9
SWEEP_STEP    = 2e-12
DETECTOR_STEP = 1e-12
BALANCE_STEP  = 2e-12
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
# Decks
# ------------------------------------------------------------------------------

def clock(name, node, period, delay=10e-12):
    return "\n".join([
        f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4g} {EDGE:.4g} {EDGE:.4g} "
        f"{period / 2 - EDGE:.6g} {period:.6g})",
        f"r{name} {name}_src {node} 200",
    ])


def pump_pair(vctrl_source):
    """Two pumps on one reference, one with up alone and one with dn alone.

    The switch drivers invert, and the idle pair gets both of its inputs at the level that
    opens both switches, so it neither pumps nor steers into the replica node.
    """
    return "\n".join([
        "vhigh high 0 {vdd}",
        "vlow  low  0 0",
        "xupalone high low high high ibias low vcup   vdd 0 charge_pump",
        "xdnalone low  low high low  ibias low vcdown vdd 0 charge_pump",
        f"vcup   vcup   0 {vctrl_source}",
        f"vcdown vcdown 0 {vctrl_source}",
    ])


def control(measures, waves_out=None):
    """Control block: run, the measures, the waveforms, then the end markers."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "run", *measures]
    if waves_out:
        lines.append(f"wrdata {waves_out}")
    return lines + ["let tend = time[length(time)-1]", "print tend", "echo run_complete", ".endc"]


def sweep_deck(vdd, period, step=SWEEP_STEP):
    """Up and down currents over the window with vctrl held, the reference clock starting at zero."""
    points = window_points(vdd)
    schedule = [f"0 {points[0]:.4f}"]
    measures = []
    for k, volts in enumerate(points):
        start = 0 if k == 0 else WARM + k * DWELL
        stop = WARM + (k + 1) * DWELL
        if k:
            schedule.append(f"{start + 0.1e-9:.4e} {volts:.4f}")
        schedule.append(f"{stop:.4e} {volts:.4f}")
        measures.append(f"meas tran iup_{k} avg i(vcup) from={stop - AVERAGE:.4e} to={stop:.4e}")
        measures.append(f"meas tran idn_{k} avg i(vcdown) from={stop - AVERAGE:.4e} to={stop:.4e}")
    tstop = WARM + POINTS * DWELL
    body = "\n".join([
        "* ------------------------------------------------------------------------------",
        "* Sweep at the reference rate",
        "* ------------------------------------------------------------------------------",
        "vdd    vdd    0 {vdd}",
        clock("rclk", "rclk", period),
        "xref rclk ibias vdd 0 pump_reference",
        pump_pair("pwl(" + " ".join(schedule) + ")"),
        ".options method=trap",
        f".tran {step / 2:.3g} {tstop:.4e} 0 {step:.3g}",
        *control(measures, "pump_sweep.dat i(vcup) i(vcdown)"),
    ])
    return body, tstop


def detector_deck(vdd, period, step=DETECTOR_STEP):
    """PFD and pump at zero phase error, for the reset width and the power."""
    tstop = WARM + 8 * period
    level = vdd / 2
    measures = []
    for k in range(PULSES):
        # Each count starts half a period after a reference edge, between pulses.
        after = WARM + (k + 2) * period + period / 2
        for signal in ("up", "dn"):
            measures.append(f"meas tran {signal}rise_{k} when v({signal})={level:.4f} rise=1 td={after:.5e}")
            measures.append(f"meas tran {signal}fall_{k} when v({signal})={level:.4f} fall=1 td={after:.5e}")
    window = f"from={tstop - 8 * period:.5e} to={tstop:.5e}"
    measures += [f"meas tran ipfd avg i(vddpfd) {window}",
                 f"meas tran iref avg i(vddref) {window}",
                 f"meas tran ipump avg i(vddpump) {window}"]
    body = "\n".join([
        "* ------------------------------------------------------------------------------",
        "* PFD at zero phase error into a pump on a held vctrl",
        "* ------------------------------------------------------------------------------",
        "vddref vddref 0 {vdd}",
        "vddpfd vddpfd 0 {vdd}",
        "vddpump vddpump 0 {vdd}",
        "vlow  low  0 0",
        clock("rclk", "rclk", period),
        "xref rclk ibias vddref 0 pump_reference",
        clock("ref", "ref", period),
        clock("fb", "fb", period),
        "ren enable_src en 200",
        "ven enable_src 0 {vdd}",
        "xpfd ref fb en up upb dn dnb vddpfd 0 pfd",
        "xpump up upb dn dnb ibias low vcloop vddpump 0 charge_pump",
        f"vcloop vcloop 0 {vdd / 2:.4f}",
        ".options method=trap",
        f".tran {step / 2:.3g} {tstop:.4e} 0 {step:.3g}",
        *control(measures),
    ])
    return body, tstop


def rate_deck(vdd, period, step=SWEEP_STEP):
    tstop = WARM + DWELL
    window = f"from={tstop - 4 * period:.5e} to={tstop:.5e}"
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        clock("rclk", "rclk", period),
        "xref rclk ibias vdd 0 pump_reference",
        pump_pair(f"{vdd / 2:.4f}"),
        ".options method=trap",
        f".tran {step / 2:.3g} {tstop:.4e} 0 {step:.3g}",
        *control([f"meas tran iup_0 avg i(vcup) {window}", f"meas tran idn_0 avg i(vcdown) {window}"],
                 "pump_rate.dat i(vcup) i(vcdown)"),
    ])
    return body, tstop


def balance_deck(vdd, period, step=BALANCE_STEP):
    """PFD, reference and pump at a few fb delays, vctrl on C_loop after a preset.

    Each pump keeps its own reference, because the switching of three pumps on one reference
    moved the balance by 0.1 ps."""
    tstop = SETTLE + HOLD
    lines = [
        "vdd    vdd    0 {vdd}",
        "ven enable_src 0 {vdd}",
        f"vpre preset 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + EDGE:.4e} 0)",
    ]
    measures = []
    for k, delay in enumerate(DELAYS):
        lines += [
            clock(f"rclk{k}", f"rclk{k}", period),
            clock(f"ref{k}", f"ref{k}", period),
            clock(f"fb{k}", f"fb{k}", period, delay=10e-12 + delay),
            # each input carries one phase buffer output in the core
            f"cref{k} ref{k} 0 2f",
            f"cfb{k}  fb{k}  0 2f",
            f"ren{k} enable_src en{k} 200",
            f"xref{k} rclk{k} ibias{k} vdd 0 pump_reference",
            f"xpfd{k} ref{k} fb{k} en{k} up{k} upb{k} dn{k} dnb{k} vdd 0 pfd",
            f"xpump{k} up{k} upb{k} dn{k} dnb{k} ibias{k} preset vc{k} vdd 0 charge_pump",
        ]
        measures += [
            f"meas tran vstart_{k} avg v(vc{k}) from={SETTLE:.5e} to={SETTLE + period:.5e}",
            f"meas tran vend_{k} avg v(vc{k}) from={tstop - period:.5e} to={tstop:.5e}",
        ]
    body = "\n".join([
        "* ------------------------------------------------------------------------------",
        "* Balance of PFD and pump near zero phase error",
        "* ------------------------------------------------------------------------------",
        *lines,
        # The operating point of three loops needs a shunt on every node, of 10 Gohm at SS,
        # -40 C and 0.665 V, where 1 Tohm does not converge. It takes under 2e-20 C a cycle from
        # C_loop and moves the balance by under 0.01 ps at tt, ss and ff.
        ".options method=trap rshunt=1e10",
        f".tran {step:.3g} {tstop:.4e} 0 {step:.3g}",
        *control(measures),
    ])
    return body, tstop


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="charge pump matching, current, reset width and balance")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on every deck's largest time step")
    arguments = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    fast, slow = 1 / 4.0e9, 1 / 2.4e9
    scale = arguments.step_scale

    used = []
    _, tstop = sweep_deck(vdd, fast)
    log, step = spice.run_stepped("pump_sweep", lambda at: sweep_deck(vdd, fast, at)[0],
                                  (SWEEP_STEP * scale, SWEEP_STEP * scale / 2), tstop=tstop)
    used.append(step)
    up = values(log, "iup", POINTS) * 1e6
    down = -values(log, "idn", POINTS) * 1e6
    spread = mismatch_pct(up, down)
    data = waves.read_wrdata(spice.run_folder(None, "pump_sweep") / "pump_sweep.dat")
    settle_fast = [settle_time(data["time"], data[name], fast, WARM + DWELL) for name in ("i(vcdown)", "i(vcup)")]

    _, tstop = detector_deck(vdd, fast)
    log, step = spice.run_stepped("pump_detector", lambda at: detector_deck(vdd, fast, at)[0],
                                  (DETECTOR_STEP * scale, DETECTOR_STEP * scale / 2), tstop=tstop)
    used.append(step)
    edges = [values(log, name, PULSES) for name in ("uprise", "upfall", "dnrise", "dnfall")]
    reset = overlap(*edges) * 1e12
    power = -vdd * sum(spice.measured(log, name) for name in ("ipfd", "iref", "ipump")) * 1e6

    _, tstop = rate_deck(vdd, slow)
    log, step = spice.run_stepped("pump_rate", lambda at: rate_deck(vdd, slow, at)[0],
                                  (SWEEP_STEP * scale, SWEEP_STEP * scale / 2), tstop=tstop)
    used.append(step)
    slow_up = spice.measured(log, "iup_0") * 1e6
    slow_down = -spice.measured(log, "idn_0") * 1e6
    mismatch_pct([slow_up], [slow_down])
    data = waves.read_wrdata(spice.run_folder(None, "pump_rate") / "pump_rate.dat")
    settle_slow = [settle_time(data["time"], data[name], slow, tstop) for name in ("i(vcdown)", "i(vcup)")]

    _, tstop = balance_deck(vdd, fast)
    log, step = spice.run_stepped("pump_balance", lambda at: balance_deck(vdd, fast, at)[0],
                                  (BALANCE_STEP * scale, BALANCE_STEP * scale / 2), tstop=tstop)
    used.append(step)
    cycles = (tstop - fast - SETTLE) / fast
    drifts = (values(log, "vend", len(DELAYS)) - values(log, "vstart", len(DELAYS))) / cycles
    zero = balance(DELAYS, drifts) * 1e12

    # Every measure starts after WARM, the balance run after RELEASE.
    latest = max(*settle_fast, *settle_slow)
    if latest > min(WARM, RELEASE):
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
    print("# largest time steps that ran, ps: " + " ".join(f"{step * 1e12:g}" for step in used))
    print(f"core_minutes = {spice.core_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
