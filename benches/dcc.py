#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dcc.py   corrected duty of the DCC-ASMD over input duty and mismatch, and its restart
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hoyda import spice, waves  # noqa: E402

DECK = spice.parameters("dcc")
DUTIES = (40, 50, 60)
SEEDS = tuple(range(1, 9))
FINDERS = ("rise_odd", "rise_even", "fall_odd", "fall_even")
EDGE = DECK["edge"]
SUPPLY_RAMP = DECK["supply_ramp"]
SOURCE_OHMS = int(DECK["source_ohms"])
FIRST_EDGE = DECK["first_edge"]
ENABLE_CYCLES = DECK["enable_cycles"]
RUN_CYCLES = DECK["run_cycles"]
SKIP_EDGES = 3
MIN_CYCLES = 4
STEP = DECK["step"]
WORKERS = 2
OFFSET_VOLTS = 0.010

# restart runs: 40% input, no mismatch, the clock stopped held high or held low, or the supply
# ramped with the clock running, judged over the cycles from 2 ns to 6 ns after the clock
# returns or the supply is up, against the input period and 50% duty
RESTARTS = ("stop_high", "stop_low", "powerup")
RESTART_DUTY = 40
RESTART_RUNNING = 12          # input periods before the stop
RESTART_STOP = 20e-9          # length of the stop
RESTART_RAMP = 20e-9          # supply ramp of the power-up
RESTART_SETTLE = 2e-9         # from the return or the supply's top to the first judged cycle
RESTART_JUDGED = 4e-9         # judged span
RESTART_LEAST = 4           # fewest whole cycles in the judged span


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


def finder_edges(data, vdd, start, period):
    """rclk edges after start, each given to the edge finder whose fire pulse rose last before it.
    The rise finders own the rising edges and the fall finders the falling ones."""
    level = vdd / 2
    time = data["time"]
    owned = {}
    for edge, finders in (("rise", FINDERS[:2]), ("fall", FINDERS[2:])):
        missing = [name for name in finders if f"v(xdcc.{name})" not in data]
        if missing:
            raise waves.WaveformError(f"the run lacks the fire pulse of {', '.join(missing)}")
        fires = {name: waves.crossings(time, data[f"v(xdcc.{name})"], level, "rise") for name in finders}
        outputs = waves.crossings(time, data["v(rclk)"], level, edge)
        owned.update({name: [] for name in finders})
        for output in outputs[outputs >= start]:
            latest = {name: times[times < output][-1] for name, times in fires.items() if np.any(times < output)}
            if not latest:
                raise waves.WaveformError(f"an rclk {edge} edge at {output:.4e} s follows no fire pulse")
            name = max(latest, key=latest.get)
            if output - latest[name] > period / 2:
                raise waves.WaveformError(f"the rclk {edge} edge at {output:.4e} s is too far from its fire pulse")
            owned[name].append(output)
    return {name: np.array(times) for name, times in owned.items()}


def finder_shifts(data, reference, vdd, start, period):
    """Mean shift of each edge finder's rclk edges from the same finder's edges in a reference run."""
    ours = finder_edges(data, vdd, start, period)
    theirs = finder_edges(reference, vdd, start, period)
    shifts = {}
    for name in FINDERS:
        count = min(len(ours[name]), len(theirs[name]))
        if count < 1:
            raise waves.WaveformError(f"edge finder {name} made no rclk edge to compare")
        offsets = ours[name][:count] - theirs[name][:count]
        if np.any(np.abs(offsets) > 0.1 * period):
            raise waves.WaveformError(f"an rclk edge of {name} has no partner in the reference run")
        shifts[name] = float(np.mean(offsets))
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
# One-device offsets
# ------------------------------------------------------------------------------

SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*")
DEVICE = re.compile(r"(?i)^(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)([^$;\n]*)")


def subcircuits(text):
    """Subcircuit texts by lower-case name."""
    return {match[1].lower(): match[0] for match in SUBCKT.finditer(text)}


def statements(text):
    """Netlist statements with their continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [line for line in joined.splitlines() if line.strip() and not line.startswith("*")]


def instances(subckt_text, known):
    """(instance name, subcircuit name) for each instance of a known subcircuit."""
    found = []
    for line in statements(subckt_text):
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1].lower() in known:
                found.append((words[0], names[-1].lower()))
    return found


def device_groups(subckts, top, path=()):
    """Like devices, grouped where they share all four terminals, model and size: (instance path,
    subcircuit, device names), walking the hierarchy below the subcircuit top."""
    groups, seen = [], {}
    for line in statements(subckts[top]):
        match = DEVICE.match(line)
        if match:
            key = tuple(word.lower() for word in match.groups()[1:6]) + (" ".join(match[7].split()).lower(),)
            if key in seen:
                seen[key].append(match[1])
            else:
                seen[key] = [match[1]]
                groups.append((path, top, seen[key]))
    for name, child in instances(subckts[top], subckts):
        groups += device_groups(subckts, child, path + (name,))
    return groups


def offset_devices(text, devices, volts):
    """The subcircuit text with a fixed threshold offset on the named devices."""
    wanted = {name.lower() for name in devices}
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)^(n\S*)(\s[^$;\n]*?)(\s*(?:\s\$|;).*)?$", line)
        if match and match[1].lower() in wanted:
            line = f"{match[1]}{match[2]} delvtrand={volts:g}{match[3] or ''}"
            wanted.discard(match[1].lower())
        lines.append(line)
    if wanted:
        raise ValueError(f"devices {', '.join(sorted(wanted))} are not in the subcircuit")
    return "\n".join(lines)


def probe_copies(subckts, top, path, devices, volts, tag):
    """Renamed copies of the subcircuits from top down the instance path, the last one with the
    offset devices. Returns the copies' text and the new name of top."""
    copies, names, current = [], [], top
    for level in range(len(path) + 1):
        names.append(f"{current}_{tag}{level}")
        text = subckts[current]
        text = re.sub(rf"(?i)^(\.subckt\s+){re.escape(current)}\b", rf"\g<1>{names[-1]}", text, count=1)
        text = re.sub(rf"(?i)^(\.ends)\b.*$", rf"\g<1> {names[-1]}", text, count=1, flags=re.M)
        if level < len(path):
            child = dict((name.lower(), sub) for name, sub in instances(text, subckts))[path[level].lower()]
            pattern = rf"(?im)^({re.escape(path[level])}\s(?:[^\n]|\n\+)*?\s){re.escape(child)}(\s*(?:\$.*)?)$"
            text, count = re.subn(pattern, rf"\g<1>{child}_{tag}{level + 1}\g<2>", text, count=1)
            if count != 1:
                raise ValueError(f"instance {path[level]} not found in {current}")
            current = child
        else:
            text = offset_devices(text, devices, volts)
        copies.append(text)
    return "\n".join(copies), names[0]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def on_copies(body, copies, corrector, buffer):
    """The deck body with the buffer and corrector instances on renamed copies of their
    subcircuits, and the copies added."""
    for instance, name, copy in (("xinbuf", "inbuf", buffer), ("xdcc", "dcc_asmd", corrector)):
        body, count = re.subn(rf"(?im)^({instance}\s.*\s){name}[ \t]*$", rf"\g<1>{copy}", body)
        if count != 1:
            raise ValueError(f"the deck has no instance {instance} of {name}")
    return body + "\n" + copies


def simulate(name, fref, duty, seed, step=STEP, extra="", corrector="dcc_asmd", buffer="inbuf"):
    tstop = FIRST_EDGE + RUN_CYCLES / fref
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "dcc")
    deck = spice.deck("dcc", fref=fref, duty=duty, step=step)
    if extra:
        deck = on_copies(deck, extra, corrector, buffer)
    spice.run(name, deck, folder=folder, seed=seed, tstop=tstop, minutes=20)
    return read_run(spice.run_folder(folder, name) / "dcc.dat")


def restart_timing(mode, fref, duty=RESTART_DUTY):
    """Deck parameters, the first judged time and the end of a restart run. A stop starts in the
    middle of the high or low phase and lasts whole periods, so fclk returns in its own phase."""
    period = 1 / fref
    if mode == "powerup":
        judged = RESTART_RAMP + RESTART_SETTLE
        return {"supply_ramp": RESTART_RAMP}, judged, judged + RESTART_JUDGED
    if mode not in ("stop_high", "stop_low"):
        raise ValueError(f"restart mode {mode!r} is not one of {', '.join(RESTARTS)}")
    high = duty / 100 * period
    held = mode == "stop_high"
    start = RESTART_RUNNING * period + (high / 2 if held else (high + period) / 2)
    length = round(RESTART_STOP / period) * period
    judged = start + length + RESTART_SETTLE
    return {"stop_at": start, "stop_len": length, "held": int(held)}, judged, judged + RESTART_JUDGED


def simulate_restart(mode, fref, step=STEP):
    """One restart run without mismatch; its waveforms and the first judged time."""
    values, judged, tstop = restart_timing(mode, fref)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "dcc")
    deck = spice.deck("dcc_restart", fref=fref, duty=RESTART_DUTY, step=step, tstop=tstop, **values)
    name = f"dcc_restart_{mode}"
    spice.run(name, deck, folder=folder, tstop=tstop, minutes=30)
    data = waves.read_wrdata(spice.run_folder(folder, name) / "dcc_restart.dat")
    if "v(rclk)" not in data:
        raise waves.WaveformError(f"restart run {mode} wrote no rclk")
    return data, judged


def restart_figures(data, vdd, judged, period, least=RESTART_LEAST):
    """Largest |period - input period| and largest |duty - 50%| of rclk's whole cycles that
    start at or after judged, with the least and greatest of each."""
    rises, duties = waves.high_fractions(data["time"], data["v(rclk)"], vdd / 2)
    every = waves.crossings(data["time"], data["v(rclk)"], vdd / 2, "rise")
    periods = np.diff(every)[: len(rises)]
    chosen = rises >= judged
    if np.count_nonzero(chosen) < least:
        raise waves.WaveformError(f"rclk has {np.count_nonzero(chosen)} whole cycles in the judged span, "
                                  f"fewer than {least}")
    periods, duties = periods[chosen], 100 * duties[chosen]
    return {
        "period_error_ps": float(np.max(np.abs(periods - period))) * 1e12,
        "duty_error_pct": float(np.max(np.abs(duties - 50))),
        "period_least_ps": float(np.min(periods)) * 1e12,
        "period_greatest_ps": float(np.max(periods)) * 1e12,
        "duty_least_pct": float(np.min(duties)),
        "duty_greatest_pct": float(np.max(duties)),
        "cycles": int(np.count_nonzero(chosen)),
    }


def core_minutes():
    """CPU time of every finished ngspice run of this process, in core-minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# ------------------------------------------------------------------------------
# Sensitivity mode
# ------------------------------------------------------------------------------

def sensitivity(fref, duties, finders, step, workers, only=None):
    """Edge shift of each finder for a +10 mV threshold offset on one group of like devices."""
    vdd = spice.corner_value("vdd", spice.CORNERS[os.environ.get("HOYDA_CORNER", "tt")][1])
    period = 1 / fref
    subckts = subcircuits(spice.cells())
    chosen = {f"x{finder}" for finder in finders}
    groups = [(("xinbuf",) + path, sub, devices) for path, sub, devices in device_groups(subckts, "inbuf")]
    for path, sub, devices in device_groups(subckts, "dcc_asmd"):
        finder = path[0].lower() if path else ""
        if finder.startswith(("xrise", "xfall")) and finder not in chosen:
            continue
        groups.append((("xdcc",) + path, sub, devices))
    if only:
        groups = [group for group in groups if re.search(only, ".".join(group[0] + (group[2][0],)), re.I)]

    def one(job):
        duty, index = job
        if index is None:
            return simulate(f"sens_in{duty}_none", fref, duty, None, step)
        path, _, devices = groups[index]
        top = "inbuf" if path[0] == "xinbuf" else "dcc_asmd"
        copies, name = probe_copies(subckts, top, path[1:], devices, OFFSET_VOLTS, f"s{index}_")
        kind = {"corrector": name} if top == "dcc_asmd" else {"buffer": name}
        return simulate(f"sens_in{duty}_{index}", fref, duty, None, step, copies, **kind)

    jobs = [(duty, index) for duty in duties for index in [None] + list(range(len(groups)))]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: _guarded(one, job), jobs)))
    failures = [job for job, run in runs.items() if isinstance(run, Exception)]
    for job in failures:
        print(f"failed: {job}: {runs[job]}", file=sys.stderr)

    print(f"# One-device sensitivity: +{OFFSET_VOLTS * 1e3:.0f} mV delvtrand on one group of like devices, "
          f"{fref / 1e9:.1f} GHz, edge shift of each finder in ps")
    print(f"# {'duty':>4} {'group':<44} {'units':>5} " + " ".join(f"{name:>9}" for name in FINDERS)
          + f" {'per unit':>9}")
    worst = 0.0
    for duty in duties:
        reference = runs[(duty, None)]
        if isinstance(reference, Exception):
            continue
        start = first_measured_edge(reference["time"], reference["v(fin)"], reference["v(en)"], vdd / 2)
        for index, (path, sub, devices) in enumerate(groups):
            run = runs[(duty, index)]
            if isinstance(run, Exception):
                continue
            try:
                shifts = finder_shifts(run, reference, vdd, start, period)
            except waves.WaveformError as error:
                failures.append((duty, index))
                print(f"failed: {duty}% {path} {devices[0]}: {error}", file=sys.stderr)
                continue
            label = ".".join(path[1:] + (devices[0],))
            largest = max(abs(value) for value in shifts.values()) * 1e12
            worst = max(worst, largest / len(devices))
            print(f"  {duty:>4} {label:<44} {len(devices):>5} "
                  + " ".join(f"{shifts[name] * 1e12:>+9.3f}" for name in FINDERS)
                  + f" {largest / len(devices):>9.3f}")
    print(f"dcc_sensitivity_worst_unit_ps = {worst:.3f}")
    print(f"core_minutes = {core_minutes():.1f}")
    if failures:
        sys.exit(1)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Corrected duty of the DCC-ASMD.")
    parser.add_argument("--fref-ghz", type=float, default=spice.corner_value("fref_ghz", 4.0))
    parser.add_argument("--duties", type=int, nargs="+", default=list(DUTIES))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS),
                        help="mismatch seeds, 0 for a run without mismatch")
    parser.add_argument("--restarts", nargs="*", default=list(RESTARTS), choices=RESTARTS,
                        help="restart runs (clock stops and a power-up), none with an empty list; "
                             "they run with wire loads as built only")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="largest time step")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--sensitivity", action="store_true",
                        help="one-device offsets instead of the seeds (not part of the sign-off)")
    parser.add_argument("--finders", nargs="+", default=["rise_odd"], choices=FINDERS,
                        help="edge finders whose devices the sensitivity mode offsets")
    parser.add_argument("--only", help="sensitivity mode: offset only the groups whose path matches")
    options = parser.parse_args()

    fref = options.fref_ghz * 1e9
    step = options.step_ps * 1e-12
    if options.sensitivity:
        sensitivity(fref, options.duties, options.finders, step, options.workers, options.only)
        return

    vdd = spice.corner_value("vdd", spice.CORNERS[os.environ.get("HOYDA_CORNER", "tt")][1])
    period = 1 / fref
    runs = [(seed, duty) for duty in options.duties for seed in options.seeds]
    reference = (0, 50)
    probes = [run for run in runs if run[1] == 50 and run[0] != 0]
    extra = [reference] if probes and reference not in runs else []

    def one(run):
        seed, duty = run
        data = simulate(f"dcc_seed{seed}_in{duty}", fref, duty, seed or None, step)
        return data, cycle_duties(data, vdd)

    wscale = spice.corner_value("wscale", 1.0)
    restarts = options.restarts if wscale == 1.0 else []
    if options.restarts and not restarts:
        print(f"# restart runs are judged with wire loads as built; at wscale {wscale:g} they are not run")

    results, waveforms, failures, restarted = {}, {}, [], {}
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        pending = [(mode, pool.submit(_guarded, lambda mode: simulate_restart(mode, fref, step), mode))
                   for mode in restarts]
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

    # restart runs, at 40% input without mismatch
    for mode, future in pending:
        outcome = future.result()
        if not isinstance(outcome, Exception):
            data, judged = outcome
            outcome = _guarded(lambda data: restart_figures(data, vdd, judged, period), data)
        if isinstance(outcome, Exception):
            failures.append(f"restart {mode}: {outcome}")
            continue
        print(f"restart_{mode}_period_error_ps = {outcome['period_error_ps']:.3f}"
              f"   (cycles {outcome['cycles']}, periods {outcome['period_least_ps']:.2f} to "
              f"{outcome['period_greatest_ps']:.2f} ps)")
        print(f"restart_{mode}_duty_error_pct = {outcome['duty_error_pct']:.3f}"
              f"   (duty {outcome['duty_least_pct']:.3f} to {outcome['duty_greatest_pct']:.3f}%)")

    # supply power and delay at 50% input, each finder's edge shift per seed
    sample = reference if reference in waveforms else next((run for run in runs if run in waveforms
                                                           and run[1] == 50), None)
    if sample is not None:
        data = waveforms[sample]
        start = first_measured_edge(data["time"], data["v(fin)"], data["v(en)"], vdd / 2)
        print(f"dcc_power_uw = {supply_power(data, vdd, start, period) * 1e6:.1f}")
        print(f"dcc_delay_bclk_to_rclk_ps = {input_delay(data, vdd, start) * 1e12:.2f}")
        for probe in probes:
            if probe not in waveforms or reference not in waveforms:
                continue
            try:
                shifts = finder_shifts(waveforms[probe], waveforms[reference], vdd, start, period)
            except waves.WaveformError as error:
                failures.append(f"seed {probe[0]} edge shifts: {error}")
                continue
            for finder, shift in shifts.items():
                print(f"dcc_seed{probe[0]}_in50_{finder}_edge_shift_ps = {shift * 1e12:+.2f}")

    print(f"core_minutes = {core_minutes():.1f}")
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
