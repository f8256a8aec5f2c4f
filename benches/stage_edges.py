#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stage_edges.py   rise and fall delay of one line stage
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hoyda import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
line = spice.bench_module("line")
sensitivity = spice.bench_module("line_sensitivity")

STEP = 0.5e-12
WORKERS = 2


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

def line_locks(text, vdd):
    """Band and vctrl of each rate's lock from the printed figures of a line bench run."""
    found = {}
    for rate in line.RATES_GHZ:
        tag = f"{rate:.1f}".replace(".", "g")
        band = re.findall(rf"(?m)^lock_{tag}_band\s*=\s*(\S+)\s*$", text)
        point = re.findall(rf"(?m)^lock_{tag}_pct\s*=\s*(\S+)\s*$", text)
        if len(band) != 1 or len(point) != 1:
            raise spice.SimulationError(f"the line output holds no single lock_{tag}_band and lock_{tag}_pct")
        try:
            band, point = int(band[0]), float(point[0])
        except ValueError:
            raise spice.SimulationError(f"lock_{tag} is not a band and a percentage") from None
        if band not in line.BANDS:
            raise spice.SimulationError(f"lock_{tag}_band {band} is not a band of the line")
        found[rate] = (band, 0.2 + point / 100 * (vdd - 0.4))
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def body(band, vctrl, vdd, period):
    """A chain of the line's stages at the lock point, its third stage measured."""
    lines = sensitivity.stimulus(period)
    lines += sensitivity.chain("c", band, vctrl, "delay_stage", "line_bias")
    before, after = f"t{sensitivity.UNDER_TEST - 1}", f"t{sensitivity.UNDER_TEST}"
    half = vdd / 2
    stop = sensitivity.FIRST_EDGE + period
    lines += [".options method=gear klu rshunt=1e10 reltol=1e-4",
              f".tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
              ".control", "run", "let tend = time[length(time)-1]", "print tend",
              # the third stage rises on the clock's falling edge
              f"meas tran rise trig v(c_{before}) val={half:g} fall=1 targ v(c_{after}) val={half:g} rise=1",
              f"meas tran fall trig v(c_{before}) val={half:g} rise=1 targ v(c_{after}) val={half:g} fall=1",
              "echo run_complete", ".endc"]
    return "\n".join(lines), stop


def measure(rate, band, vctrl, vdd, folder):
    """Rise and fall delay (s) of the third stage, 50% to 50%."""
    text, stop = body(band, vctrl, vdd, 1e-9 / rate)
    tag = f"{rate:.1f}".replace(".", "g")
    log = spice.run(f"edges_{tag}", text, folder=folder, tstop=stop)
    return spice.measured(log, "rise"), spice.measured(log, "fall")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="rise and fall delay of one line stage")
    parser.add_argument("--line", type=Path, help="printed figures of a line bench run at the same corner")
    parser.add_argument("--lock", action="append", default=[], metavar="GHZ:BAND:VCTRL",
                        help="a lock point, in place of --line")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "stage_edges" / "run")
    parser.add_argument("--workers", type=int, default=WORKERS, help="decks run side by side")
    arguments = parser.parse_args()
    vdd = line.supply(spice.header())
    os.environ.setdefault("SIGNOFF_DIR", str(arguments.folder))
    try:
        if arguments.lock:
            locks = {rate: (band, vctrl) for rate, (band, _, vctrl)
                     in sensitivity.given_locks(arguments.lock, vdd).items()}
        elif arguments.line:
            locks = line_locks(arguments.line.read_text(), vdd)
        else:
            raise spice.SimulationError("give --line or a --lock for each rate")
        with ThreadPoolExecutor(arguments.workers) as pool:
            jobs = {rate: pool.submit(measure, rate, band, vctrl, vdd, arguments.folder)
                    for rate, (band, vctrl) in locks.items()}
            results = {rate: job.result() for rate, job in jobs.items()}
    except spice.SimulationError as error:
        print(f"stage_edges: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("HOYDA_CORNER", "tt")
    for rate, (rise, fall) in results.items():
        band, vctrl = locks[rate]
        tag = f"{rate:.1f}".replace(".", "g")
        print(f"{corner} {rate:.1f} GHz lock: band {band}, vctrl {vctrl:.4f} V")
        print(f"rise_{tag}_ps = {rise * 1e12:.3f}")
        print(f"fall_{tag}_ps = {fall * 1e12:.3f}")
        print(f"rise_minus_fall_{tag}_ps = {(rise - fall) * 1e12:+.3f}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
