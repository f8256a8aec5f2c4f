#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# line_sensitivity.py   one-device offsets of the line stage and bias
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hoyda import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
line = spice.bench_module("line")

OFFSET = 0.010
CHAIN = 4                        # stages in a chain, the one under test third
UNDER_TEST = 3
STEP = 1e-12
CASES_A_DECK = 5
FIRST_EDGE = 50e-12
WORKERS = 3
DEVICE = re.compile(r"(?im)^(n\S+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+\b[^$\n]*?)(\s*\$.*)?$")


# ------------------------------------------------------------------------------
# Groups and offsets
# ------------------------------------------------------------------------------

def groups(text):
    """Device names of a subcircuit by group: the name without its trailing number, so the
    parallel lines of one device form one group."""
    found = {}
    for match in DEVICE.finditer(text):
        name = match[1]
        found.setdefault(re.sub(r"\d+$", "", name), []).append(name)
    return found


def subcircuit(cell):
    text = (ROOT / "analog" / f"{cell}.sp").read_text()
    match = spice.SUBCKT.search(text)
    if not match:
        raise spice.SimulationError(f"analog/{cell}.sp holds no subcircuit")
    return match[0]


def offset_copy(text, cell, name, device):
    """The subcircuit renamed, with one device given the offset."""
    renamed = re.sub(rf"(?im)^(\.subckt\s+){cell}\b", rf"\g<1>{name}", text)
    renamed = re.sub(rf"(?im)^(\.ends\s+){cell}\b", rf"\g<1>{name}", renamed)
    hits = []

    def shift(match):
        if match[1].lower() != device.lower():
            return match[0]
        hits.append(device)
        return f"{match[1]}{match[2]} delvtrand={OFFSET:g}{match[3] or ''}"

    marked = DEVICE.sub(shift, renamed)
    if len(hits) != 1:
        raise spice.SimulationError(f"{cell} holds {len(hits)} devices named {device}")
    return marked


def edge_sigma(rows, edge):
    """Root-sum-square edge sigma (s): each group's one-device shift times the root of its
    count, since every parallel line draws its own offset."""
    total = 0.0
    for row in rows:
        shift = row[edge]
        if not isinstance(shift, float) or not math.isfinite(shift):
            raise ValueError(f"{row['device']} has no {edge} shift")
        total += row["count"] * shift ** 2
    return math.sqrt(total)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def chain(name, band, vctrl, stage_cell, bias_cell):
    bits = " ".join(line.SUPPLY if bit else "0"
                    for bit in spice.band_bits(spice.band_halves(band))[:spice.HALF_BITS])
    lines = [f"Vc_{name} {name}_vc 0 {vctrl:.6g}",
             f"Rs_{name} clk {name}_t0 200",
             f"Xbias_{name} {name}_vc {name}_vbn {name}_vbp {line.SUPPLY} 0 {bias_cell}"]
    for stage in range(1, CHAIN + 1):
        cell = stage_cell if stage == UNDER_TEST else "delay_stage"
        lines.append(f"X{name}_{stage} {name}_t{stage - 1} {name}_t{stage} {bits} "
                     f"{name}_vbn {name}_vbp {line.SUPPLY} 0 {cell}")
        tap = f"{name}_t{stage}"
        lines += [f"Xq_{name}_{stage} {tap} {name}_q{stage} vdd 0 line_sampler_load",
                  f"Xb_{name}_{stage} {tap} {name}_b{stage} vdd 0 phase_buffer",
                  f"Xw_{name}_{stage} {name}_b{stage} {name}_w{stage} 0 dist_wire",
                  f"Cl_{name}_{stage} {name}_w{stage} 0 8f"]
    return lines


def stimulus(period):
    """The sampler stand-in, the supplies and the clock that every deck of this script holds."""
    return [".subckt line_sampler_load a y vdd vss",
            "Nn y a vss vss nmos_lvt l=20n nfin=2",
            "Np y a vdd vdd pmos_lvt l=20n nfin=2",
            ".ends line_sampler_load",
            "Vdd vdd 0 {vdd}", f"Vline {line.SUPPLY} 0 {{vdd}}",
            f"Vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 20p 20p {period / 2 - 20e-12:g} {period:g})"]


def body(cases, vdd, period):
    """Chains side by side, so that every case shares the time points of the nominal one."""
    lines = stimulus(period)
    measures = []
    before, after = f"t{UNDER_TEST - 1}", f"t{UNDER_TEST}"
    for name, case in cases.items():
        lines += case["text"]
        lines += chain(name, case["band"], case["vctrl"], case["stage"], case["bias"])
        half = vdd / 2
        # stage 3 rises on the input's falling edge (its input falls after two inversions)
        measures.append(f"meas tran r_{name} trig v({name}_{before}) val={half:g} fall=1 "
                        f"targ v({name}_{after}) val={half:g} rise=1")
        measures.append(f"meas tran f_{name} trig v({name}_{before}) val={half:g} rise=1 "
                        f"targ v({name}_{after}) val={half:g} fall=1")
    stop = FIRST_EDGE + period
    lines += [".options method=gear klu rshunt=1e10 reltol=1e-4",
              f".tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
              ".control", "run", "let tend = time[length(time)-1]", "print tend", *measures,
              "echo run_complete", ".endc"]
    return "\n".join(lines)


def cases_at(tag, band, vctrl):
    stage, bias = subcircuit("delay_stage"), subcircuit("line_bias")
    found = {f"{tag}_nominal": {"text": [], "band": band, "vctrl": vctrl,
                                "stage": "delay_stage", "bias": "line_bias", "device": None}}
    halves_in = 2 * band
    for cell, text in (("delay_stage", stage), ("line_bias", bias)):
        for group, names in groups(text).items():
            # a band half's devices act only with the half in, so take the first half
            device = names[0]
            if cell == "delay_stage" and group in ("Ncf", "Ncr", "Nxn", "Nxp"):
                count = halves_in
                if not halves_in:
                    continue
            else:
                count = len(names)
            name = f"{tag}_{group.lower()}"
            copy = f"{cell}_{group.lower()}_{tag}"
            found[name] = {"text": [offset_copy(text, cell, copy, device)], "band": band, "vctrl": vctrl,
                           "stage": copy if cell == "delay_stage" else "delay_stage",
                           "bias": copy if cell == "line_bias" else "line_bias",
                           "device": f"{cell} {group}", "count": count}
    return found


def run_deck(tag, number, cases, vdd, period, folder):
    """Edge times of a few offset cases against the nominal chain of the same deck."""
    log = spice.run(f"sens_{tag}_{number}", body(cases, vdd, period), folder=folder, tstop=FIRST_EDGE + period)
    edges = {name: (spice.measured(log, f"r_{name}"), spice.measured(log, f"f_{name}")) for name in cases}
    rise0, fall0 = edges[f"{tag}_nominal"]
    rows = []
    for name, case in cases.items():
        if case["device"] is None:
            continue
        rise, fall = edges[name]
        rows.append({"device": case["device"], "count": case["count"],
                     "rise": (rise - rise0) * 1e12, "fall": (fall - fall0) * 1e12})
    return rise0, fall0, rows


def decks_at(tag, band, vctrl):
    """The cases of one lock point in decks of a few, each with its own nominal chain, so a
    shift is read against time points that the same deck took."""
    cases = cases_at(tag, band, vctrl)
    nominal = f"{tag}_nominal"
    offsets = [name for name in cases if name != nominal]
    return [{nominal: cases[nominal], **{name: cases[name] for name in offsets[start:start + CASES_A_DECK]}}
            for start in range(0, len(offsets), CASES_A_DECK)]


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

POWER_CYCLES = 6
POWER_MEASURED = 2
POWER_STEP = 2e-12


def power_body(band, vctrl, vdd, period):
    """One whole line with its tap loads clocked at the rate, its own supply (line and bias)
    averaged over the last cycles."""
    lines = stimulus(period)
    lines += [item.replace(f"{{0.2+{50 / 100:g}*(vdd-0.4)}}", f"{vctrl:.6g}")
              for item in line.instance(band, 50)]
    stop = FIRST_EDGE + POWER_CYCLES * period
    start = stop - POWER_MEASURED * period
    lines += [".options method=gear klu rshunt=1e10",
              f".tran {POWER_STEP:.3g} {stop:.4g} 0 {POWER_STEP:.3g}",
              ".control", "run", "let tend = time[length(time)-1]", "print tend",
              f"meas tran supply_amps avg i(vline) from={start:.4g} to={stop:.4g}",
              "echo run_complete", ".endc"]
    return "\n".join(lines), stop


def line_power_mw(band, vctrl, vdd, period, folder):
    text, stop = power_body(band, vctrl, vdd, period)
    log = spice.run("line_power", text, folder=folder, tstop=stop)
    return -spice.measured(log, "supply_amps") * vdd * 1e3


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def lock_points(vdd, folder, workers=WORKERS):
    """Band and vctrl of each rate's lock at this corner, from the line bench's own decks."""
    pairs = [(band, point) for band in line.BANDS for point in line.POINTS]
    with ThreadPoolExecutor(workers) as pool:
        delays = dict(zip(pairs, pool.map(lambda pair: line.simulate(*pair, vdd)[0], pairs)))
    table = {band: {point: delays[band, point] for point in line.POINTS} for band in line.BANDS}
    found = {}
    for rate in line.RATES_GHZ:
        period = 1e-9 / rate
        band = line.picked_band(table, period)
        point = line.lock_point(table, band, period)
        found[rate] = (band, point, 0.2 + point / 100 * (vdd - 0.4))
    return found


def given_locks(items, vdd):
    """Lock points written as GHZ:BAND:VCTRL, one for each rate of the line bench."""
    found = {}
    for item in items:
        try:
            rate, band, vctrl = item.split(":")
            rate, band, vctrl = float(rate), int(band), float(vctrl)
        except ValueError:
            raise spice.SimulationError(f"lock point {item!r} is not GHZ:BAND:VCTRL") from None
        if band not in line.BANDS or not 0.2 <= vctrl <= vdd - 0.2:
            raise spice.SimulationError(f"lock point {item!r} lies outside the bands or the window")
        found[rate] = (band, 100 * (vctrl - 0.2) / (vdd - 0.4), vctrl)
    if sorted(found) != sorted(line.RATES_GHZ):
        raise spice.SimulationError(f"lock points are needed at {', '.join(map(str, line.RATES_GHZ))} GHz")
    return found


def main():
    parser = argparse.ArgumentParser(description="one-device offsets of the line stage and bias")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "line_sensitivity")
    parser.add_argument("--lock", action="append", default=[], metavar="GHZ:BAND:VCTRL",
                        help="a lock point from a line bench run of the same tree, in place of the search")
    parser.add_argument("--workers", type=int, default=WORKERS, help="decks run side by side")
    arguments = parser.parse_args()
    vdd = line.supply(spice.header())
    os.environ.setdefault("SIGNOFF_DIR", str(arguments.folder))
    try:
        locks = given_locks(arguments.lock, vdd) if arguments.lock else lock_points(vdd, arguments.folder, arguments.workers)
        with ThreadPoolExecutor(arguments.workers) as pool:
            jobs = {}
            for rate, (band, _, vctrl) in locks.items():
                tag = f"f{rate:.1f}".replace(".", "g")
                jobs[rate] = [pool.submit(run_deck, tag, number, cases, vdd, 1e-9 / rate, arguments.folder)
                              for number, cases in enumerate(decks_at(tag, band, vctrl))]
            band, _, vctrl = locks[4.0]
            power = pool.submit(line_power_mw, band, vctrl, vdd, 1e-9 / 4.0, arguments.folder)
            results = {}
            for rate, parts in jobs.items():
                done = [part.result() for part in parts]
                results[rate] = (done[0][0], done[0][1], [row for _, _, rows in done for row in rows])
    except spice.SimulationError as error:
        print(f"line_sensitivity: {error}", file=sys.stderr)
        return 1

    for rate, (rise0, fall0, rows) in results.items():
        band, point, vctrl = locks[rate]
        print(f"{rate:.1f} GHz lock: band {band}, {point:.1f}% of the window, vctrl {vctrl:.4f} V, "
              f"stage rise {rise0 * 1e12:.2f} ps, fall {fall0 * 1e12:.2f} ps")
        print(f"  {'device':<22} {'count':>5} {'rise ps':>8} {'fall ps':>8}")
        for row in rows:
            print(f"  {row['device']:<22} {row['count']:>5} {row['rise']:>+8.3f} {row['fall']:>+8.3f}")
        stage_rows = [row for row in rows if row["device"].startswith("delay_stage")]
        print(f"  stage alone: rise sigma {edge_sigma(stage_rows, 'rise'):.3f} ps, "
              f"fall sigma {edge_sigma(stage_rows, 'fall'):.3f} ps")
        print(f"  with the bias: rise sigma {edge_sigma(rows, 'rise'):.3f} ps, "
              f"fall sigma {edge_sigma(rows, 'fall'):.3f} ps")
    print(f"line_power_mw = {power.result():.4f}   (line and bias, 4.0 GHz lock)")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
