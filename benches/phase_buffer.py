# ------------------------------------------------------------------------------
# phase_buffer.py   phase buffer, wire and lane loads at one corner
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hoyda import spice, waves  # noqa: E402

FREF      = 4.0e9
STEP      = 0.25e-12
CYCLES    = 12
SKIP      = 4
DUTIES    = (0.40, 0.50, 0.60)
EDGES     = (6e-12, 20e-12, 40e-12)
OFFSET    = 0.010
SETTLED   = 0.05
LANES     = 4
PHASES    = 8

DEVICE = re.compile(r"(?im)^(n\S*)(\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+\b[^$;\n]*?)(\s*(?:\s\$|;).*)?$")


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _trace(time, volts, name):
    try:
        time = np.asarray(time, dtype=float)
        volts = np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"the {name} trace holds a value that is not a number") from None
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 3:
        raise MeasurementError(f"the {name} trace is not two flat lists of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementError(f"the {name} trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"the {name} trace has time that does not rise")
    return time, volts


def edge_delays(time, source, output, level, edge, start):
    """Delay from each source crossing of level after start to the next output crossing in the
    same direction, since the buffer does not invert."""
    time, source = _trace(time, source, "source")
    _, output = _trace(time, output, "output")
    launched = waves.crossings(time, source, level, edge)
    arrived = waves.crossings(time, output, level, edge)
    launched = launched[launched > start]
    if len(launched) < 2:
        raise MeasurementError(f"fewer than two {edge} source edges after {start:.3e} s")
    delays = []
    for moment in launched[:-1]:
        later = arrived[arrived > moment]
        if len(later) == 0:
            raise MeasurementError(f"the {edge} source edge at {moment:.4e} s reaches no output edge")
        delays.append(later[0] - moment)
    period = float(np.median(np.diff(launched)))
    delays = np.array(delays)
    if np.any(delays > period):
        raise MeasurementError(f"a {edge} output edge comes more than a period after its source edge")
    return delays


def half_period_extremes(time, volts, level, start):
    """Highest voltage of every high half and lowest of every low half after start, each half
    running between two crossings of level."""
    time, volts = _trace(time, volts, "output")
    rises = waves.crossings(time, volts, level, "rise")
    falls = waves.crossings(time, volts, level, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    if len(rises) < 2 or len(falls) < 2:
        raise MeasurementError(f"the output crosses {level:.3f} V fewer than twice each way after {start:.3e} s")
    highs, lows = [], []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            inside = (time > rise) & (time < after[0])
            highs.append(volts[inside].max() if inside.any() else level)
    for fall in falls:
        after = rises[rises > fall]
        if len(after):
            inside = (time > fall) & (time < after[0])
            lows.append(volts[inside].min() if inside.any() else level)
    if not highs or not lows:
        raise MeasurementError("no whole half period to judge the swing on")
    return np.array(highs), np.array(lows)


def duty_slope(duties, delays):
    """Least-squares delay change per percent of source duty, in the delays' unit."""
    try:
        duties = np.asarray(duties, dtype=float)
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("a duty or delay is not a number") from None
    if duties.ndim != 1 or duties.shape != delays.shape or len(duties) < 2:
        raise MeasurementError("duties and delays are not two lists of equal length, two or more")
    if not (np.all(np.isfinite(duties)) and np.all(np.isfinite(delays))):
        raise MeasurementError("a duty or delay is not finite")
    if np.ptp(duties) <= 0:
        raise MeasurementError("the duties do not differ")
    return float(np.polyfit(100 * duties, delays, 1)[0])


def root_sum_square(shifts):
    """Edge sigma of independent one-device shifts, each given as (shift, count)."""
    total = 0.0
    for shift, count in shifts:
        if not np.isfinite(shift) or count < 1 or int(count) != count:
            raise MeasurementError(f"shift {shift!r} with count {count!r} is not a device group")
        total += count * shift ** 2
    if total == 0.0 and not shifts:
        raise MeasurementError("no device shifts were given")
    return float(np.sqrt(total))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def buffer_devices(cells):
    """Device names of the phase_buffer subcircuit, in deck order."""
    found = spice.SUBCKT.finditer(cells)
    for match in found:
        if match[1].lower() == "phase_buffer":
            return [device[1] for device in DEVICE.finditer(match[0])]
    raise spice.SimulationError("the cells hold no phase_buffer")


def device_groups(devices):
    """Parallel lines grouped by name, the line letter dropped (Nn4a to Nn4m are group Nn4).
    Lines of one group are equal, so one offset run stands for each of them."""
    groups = {}
    for device in devices:
        match = re.fullmatch(r"(?i)(n[np]\d+)[a-z]?", device)
        if not match:
            raise MeasurementError(f"device {device!r} is not named as a buffer line")
        groups.setdefault(match[1], []).append(device)
    if not groups:
        raise MeasurementError("no devices to group")
    return groups


def offset_copy(cells, device, offset):
    """A copy of phase_buffer named phase_buffer_<device> with offset on that one device."""
    for match in spice.SUBCKT.finditer(cells):
        if match[1].lower() == "phase_buffer":
            text = re.sub(r"(?i)\bphase_buffer\b", f"phase_buffer_{device}", match[0])
            pattern = re.compile(rf"(?im)^({re.escape(device)}\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+\b[^$;\n]*?)(\s*(?:\s\$|;).*)?$")
            text, count = pattern.subn(lambda found: f"{found[1]} delvtrand={offset}{found[2] or ''}", text)
            if count != 1:
                raise spice.SimulationError(f"phase_buffer has no single device {device}")
            return text
    raise spice.SimulationError("the cells hold no phase_buffer")


def copy_lines(index, duty, edge, cell="phase_buffer"):
    """One tap source, buffer, wire and four lane loads, each with its own supply."""
    period = 1 / FREF
    ramp = edge / 0.8
    width = duty * period - ramp
    return [
        f"vin{index} in{index} 0 pulse(0 {{vdd}} {period:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e})",
        f"vbuf{index} vbuf{index} 0 {{vdd}}",
        f"vlane{index} vlane{index} 0 {{vdd}}",
        f"xb{index} in{index} near{index} vbuf{index} 0 {cell}",
        f"xw{index} near{index} far{index} 0 dist_wire",
        *(f"xl{index}{lane} far{index} vlane{index} 0 pi_load" for lane in "abcd"[:LANES]),
        f"cin{index} in{index} 0 {{0.15f*wscale}}",
        f"cnear{index} near{index} 0 {{0.15f*wscale}}",
    ]


def body(copies, tstop, data):
    lines = []
    for index, (duty, edge, cell) in enumerate(copies):
        lines += copy_lines(index, duty, edge, cell)
    vectors = " ".join(f"v(in{k}) v(far{k})" for k in range(len(copies)))
    start = (SKIP + 1) / FREF
    currents = [f"meas tran ibuf{k} avg i(vbuf{k}) from={start:.6e} to={tstop:.6e}" for k in range(len(copies))]
    currents += [f"meas tran ilane{k} avg i(vlane{k}) from={start:.6e} to={tstop:.6e}" for k in range(len(copies))]
    currents += [f"meas tran qin{k} integ i(vin{k}) from={start:.6e} to={start + 0.35 / FREF:.6e}" for k in range(len(copies))]
    return "\n".join([*lines, *spice.transient(data, vectors, tstop, STEP, currents)])


def simulate(name, copies, folder, extra=""):
    tstop = (CYCLES + 1) / FREF
    log = spice.run(name, extra + "\n" + body(copies, tstop, f"{name}.dat"), folder, tstop=tstop)
    wave = waves.read_wrdata(spice.run_folder(folder, name) / f"{name}.dat")
    return log, wave


def copy_figures(log, wave, index, vdd):
    start = SKIP / FREF
    time = wave["time"]
    source, far = wave[f"v(in{index})"], wave[f"v(far{index})"]
    rise = edge_delays(time, source, far, vdd / 2, "rise", start)
    fall = edge_delays(time, source, far, vdd / 2, "fall", start)
    highs, lows = half_period_extremes(time, far, vdd / 2, start)
    return {
        "rise_ps": 1e12 * float(rise.mean()),
        "fall_ps": 1e12 * float(fall.mean()),
        "high_least": float(highs.min()) / vdd,
        "low_greatest": float(lows.max()) / vdd,
        "buffer_uw": -1e6 * vdd * spice.measured(log, f"ibuf{index}"),
        "lane_uw": -1e6 * vdd * spice.measured(log, f"ilane{index}"),
        "input_ff": 1e15 * abs(spice.measured(log, f"qin{index}")) / vdd,
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_run(folder, corner, wscale, vdd):
    copies = [(duty, edge, "phase_buffer") for edge in EDGES for duty in DUTIES]
    log, wave = simulate(f"buffer_{corner}_w{wscale:g}", copies, folder)
    rows = []
    for index, (duty, edge, _) in enumerate(copies):
        rows.append({"duty": duty, "edge_ps": 1e12 * edge, **copy_figures(log, wave, index, vdd)})
    return rows


def device_run(folder, vdd, edge=20e-12):
    cells = spice.cells()
    groups = device_groups(buffer_devices(cells))
    devices = [members[0] for members in groups.values()]
    extra = "\n".join(offset_copy(cells, device, OFFSET) for device in devices)
    copies = [(0.5, edge, "phase_buffer")] + [(0.5, edge, f"phase_buffer_{device}") for device in devices]
    log, wave = simulate("buffer_devices", copies, folder, extra)
    nominal = copy_figures(log, wave, 0, vdd)
    shifts = {}
    for index, (group, members) in enumerate(groups.items(), start=1):
        figures = copy_figures(log, wave, index, vdd)
        shifts[group] = (len(members), figures["rise_ps"] - nominal["rise_ps"], figures["fall_ps"] - nominal["fall_ps"])
    return nominal, shifts


def report(rows, vdd):
    print(f"{'edge':>6} {'duty':>5} {'rise':>8} {'fall':>8} {'r-f':>6} {'high':>6} {'low':>6} {'buf uW':>7} {'lane uW':>7} {'Cin fF':>6}")
    for row in rows:
        print(f"{row['edge_ps']:6.1f} {100 * row['duty']:5.0f} {row['rise_ps']:8.3f} {row['fall_ps']:8.3f} "
              f"{row['rise_ps'] - row['fall_ps']:6.2f} {row['high_least']:6.3f} {row['low_greatest']:6.3f} "
              f"{row['buffer_uw']:7.2f} {row['lane_uw']:7.2f} {row['input_ff']:6.3f}")
    slopes = []
    for edge in sorted({row["edge_ps"] for row in rows}):
        group = [row for row in rows if row["edge_ps"] == edge]
        duties = [row["duty"] for row in group]
        for key in ("rise_ps", "fall_ps"):
            slopes.append(duty_slope(duties, [row[key] for row in group]))
            print(f"duty_slope_{key[:4]}_{edge:g}ps = {slopes[-1]:.4f} ps/%")
    settled = min(min(row["high_least"] for row in rows), min(1 - row["low_greatest"] for row in rows))
    print(f"worst_duty_slope = {waves.worst(slopes):.4f} ps/%")
    print(f"worst_rise_fall = {waves.worst([row['rise_ps'] - row['fall_ps'] for row in rows]):.3f} ps")
    print(f"least_swing = {settled:.4f} of vdd (limit {1 - SETTLED:.2f})")
    middle = [row for row in rows if row["duty"] == 0.5]
    print(f"eight_phase_mw = {PHASES * max(row['buffer_uw'] for row in middle) / 1000:.4f} "
          f"(lanes' own supply {PHASES * max(row['lane_uw'] for row in middle) / 1000:.4f})")


def main():
    parser = argparse.ArgumentParser(description="phase buffer with its wire and lane loads")
    parser.add_argument("--devices", action="store_true", help="one-device offset run instead")
    arguments = parser.parse_args()
    corner = os.environ.get("HOYDA_CORNER", "tt")
    vdd = spice.corner_value("vdd", spice.CORNERS[corner][1])
    wscale = spice.corner_value("wscale", 1.0)
    folder = spice.ROOT / "build" / "phase_buffer"
    if arguments.devices:
        nominal, shifts = device_run(folder, vdd)
        print(f"nominal rise {nominal['rise_ps']:.3f} ps fall {nominal['fall_ps']:.3f} ps")
        for group, (count, rise, fall) in shifts.items():
            print(f"{group:6s} {count:3d} rise {rise:+.4f} fall {fall:+.4f}")
        print(f"rss_rise = {root_sum_square([(rise, count) for count, rise, _ in shifts.values()]):.4f} ps")
        print(f"rss_fall = {root_sum_square([(fall, count) for count, _, fall in shifts.values()]):.4f} ps")
        return
    report(corner_run(folder, corner, wscale, vdd), vdd)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, waves.WaveformError) as error:
        print(f"phase_buffer: {error}", file=sys.stderr)
        sys.exit(1)
