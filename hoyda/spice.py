# ------------------------------------------------------------------------------
# spice.py   ngspice runs for command benches
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import resource
import subprocess
import tempfile
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": ("tt", 0.700, 25, 1.0, 1.0),
    "ss": ("ss", 0.665, 125, 1.2, 1.2),
    "ff": ("ff", 0.735, -40, 0.8, 0.8),
}


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Header and cells
# ------------------------------------------------------------------------------

def header():
    """The corner's models and parameters: signoff's header, or one from HOYDA_CORNER, HOYDA_VDD,
    HOYDA_TEMP and HOYDA_WSCALE for hand runs."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    process, vdd, temp, rscale, cscale = CORNERS[os.environ.get("HOYDA_CORNER", "tt")]
    vdd = float(os.environ.get("HOYDA_VDD", vdd))
    temp = float(os.environ.get("HOYDA_TEMP", temp))
    wscale = float(os.environ.get("HOYDA_WSCALE", 1.0))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        f".include {pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rscale={rscale} cscale={cscale} wscale={wscale}",
    ]) + "\n"


PARENTS = ("dcc_asmd", "delay_line", "hoyda_core")
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*")


def _subcircuits(paths):
    """Subcircuit texts by name, and the lines that stand outside any subcircuit."""
    found, outside = {}, []
    for path in paths:
        text = path.read_text()
        for match in SUBCKT.finditer(text):
            found[match[1].lower()] = match[0]
        outside.append(SUBCKT.sub("", text))
    return found, outside


def cells():
    """The blocks' schematics: signoff's netlist of the leaves with the parents, or every file in
    analog/ for hand runs. HOYDA_BEHAVIOURAL takes blocks from analog/behavioural instead: a
    comma list of names, or 'all'; blocks with no transistor file yet always come from there."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        parents = [ROOT / "analog" / f"{name}.sp" for name in PARENTS]
        return "\n".join([Path(given).read_text(), *(path.read_text() for path in parents if path.exists())])
    transistor, outside = _subcircuits(sorted((ROOT / "analog").glob("*.sp")))
    chosen = os.environ.get("HOYDA_BEHAVIOURAL", "")
    if not chosen:
        return "\n".join([*outside, *transistor.values()])
    behavioural, models = _subcircuits(sorted((ROOT / "analog" / "behavioural").glob("*.sp")))
    names = {name.strip().lower() for name in chosen.split(",")}
    pick = dict(transistor)
    for name, text in behavioural.items():
        if "all" in names or name in names or name not in transistor:
            pick[name] = text
    return "\n".join([*outside, *models, *pick.values()])


def corner_value(name, default):
    """A corner parameter as signoff passes it to a command bench, or a hand run's override."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", os.environ.get(f"HOYDA_{name.upper()}", default)))


LINE_STAGES = 8
BAND_UNITS  = 7


UNIT_HALVES = 2
HALF_BITS   = BAND_UNITS * UNIT_HALVES


def band_halves(band):
    """Half units in each stage with every stage at one band."""
    if band not in range(BAND_UNITS + 1):
        raise ValueError(f"band {band!r} is not one of the line's bands 0 to {BAND_UNITS}")
    return [UNIT_HALVES * band] * LINE_STAGES


def band_bits(halves):
    """The line's band bits in port order, stage 1 first. A stage's fourteen bits are unit 1's
    first and second halves, then unit 2's and so on; a stage with h halves in has its first h
    bits high."""
    if len(halves) != LINE_STAGES or any(h not in range(HALF_BITS + 1) for h in halves):
        raise ValueError(f"halves {halves!r} are not {LINE_STAGES} counts of 0 to {HALF_BITS}")
    return [bit < count for count in halves for bit in range(HALF_BITS)]


def band_ports(prefix="h"):
    """The line's band port names in port order, h<stage>_<bit>."""
    return [f"{prefix}{stage}_{bit}" for stage in range(1, LINE_STAGES + 1) for bit in range(1, HALF_BITS + 1)]


def transient(data, vectors, tstop, step, measures=(), shunt="1e10"):
    """The closing lines of a bench deck: trap with KLU and a shunt on every node, a transient of
    tstop at step, the measures, the last time point and the vectors written to data."""
    return [
        f".options method=trap klu rshunt={shunt}",
        f".tran {step:.4e} {tstop:.6e} 0 {step:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *measures,
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        f"wrdata {data} {vectors}",
        "echo run_complete",
        ".endc",
    ]


def with_mismatch(netlist, sigma_volts=0.010, cells=None):
    """Every transistor gets its own threshold offset, drawn from the deck's seed, or with cells
    given only those inside the named subcircuits. The offset goes ahead of an inline comment,
    which ngspice would otherwise swallow it into."""
    device = re.compile(r"(?im)^(n\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+\b[^$;\n]*?)(\s*(?:\s\$|;).*)?$")
    offset = f" delvtrand={{agauss(0,{sigma_volts},1)}}"

    def marked(text):
        return device.sub(lambda match: match[1] + offset + (match[2] or ""), text)

    if cells is None:
        return marked(netlist)
    chosen = {name.lower() for name in cells}
    missing = chosen - {match[1].lower() for match in SUBCKT.finditer(netlist)}
    if missing:
        raise SimulationError(f"no subcircuit {', '.join(sorted(missing))} to put mismatch on")
    return SUBCKT.sub(lambda match: marked(match[0]) if match[1].lower() in chosen else match[0], netlist)


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

PARAM = re.compile(r"(?i)^(\.param\s+)(\w+)(\s*=\s*)(\{[^}\n]*\}|\S+)(.*)$")
DECKS = ROOT / "benches"


def _deck_lines(name):
    """The lines of benches/NAME.sp after its title, without the closing .end."""
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise SimulationError(f"no bench deck {path}")
    lines = path.read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{path} does not end with .end")
    return lines[:-1]


def parameters(name):
    """The .param defaults of benches/NAME.sp that are plain numbers, by lower-case name."""
    found = {}
    for line in _deck_lines(name):
        match = PARAM.match(line)
        if match:
            try:
                found[match[2].lower()] = float(match[4])
            except ValueError:
                continue
    return found


def deck(name, **values):
    """The body of benches/NAME.sp for one run: every line after the title up to .end, with the
    value of each named .param replaced. Each name must stand on exactly one .param line of the
    deck, and may be given once whatever its case, since ngspice ignores case."""
    given = {}
    for key, value in values.items():
        if key.lower() in given:
            raise SimulationError(f"parameter {key} is given twice")
        given[key.lower()] = value if isinstance(value, str) else f"{value:.12g}"
    lines = _deck_lines(name)
    places = {}
    for index, line in enumerate(lines):
        match = PARAM.match(line)
        if match and match[2].lower() in given:
            places.setdefault(match[2].lower(), []).append(index)
    unknown = sorted(set(given) - set(places))
    if unknown:
        raise SimulationError(f"benches/{name}.sp has no .param {', '.join(unknown)}")
    twice = sorted(key for key, found in places.items() if len(found) > 1)
    if twice:
        raise SimulationError(f"benches/{name}.sp sets .param {', '.join(twice)} on more than one line")
    for key, (index,) in places.items():
        match = PARAM.match(lines[index])
        lines[index] = f"{match[1]}{match[2]}{match[3]}{given[key]}{match[5]}"
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def deck_text(name, body, head, netlist, seed=None, mismatch_cells=None):
    """One deck of title, header, cells and body. ngspice keeps the first seed option it
    reads, so a seed of the header gives way to the bench's own. mismatch_cells limits the
    seed's offsets to those subcircuits."""
    if seed is not None:
        head = re.sub(r"(?im)^(\.options?\b.*?)\s+seed\s*=\s*\S+", r"\1", head)
        head = re.sub(r"(?im)^\.options?[ \t]*\n", "", head)
        head = f".option seed={seed}\n{head}"
        netlist = with_mismatch(netlist, cells=mismatch_cells)
    return "\n".join([name, head, netlist, body, ".end"]) + "\n"


def run_folder(folder, name):
    """The folder of one run: its deck, log, start-up file and waveforms, and nothing else's."""
    return Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run") / name


def run(name, body, folder=None, seed=None, minutes=30, tstop=None, mismatch_cells=None):
    """Write header, cells and body into one deck, run it in its own folder, and return the log.

    Runs side by side in one bench, threads included, never share a folder, because ngspice
    reads its start-up file from the folder it starts in. The body's control block prints
    'tend = ...' after each transient and echoes run_complete last, because ngspice can stop a
    transient early and still exit 0.
    """
    place = run_folder(folder, name)
    place.mkdir(parents=True, exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(deck_text(name, body, header(), cells(), seed, mismatch_cells))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        init = f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
        (place / ".spiceinit").write_text(init)
    code, log = _counted(["ngspice", "-b", deck.name], place, minutes)
    if code is None:
        raise SimulationError(f"{deck} ran over {minutes} minutes")
    (place / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                             r"Unable to open|Too (few|many) parameters|no such vector", line)]
    if code != 0 or problems:
        raise SimulationError(f"{deck} failed: {problems[0] if problems else 'exit code ' + str(code)}")
    if "run_complete" not in log:
        raise SimulationError(f"{deck} did not reach the end of its analysis")
    if tstop is not None:
        ends = [float(value) for value in re.findall(r"(?im)^\s*tend\s*=\s*(\S+)", log)]
        if not ends or min(ends) < 0.999 * tstop:
            raise SimulationError(f"{deck} stopped its transient before {tstop:g} s")
    return log


_THREAD = threading.local()


def _counted(command, place, minutes):
    """Exit code and output of a command, or no code when it ran over minutes. Its CPU time
    adds to the calling thread's count, which benches that run ngspice side by side in
    threads read with thread_minutes."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=place, stdout=out, stderr=err, text=True)
        expired = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        _THREAD.minutes = thread_minutes() + (usage.ru_utime + usage.ru_stime) / 60
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    return (None if expired.is_set() else process.returncode), log


def thread_minutes():
    """CPU time, user and system, of the ngspice runs that this thread has waited for, in
    minutes."""
    return getattr(_THREAD, "minutes", 0.0)


def run_stepped(name, body_at, steps, folder=None, seed=None, minutes=30, tstop=None, mismatch_cells=None):
    """run() at the first largest step of steps, then at each next one while ngspice stops on
    'Timestep too small'. Returns the log and the step that ran.

    ASAP7's gate-tunnelling current stops Newton from converging now and then at a node driven
    through a resistor from an ideal source, more often the coarser the step and the colder the
    corner, so a bench whose figures hold at both steps may fall back to the finer one.
    """
    limited = {} if mismatch_cells is None else {"mismatch_cells": mismatch_cells}
    for number, step in enumerate(steps):
        try:
            return run(name, body_at(step), folder, seed, minutes, tstop, **limited), step
        except SimulationError as error:
            if "Timestep too small" not in str(error) or number == len(steps) - 1:
                raise


def measured(log, name):
    """A value printed by a .meas or print line as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimulationError(f"the log holds no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} is not a number: {found[-1]}") from None


def core_minutes():
    """CPU time, user and system, of every child that this process has waited for (the ngspice
    runs of a bench, threads included), in minutes."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def process_minutes():
    """CPU time of this process and of every child it has waited for, in minutes, for benches
    whose own Python (the model, cocotb) does part of the work."""
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    return used / 60


def bench_module(name):
    """Another bench script, loaded as a module for its decks, constants and measurements."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

