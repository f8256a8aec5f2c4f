#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py   line tuning curves from a line bench run
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ENTRY = re.compile(r"(?m)^\s*band([0-7])_v(\d{3})_ghz\s*=\s*(\S+)")


def read_curves(text):
    """Frequency against window percentage for every band in the printed figures."""
    curves = {}
    for band, point, value in ENTRY.findall(text):
        curves.setdefault(int(band), {})[int(point)] = float(value)
    if sorted(curves) != list(range(8)):
        raise ValueError("the run does not hold all eight bands")
    if len({tuple(sorted(points)) for points in curves.values()}) != 1 or len(curves[0]) < 2:
        raise ValueError("the bands do not share their window points")
    return curves


def main():
    parser = argparse.ArgumentParser(description="line tuning curves from a line bench run")
    parser.add_argument("run", type=Path, help="printed figures of one line bench run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "tuning_curves.png")
    parser.add_argument("--title", default="tt, 25 C, 0.70 V")
    arguments = parser.parse_args()
    curves = read_curves(arguments.run.read_text())

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for band, points in sorted(curves.items()):
        window = sorted(points)
        axes.plot(window, [points[p] for p in window], marker="o", markersize=3, label=f"band {band}")

    # lock range
    for edge in (2.4, 4.0):
        axes.axhline(edge, color="grey", linewidth=0.8, linestyle="--")
    axes.axvspan(20, 80, color="grey", alpha=0.1)
    axes.set_xlabel("vctrl, % of window (0.2 V to VDD - 0.2 V)")
    axes.set_ylabel("1 / (tap 8 - tap 0), GHz")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
