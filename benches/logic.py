# ------------------------------------------------------------------------------
# logic.py   logic bench: cocotb against the model, and the reset test
# ------------------------------------------------------------------------------

import argparse
import contextlib
import dataclasses
import json
import math
import multiprocessing
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# This folder holds benches/model.py, which would shadow the model package, so it leaves the
# path, and the root and tb/ come first whatever PYTHONPATH holds.
sys.path[:] = [str(ROOT), str(ROOT / "tb")] + [
    path for path in sys.path if Path(path or ".").resolve() not in (ROOT, ROOT / "tb", ROOT / "benches")]
from hoyda import rtlrun, spice  # noqa: E402

TOP = rtlrun.TOP
TEST_MODULE = "test_logic"
RESET_BENCH = ROOT / "tb" / "reset_tb.sv"
CASES = (
    "lock_2g4", "lock_4g0", "unreachable", "range_ff_low", "range_ss_high",
    "frequency_step", "loss_rules", "closure_rules", "clock_stop", "reset_in_lock", "registers", "drift_tracker",
)
RANGE_CORNERS = ("ff", "ss")
RANGE_BANDS = (0, 7)
CORNER_VARIABLES = ("HOYDA_CORNER", "HOYDA_VDD", "HOYDA_TEMP", "HOYDA_BEHAVIOURAL")
KEPT_VARIABLES = ("SIGNOFF_DIR",)
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.M)
SIMULATOR_MINUTES = 10


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_results(path, cases=CASES):
    """Failed checks, figures and failure details from the cocotb results file.

    Every case must have checks and a closing entry; a case that stopped before its end
    crashed, which is an error and never a count."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the results file {path}: {error.strerror}") from None

    checks = {case: [] for case in cases}
    done, figures = set(), {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path} line {number} is not JSON") from None
        case = entry.get("case") if isinstance(entry, dict) else None
        if case not in checks:
            raise BenchError(f"{path} line {number} names no known case")
        if entry.get("done") is True:
            done.add(case)
        elif "check" in entry and isinstance(entry.get("ok"), bool):
            checks[case].append((entry["check"], entry["ok"], entry.get("detail", "")))
        elif "figure" in entry and isinstance(entry.get("value"), (int, float)) \
                and not isinstance(entry.get("value"), bool) and math.isfinite(entry["value"]):
            figures[entry["figure"]] = float(entry["value"])
        else:
            raise BenchError(f"{path} line {number} is neither a check, a figure nor an end")

    unfinished = [case for case in cases if case not in done]
    if unfinished:
        raise BenchError(f"cases that did not finish: {', '.join(unfinished)}")
    empty = [case for case in cases if not checks[case]]
    if empty:
        raise BenchError(f"cases without a check: {', '.join(empty)}")
    failed = [(case, name, detail) for case in cases for name, ok, detail in checks[case] if not ok]
    total = sum(len(items) for items in checks.values())
    return len(failed), total, figures, failed


def read_reset_unknowns(text):
    """The unknown-output count printed once by the reset test."""
    if not isinstance(text, str):
        raise BenchError("the reset test printed nothing")
    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} reset_unknowns lines, not one")
    return int(found[0])


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

@contextlib.contextmanager
def corner_header(corner):
    """The project's deck header for a corner and the schematics in analog/, in place of the
    corner, header and netlist given to the bench, which lists no cells and runs at no corner."""
    names = [name for name in os.environ if name.startswith("SIGNOFF_") and name not in KEPT_VARIABLES]
    saved = {name: os.environ.pop(name, None) for name in [*names, *CORNER_VARIABLES]}
    os.environ["HOYDA_CORNER"] = corner
    try:
        yield
    finally:
        for name, value in saved.items():
            os.environ.pop(name, None)
            if value is not None:
                os.environ[name] = value


def fit_line(folder, corner):
    """The model at a range-end corner: line tables of the range-end bands fitted at the
    corner's own temperature with the model's ring decks, the bands between them linear in the
    code, and the other blocks from the corner's nominal parameters."""
    import model
    from model import fit

    name, vdd, celsius, _ = fit.corner_conditions()
    if name != corner:
        raise BenchError(f"the header in force is for {name}, not {corner}")
    jobs = fit.line_jobs(corner, vdd, celsius, [celsius], bands=RANGE_BANDS)
    results = [fit.run_ring(folder, job[0], vdd, *job[1:]) for job in jobs]
    points, temps, table, gain = fit.line_tables(vdd, celsius, jobs, results, bands=RANGE_BANDS)
    nominal = model.nominal_params(corner)
    return dataclasses.replace(
        nominal, source=f"line fitted at {corner}, {vdd:g} V, {celsius:g} C; other blocks nominal",
        line_vctrl=points, line_temps=temps, line_delay=table, line_vdd_gain=gain).check()


def fit_one(folder, corner):
    """One corner's parameter file, in a process of its own, because the deck header comes from
    the environment. tt fits every block; a range-end corner fits its line."""
    import model
    from model import fit

    with corner_header(corner):
        if corner == "tt":
            params = fit.fit_corner(folder / "fit_tt", corner="tt")
        else:
            params = fit_line(folder / f"fit_{corner}", corner)
    return str(model.save(params, folder / f"params_{corner}.json"))


def model_parameters(folder):
    """Parameter files fitted by this run: every block at tt, and the line at the range-end
    corners, the three fits side by side. Returns the environment entries naming them."""
    import model

    corners = ("tt", *RANGE_CORNERS)
    workers = min(len(corners), int(os.environ.get("HOYDA_WORKERS") or len(corners)))
    with ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn")) as pool:
        paths = dict(zip(corners, pool.map(fit_one, [folder] * len(corners), corners)))
    environment = {"HOYDA_MODEL_PARAMS": paths["tt"]}
    environment.update({f"HOYDA_MODEL_PARAMS_{corner.upper()}": paths[corner] for corner in RANGE_CORNERS})
    for path in environment.values():
        model.load(path)
    return environment


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

sources = rtlrun.sources


def run_cocotb(folder, environment):
    return read_results(rtlrun.run_module(folder, TEST_MODULE, ("HOYDA_LOGIC_RESULTS", folder / "checks.jsonl"),
                                          environment))


def run_reset_test(folder):
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                            *map(str, sources()), str(RESET_BENCH)],
                           capture_output=True, text=True, timeout=60 * SIMULATOR_MINUTES)
    if build.returncode != 0:
        raise BenchError(f"the reset test does not build: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=60 * SIMULATOR_MINUTES, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test failed to run ({run.returncode})")
    return read_reset_unknowns(run.stdout)


def run_lint(folder):
    """Verilator's warnings on the RTL, every warning class on."""
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", TOP,
                           *map(str, sources())],
                          capture_output=True, text=True, timeout=60 * SIMULATOR_MINUTES, cwd=folder)
    (folder / "lint.log").write_text(lint.stdout + lint.stderr)
    warnings = len(re.findall(r"(?m)^%Warning", lint.stderr))
    if lint.returncode != 0 and warnings == 0:
        raise BenchError(f"Verilator failed on the RTL, see {folder / 'lint.log'}")
    return warnings


def read_synthesis(path):
    """Cells, flip-flops and latches of hoyda_logic from Yosys's stat -json output."""
    try:
        stat = json.loads(Path(path).read_text())
        cells = stat["modules"][f"\\{TOP}"]
        count, kinds = int(cells["num_cells"]), dict(cells["num_cells_by_type"])
    except OSError:
        raise BenchError(f"Yosys wrote no statistics to {path}") from None
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"the Yosys statistics in {path} are garbled") from None
    flops = sum(number for kind, number in kinds.items() if "DFF" in kind.upper())
    latches = sum(number for kind, number in kinds.items() if "LATCH" in kind.upper())
    return count, flops, latches


def run_synthesis(folder):
    """A generic Yosys synthesis, checked for combinational loops and undriven nets."""
    stat = folder / "synth_stat.json"
    stat.unlink(missing_ok=True)
    script = folder / "synth.ys"
    script.write_text("\n".join([
        "read_slang " + " ".join(map(str, sources())),
        f"synth -top {TOP}",
        "check -assert",
        f"tee -q -o {stat} stat -json",
    ]) + "\n")
    synth = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-s", str(script)],
                           capture_output=True, text=True, timeout=60 * SIMULATOR_MINUTES,
                           cwd=folder, env={**os.environ, "TMPDIR": "/tmp"})
    if synth.returncode != 0:
        raise BenchError(f"Yosys failed on the RTL, see {folder / 'synth.log'}")
    return read_synthesis(stat)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="logic bench: cocotb against the model, reset test")
    parser.add_argument("--folder", default=None, help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Python caches go to the work folder, for this process and the simulator's.
    cache = {"PYTHONPYCACHEPREFIX": str(folder / "pycache"), "NUMBA_CACHE_DIR": str(folder / "numba")}
    os.environ.update(cache)
    sys.pycache_prefix = cache["PYTHONPYCACHEPREFIX"]

    try:
        warnings = run_lint(folder)
        cells, flops, latches = run_synthesis(folder)
        unknowns = run_reset_test(folder)
        before = spice.process_minutes()
        environment = model_parameters(folder)
        fitting = spice.process_minutes() - before
        failures, total, figures, failed = run_cocotb(folder, {**environment, **cache})
    except (BenchError, rtlrun.RtlError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for path in environment.values():
        print(f"logic: model parameters {path}", file=sys.stderr)

    for case, name, detail in failed:
        print(f"logic: failed {case} {name}: {detail}", file=sys.stderr)
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6g}")
    print(f"lint_warnings = {warnings}")
    print(f"synth_cells = {cells}")
    print(f"synth_flops = {flops}")
    print(f"synth_latches = {latches}")
    print(f"checks = {total}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"fit_core_minutes = {fitting:.3f}")
    print(f"core_minutes = {spice.process_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
