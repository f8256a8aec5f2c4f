# ------------------------------------------------------------------------------
# runtable.py   core-minutes of each bench from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

# allowance of each bench over all its corners, at-conditions and stretch rows, in core-minutes
ALLOWANCE = {
    "line": 15, "dcc": 25, "spacing": 30, "pump": 6, "divider": 3, "interp": 6, "loop": 40,
    "model": 12, "agreement": 15, "logic": 5, "flow": 12, "jitter": 6, "faults": 50,
}
FIGURE = re.compile(r"(?m)^\s*core_minutes\s*=\s*(\S+)\s*$")


class RunTableError(ValueError):
    pass


def run_minutes(text):
    """The core-minutes that one bench run printed last."""
    found = FIGURE.findall(text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise RunTableError(f"core_minutes is not a number: {found[-1]}") from None
    if not math.isfinite(value) or value < 0:
        raise RunTableError(f"core_minutes is {found[-1]}")
    return value


def collect(folder):
    """{bench: [core-minutes of each run, None where the run printed none]} under a sign-off run's spec folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RunTableError(f"{spec} does not exist; run signoff first")
    runs = {}
    for log in sorted(spec.glob("*/*/command.log")):
        runs.setdefault(log.parent.parent.name, []).append(run_minutes(log.read_text(errors="replace")))
    if not runs:
        raise RunTableError(f"{spec} holds no command bench runs")
    return runs


def table(runs):
    """Rows of bench, runs, core-minutes and allowance. A bench with a run that printed nothing has no total."""
    rows = []
    for bench in sorted(runs, key=lambda name: (name not in ALLOWANCE, name)):
        values = runs[bench]
        total = None if any(value is None for value in values) else sum(values)
        rows.append((bench, len(values), total, ALLOWANCE.get(bench)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="core-minutes of each bench from a sign-off run")
    parser.add_argument("folder", nargs="?", default="build/signoff/hoyda", help="the sign-off run's output folder")
    arguments = parser.parse_args()
    try:
        rows = table(collect(arguments.folder))
    except RunTableError as error:
        print(f"runtable: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'core-min':>9} {'allowance':>10}")
    for bench, count, total, allowance in rows:
        shown = f"{total:9.1f}" if total is not None else f"{'not printed':>9}"
        print(f"{bench:<12} {count:5d} {shown} {allowance if allowance is not None else '-':>10}")
    known = [total for _, _, total, _ in rows if total is not None]
    print(f"{'total':<12} {sum(count for _, count, _, _ in rows):5d} {sum(known):9.1f} {sum(ALLOWANCE.values()):>10}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
