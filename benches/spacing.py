#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spacing.py   phase spacing of the closed loop over mismatch
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# benches/model.py would shadow the model package, so this script's folder leaves the path
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [path for path in sys.path if Path(path or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))
from hoyda import lockmeasure, phases, spice, waves  # noqa: E402

dcc = spice.bench_module("dcc")
loop = spice.bench_module("loop")

FREF              = 4.0e9
SEEDS             = tuple(range(1, 9))
DUTIES            = (40, 60)

# Largest time step of the loop runs, and the steps tried after a stall. ASAP7's gate
# current stops Newton now and then (trouble reported at fclk, dcc_en, loop_en or a band bit,
# each driven through a resistor), more often at ff: 3 ps stalled in every ff loop run, 2.5 ps
# in 4 of 16, and a slightly finer step usually passes the same point. The line and pump
# decks hold no corrector and run at 3 ps at every corner.
STEP              = {"tt": 3e-12, "ss": 3e-12, "ff": 2.5e-12}
RETRY_STEPS       = (0.88, 0.5)
DECK_STEP         = 3e-12
WORKERS           = 2

# At tt operating points go from Newton straight to source stepping. There gmin stepping
# failed in 10 of 13 line decks and 3 of 4 operating point decks and cost 15 to 60 s a deck
# before source stepping found the same point. A deck whose source stepping fails runs again
# with it. At ff with doubled wires source stepping failed in 10 of 16 line decks and 6 of 8
# operating point decks, where gmin stepping then found the point, so ss and ff keep it.
QUICK_OP          = "gminsteps=0"
QUICK_CORNERS     = ("tt",)

# largest step change when the lane interpolator replaces its fourth pi_load copy
INTERPOLATOR_CHECK_PS = 0.01

# phase k is tap 5k mod 8, with tap 8 for phase 0
PHASE_TAPS = (8, 5, 2, 7, 4, 1, 6, 3)
MISMATCH = {
    "all": None,
    "line": ("delay_line", "delay_stage", "line_bias"),
    "stages": ("delay_stage",),
    "bias": ("line_bias",),
    "buffers": ("phase_buffer",),
}

# The corner's lock point of the line with the core's loads at 4.0 GHz (split loop runs) and
# the line's delay gain there (line decks of seeds 2, 3 and 8). Each seed's own lock point is
# found from here.
LOCK_GUESS = {"tt": (0.3945, -0.75e-9), "ss": (0.4093, -0.58e-9), "ff": (0.4155, -0.73e-9)}
LOCK_SPACING      = 3e-3       # least spacing of the two line deck points
WINDOW_EDGE       = 0.20       # control window, from 0.20 V to VDD - 0.20 V

# loop run, in periods of the input
ENABLE_CYCLES     = dcc.ENABLE_CYCLES
RELEASE_CYCLES    = 3.35       # after enable; the first detector event then pairs ref and fb of regular rclk rises
MEASURED_CYCLES   = 1
FIRST_PHASE       = 5
# Periods from the third input edge to the end of the run. The measured cycle's last phase 5
# edge came 2.67 periods after it at tt, 2.88 at ss, 2.49 at ff and 2.85 at tt with wscale 2.
TAIL_CYCLES       = {"tt": 2.75, "ss": 2.95, "ff": 2.55}
TAIL_WIRES        = 0.25       # more for each unit of wscale above 1

# line and pump decks, clocked through 100 ohm with the corrector's 6 ps rclk edges
LINE_CYCLES       = 2.45       # the third reference edge and a tap 8 edge up to 0.3 periods after it
LINE_SINCE        = 1.5        # the first edge through the idle line is 2.6 ps off, the second within 0.1 ps of later ones
LINE_PAIRED       = 0.3        # largest error, in periods, that the line deck can pair
PUMP_CYCLES       = 10         # ibias and vrep settle in about 2 ns from a stopped clock


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# The loop run lists its blocks in this order, line and loads first, because the seed's
# offsets are drawn instance by instance. The line deck, which lists the same first blocks,
# then gives them the same offsets as the loop run does.

def pump_blocks():
    return [
        "xiref   rclk ibias vdd_pump 0 pump_reference",
        "xcp     up upb dn dnb ibias preset vctrl vdd_pump 0 charge_pump",
        "c_ibias ibias 0 {0.15f*wscale}",
        "c_vctrl vctrl 0 {0.15f*wscale}",
    ]


def line_blocks():
    """The line, the detector's buffers and detector, the phase buffers and wires, and every
    load on the taps, ref and fb."""
    taps = " ".join(f"tap{k}" for k in range(1, 9))
    lines = [
        f"xline   rclk {taps} {loop.band_nets()} vctrl vdd 0 delay_line",
        "xpbref  rclk ref vdd_pump 0 phase_buffer",
        "xpbfb   tap8 fb vdd_pump 0 phase_buffer",
        "xpfd    ref fb loop_en up upb dn dnb vdd_pump 0 pfd",
    ]
    lines += [f"xpb{k}    tap{tap} pnear{k} vdd 0 phase_buffer" for k, tap in enumerate(PHASE_TAPS)]
    lines += [f"xwire{k}  pnear{k} phase{k} 0 dist_wire" for k in range(8)]
    lines += ["xs0     rclk ref s0 vdd 0 sampler"]
    lines += [f"xs{k}     tap{k} ref s{k} vdd 0 sampler" for k in range(1, 9)]
    lines += [
        "xwref   ref ref_early ref_mid ref_late vdd 0 window_delay",
        "xwfb    fb fb_early fb_mid fb_late vdd 0 window_delay",
    ]
    nets = (["rclk", "ref", "fb", "up", "upb", "dn", "dnb"] + [f"tap{k}" for k in range(1, 9)]
            + [f"pnear{k}" for k in range(8)]
            + [f"{side}_{tap}" for side in ("ref", "fb") for tap in ("early", "mid", "late")])
    return lines + [f"c_{net} {net} 0 {{0.15f*wscale}}" for net in nets]


def phase_loads(interpolator=False):
    """Four lane inputs at the far end of every phase wire: three pi_load copies and the lane-0
    interpolator, or a fourth copy in its place."""
    lanes = "abc" if interpolator else "abcd"
    lines = [f"xload{k}{lane} phase{k} vdd 0 pi_load" for k in range(8) for lane in lanes]
    if interpolator:
        phase_list = " ".join(f"phase{k}" for k in range(8))
        codes = " ".join(f"code{k}" for k in range(7))
        lines += [f"xpi     {phase_list} {codes} pi_out vdd 0 interpolator", "cpi     pi_out 0 4f"]
        for k in range(7):
            lines += [f"vcode{k} code{k}_s 0 0", f"rcode{k} code{k}_s code{k} 1k"]
    return lines


def rclk_loads():
    """The clock-loss detector and the divider's first stage, which the core hangs on rclk."""
    return [
        "xloss   rclk lost vdd 0 clock_loss",
        "xdiv1   rclk div2 div2b vdd 0 tspc_div2",
        "c_div2  div2 0 {0.15f*wscale}",
        "c_div2b div2b 0 {0.15f*wscale}",
    ]


def corrector_blocks():
    return [
        "xinbuf  fclk bclk bclkb vdd_dcc 0 inbuf",
        "xdcc    bclk bclkb dcc_en rclk vdd_dcc 0 dcc_asmd",
        "c_bclk  bclk 0 {0.15f*wscale}",
        "c_bclkb bclkb 0 {0.15f*wscale}",
    ]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def controls(band, release=None):
    """Band bits, preset and loop enable through 1 kohm, as the logic drives them; the loop
    enable rises at release, or never."""
    lines = loop.band_sources(band)
    if release is None:
        lines += ["vloopen loop_en_s 0 0"]
    else:
        lines += [f"vloopen loop_en_s 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})"]
    return lines + ["rloopen loop_en_s loop_en 1k", "vpreset preset_s 0 0", "rpreset preset_s preset 1k"]


def clock(fref):
    """rclk from a source through 100 ohm, with the corrector's edges."""
    period = 1 / fref
    high = 0.5 * period - loop.LOCK_EDGE
    return [f"vrclk rsrc 0 pulse(0 {{vdd}} 10p {loop.LOCK_EDGE:.3e} {loop.LOCK_EDGE:.3e} {high:.6e} {period:.6e})",
            "rrclk rsrc rclk 100"]


def transient(name, outputs, tstop, step, uic=False):
    return [
        # At ff, -40 C every seed's line deck found no operating point with 10 Gohm on every
        # node once the band retiming held the unit gates (CI run of commit a824d4c); with
        # 1 Gohm seed 1's first deck found it and ran to its end.
        f".options method=trap klu rshunt=1e9 cshunt=1e-18 {QUICK_OP}",
        f".tran {step:.3e} {tstop:.6e} 0 {step:.3e}" + (" uic" if uic else ""),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        f"wrdata {name}.dat {outputs}",
        "echo run_complete",
        ".endc",
    ]


def pump_deck(fref, volts, tstop, step):
    """The pump reference and charge pump clocked by rclk with the detector in reset and vctrl
    held, from their operating point with the clock stopped."""
    lines = [
        "vdd_pump vdd_pump 0 {vdd}",
        *clock(fref),
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "vpreset preset_s 0 0",
        "rpreset preset_s preset 1k",
        f"vc vctrl 0 {volts:.5f}",
        *pump_blocks(),
    ]
    return "\n".join(lines + transient("pump", "all", tstop, step))


def switch_gates(band, vdd):
    """The line's unit switch gates at their band bits, for .ic while the operating point is
    found. Left free, the gates gave a singular matrix, and 3 of 8 first line decks at tt found
    no operating point."""
    return spice.band_gates("xline", band, vdd)


def line_deck(fref, band, volts, vdd, tstop, step):
    """The line with the detector's buffers and every load on the taps, ref and fb at a held
    vctrl, clocked by a source, the detector held in reset."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_pump vdd_pump 0 {vdd}",
        *clock(fref),
        f"vc vctrl 0 {volts:.5f}",
        *controls(band),
        *line_blocks(),
    ]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(switch_gates(band, vdd).items())]
    return "\n".join(lines + transient("line", "v(ref) v(fb)", tstop, step))


def loop_deck(fref, band, duty, vdd, held, tstop, step, enable, release, interpolator=False, start=None,
              name="spacing", probes=()):
    """The corrector, line, buffers, loads, detector and pump in a closed loop. The corrector
    powers up from zero, as in the dcc bench. Every other block starts from its operating point
    with rclk low and the detector's start gate in reset, the pump reference and vctrl held at
    their running levels (held) while it is found. With start, the node voltages of that
    operating point, the run starts from them without finding it again."""
    period = 1 / fref
    width = duty / 100 * period - dcc.EDGE
    outputs = "all" if start is None else " ".join(
        ["v(fin)", "v(dcc_en)", "v(rclk)", "v(ref)", "v(fb)", "v(vctrl)"] + [f"v(phase{k})" for k in range(8)]
        + [f"v({node})" for node in probes])
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_pump vdd_pump 0 {vdd}",
        f"vdd_dcc vdd_dcc 0 pwl(0 0 {dcc.SUPPLY_RAMP:.6g} {{vdd}})",
        f"vfin fin 0 pulse(0 {{vdd}} {dcc.FIRST_EDGE:.6g} {dcc.EDGE:.6g} {dcc.EDGE:.6g} {width:.6g} {period:.6g})",
        f"rfin fin fclk {dcc.SOURCE_OHMS}",
        f"ven en_s 0 pwl(0 0 {enable:.6g} 0 {enable + dcc.EDGE:.6g} {{vdd}})",
        "ren en_s dcc_en 1k",
        *controls(band, release),
        *line_blocks(),
        *phase_loads(interpolator),
        *pump_blocks(),
        *rclk_loads(),
        *corrector_blocks(),
    ]
    driven = {line.split()[1].lower() for line in lines if line[:1].lower() == "v"}
    clamps = {**(start or {}), **switch_gates(band, vdd), **held,
              "xpfd.m": vdd, "xpfd.mb": 0.0, "xpfd.enr": 0.0, "xpfd.enrb": vdd}
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(clamps.items()) if node not in driven]
    return "\n".join(lines + transient(name, outputs, tstop, step, uic=start is not None))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_run(path):
    data = waves.read_wrdata(path)
    wanted = ["time", "v(fin)", "v(dcc_en)", "v(rclk)", "v(ref)", "v(fb)", "v(vctrl)"]
    missing = [name for name in wanted + [f"v(phase{k})" for k in range(8)] if name not in data]
    if missing:
        raise waves.WaveformError(f"waveform file {path} lacks {', '.join(missing)}")
    return data


def run_figures(data, vdd, fref, cycles=MEASURED_CYCLES):
    """Step errors, corrected duty and remaining phase error of one loop run, over the phase
    cycles launched by rclk from the third input edge after the corrector's enable.

    Each cycle starts at phase 5 (tap 1), the first phase that the falling rclk edge after
    that rise launches, and ends at phase 5 again. It holds every step once, and ends 0.4
    periods sooner than a cycle from phase 0 would."""
    period, level, time = 1 / fref, vdd / 2, data["time"]
    third = dcc.first_measured_edge(time, data["v(fin)"], data["v(dcc_en)"], level)
    rises = waves.crossings(time, data["v(rclk)"], level, "rise")
    rises = rises[rises >= third]
    if len(rises) < cycles + 1:
        raise waves.WaveformError(f"rclk has {len(rises)} rising edges after the third input edge, "
                                  f"fewer than {cycles + 1}")

    # phase cycles launched by rclk from rises[0]
    start = rises[0] + period / 4
    firsts, steps = phases.phase_steps(time, [data[f"v(phase{k})"] for k in range(8)], level, start,
                                       start + cycles * period, period, first=FIRST_PHASE)
    if len(firsts) != cycles:
        raise waves.WaveformError(f"{len(firsts)} phase cycles where {cycles} are measured")

    # whole rclk cycles that launch them
    starts, duties = waves.high_fractions(time, data["v(rclk)"], level)
    duties = duties[(starts >= rises[0]) & (starts < rises[0] + (cycles - 0.5) * period)]
    if len(duties) != cycles:
        raise waves.WaveformError(f"{len(duties)} whole rclk cycles launch the measured phases, not {cycles}")

    # reference edges whose tap 8 partners lie in the measured phase cycles
    edges, errors = lockmeasure.phase_errors(time, data["v(ref)"], data["v(fb)"], level)
    inside = (edges > rises[1] - period / 2) & (edges < rises[cycles] + period / 2)
    if np.count_nonzero(inside) != cycles:
        raise waves.WaveformError(f"{np.count_nonzero(inside)} reference edges in the measured cycles, not {cycles}")
    volts = np.interp([rises[0], time[-1]], time, data["v(vctrl)"])
    return {
        "errors": phases.step_errors(steps, period),
        "duty_pct": 100 * float(np.mean(duties)),
        "phase_error_ps": 1e12 * float(np.mean(errors[inside])),
        "vctrl_move_mv": 1e3 * float(volts[1] - volts[0]),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runs:
    """The runs of one invocation: its corner, folder, step, mismatch and options."""

    def __init__(self, corner, vdd, folder, step, cells, target, held, interpolator):
        self.corner, self.vdd, self.folder, self.step = corner, vdd, folder, step
        self.cells, self.target, self.held, self.interpolator = cells, target, held, interpolator
        self.deck_step = DECK_STEP * step / STEP.get(corner, min(STEP.values()))
        self.band = loop.PRESET_BAND[(corner, round(FREF / 1e9, 1))]
        self.wscale = spice.corner_value("wscale", 1.0)
        self.guess, self.gain = LOCK_GUESS[corner]

    def simulate(self, name, deck_at, seed, tstop, step=None):
        step = step or self.step
        steps = (step,) + tuple(step * factor for factor in RETRY_STEPS)
        place = spice.run_folder(self.folder, name)
        attempts = [deck_at, lambda at: deck_at(at).replace(f" {QUICK_OP}", "")]
        if self.corner not in QUICK_CORNERS:
            attempts = attempts[1:]
        for number, attempt in enumerate(attempts):
            try:
                _, used = spice.run_stepped(name, attempt, steps, folder=self.folder, seed=seed or None,
                                            minutes=30, tstop=tstop, mismatch_cells=self.cells)
                return place, used
            except spice.SimulationError:
                log = place / f"{name}.log"
                stepping = log.exists() and "source stepping failed" in log.read_text()
                if number == len(attempts) - 1 or not stepping:
                    raise

    def line_error(self, seed, volts, tag):
        """tap 8 - tap 0 - T at the detector's buffers at a held vctrl, from the third
        reference edge on."""
        tstop = LINE_CYCLES / FREF
        place, _ = self.simulate(f"spacing_line{tag}_s{seed}",
                                 lambda at: line_deck(FREF, self.band, volts, self.vdd, tstop, at), seed, tstop,
                                 self.deck_step)
        data = waves.read_wrdata(place / "line.dat")
        edges, errors = lockmeasure.phase_errors(data["time"], data["v(ref)"], data["v(fb)"], self.vdd / 2)
        errors = errors[edges > LINE_SINCE / FREF]
        if len(errors) < 1:
            raise waves.WaveformError(f"the line deck of seed {seed} at {volts:.4f} V has no reference edge")
        if np.any(np.abs(errors) >= LINE_PAIRED / FREF):
            raise waves.WaveformError(f"the line deck of seed {seed} at {volts:.4f} V has no tap 8 edge within "
                                      f"{LINE_PAIRED:g} periods of its reference edge")
        return float(np.mean(errors))

    def lock_point(self, seed):
        """vctrl at which the seed's own line spans one period plus target at the detector's
        buffers. The first line deck runs at the corner's lock point, the second where a pure
        vctrl offset would put the seed's lock, and the level between them comes from a
        straight line in 1/D, because the starved current, and so 1/D, follows vctrl."""
        period = 1 / FREF
        rate = lambda error: period - period ** 2 / (period + error)  # noqa: E731
        first = self.line_error(seed, self.guess, 1)
        offset = rate(first) - rate(self.target)
        second_volts = self.guess - offset / self.gain
        if abs(second_volts - self.guess) < LOCK_SPACING:
            second_volts = self.guess + LOCK_SPACING * (1 if offset <= 0 else -1)
        second = self.line_error(seed, second_volts, 2)
        points = sorted([(self.guess, first), (second_volts, second)])
        try:
            volts, _ = lockmeasure.zero_crossing(*self.rates(points, rate))
        except waves.WaveformError:
            # A lock point far from the corner's, as with doubled wires at ff, lies beyond the
            # reach of the two points; a third deck runs where their line crosses zero.
            third_volts, _ = lockmeasure.zero_crossing(*self.rates(points, rate), reach=np.inf)
            if not WINDOW_EDGE < third_volts < self.vdd - WINDOW_EDGE:
                raise
            points = sorted(points + [(third_volts, self.line_error(seed, third_volts, 3))])
            volts, _ = lockmeasure.zero_crossing(*self.rates(points, rate))
        return volts, points

    def rates(self, points, rate):
        """vctrl of each line deck and its error in rate from the target's."""
        return [v for v, _ in points], [rate(error) - rate(self.target) for _, error in points]

    def reference_state(self):
        """Node voltages of the pump reference after it has run clocked, ending with rclk low.
        A switched-capacitor reference has no operating point to start from, and from a
        stopped clock it needs about 2 ns to settle."""
        tstop = (PUMP_CYCLES + 0.75) / FREF
        place, _ = self.simulate("spacing_pump", lambda at: pump_deck(FREF, self.guess, tstop, at), 0, tstop,
                                 self.deck_step)
        data = waves.read_wrdata(place / "pump.dat")
        state = {name: float(values[-1]) for name, values in data.items()
                 if name == "ibias" or name.startswith("xiref.")}
        if "ibias" not in state or "xiref.gate" not in state:
            raise waves.WaveformError("the pump deck holds no ibias or reference gate")
        return state

    def timing(self):
        period = 1 / FREF
        enable = dcc.FIRST_EDGE + ENABLE_CYCLES * period
        release = None if self.held else enable + RELEASE_CYCLES * period
        third = dcc.FIRST_EDGE + (np.floor(ENABLE_CYCLES) + 3) * period
        tail = TAIL_CYCLES.get(self.corner, max(TAIL_CYCLES.values())) + TAIL_WIRES * (self.wscale - 1)
        return enable, release, third + (MEASURED_CYCLES - 1 + tail) * period

    def start_state(self, seed, volts, reference):
        """Node voltages of the loop run's operating point for a seed. The input is low at the
        start at either duty, so both runs of a seed start from one operating point."""
        enable, release, _ = self.timing()
        held = {**reference, "vctrl": volts}
        place, _ = self.simulate(
            f"spacing_state_s{seed}",
            lambda at: loop_deck(FREF, self.band, DUTIES[0], self.vdd, held, at, at, enable, release,
                                 self.interpolator, name="state"),
            seed, None)
        data = waves.read_wrdata(place / "state.dat")
        state = {name.lower(): float(values[0]) for name, values in data.items()
                 if "#" not in name and name not in ("time", "tend")}
        for node in ("vctrl", "rclk", "tap8", "xcp.vrep", "ibias"):
            if node not in state:
                raise waves.WaveformError(f"the operating point of seed {seed} holds no voltage for {node}")
        return held, state

    def loop(self, seed, duty, start):
        held, state = start
        enable, release, tstop = self.timing()
        place, used = self.simulate(
            f"spacing_s{seed}_d{duty}",
            lambda at: loop_deck(FREF, self.band, duty, self.vdd, held, tstop, at, enable, release, self.interpolator,
                                 state, probes=self.probes),
            seed, tstop)
        return run_figures(read_run(place / "spacing.dat"), self.vdd, FREF), used


def guarded(function, *arguments):
    try:
        return function(*arguments)
    except (spice.SimulationError, waves.WaveformError, ValueError) as error:
        return error


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Phase spacing of the closed loop over mismatch.")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="0 for a run without mismatch")
    parser.add_argument("--duties", type=int, nargs="+", default=list(DUTIES))
    parser.add_argument("--step-ps", type=float, help="largest time step (default: the corner's)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--mismatch", choices=sorted(MISMATCH), default="all",
                        help="blocks whose transistors get the seed's offsets")
    parser.add_argument("--held-error-ps", type=float,
                        help="vctrl set for tap 8 - tap 0 = T plus this, and the detector held open")
    parser.add_argument("--probe", nargs="+", default=[], metavar="NODE",
                        help="further nodes whose waveforms the loop runs keep")
    parser.add_argument("--interpolator", action="store_true",
                        help="the lane interpolator itself in place of the fourth pi_load copy on each phase")
    options = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "spacing" / corner)
    held = options.held_error_ps is not None
    step = options.step_ps * 1e-12 if options.step_ps else STEP.get(corner, min(STEP.values()))
    runs = Runs(corner, vdd, folder, step, MISMATCH[options.mismatch],
                options.held_error_ps * 1e-12 if held else 0.0, held, options.interpolator)
    runs.probes = options.probe

    # lock points and the pump reference, then each seed's operating point, then the loop runs
    failures, locks, starts, results, steps = [], {}, {}, {}, set()
    with ThreadPoolExecutor(options.workers) as pool:
        reference = pool.submit(guarded, runs.reference_state)
        for seed, outcome in zip(options.seeds, pool.map(lambda seed: guarded(runs.lock_point, seed), options.seeds)):
            if isinstance(outcome, Exception):
                failures.append(f"seed {seed} lock point: {outcome}")
            else:
                locks[seed] = outcome
        reference = reference.result()
        if isinstance(reference, Exception):
            failures.append(f"pump reference: {reference}")
            locks = {}
        outcomes = pool.map(lambda seed: guarded(runs.start_state, seed, locks[seed][0], reference), list(locks))
        for seed, outcome in zip(list(locks), outcomes):
            if isinstance(outcome, Exception):
                failures.append(f"seed {seed} operating point: {outcome}")
            else:
                starts[seed] = outcome
    start_minutes = spice.core_minutes()

    jobs = [(seed, duty) for seed in options.seeds for duty in options.duties if seed in starts]
    with ThreadPoolExecutor(options.workers) as pool:
        outcomes = pool.map(lambda job: guarded(runs.loop, job[0], job[1], starts[job[0]]), jobs)
        for job, outcome in zip(jobs, outcomes):
            if isinstance(outcome, Exception):
                failures.append(f"seed {job[0]}, {job[1]}% input: {outcome}")
            else:
                results[job], used = outcome
                steps.add(used)

    describe(runs, options)
    for seed, (volts, points) in locks.items():
        print(f"# seed {seed}: line deck " + ", ".join(f"{v:.4f} V {e * 1e12:+.2f} ps" for v, e in points)
              + f", loop run from {volts:.4f} V")
        print(f"start_vctrl_s{seed}_v = {volts:.5f}")
    for (seed, duty), result in results.items():
        worst, step = phases.worst_error(result["errors"])
        label = f"s{seed}_d{duty}"
        print(f"# seed {seed}, {duty}% input: step errors " + " ".join(f"{value * 1e12:+.2f}" for value in
                                                                    result["errors"].ravel())
              + f" ps, worst phase {step} to {(step + 1) % 8}")
        print(f"step_error_{label}_ps = {worst * 1e12:+.3f}")
        print(f"duty_{label}_pct = {result['duty_pct']:.3f}")
        print(f"phase_error_{label}_ps = {result['phase_error_ps']:+.3f}")
        print(f"vctrl_move_{label}_mv = {result['vctrl_move_mv']:+.3f}")
    if steps:
        print(f"time_step_ps = {max(steps) * 1e12:g}")
        print(f"finest_step_ps = {min(steps) * 1e12:g}")
    print(f"start_core_minutes = {start_minutes:.2f}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    if failures or not results:
        return 1
    (seed, duty), worst, step = phases.worst_of_runs({job: result["errors"] for job, result in results.items()})
    print(f"# worst step: seed {seed}, {duty}% input, phase {step} to {(step + 1) % 8}, {worst * 1e12:+.3f} ps")
    print(f"step_error_ps = {abs(worst) * 1e12:.3f}")
    return 0


def describe(runs, options):
    """The printed comment: what the decks hold, what they leave out and why."""
    print("# spacing: 4.0 GHz, input through 200 ohm with 20 ps edges. Per seed, two line decks (a third where their crossing lies beyond reach; line, buffers and "
          "every load on the taps, ref and fb, clocked through 100 ohm) find the seed's own lock point; one pump deck "
          "gives the running pump reference; each seed's operating point starts both its loop runs")
    print("# loop run: inbuf and dcc_asmd from power-up, enabled as in the dcc bench; line, detector buffers, PFD, "
          "pump reference and charge pump, eight phase buffers, dist_wire and four lane inputs on every phase, "
          "tap samplers, window delays, clock-loss detector and first divider stage; detector released "
          f"{RELEASE_CYCLES:g} periods after enable; steps of the phase cycle launched by rclk from the third input "
          "edge after enable, from phase 5")
    print("# left out: vc_monitor (four comparator gates on vctrl beside the 150 fF loop capacitor, clocked by "
          "clk_div), the second and third divider stages (they load div2, not rclk), the window samplers (behind the "
          "window delays' output buffers, two gates from ref and fb); the lane interpolator is a fourth pi_load copy, "
          f"which moved no step by more than {INTERPOLATOR_CHECK_PS:g} ps against the interpolator itself (tt, no "
          "mismatch)" + (" (here the interpolator itself)" if options.interpolator else ""))
    mismatch = "every transistor" if runs.cells is None else "transistors of " + ", ".join(runs.cells) + " only"
    print(f"# mismatch: delvtrand 10 mV sigma on {mismatch}, seeds {' '.join(map(str, options.seeds))}")
    if runs.held:
        print(f"# detector held open, vctrl set for tap 8 - tap 0 = T {runs.target * 1e12:+g} ps")


if __name__ == "__main__":
    sys.exit(main())
