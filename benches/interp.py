# ------------------------------------------------------------------------------
# interp.py   interpolator phase steps over all 128 codes
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hoyda import spice, waves  # noqa: E402

PERIOD = 250e-12
CODES = 128
PAIR_CODES = 16
PHASES = 8
EDGE = 25e-12
SOURCE_OHMS = 200
LOAD = 4e-15
FIRST_EDGE = 40e-12
WARM_CYCLES = 2
CODE_EDGE = 10e-12
CODE_LEAD = 0.3 * PERIOD
CHUNKS = 2
STEP = 2e-12


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def unwrapped(delays, period=PERIOD):
    """Delays of codes 0 to 127 made continuous, each step taken within half a period."""
    try:
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the delay list holds a value that is not a number") from None
    if delays.ndim != 1 or len(delays) != CODES:
        raise MeasurementError(f"expected {CODES} delays, got {delays.size}")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("the delay list holds a value that is not finite")
    steps = (np.diff(delays) + period / 2) % period - period / 2
    return delays[0] + np.r_[0.0, np.cumsum(steps)]


def steps(delays, period=PERIOD):
    """Step from each code to the next, the last one being the wrap from code 127 to code 0.

    The wrap is one period plus code 0 minus code 127, so the steps always sum to one period
    and an output that never turns reads as one step of a whole period.
    """
    continuous = unwrapped(delays, period)
    return np.r_[np.diff(continuous), continuous[0] + period - continuous[-1]]


def integral_error(delays, period=PERIOD):
    """Largest distance of any code from the ideal line through the mean offset."""
    continuous = unwrapped(delays, period)
    error = continuous - np.arange(CODES) * period / CODES
    return float(np.max(np.abs(error - error.mean())))


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pair(code):
    return code // PAIR_CODES


def cycles(codes):
    """Code applied in each cycle after the warm-up, and the cycles that are measured.

    A new pair gets a second cycle because its first cycle starts from the old pair's precharge.
    """
    applied, measured = [], []
    for n, code in enumerate(codes):
        repeat = 2 if n > 0 and pair(code) != pair(codes[n - 1]) else 1
        applied += [code] * repeat
        measured.append(len(applied) - 1)
    return applied, measured


def anchors(applied):
    """Rising edge of the first phase of each cycle's pair."""
    ph0 = FIRST_EDGE + EDGE / 2
    return np.array([ph0 + (WARM_CYCLES + n) * PERIOD + pair(code) * PERIOD / PHASES
                     for n, code in enumerate(applied)])


def code_source(bit, codes, starts):
    """PWL for one code bit, switching 0.3 period before the first edge of the new code's pair.

    That is after the last summing-node crossing of the old code at the slow corner, and before
    the new code's precharge starts.
    """
    levels = [(code >> bit) & 1 for code in codes]
    points = [(0.0, levels[0])]
    for level, before, start in zip(levels[1:], levels[:-1], starts[1:]):
        if level != before:
            switch = start - CODE_LEAD
            points += [(switch, before), (switch + CODE_EDGE, level)]
    text = " ".join(f"{t:.5e} {'{vdd}' if level else '0'}" for t, level in points)
    return f"vcode{bit} code{bit} 0 pwl({text})"


def deck_body(name, codes, step=STEP):
    applied, _ = cycles(codes)
    starts = anchors(applied)
    tstop = starts[-1] + PERIOD
    lines = ["vdd vdd 0 {vdd}", "", "* eight ideal phases through a real source impedance"]
    for k in range(PHASES):
        delay = FIRST_EDGE + k * PERIOD / PHASES
        width = PERIOD / 2 - EDGE
        lines += [f"vph{k} src{k} 0 pulse(0 {{vdd}} {delay:.5e} {EDGE:.3e} {EDGE:.3e} {width:.5e} {PERIOD:.5e})",
                  f"rph{k} src{k} ph{k} {SOURCE_OHMS}"]
    lines += ["", "* codes, one a cycle"]
    lines += [code_source(bit, applied, starts) for bit in range(7)]
    lines += [
        "",
        "xpi " + " ".join(f"ph{k}" for k in range(PHASES)) + " "
        + " ".join(f"code{bit}" for bit in range(7)) + " out vdd 0 interpolator",
        f"cload out 0 {LOAD:.3e}",
        "",
        # The operating point needs a shunt on every node at SS, -40 C and 0.665 V. At 10 Gohm
        # each node leaks under 0.1 nA, and no code's delay moves by 0.01 ps at tt, ss or ff.
        ".options method=trap rshunt=1e10",
        f".tran {step:.2e} {tstop:.5e} 0 {step:.2e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        "let isupply = -i(vdd)",
        f"wrdata {name}.dat v(ph0) v(out) isupply",
        "echo run_complete",
        ".endc",
    ]
    return "\n".join(lines), tstop


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def code_delays(ph0_rises, out_rises, starts):
    """For each code, its output rising edge less the ph0 rising edge of the same cycle.

    Exactly one output edge must follow each code's anchor within a period.
    """
    ph0_rises, out_rises = np.asarray(ph0_rises), np.asarray(out_rises)
    delays = []
    for start in starts:
        inside = out_rises[(out_rises >= start) & (out_rises < start + PERIOD)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} output edges in the cycle after {start:.4e} s")
        before = ph0_rises[ph0_rises <= start + 1e-12]
        if len(before) == 0:
            raise MeasurementError(f"no ph0 edge before {start:.4e} s")
        delays.append(inside[0] - before[-1])
    return np.array(delays)


def simulate(codes, folder, vdd, step=STEP):
    """One run over the given codes, in its own run folder."""
    name = f"interp_{codes[0]:03d}"
    _, tstop = deck_body(name, codes, step)
    _, step = spice.run_stepped(name, lambda at: deck_body(name, codes, at)[0], (step, step / 2),
                                folder=folder, minutes=15, tstop=tstop)
    data = waves.read_wrdata(spice.run_folder(folder, name) / f"{name}.dat")
    time = data["time"]
    ph0 = waves.crossings(time, data["v(ph0)"], vdd / 2, "rise")
    out = waves.crossings(time, data["v(out)"], vdd / 2, "rise")
    applied, measured = cycles(codes)
    starts = anchors(applied)
    delays = code_delays(ph0, out, starts[measured])
    settled = time > starts[0] - PERIOD
    power = np.trapezoid(data["isupply"][settled], time[settled]) / (time[-1] - time[settled][0]) * vdd
    return delays, power, step


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="interpolator steps over all codes at 4.0 GHz")
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on the largest time step")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "interp")
    corner = spice.CORNERS[os.environ.get("HOYDA_CORNER", "tt")]
    vdd = spice.corner_value("vdd", corner[1])

    began = clock.time()
    chunks = np.array_split(np.arange(CODES), CHUNKS)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda codes: simulate(list(codes), folder, vdd, STEP * arguments.step_scale), chunks))
        delays = np.concatenate([result[0] for result in results])
        step = steps(delays)
        inl = integral_error(delays)
    except (spice.SimulationError, waves.WaveformError, MeasurementError) as error:
        print(f"interp: {error}", file=sys.stderr)
        return 1
    power = np.mean([result[1] for result in results])

    for code, delay in enumerate(delays):
        print(f"code {code:3d}   delay {delay * 1e12:8.3f} ps   step {step[code] * 1e12:6.3f} ps")
    print(f"min_step_ps = {step.min() * 1e12:.4f}")
    print(f"max_step_ps = {step.max() * 1e12:.4f}")
    print(f"inl_ps = {inl * 1e12:.4f}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"bench_seconds = {clock.time() - began:.0f}")
    print(f"time_step_ps = {max(result[2] for result in results) * 1e12:g}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
