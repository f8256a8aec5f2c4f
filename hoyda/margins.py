# ------------------------------------------------------------------------------
# margins.py   binding-row margins at single and doubled wire loads
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import itertools
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

LOADS = (1, 2)
RUN_COMMAND = "signoff sim signoff/hoyda.toml BENCH --corner C --at wscale=W"
ROW_LINE = re.compile(r"(?m)^row (\S+), ([^:]+): (.*)$")
WIDTH = 100


class MarginError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    quantity: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: tuple = ()
    at: tuple = ()

    @property
    def limit(self):
        bars = (("at least", self.minimum), ("at most", self.maximum))
        return ", ".join(f"{word} {bar:g}" for word, bar in bars if bar is not None)

    @property
    def source(self):
        """The closing parentheses of the row's description: model, schematic or both."""
        found = re.search(r"\(([^()]*)\)\s*$", self.about)
        return found[1] if found else ""

    def points(self, corners):
        """(corner, conditions) of each run that holds the row, wscale aside."""
        names = [name for name, _ in self.at]
        return [(corner, tuple(zip(names, values)))
                for corner in (self.corners or corners) if corner in corners
                for values in itertools.product(*(values for _, values in self.at))]


@dataclass
class Config:
    corners: list
    rows: list
    benches: dict


def condition_value(value):
    """A condition as a float where it is a number, so 4 and 4.0 compare equal."""
    try:
        return float(value)
    except (TypeError, ValueError):
        return str(value)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"{path}: {error}") from None


def read_config(path, root="."):
    """Corners, rows and benches of a sign-off configuration and the files that it includes."""
    tables, waiting = [], [Path(path)]
    while waiting:
        table = read_toml(waiting.pop(0))
        tables.append(table)
        included = table.get("include", [])
        waiting += [Path(root) / name for name in ([included] if isinstance(included, str) else included)]

    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    benches = {bench["name"]: bench for table in tables for bench in table.get("bench", [])}
    rows = []
    for entry in (entry for table in tables for entry in table.get("spec", [])):
        if entry.get("stretch"):
            continue
        bench, _, quantity = entry.get("figure", "").rpartition(".")
        if not (entry.get("name") and bench and quantity):
            raise MarginError(f"the row {entry.get('name', '?')} has no name or no BENCH.NAME figure")
        if entry.get("min") is None and entry.get("max") is None:
            raise MarginError(f"the binding row {entry['name']} has no limit")
        at = tuple((name.lower(), tuple(map(condition_value, values if isinstance(values, list) else [values])))
                   for name, values in sorted(entry.get("at", {}).items()) if name.lower() != "wscale")
        rows.append(Row(entry["name"], bench, quantity.lower(), entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("about", ""), tuple(entry.get("corners", ())), at))
    if not corners or not rows:
        raise MarginError(f"{path} gives no corner or no binding row")
    return Config(corners, rows, benches)


def wired_benches(config):
    """Benches that hold a binding row and that the corners reach."""
    held = dict.fromkeys(row.bench for row in config.rows)
    return [name for name in held if name in config.benches and not config.benches[name].get("no_corners")]


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def figure(text):
    """A finite number from values.csv."""
    if text is None or isinstance(text, bool):
        raise MarginError("a figure is missing")
    try:
        number = float(text)
    except (TypeError, ValueError):
        raise MarginError(f"the figure {text!r} is not a number") from None
    if not math.isfinite(number):
        raise MarginError(f"the figure {text!r} is not finite")
    return number


def margin(value, minimum=None, maximum=None):
    """Limit minus figure for a maximum, figure minus limit for a minimum, the lesser for both."""
    number = figure(value)
    sides = []
    if maximum is not None:
        sides.append(maximum - number)
    if minimum is not None:
        sides.append(number - minimum)
    if not sides:
        raise MarginError("a row without a limit has no margin")
    return min(sides)


def worst(values, row):
    """(figure, margin) of the value with the least margin."""
    if not values:
        raise MarginError(f"{row.name} has no figure")
    pairs = [(figure(value), margin(value, row.minimum, row.maximum)) for value in values]
    return min(pairs, key=lambda pair: pair[1])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def parse_where(text):
    """(corner, conditions without wscale, wscale) from a 'where' of values.csv."""
    words = str(text or "").split()
    if not words or "=" in words[0]:
        raise MarginError(f"the place {text!r} names no corner")
    conditions, wscale = {}, None
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not (equals and name and value):
            raise MarginError(f"the place {text!r} holds {word!r}, not NAME=VALUE")
        if name.lower() == "wscale":
            wscale = figure(value)
        else:
            conditions[name.lower()] = condition_value(value)
    return words[0], tuple(sorted(conditions.items())), wscale


def read_values(path, load):
    """{(row, corner, conditions): [figures]} from one run's values.csv, which must be at this wscale."""
    found = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
                raise MarginError(f"{path} has no row, where and value columns")
            for entry in reader:
                corner, conditions, wscale = parse_where(entry["where"])
                if wscale != load:
                    raise MarginError(f"{path} holds {entry['row']} at wscale {wscale}, not {load}")
                found.setdefault((entry["row"], corner, conditions), []).append(figure(entry["value"]))
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    return found


@dataclass
class Run:
    bench: str
    corner: str
    load: int
    exit: int = None
    minutes: float = None
    values: dict = None
    reasons: dict = None
    fault: str = ""
    broken: bool = False


def run_name(bench, corner, load):
    return f"{bench}_{corner}_w{load}"


def read_minutes(path):
    """Core-minutes from the last line of GNU time's "%U %S"."""
    lines = path.read_text().split("\n") if path.exists() else []
    lines = [line for line in lines if line.strip()]
    try:
        user, system = (figure(word) for word in lines[-1].split())
    except (IndexError, ValueError):
        return None
    return (user + system) / 60


def read_run(folder, bench, corner, load):
    """One signoff sim run left by the make target: exit code, cost, values and each missing row's reason."""
    name = run_name(bench, corner, load)
    run = Run(bench, corner, load)
    log, code = folder / f"{name}.log", folder / f"{name}.rc"
    if not (log.exists() and code.exists()):
        run.fault, run.broken = f"not run: {log} or {code} is missing", True
        return run
    try:
        run.exit = int(code.read_text().strip())
    except ValueError:
        run.fault, run.broken = f"{code} holds no exit code", True
        return run
    run.minutes = read_minutes(folder / f"{name}.time")
    text = log.read_text(errors="replace")
    run.reasons = {row: words.strip() for row, _, words in ROW_LINE.findall(text)}
    values = folder / name / "spec" / "values.csv"
    if not values.exists():
        last = next((line.strip() for line in reversed(text.split("\n")) if line.strip()), "no output")
        run.fault = f"signoff sim exited {run.exit} and left no values.csv: {last}"
        return run
    try:
        run.values = read_values(values, load)
    except MarginError as error:
        run.fault, run.broken = str(error), True
    return run


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    row: Row
    corner: str
    conditions: tuple
    figures: dict
    margins: dict
    reasons: dict

    @property
    def move(self):
        first, second = (self.margins.get(load) for load in LOADS)
        if first is not None and second is not None:
            return f"{second - first:+.5g}"
        if first is not None:
            return "figure lost"
        return "figure gained" if second is not None else "no figure"


def entries(config, runs, benches, corners):
    """An Entry for every point of every binding row of these benches at these corners."""
    made = []
    for row in config.rows:
        if row.bench not in benches:
            continue
        for corner, conditions in row.points(corners):
            entry = Entry(row, corner, conditions, {}, {}, {})
            for load in LOADS:
                run = runs[(row.bench, corner, load)]
                if run.fault:
                    entry.reasons[load] = run.fault
                    continue
                values = run.values.get((row.name, corner, tuple(sorted(conditions))))
                if not values:
                    entry.reasons[load] = run.reasons.get(row.name) or "no figure in values.csv"
                    continue
                try:
                    entry.figures[load], entry.margins[load] = worst(values, row)
                except MarginError as error:
                    entry.reasons[load] = str(error)
            made.append(entry)
    return made


def number(value):
    return "failed" if value is None else f"{value:.5g}"


def conditions_text(conditions):
    words = [f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}" for name, value in conditions]
    return " ".join(words) or "corner"


def escaped(text, longest=300):
    """Run output made safe for an RST table cell, without the paths of its logs."""
    text = " ".join(re.sub(r";? see \S+", "", str(text)).split())
    text = text if len(text) <= longest else text[:longest - 4] + " ..."
    return re.sub(r"_(?=\s|$)", r"\\_", re.sub(r"([\\*`|])", r"\\\1", text))


def simple_table(header, lines, numeric=(), wrap=None):
    """An RST simple table, every column as wide as its widest cell, the numeric columns to the right.
    wrap folds the last column to that width on continuation lines."""
    rows = []
    for cells in lines:
        last = str(cells[-1])
        pieces = textwrap.wrap(last, wrap, break_long_words=False, break_on_hyphens=False) if wrap else [last]
        rows.append([*cells[:-1], pieces[0] if pieces else ""])
        rows += [[""] * (len(cells) - 1) + [piece] for piece in pieces[1:]]
    widths = [max(len(str(cells[index])) for cells in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).rjust(width) if index in numeric else str(cell).ljust(width)
                         for index, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def title(text, mark):
    return f"{text}\n{mark * len(text)}"


def paragraph(text):
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def names(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def rows_phrase(items, one, many):
    """'The row X has' or 'The rows X and Y have', as one or many."""
    items = list(items)
    return f"The row {items[0]} {one}" if len(items) == 1 else f"The rows {names(items)} {many}"


def left_out(config, benches):
    """Sentences on the rows that this record does not hold."""
    held = dict.fromkeys(row.bench for row in config.rows)
    outside = [bench for bench in held if config.benches.get(bench, {}).get("no_corners")]
    unbuilt = [row.name for row in config.rows if row.bench not in config.benches]
    skipped = [row.name for row in config.rows if row.bench in wired_benches(config) and row.bench not in benches]
    narrowed = [row for row in config.rows if row.corners and row.bench in benches]
    notes = []
    for bench in outside:
        notes.append(f"The {bench} bench simulates no corner, so wscale does not reach it, and its rows "
                     f"({names(row.name for row in config.rows if row.bench == bench)}) are outside this record.")
    if unbuilt:
        notes.append(rows_phrase(unbuilt, "has no bench in the configuration yet, so it has",
                                 "have no bench in the configuration yet, so they have") + " no figure here.")
    if skipped:
        notes.append(rows_phrase(skipped, "was", "were") + " not run for this record.")
    for row in narrowed:
        notes.append(f"The row {row.name} holds at {names(row.corners)} only, and is recorded there alone.")
    return " ".join(notes)


def document(config, runs, benches, corners, section, date, commit):
    made = entries(config, runs, benches, corners)
    ran = list(runs.values())
    text = [
        ".. " + "-" * 78,
        ".. wire_margins.rst   binding-row margins at doubled wire loads",
        ".. " + "-" * 78,
        "",
        ".. Generated by make wire-margins from hoyda/margins.py; not edited by hand.",
        "",
        title(f"{section} Margins with doubled wire loads", "="),
        "",
        paragraph(
            f"This section is generated by ``make wire-margins``, on {date} from commit {commit}. It gives the "
            "margin of every binding row with the estimated wire loads (wscale 1) and with every wire load "
            "doubled (wscale 2), at each corner and at-condition of the row. Each bench ran once for each corner "
            f"and wscale as ``{RUN_COMMAND}``, and every figure below is taken from the values.csv that the run "
            "left. The margin is the limit minus the figure for a row with a maximum, and the figure minus the "
            "limit for a row with a minimum, in the row's unit, so a negative margin is a missed limit. The move "
            "is the margin at wscale 2 minus the margin at wscale 1. A figure that did not appear is printed as "
            f"failed, and its reason is given in {section}.3."),
        "",
        paragraph(("The bench in this record is" if len(benches) == 1 else "The benches in this record are")
                  + f" {names(benches)}, at {names(corners)}. " + left_out(config, benches)),
    ]

    text += ["", title(f"{section}.1 Rows", "-"), "",
             "The table gives each recorded row, its limit and the source of its figure.", ""]
    shown = list(dict.fromkeys(entry.row for entry in made))
    lines = [[row.name, f"{row.bench}.{row.quantity}", row.limit, row.unit, row.source] for row in shown]
    header = ["Row", "Figure", "Limit", "Unit", "Source"]
    text.append(simple_table(header, lines) if lines else "No row was recorded.")

    text += ["", title(f"{section}.2 Margins", "-"), "",
             paragraph("The table gives the figure and the margin of each row in the row's unit, in the columns "
                       "marked 1 with the estimated wire loads and in those marked 2 with the loads doubled."), ""]
    lines = [[entry.row.name, entry.corner, conditions_text(entry.conditions),
              *(number(found.get(load)) for load in LOADS for found in (entry.figures, entry.margins)), entry.move]
             for entry in made]
    header = ["Row", "Corner", "Conditions", "Figure, 1", "Margin, 1", "Figure, 2", "Margin, 2", "Move"]
    text.append(simple_table(header, lines, numeric=(3, 4, 5, 6, 7)) if lines else "No row was recorded.")

    failed = [[entry.row.name, entry.corner, conditions_text(entry.conditions), str(load), escaped(reason)]
              for entry in made for load, reason in sorted(entry.reasons.items())]
    text += ["", title(f"{section}.3 Failures", "-"), ""]
    if failed:
        text += ["The table gives every figure that failed to appear, with the reason from the run.", "",
                 simple_table(["Row", "Corner", "Conditions", "wscale", "Reason"], failed, numeric=(3,), wrap=60)]
    else:
        text.append("Every figure appeared.")

    text += ["", title(f"{section}.4 Runs", "-"), "",
             paragraph("The table gives each run's exit code and its core-minutes (user and system time of signoff "
                       "sim and every process under it). A non-zero exit follows a missed limit as well as a failed "
                       "run."), ""]
    lines = [[run.bench, run.corner, str(run.load), "none" if run.exit is None else str(run.exit),
              "none" if run.minutes is None else f"{run.minutes:.2f}"] for run in ran]
    text.append(simple_table(["Bench", "Corner", "wscale", "Exit", "Core-minutes"], lines, numeric=(2, 3, 4)))
    total = sum(run.minutes for run in ran if run.minutes is not None)
    text += ["", f"The runs took {total:.1f} core-minutes in all."]
    return "\n".join(text) + "\n"


def commit_of(root):
    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head, changed = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise MarginError(f"git gives no commit: {error}") from None
    return head + " with changes not committed" * bool(changed)


def record(config, folder, benches, corners, section, out, root="."):
    """Write the record. True unless a run is missing or left values that can't be read."""
    unknown = [bench for bench in benches if bench not in wired_benches(config)]
    if not benches or unknown:
        raise MarginError(f"no bench, or not one with binding rows that wscale reaches: {names(unknown)}")
    if not corners or set(corners) - set(config.corners):
        raise MarginError(f"the corners {names(corners)} are not among {names(config.corners)}")
    runs = {(bench, corner, load): read_run(Path(folder), bench, corner, load)
            for bench in benches for corner in corners for load in LOADS}
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(document(config, runs, benches, corners, section, date, commit_of(root)))
    broken = [run for run in runs.values() if run.broken]
    for run in broken:
        print(f"margins: {run_name(run.bench, run.corner, run.load)}: {run.fault}", file=sys.stderr)
    return not broken


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="binding-row margins at single and doubled wire loads")
    parser.add_argument("--config", default="signoff/hoyda.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("benches", help="print the benches that hold a binding row that wscale reaches")
    writing = commands.add_parser("record", help="write the record from the runs of make wire-margins")
    writing.add_argument("--runs", default="build/wire_margins", help="folder of the runs")
    writing.add_argument("--benches", required=True, help="benches run, with spaces between them")
    writing.add_argument("--corners", required=True, help="corners run, with spaces between them")
    writing.add_argument("--section", default="8", help="the section's number in the datasheet")
    writing.add_argument("--out", required=True, help="the generated document")
    arguments = parser.parse_args(argv)
    try:
        config = read_config(arguments.config)
        if arguments.command == "benches":
            print(" ".join(wired_benches(config)))
            return 0
        whole = record(config, arguments.runs, arguments.benches.split(), arguments.corners.split(),
                       arguments.section, arguments.out)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(f"margins: wrote {arguments.out}")
    return 0 if whole else 1


if __name__ == "__main__":
    sys.exit(main())
