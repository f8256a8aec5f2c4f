#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# line.py   delay line range, band overlap, lock points and band moves
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hoyda import spice  # noqa: E402

BANDS = range(spice.BAND_UNITS + 1)
POINTS = (0, 50, 100)    # control voltage, percent of the window 0.2 V to VDD - 0.2 V
MID = 50
RATES_GHZ = (4.0, 2.4)
HALF_MOVES = spice.LINE_STAGES * spice.UNIT_HALVES
LOCK_WINDOW = (20, 80)
STAGES = spice.LINE_STAGES
PERIOD = 4e-9
FIRST_EDGE = 10e-12
FAST_DELAY = 170e-12      # band 0 at the top of the window
BAND_RATIO = 1.128        # delay from one band to the next
WINDOW_RATIO = 1.44       # bottom of the window over the top
STEP_SHARE = 0.009        # largest time step over the expected delay
# From about 4.3 ps tap 0's edge stops ngspice at -40 C (Timestep too small).
STEP_LIMIT = 4e-12
# ngspice replaces a node named like a .param (vdd) by the parameter's value once an instance
# line holds more than about 100 nodes, so the line's supply and high band bits use their own.
SUPPLY = "vline"
WORKERS = 2


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_table(table):
    """Every band at every point with a finite positive delay in seconds, slower at the lower
    point of each pair."""
    for band in BANDS:
        if band not in table:
            raise TableError(f"band {band} is missing")
        for point in POINTS:
            if point not in table[band]:
                raise TableError(f"band {band} has no delay at {point}% of the window")
            delay = table[band][point]
            if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
                raise TableError(f"band {band} at {point}% has delay {delay!r}")
        for low, high in zip(POINTS, POINTS[1:]):
            if table[band][high] >= table[band][low]:
                raise TableError(f"band {band} is not faster at {high}% than at {low}% of the window")


def band_range_ghz(table, band):
    """Lowest and highest frequency a band locks to over the whole window."""
    return 1e-9 / table[band][POINTS[0]], 1e-9 / table[band][POINTS[-1]]


def range_figures(table):
    """fmin, fmax and the least overlap of adjacent bands.

    Band 0 is the fastest. Overlap is the shared frequency span of two adjacent bands as a
    percentage of the narrower band's span, negative where the bands leave a gap.
    """
    check_table(table)
    spans = [band_range_ghz(table, band) for band in BANDS]
    overlaps = []
    for band in BANDS[:-1]:
        (low_a, high_a), (low_b, high_b) = spans[band], spans[band + 1]
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100 * shared / narrower)
    return {"fmin_ghz": spans[-1][0], "fmax_ghz": spans[0][1], "overlap_pct": min(overlaps)}


def vctrl_ratio(table):
    """Largest delay ratio over the window in any band."""
    check_table(table)
    return max(table[band][POINTS[0]] / table[band][POINTS[-1]] for band in BANDS)


def picked_band(table, period):
    """The band the search keeps: its mid-window delay nearest the period."""
    check_table(table)
    return min(BANDS, key=lambda band: abs(table[band][MID] - period))


def lock_point(table, band, period):
    """Window percentage where the band's delay equals the period, linear in delay between
    table points. Outside the window it is carried on from the end pair, so a range end that
    a band misses reads below 0 or above 100."""
    check_table(table)
    delays = [table[band][point] for point in POINTS]
    pairs = list(zip(POINTS, POINTS[1:]))
    for low, high in pairs:
        if table[band][high] <= period <= table[band][low]:
            break
    else:
        low, high = pairs[0] if period > delays[0] else pairs[-1]
    slow, fast = table[band][low], table[band][high]
    return low + (high - low) * (slow - period) / (slow - fast)


def lock_gain(table, band, point, window):
    """Line delay gain dD/dvctrl (s/V) at a window percentage, from the table pair around it."""
    pairs = list(zip(POINTS, POINTS[1:]))
    low, high = next(((a, b) for a, b in pairs if a <= point <= b), pairs[0] if point < 0 else pairs[-1])
    return (table[band][low] - table[band][high]) / ((high - low) / 100 * window)


def delay_at(table, band, point):
    """A band's delay at a window percentage, linear between table points."""
    pairs = list(zip(POINTS, POINTS[1:]))
    low, high = next(((a, b) for a, b in pairs if a <= point <= b), pairs[0] if point < 0 else pairs[-1])
    share = (point - low) / (high - low)
    return table[band][low] + share * (table[band][high] - table[band][low])


def half_move_ps(table, period):
    """Largest change of the line delay for one half unit of one stage, up or down, in every
    band that locks the period inside the window, at its lock point. A band step is sixteen
    half moves, so one half is a sixteenth of the delay step between adjacent bands at the
    same vctrl."""
    check_table(table)
    moves = []
    for band in BANDS:
        point = lock_point(table, band, period)
        if not 0 <= point <= 100:
            continue
        here = delay_at(table, band, point)
        for other in (band - 1, band + 1):
            if other in BANDS:
                moves.append(abs(delay_at(table, other, point) / here - 1) * period / HALF_MOVES)
    if not moves:
        raise TableError(f"no band locks {1e-9 / period:.2f} GHz inside the window")
    return max(moves) * 1e12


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


def expected_delay(band, point):
    """Tap 0 to tap 8 delay at tt, -40 C, 0.665 V, near enough to set a deck's time step."""
    return FAST_DELAY * BAND_RATIO ** band * (1 + (WINDOW_RATIO - 1) * (100 - point) / 100)


def instance(band, point):
    # every stage at the band
    bits = " ".join(SUPPLY if bit else "0" for bit in spice.band_bits(spice.band_halves(band)))
    taps = " ".join(f"t{k}" for k in range(0, 9))
    lines = [f"Vc vc 0 {control(point)}",
             "Rs clk in 200",
             f"Xline in {taps} vc {SUPPLY} 0 {bits} delay_line",
             "Xq0 t0 q0 vdd 0 line_sampler_load",
             "Xr t0 ref vdd 0 detector_buffer",
             "Xc t0 clkout vdd 0 detector_buffer",
             "Xf t8 fb vdd 0 detector_buffer"]
    for k in range(1, 9):
        lines += [f"Xq{k} t{k} q{k} vdd 0 line_sampler_load",
                  f"Xb{k} t{k} b{k} vdd 0 phase_buffer",
                  f"Xw{k} b{k} w{k} 0 dist_wire",
                  f"Cl{k} w{k} 0 8f"]
    return lines


def body(band, point, vdd, step):
    """One line deck, stopped once tap 8 has risen."""
    lines = ["* sampler input stand-in: a minimum inverter",
             ".subckt line_sampler_load a y vdd vss",
             "Nn y a vss vss nmos_lvt l=20n nfin=2",
             "Np y a vdd vdd pmos_lvt l=20n nfin=2",
             ".ends line_sampler_load",
             "Vdd vdd 0 {vdd}",
             f"Vline {SUPPLY} 0 {{vdd}}",
             f"Vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 20p 20p {PERIOD / 2 - 20e-12:g} {PERIOD:g})",
             *instance(band, point),
             # The band halves' MOS loads leave internal device nodes without a DC path when
             # cold, so the operating point needs KLU and a 10 Gohm node shunt. Gear takes half
             # the Newton iterations of trap on the line's edges.
             ".options method=gear klu rshunt=1e10",
             f".tran {step:.3g} {PERIOD / 2:g} 0 {step:.3g}",
             ".control",
             # The transient stops at the first time point after tap 8's edge, which the
             # measure reads. An edge that never comes fails the measure.
             f"stop when v(t8) > {vdd / 2:g}",
             "run",
             "let tend = time[length(time)-1]",
             "print tend",
             f"meas tran delay trig v(t0) val={vdd / 2:g} rise=1 targ v(t8) val={vdd / 2:g} rise=1",
             "echo run_complete",
             ".endc"]
    return "\n".join(lines)


def simulate(band, point, vdd, scale=1.0):
    """Tap 0 to tap 8 delay of one line at a band and window point, and the time step that ran."""
    step = min(STEP_SHARE * expected_delay(band, point), STEP_LIMIT) * scale
    log, used = spice.run_stepped(f"line_b{band}p{point:03d}", lambda at: body(band, point, vdd, at),
                                  (step, step / 2))
    return spice.measured(log, "delay"), used


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def figures(table, window):
    """Every printed figure from the band table, in print order."""
    found = dict(range_figures(table))
    found["vctrl_ratio"] = vctrl_ratio(table)
    for rate in RATES_GHZ:
        period = 1e-9 / rate
        tag = f"{rate:.1f}".replace(".", "g")
        band = picked_band(table, period)
        point = lock_point(table, band, period)
        gain = lock_gain(table, band, point, window)
        found[f"lock_{tag}_band"] = band
        found[f"lock_{tag}_pct"] = point
        found[f"kline_{tag}_ps_per_v"] = gain * 1e12
        found[f"gain_{tag}_per_v"] = gain / period
        found[f"half_move_{tag}_ps"] = half_move_ps(table, period)
    found["kline_ps_per_v"] = found["kline_4g0_ps_per_v"]
    return found


def main():
    parser = argparse.ArgumentParser(description="delay line range, band overlap, lock points and band moves")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on the largest time step")
    parser.add_argument("--workers", type=int, default=WORKERS, help="decks run side by side")
    arguments = parser.parse_args()
    vdd = supply(spice.header())
    pairs = [(band, point) for band in BANDS for point in POINTS]
    try:
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = dict(zip(pairs, pool.map(lambda pair: simulate(*pair, vdd, arguments.step_scale), pairs)))
    except spice.SimulationError as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    table = {band: {point: results[band, point][0] for point in POINTS} for band in BANDS}

    try:
        found = figures(table, vdd - 0.4)
    except TableError as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    for band in BANDS:
        for point in POINTS:
            print(f"band{band}_v{point:03d}_ghz = {1e-9 / table[band][point]:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"time_step_ps = {max(used for _, used in results.values()) * 1e12:.3g}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    outside = [f"{name} {found[name]:.1f}%" for name in ("lock_4g0_pct", "lock_2g4_pct")
               if not LOCK_WINDOW[0] <= found[name] <= LOCK_WINDOW[1]]
    if outside:
        print(f"line: lock outside {LOCK_WINDOW[0]} to {LOCK_WINDOW[1]}% of the window: {', '.join(outside)}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
