#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# line.py   delay line range, band overlap and delay gain
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hoyda import spice  # noqa: E402

BANDS = range(8)
POINTS = (0, 20, 80, 100)        # control voltage, percent of the window 0.2 V to VDD - 0.2 V
GAIN_BAND = 3
GAIN_POINTS = (45, 55)
LOCK_PERIOD_SLOW = 1 / 2.4e9
STAGES = 8
PERIOD = 4e-9
FIRST_EDGE = 50e-12
STEP = 2e-12
SETTLE_STEP = 5e-12              # operating point by a settling transient
SETTLE_TIME = 0.5e-9
WORKERS = 2


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_table(table):
    """Every band at every point with a finite positive delay in seconds."""
    for band in BANDS:
        if band not in table:
            raise TableError(f"band {band} is missing")
        for point in POINTS:
            if point not in table[band]:
                raise TableError(f"band {band} has no delay at {point}% of the window")
            delay = table[band][point]
            if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
                raise TableError(f"band {band} at {point}% has delay {delay!r}")


def band_range_ghz(table, band):
    """Lowest and highest frequency a band locks to over the whole window."""
    return 1e-9 / table[band][0], 1e-9 / table[band][100]


def range_figures(table):
    """fmin, fmax and the least overlap of adjacent bands.

    Band 0 is the fastest. Overlap is the shared frequency span of two adjacent bands as a
    percentage of the narrower band's span, negative where the bands leave a gap.
    """
    check_table(table)
    spans = [band_range_ghz(table, band) for band in BANDS]
    for band, (low, high) in enumerate(spans):
        if high <= low:
            raise TableError(f"band {band} is not faster at the top of the window")
    overlaps = []
    for band in BANDS[:-1]:
        (low_a, high_a), (low_b, high_b) = spans[band], spans[band + 1]
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100 * shared / narrower)
    return {"fmin_ghz": spans[7][0], "fmax_ghz": spans[0][1], "overlap_pct": min(overlaps)}


def band_move_ps(table):
    """Largest one-stage band move at 2.4 GHz, from adjacent bands at equal vctrl."""
    check_table(table)
    return max((table[band + 1][point] / table[band][point] - 1) * LOCK_PERIOD_SLOW / STAGES * 1e12
               for band in BANDS[:-1] for point in POINTS)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def supply(header):
    found = re.findall(r"(?im)^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", header)
    if not found:
        raise spice.SimulationError("the header sets no vdd")
    return float(found[-1])


def control(point):
    return f"{{0.2+{point / 100:g}*(vdd-0.4)}}"


def held_gates(name, band, vdd):
    """An initial condition on every kept band gate of one line at its bit, as the retiming
    would have written it before the first edge.

    A nodeset does not hold these latches: the operating point's gmin stepping releases it
    and every latch falls to its low state.
    """
    levels = " ".join(f"v({node})={value:g}" for node, value in spice.band_gates(f"x{name}", band, vdd).items())
    return f".ic {levels}"


def instance(name, band, point, vdd):
    # every stage at the band
    bits = " ".join("vdd" if k <= band else "0" for _ in range(STAGES) for k in range(1, 8))
    taps = " ".join(f"{name}_t{k}" for k in range(1, 9))
    lines = [f"Vc_{name} {name}_vc 0 {control(point)}",
             f"Rs_{name} clk {name}_in 200",
             f"X{name} {name}_in {taps} {bits} {name}_vc vdd 0 delay_line",
             held_gates(name, band, vdd)]
    for k in range(1, 9):
        tap = f"{name}_t{k}"
        lines += [f"Xq_{name}_{k} {tap} {name}_q{k} vdd 0 line_sampler_load",
                  f"Xb_{name}_{k} {tap} {name}_b{k} vdd 0 phase_buffer",
                  f"Xw_{name}_{k} {name}_b{k} {name}_w{k} 0 dist_wire",
                  f"Cl_{name}_{k} {name}_w{k} 0 8f"]
    return lines


def body(points, vdd, step=STEP):
    """One deck of line instances, stopped once every instance's tap 8 has risen."""
    lines = ["* sampler input stand-in: a minimum inverter",
             ".subckt line_sampler_load a y vdd vss",
             "Nn y a vss vss nmos_lvt l=20n nfin=2",
             "Np y a vdd vdd pmos_lvt l=20n nfin=2",
             ".ends line_sampler_load",
             "Vdd vdd 0 {vdd}",
             f"Vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 20p 20p {PERIOD / 2 - 20e-12:g} {PERIOD:g})"]
    measures, risen = [], []
    for name, (band, point) in points.items():
        lines += instance(name, band, point, vdd)
        measures.append(f"meas tran d_{name} trig v({name}_in) val={vdd / 2:g} rise=1 "
                        f"targ v({name}_t8) val={vdd / 2:g} rise=1")
        risen.append(f"when v({name}_t8) > {vdd / 2:g}")
    # The band units' MOS capacitors leave internal device nodes without a DC path when
    # cold, so the operating point of a deck with several lines fails at -40 C. KLU with a
    # 10 Gohm shunt on every node finds it.
    lines += [".options method=trap klu rshunt=1e10", f".tran {step:.3g} {PERIOD / 2:g} 0 {step:.3g}",
              ".control",
              # Gmin stepping with the kept gates held by their initial conditions took about
              # 9 times as long as without them. A settling transient from those conditions,
              # with no gmin or source stepping, is cheaper and costs in proportion to its
              # length. After 0.5 ns every tap, load and bias is within 1 mV of a 2 ns settle
              # at ss, -40 C, and only the retiming's strobe stack nodes still move.
              f"optran 0 0 0 {SETTLE_STEP:g} {SETTLE_TIME:g} 0",
              # The transient stops at the first time point where every tap 8 is high, after
              # the edge that each measure reads; an edge that never comes fails its measure.
              "stop " + " ".join(risen),
              "run", "let tend = time[length(time)-1]", "print tend", *measures, "echo run_complete", ".endc"]
    return "\n".join(lines)


def simulate(tag, points, vdd, step=STEP):
    """Delay of every instance in one deck, and the time step that ran."""
    log, used = spice.run_stepped(f"line_{tag}", lambda at: body(points, vdd, at), (step, step / 2))
    return {name: spice.measured(log, f"d_{name}") for name in points}, used


def decks():
    """Instances grouped by window point, so each deck stops near its own slowest delay."""
    grouped = {}
    for band in BANDS:
        for point in POINTS:
            grouped.setdefault(f"v{point:03d}", {})[f"b{band}p{point:03d}"] = (band, point)
    for point in GAIN_POINTS:
        grouped["v020"][f"b{GAIN_BAND}p{point:03d}"] = (GAIN_BAND, point)
    grouped["v080"].update(grouped.pop("v100"))
    return grouped


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="delay line range, band overlap and delay gain")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on the largest time step")
    arguments = parser.parse_args()
    vdd = supply(spice.header())
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda item: simulate(item[0], item[1], vdd, STEP * arguments.step_scale),
                                    decks().items()))
    except spice.SimulationError as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    delays = {name: value for result, _ in results for name, value in result.items()}

    table = {band: {point: delays[f"b{band}p{point:03d}"] for point in POINTS} for band in BANDS}
    window = vdd - 0.4
    low, high = (delays[f"b{GAIN_BAND}p{point:03d}"] for point in GAIN_POINTS)
    gain = (high - low) / ((GAIN_POINTS[1] - GAIN_POINTS[0]) / 100 * window) * 1e12

    for name, value in range_figures(table).items():
        print(f"{name} = {value:.4f}")
    for band in BANDS:
        for point in POINTS:
            print(f"band{band}_v{point:03d}_ghz = {1e-9 / table[band][point]:.4f}")
    print(f"kline_ps_per_v = {gain:.1f}")
    print(f"band_move_ps = {band_move_ps(table):.2f}")
    print(f"time_step_ps = {max(used for _, used in results) * 1e12:g}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
