#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spacing.py   phase spacing at each seed's own lock point
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import threading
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
# Seeds of make spacing-seeds (seeds 1 to 32 at tt, ss and ff, doc/spacing_seeds.rst) whose
# worst step missed 7 ps at some corner. They stay cases of the spacing row, so the bench runs
# them after seeds 1 to 8 with wire loads as built. The doubled-wire point (stretch row
# spacing_wires) keeps seeds 1 to 8.
MISSED_SEEDS      = (12,)
DUTIES            = (40, 60)

# Largest time step of the corrector runs, and the steps tried after a stall. ASAP7's gate
# current stops Newton now and then (trouble reported at fclk, dcc_en, loop_en or a band bit,
# each driven through a resistor), more often at ff: 3 ps stalled in every ff loop run, and
# with the even stage 2.5 ps stalled in 14 of 17 ff runs, 13 of which then ran at 2.2 ps, so
# ff starts there. The line, detector and pump decks hold no corrector and run at 3 ps at
# every corner.
STEP              = {"tt": 3e-12, "ss": 3e-12, "ff": 2.2e-12}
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

# The corner's lock point of the line with the core's loads at 4.0 GHz and the line's gain
# there, from the loop bench's line deck and fitted line on the line with its input stage and
# even stage. Each seed's own lock point is found from here.
LOCK_GUESS = {"tt": (0.3167, -0.57e-9), "ss": (0.3365, -0.51e-9), "ff": (0.3770, -0.52e-9)}
LOCK_SPACING      = 3e-3       # least spacing of the two line deck points
LOCK_BEYOND       = 1.5e-3     # second deck past the aimed lock, so that the decks lie about it
WINDOW_EDGE       = 0.20       # control window, from 0.20 V to VDD - 0.20 V

# spacing runs, in periods of the input
ENABLE_CYCLES     = dcc.ENABLE_CYCLES
RELEASE_CYCLES    = 3.35       # after enable; the first detector event then pairs ref and fb of regular rclk rises
# The corrector's two edge finders take turns, so rclk's odd and even periods differ by a few
# tenths of a ps to a ps, and one cycle sees only one of them.
MEASURED_CYCLES   = 2
# Cycles left out after the third input edge. The corrector's first rclk pulse after enable is
# about 360 ps long, and it leaves the line's bias off its running level for about two
# cycles: at ss, seed 2, tap 8 - tap 0 read 238.3, 242.2 and 245.5 ps after rclk's
# successive rises against 245.4 ps in the line deck, and the third input edge's cycle is the
# second of them.
SETTLE_CYCLES     = 1
FIRST_PHASE       = 5
# Periods from the third input edge to the end of a run of one cycle and no settling, and a
# period more for each further cycle. That cycle's last phase 5 edge came 2.67 periods after
# the edge at tt, 2.88 at ss, 2.49 at ff and 2.85 at tt with wscale 2. The line's input stage
# puts every tap a stage later, and at tt seed 5 it came 2.79 periods after the edge.
TAIL_CYCLES       = {"tt": 2.90, "ss": 3.10, "ff": 2.70}
TAIL_WIRES        = 0.25       # more for each unit of wscale above 1
CONFIRM_LIMIT     = 0.5e-12    # closed loop against the held run, worst step

# Slow nodes of the closed-loop run, each held at its operating point value through 10 mS
# until the release. Left free they wandered while the corrector came up, and the loop
# closed from another point than the held run measured: at tt, seed 5, the worst step then
# read 0.67 ps from the held run's, against 0.07 ps with them held.
PINNED_NODES      = ("vctrl", "ibias", "xiref.gate", "xiref.vref", "xiref.xnode", "xcp.vrep")
PIN_SIEMENS       = 10e-3

# line and pump decks, clocked through 100 ohm with the corrector's 6 ps rclk edges
LINE_CYCLES       = 2.45       # the third reference edge and a tap 8 edge up to 0.3 periods after it
LINE_SINCE        = 1.5        # the first edge through the idle line is 2.6 ps off, the second within 0.1 ps of later ones
LINE_PAIRED       = 0.3        # largest error, in periods, that the line deck can pair
PUMP_CYCLES       = 10         # ibias and vrep settle in about 2 ns from a stopped clock

# Detector deck. tap 0 follows rclk, and tap 8 follows it by each shift in turn, both with
# linear edges near a tap's.
# The pump reference starts from the pump deck's running state, which the seed's own offsets
# move a little. At ss, seed 2, the charge a cycle read -231.2, -209.2, -201.2 and -201.3 aC
# over the first four events at one shift, and the first and second cycles after a 5 ps
# shift differed by 2.7 and 3.7 aC (0.1 ps of balance), the second and third by 0.7 and
# 1.2 aC. So two events settle the deck, and the second cycle of each shift is measured.
DETECTOR_SHIFTS   = (-5e-12, 0.0, 5e-12)
DETECTOR_WARM     = 2          # detector events at the first shift before its own cycles
DETECTOR_CYCLES   = 2          # cycles at each shift, the first of them not measured
DETECTOR_REACH    = 1.0        # shift spacings beyond the outer shifts where the balance may lie
TAP_EDGE          = 40e-12     # tap input ramp, rail to rail

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# Every deck lists its blocks in one order (detector and pump, line, phase buffers and wires,
# lane loads, rclk loads, corrector), because the seed's offsets are drawn instance by
# instance. A deck that lists the first blocks only gives them the same offsets as the
# spacing runs do.

def band(code, vdd):
    """The line's band port nets in port order, the sources that drive them (one band in
    every stage, each bit through 1 kohm as the logic drives it), and the initial levels of
    held nodes while an operating point is found (none: the bits reach the units directly)."""
    return loop.band_nets(), loop.band_sources(code), {}


def detector_blocks():
    """The detector's three buffers and PFD, the tap samplers, the window delays, the pump
    reference and the charge pump, with their local nets."""
    lines = [
        "xdbref  tap0 ref vdd_pump 0 detector_buffer",
        "xdbfb   tap8 fb vdd_pump 0 detector_buffer",
        "xdbclk  tap0 clk vdd_pump 0 detector_buffer",
        "xpfd    ref fb clk loop_en up upb dn dnb vdd_pump 0 pfd",
        "xs0     tap0 clk s0 vdd 0 sampler",
    ]
    lines += [f"xs{k}     tap{k} clk s{k} vdd 0 sampler" for k in range(1, 9)]
    lines += [
        "xwref   ref ref_early ref_mid ref_late vdd 0 window_delay",
        "xwfb    fb fb_early fb_mid fb_late vdd 0 window_delay",
        "xiref   rclk ibias vdd_pump 0 pump_reference",
        "xcp     up upb dn dnb ibias preset vctrl vdd_pump 0 charge_pump",
    ]
    nets = (["ref", "fb", "clk", "up", "upb", "dn", "dnb", "ibias", "vctrl"]
            + [f"{side}_{tap}" for side in ("ref", "fb") for tap in ("early", "mid", "late")])
    return lines + [f"c_{net} {net} 0 {{0.15f*wscale}}" for net in nets]


def line_blocks(nets):
    """The line, the phase buffers and wires, and the local nets of the taps."""
    taps = " ".join(f"tap{k}" for k in range(0, 9))
    lines = [f"xline   rclk {taps} vctrl vdd 0 {nets} delay_line"]
    lines += [f"xpb{k}    tap{tap} pnear{k} vdd 0 phase_buffer" for k, tap in enumerate(PHASE_TAPS)]
    lines += [f"xwire{k}  pnear{k} phase{k} 0 dist_wire" for k in range(8)]
    local = ["rclk"] + [f"tap{k}" for k in range(0, 9)] + [f"pnear{k}" for k in range(8)]
    return lines + [f"c_{net} {net} 0 {{0.15f*wscale}}" for net in local]


def pump_blocks():
    """The pump deck's reference and pump, as the detector lists them."""
    return [line for line in detector_blocks() if line.split()[0] in ("xiref", "xcp", "c_ibias", "c_vctrl")]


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

# The detector's start gate in reset, and the pump reference at its running levels, while
# an operating point is found. From the operating point the gate came out enabled, and the
# corrector's first stray rclk edge then gave a 250 ps up pulse.
def start_clamps(vdd, reference):
    return {**reference, "xpfd.m": vdd, "xpfd.mb": 0.0, "xpfd.enr": 0.0, "xpfd.enrb": vdd}


def controls(release=None):
    """Preset and loop enable through 1 kohm, as the logic drives them; the loop enable rises
    at release, at once with release 0, or never."""
    if release is None:
        lines = ["vloopen loop_en_s 0 0"]
    elif release == 0:
        lines = ["vloopen loop_en_s 0 {vdd}"]
    else:
        lines = [f"vloopen loop_en_s 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})"]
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


def tap_source(node, fref, shifts, warm, cycles):
    """A tap for the detector's buffers: rclk's edges, each cycle late by its shift (the
    first shift for warm cycles, then each shift for cycles), with linear edges through
    100 ohm."""
    period = 1 / fref
    middle = 10e-12 + loop.LOCK_EDGE / 2
    late = [shifts[0]] * warm + [shift for shift in shifts for _ in range(cycles)]
    points = [(0.0, "0")]
    for n, shift in enumerate(late):
        for edge, before, after in ((0.0, "0", "{vdd}"), (period / 2, "{vdd}", "0")):
            centre = middle + n * period + edge + shift
            points += [(centre - TAP_EDGE / 2, before), (centre + TAP_EDGE / 2, after)]
    pwl = " ".join(f"{time:.6e} {level}" for time, level in points)
    return [f"v{node} {node}src 0 pwl({pwl})", f"r{node} {node}src {node} 100"]


def detector_deck(fref, volts, vdd, reference, tstop, step):
    """The detector and pump with ref's buffer on a tap 0 source and fb's on a shifted copy
    of it, vctrl held by a source that takes the pump's charge. The start gate lets the PFD go
    on tap 0's first falling edge."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_pump vdd_pump 0 {vdd}",
        *clock(fref),
        *tap_source("tap0", fref, (0.0,), DETECTOR_WARM + 1 + len(DETECTOR_SHIFTS) * DETECTOR_CYCLES, 0),
        *tap_source("tap8", fref, DETECTOR_SHIFTS, DETECTOR_WARM + 1, DETECTOR_CYCLES),
        *[f"vtap{k} tap{k} 0 0" for k in range(1, 8)],
        f"vc vctrl 0 {volts:.5f}",
        *controls(release=0),
        *detector_blocks(),
    ]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(start_clamps(vdd, reference).items())]
    return "\n".join(lines + transient("detector", "v(ref) v(fb) i(vc)", tstop, step))


def line_deck(fref, code, volts, vdd, reference, tstop, step):
    """The detector and pump in reset, the line, phase buffers and wires at a held vctrl,
    clocked by a source."""
    nets, sources, gates = band(code, vdd)
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_pump vdd_pump 0 {vdd}",
        *clock(fref),
        f"vc vctrl 0 {volts:.5f}",
        *sources,
        *controls(),
        *detector_blocks(),
        *line_blocks(nets),
    ]
    clamps = {**gates, **start_clamps(vdd, reference)}
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(clamps.items())]
    return "\n".join(lines + transient("line", "v(ref) v(fb)", tstop, step))


def pins(nodes, release):
    """Each node held at its value through PIN_SIEMENS by a conductance that opens over
    20 ps from release."""
    lines = [f"vpin pin 0 pwl(0 1 {release:.6e} 1 {release + 20e-12:.6e} 0)"]
    lines += [f"bpin{n} {node} 0 i={PIN_SIEMENS:g}*v(pin)*(v({node})-{value:.6g})"
              for n, (node, value) in enumerate(sorted(nodes.items()))]
    return lines


def spacing_deck(fref, code, duty, vdd, reference, tstop, step, enable, release, hold=None, interpolator=False,
                 start=None, name="spacing", probes=(), pinned=None):
    """The corrector, line, detector, buffers and wires, pump and loads. With hold, vctrl is
    held there by a source and the detector stays in reset; otherwise the loop closes at
    release, and pinned nodes are held at their values until then. The corrector powers up
    from zero, as in the dcc bench. Every other block starts from its operating point with
    rclk low, or, with start (the node voltages of that operating point), from those voltages
    without finding it again."""
    period = 1 / fref
    width = duty / 100 * period - dcc.EDGE
    outputs = "all" if start is None else " ".join(
        ["v(fin)", "v(dcc_en)", "v(rclk)", "v(ref)", "v(fb)", "v(vctrl)"] + [f"v(phase{k})" for k in range(8)]
        + [f"v({node})" for node in probes])
    nets, sources, gates = band(code, vdd)
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_pump vdd_pump 0 {vdd}",
        f"vdd_dcc vdd_dcc 0 pwl(0 0 {dcc.SUPPLY_RAMP:.6g} {{vdd}})",
        f"vfin fin 0 pulse(0 {{vdd}} {dcc.FIRST_EDGE:.6g} {dcc.EDGE:.6g} {dcc.EDGE:.6g} {width:.6g} {period:.6g})",
        f"rfin fin fclk {dcc.SOURCE_OHMS}",
        f"ven en_s 0 pwl(0 0 {enable:.6g} 0 {enable + dcc.EDGE:.6g} {{vdd}})",
        "ren en_s dcc_en 1k",
        *sources,
        *controls(None if hold is not None else release),
        *([f"vc vctrl 0 {hold:.5f}"] if hold is not None else pins(pinned, release) if pinned else []),
        *detector_blocks(),
        *line_blocks(nets),
        *phase_loads(interpolator),
        *rclk_loads(),
        *corrector_blocks(),
    ]
    driven = {line.split()[1].lower() for line in lines if line[:1].lower() == "v"}
    clamps = {**(start or {}), **gates, **start_clamps(vdd, reference)}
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


def run_figures(data, vdd, fref, cycles=MEASURED_CYCLES, skip=SETTLE_CYCLES):
    """Step errors, corrected duty and remaining phase error of one spacing run, over the
    phase cycles launched by rclk from its skip-th rise after the third input edge after the
    corrector's enable.

    Each cycle starts at phase 5 (tap 1), the first phase that the falling rclk edge after
    that rise launches, and ends at phase 5 again. It holds every step once, and ends 0.4
    periods sooner than a cycle from phase 0 would."""
    period, level, time = 1 / fref, vdd / 2, data["time"]
    third = dcc.first_measured_edge(time, data["v(fin)"], data["v(dcc_en)"], level)
    rises = waves.crossings(time, data["v(rclk)"], level, "rise")
    rises = rises[rises >= third][skip:]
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


def line_figures(data, vdd, fref, since=LINE_SINCE, paired=LINE_PAIRED):
    """tap 8 - tap 0 - T at the detector's buffers, the mean over reference edges after since,
    and how much longer tap 8 stays high than tap 0 there."""
    period, level = 1 / fref, vdd / 2
    for name in ("time", "v(ref)", "v(fb)"):
        if name not in data:
            raise waves.WaveformError(f"the line deck's record lacks {name}")
    edges, errors = lockmeasure.phase_errors(data["time"], data["v(ref)"], data["v(fb)"], level)
    errors = errors[edges > since * period]
    if len(errors) < 1:
        raise waves.WaveformError("the line deck has no reference edge to measure")
    if np.any(np.abs(errors) >= paired * period):
        raise waves.WaveformError(f"the line deck has no tap 8 edge within {paired:g} periods of a reference edge")
    growth = phases.pulse_growth(data["time"], data["v(ref)"], data["v(fb)"], level, since * period)
    return {"error": float(np.mean(errors)), "growth": growth}


def detector_figures(data, vdd, fref, shifts=DETECTOR_SHIFTS, warm=DETECTOR_WARM + 1, cycles=DETECTOR_CYCLES):
    """fb - ref at the detector's buffers and the pump's charge a cycle, each the mean over the
    measured cycles of a shift: the cycles after the first warm reference edges, cycles to a
    shift, less the first of each shift."""
    period, level = 1 / fref, vdd / 2
    for name in ("time", "v(ref)", "v(fb)", "i(vc)"):
        if name not in data:
            raise waves.WaveformError(f"the detector deck's record lacks {name}")
    time = data["time"]
    ref_edges = waves.crossings(time, data["v(ref)"], level, "rise")
    fb_edges = waves.crossings(time, data["v(fb)"], level, "rise")
    needed = warm + len(shifts) * cycles
    if len(ref_edges) < needed or len(fb_edges) == 0:
        raise waves.WaveformError(f"the detector deck has {len(ref_edges)} reference edges, fewer than {needed}, "
                                  "or no feedback edge")
    offsets, charges = [], []
    for j in range(len(shifts)):
        chosen = ref_edges[warm + j * cycles + 1:warm + (j + 1) * cycles]
        paired = waves.nearest_offsets(chosen, fb_edges)
        if np.any(np.abs(paired) >= period / 4):
            raise waves.WaveformError("a reference edge of the detector deck has no feedback edge within a quarter period")
        offsets.append(float(np.mean(paired)))
        charges.append(float(np.mean(phases.cycle_charges(time, data["i(vc)"], chosen, period))))
    return offsets, charges


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runs:
    """The runs of one invocation: its corner, folder, step, mismatch and options."""

    def __init__(self, corner, vdd, folder, step, cells, target, held, interpolator, probes=()):
        self.corner, self.vdd, self.folder, self.step = corner, vdd, folder, step
        self.cells, self.target, self.held, self.interpolator = cells, target, held, interpolator
        self.probes = probes
        self.deck_step = DECK_STEP * step / STEP.get(corner, min(STEP.values()))
        self.band = loop.PRESET_BAND[(corner, round(FREF / 1e9, 1))]
        self.wscale = spice.corner_value("wscale", 1.0)
        self.guess, self.gain = LOCK_GUESS[corner]
        self.minutes, self.counting = {}, threading.Lock()

    def simulate(self, name, deck_at, seed, tstop, step=None, kind=None):
        step = step or self.step
        steps = (step,) + tuple(step * factor for factor in RETRY_STEPS)
        place = spice.run_folder(self.folder, name)
        attempts = [deck_at, lambda at: deck_at(at).replace(f" {QUICK_OP}", "")]
        if self.corner not in QUICK_CORNERS:
            attempts = attempts[1:]
        before = spice.thread_minutes()
        try:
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
        finally:
            if kind:
                with self.counting:
                    self.minutes[kind] = self.minutes.get(kind, 0.0) + spice.thread_minutes() - before

    def line_point(self, seed, volts, tag, reference):
        """The line deck's figures at a held vctrl (line_figures)."""
        tstop = LINE_CYCLES / FREF
        place, _ = self.simulate(
            f"spacing_line{tag}_s{seed}",
            lambda at: line_deck(FREF, self.band, volts, self.vdd, reference, tstop, at), seed, tstop,
            self.deck_step, kind="line")
        try:
            return line_figures(waves.read_wrdata(place / "line.dat"), self.vdd, FREF)
        except waves.WaveformError as error:
            raise waves.WaveformError(f"line deck of seed {seed} at {volts:.4f} V: {error}") from None

    def balance(self, seed, volts, reference):
        """fb - ref at the detector's buffers at which the seed's own detector and pump give
        no net charge a cycle, with vctrl held at volts, and the deck's points."""
        tstop = (DETECTOR_WARM + 1 + len(DETECTOR_SHIFTS) * DETECTOR_CYCLES + 0.6) / FREF
        place, _ = self.simulate(
            f"spacing_detector_s{seed}",
            lambda at: detector_deck(FREF, volts, self.vdd, reference, tstop, at), seed, tstop,
            self.deck_step, kind="detector")
        try:
            offsets, charges = detector_figures(waves.read_wrdata(place / "detector.dat"), self.vdd, FREF)
            return phases.balance_offset(offsets, charges, reach=DETECTOR_REACH), list(zip(offsets, charges))
        except waves.WaveformError as error:
            raise waves.WaveformError(f"detector deck of seed {seed}: {error}") from None

    def lock_point(self, seed, reference):
        """vctrl at which the seed's own line spans one period plus the offset that its own
        detector and pump hold in balance, at the detector's buffers, that offset and the
        decks' points.

        The first line deck and the detector deck run at the corner's lock point, and the
        second line deck just past where the corner's gain puts the lock with the seed's
        balance, so that the two decks lie about the lock. The lock level comes from a straight line in
        1/D, because the starved current, and so 1/D, follows vctrl. A held invocation takes
        its offset as given and runs no detector deck."""
        first = self.line_point(seed, self.guess, 1, reference)
        balance = None if self.held else self.balance(seed, self.guess, reference)
        target = balance[0] if balance else self.target
        offset = self.rate(first["error"]) - self.rate(target)
        aim = self.guess - offset / self.gain
        side = 1.0 if aim >= self.guess else -1.0
        second_volts = self.guess + side * max(abs(aim - self.guess) + LOCK_BEYOND, LOCK_SPACING)
        points = {self.guess: first, second_volts: self.line_point(seed, second_volts, 2, reference)}
        volts = self.crossing(seed, points, target, reference)
        return volts, target, dict(sorted(points.items())), balance

    def crossing(self, seed, points, target, reference):
        """vctrl where the line decks' error in rate crosses the target's. A lock point far
        from the corner's, as with doubled wires at ff, lies beyond the reach of two points,
        and a third deck then runs where their line crosses."""
        try:
            return lockmeasure.zero_crossing(*self.rates(points, target))[0]
        except waves.WaveformError:
            third_volts, _ = lockmeasure.zero_crossing(*self.rates(points, target), reach=np.inf)
            if not WINDOW_EDGE < third_volts < self.vdd - WINDOW_EDGE:
                raise
            points[third_volts] = self.line_point(seed, third_volts, len(points) + 1, reference)
            return lockmeasure.zero_crossing(*self.rates(points, target))[0]

    @staticmethod
    def rate(error):
        period = 1 / FREF
        return period - period ** 2 / (period + error)

    def rates(self, points, target):
        """vctrl of each line deck and its error in rate from the target's."""
        volts = sorted(points)
        return volts, [self.rate(points[v]["error"]) - self.rate(target) for v in volts]

    def reference_state(self):
        """Node voltages of the pump reference after it has run clocked, ending with rclk low.
        A switched-capacitor reference has no operating point to start from, and from a
        stopped clock it needs about 2 ns to settle."""
        tstop = (PUMP_CYCLES + 0.75) / FREF
        place, _ = self.simulate("spacing_pump", lambda at: pump_deck(FREF, self.guess, tstop, at), 0, tstop,
                                 self.deck_step, kind="pump")
        data = waves.read_wrdata(place / "pump.dat")
        state = {name: float(values[-1]) for name, values in data.items()
                 if name == "ibias" or name.startswith("xiref.")}
        if "ibias" not in state or "xiref.gate" not in state:
            raise waves.WaveformError("the pump deck holds no ibias or reference gate")
        return state

    def timing(self):
        period = 1 / FREF
        enable = dcc.FIRST_EDGE + ENABLE_CYCLES * period
        release = enable + RELEASE_CYCLES * period
        third = dcc.FIRST_EDGE + (np.floor(ENABLE_CYCLES) + 3) * period
        tail = TAIL_CYCLES.get(self.corner, max(TAIL_CYCLES.values())) + TAIL_WIRES * (self.wscale - 1)
        return enable, release, third + (SETTLE_CYCLES + MEASURED_CYCLES - 1 + tail) * period

    def start_state(self, seed, volts, reference):
        """Node voltages of the spacing runs' operating point for a seed, vctrl held at its
        lock point. The input is low at the start at either duty, so every run of a seed,
        the closed-loop one too, starts from one operating point."""
        enable, release, _ = self.timing()
        place, _ = self.simulate(
            f"spacing_state_s{seed}",
            lambda at: spacing_deck(FREF, self.band, DUTIES[0], self.vdd, reference, at, at, enable, release,
                                    hold=volts, interpolator=self.interpolator, name="state"),
            seed, None, kind="state")
        data = waves.read_wrdata(place / "state.dat")
        state = {name.lower(): float(values[0]) for name, values in data.items()
                 if "#" not in name and "(" not in name and name not in ("time", "tend")}
        for node in ("rclk", "tap8") + PINNED_NODES:
            if node not in state:
                raise waves.WaveformError(f"the operating point of seed {seed} holds no voltage for {node}")
        return state

    def spacing(self, seed, duty, volts, reference, state, closed=False):
        """A spacing run at the seed's lock point: vctrl held there, or with closed, the loop
        closed from there."""
        enable, release, tstop = self.timing()
        name = f"spacing_s{seed}_d{duty}" + ("_loop" if closed else "")
        pinned = {node: volts if node == "vctrl" else state[node] for node in PINNED_NODES} if closed else None
        place, used = self.simulate(
            name,
            lambda at: spacing_deck(FREF, self.band, duty, self.vdd, reference, tstop, at, enable, release,
                                    hold=None if closed else volts, interpolator=self.interpolator, start=state,
                                    probes=self.probes, pinned=pinned),
            seed, tstop, kind="loop" if closed else "held")
        return run_figures(read_run(place / "spacing.dat"), self.vdd, FREF), used

    def seed(self, seed, reference, duties):
        """Lock point, operating point and held runs of one seed."""
        volts, target, points, balance = self.lock_point(seed, reference)
        state = self.start_state(seed, volts, reference)
        results = {}
        for duty in duties:
            results[duty] = guarded(self.spacing, seed, duty, volts, reference, state)
        return {"volts": volts, "target": target, "points": points, "balance": balance, "state": state,
                "results": results}


def cycle_text(errors):
    """Step errors in ps, a cycle to a group, and the worst of each cycle."""
    groups = [" ".join(f"{value * 1e12:+.2f}" for value in cycle) for cycle in errors]
    worst = [f"{phases.worst_error(cycle)[0] * 1e12:+.2f}" for cycle in errors]
    return " | ".join(groups) + f" (worst of each cycle {', '.join(worst)})"


def guarded(function, *arguments):
    try:
        return function(*arguments)
    except (spice.SimulationError, waves.WaveformError, ValueError) as error:
        return error


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Phase spacing at each seed's own lock point, over mismatch.")
    parser.add_argument("--seeds", type=int, nargs="+",
                        help="0 for a run without mismatch (default: seeds 1 to 8, and the missed seeds with wire "
                             "loads as built)")
    parser.add_argument("--duties", type=int, nargs="+", default=list(DUTIES))
    parser.add_argument("--step-ps", type=float, help="largest time step (default: the corner's)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--mismatch", choices=sorted(MISMATCH), default="all",
                        help="blocks whose transistors get the seed's offsets")
    parser.add_argument("--held-error-ps", type=float,
                        help="vctrl set for tap 8 - tap 0 = T plus this in place of the detector's balance; "
                             "no closed-loop run")
    parser.add_argument("--probe", nargs="+", default=[], metavar="NODE",
                        help="further nodes whose waveforms the spacing runs keep")
    parser.add_argument("--interpolator", action="store_true",
                        help="the lane interpolator itself in place of the fourth pi_load copy on each phase")
    options = parser.parse_args()
    if options.seeds is None:
        options.seeds = default_seeds(spice.corner_value("wscale", 1.0))

    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "spacing" / corner)
    held = options.held_error_ps is not None
    step = options.step_ps * 1e-12 if options.step_ps else STEP.get(corner, min(STEP.values()))
    cells = MISMATCH[options.mismatch]
    if cells is not None:
        present = {name.lower() for name in spice.SUBCKT.findall(spice.cells())}
        cells = tuple(name for name in cells if name in present)
    runs = Runs(corner, vdd, folder, step, cells, options.held_error_ps * 1e-12 if held else 0.0, held,
                options.interpolator, options.probe)

    # pump reference, then each seed's lock point, operating point and held runs
    failures, seeds, results, steps = [], {}, {}, set()
    reference = guarded(runs.reference_state)
    if isinstance(reference, Exception):
        failures.append(f"pump reference: {reference}")
    else:
        with ThreadPoolExecutor(options.workers) as pool:
            outcomes = pool.map(lambda seed: guarded(runs.seed, seed, reference, options.duties), options.seeds)
            for seed, outcome in zip(options.seeds, outcomes):
                if isinstance(outcome, Exception):
                    failures.append(f"seed {seed}: {outcome}")
                    continue
                seeds[seed] = outcome
                for duty, result in outcome["results"].items():
                    if isinstance(result, Exception):
                        failures.append(f"seed {seed}, {duty}% input: {result}")
                    else:
                        results[(seed, duty)], used = result
                        steps.add(used)

    # the loop closed on the worst held run
    confirm = None
    if results and not held:
        (seed, duty), _, _ = phases.worst_of_runs({job: result["errors"] for job, result in results.items()})
        outcome = guarded(runs.spacing, seed, duty, seeds[seed]["volts"], reference, seeds[seed]["state"], True)
        if isinstance(outcome, Exception):
            failures.append(f"closed loop, seed {seed}, {duty}% input: {outcome}")
        else:
            confirm = (seed, duty, outcome[0])
            steps.add(outcome[1])

    describe(runs, options)
    window = vdd - 2 * WINDOW_EDGE
    for seed, found in seeds.items():
        detector = "" if found["balance"] is None else "; detector " + ", ".join(
            f"{offset * 1e12:+.2f} ps {charge * 1e18:+.1f} aC" for offset, charge in found["balance"][1])
        print(f"# seed {seed}: line decks " + ", ".join(
            f"{v:.4f} V {p['error'] * 1e12:+.2f} ps" for v, p in found["points"].items()) + detector
            + f"; balance at {found['target'] * 1e12:+.2f} ps, lock point {found['volts']:.4f} V")
        nearest = min(found["points"], key=lambda v: abs(v - found["volts"]))
        print(f"lock_s{seed}_v = {found['volts']:.5f}")
        print(f"lock_window_s{seed}_pct = {100 * (found['volts'] - WINDOW_EDGE) / window:.1f}")
        if found["balance"] is not None:
            print(f"balance_s{seed}_ps = {found['target'] * 1e12:+.3f}")
        print(f"pulse_growth_s{seed}_ps = {found['points'][nearest]['growth'] * 1e12:+.3f}")
    for (seed, duty), result in sorted(results.items()):
        worst, step = phases.worst_error(result["errors"])
        label = f"s{seed}_d{duty}"
        print(f"# seed {seed}, {duty}% input: step errors " + cycle_text(result["errors"])
              + f" ps, worst phase {step} to {(step + 1) % 8}")
        print(f"step_error_{label}_ps = {worst * 1e12:+.3f}")
        print(f"duty_{label}_pct = {result['duty_pct']:.3f}")
        print(f"phase_error_{label}_ps = {result['phase_error_ps']:+.3f}")
    if confirm:
        seed, duty, result = confirm
        closed, _ = phases.worst_error(result["errors"])
        opened, _ = phases.worst_error(results[(seed, duty)]["errors"])
        difference = abs(closed) - abs(opened)
        print(f"# closed loop, seed {seed}, {duty}% input: step errors " + cycle_text(result["errors"])
              + f" ps, tap 8 - tap 0 - T {result['phase_error_ps']:+.3f} ps, vctrl moved {result['vctrl_move_mv']:+.3f} mV")
        print(f"spacing_confirm_step_error_ps = {closed * 1e12:+.3f}")
        print(f"spacing_confirm_diff_ps = {difference * 1e12:+.3f}")
        if abs(difference) > CONFIRM_LIMIT:
            failures.append(f"the closed loop's worst step differs from the held run's by {difference * 1e12:+.3f} ps, "
                            f"more than {CONFIRM_LIMIT * 1e12:g} ps")
    if steps:
        print(f"time_step_ps = {max(steps) * 1e12:g}")
        print(f"finest_step_ps = {min(steps) * 1e12:g}")
    if runs.minutes:
        print("# core-minutes by deck: " + ", ".join(f"{kind} {minutes:.2f}" for kind, minutes in runs.minutes.items()))
    print(f"core_minutes = {spice.core_minutes():.2f}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    if failures or not results:
        return 1
    (seed, duty), worst, step = phases.worst_of_runs({job: result["errors"] for job, result in results.items()})
    print(f"# worst step: seed {seed}, {duty}% input, phase {step} to {(step + 1) % 8}, {worst * 1e12:+.3f} ps")
    print(f"step_error_ps = {abs(worst) * 1e12:.3f}")
    return 0


def default_seeds(wscale):
    """Seeds 1 to 8, and with wire loads as built the missed seeds after them."""
    return list(SEEDS) + (list(MISSED_SEEDS) if wscale == 1.0 else [])


def describe(runs, options):
    """The printed comment: what the decks hold, what they leave out and why."""
    print("# spacing: 4.0 GHz, input through 200 ohm with 20 ps edges. Per seed, two line decks (a third where "
          "their crossing lies beyond reach) hold vctrl by a source and clock the detector and pump in reset, the line, "
          "phase buffers and wires through 100 ohm, and give tap 8 - tap 0 - T at the detector's buffers; a detector "
          f"deck drives the detector and pump from tap 0 and a copy {', '.join(f'{s * 1e12:+g}' for s in DETECTOR_SHIFTS)} "
          "ps late, and the seed's balance is the fb - ref at its buffers where the pump's charge a cycle is zero; the "
          "first line deck and the detector deck run at the corner's lock point, the second line deck just past the "
          "lock that the balance gives, and the lock point is where the line's error equals the balance")
    print("# spacing runs: inbuf and dcc_asmd from power-up, enabled as in the dcc bench; line, detector buffers, "
          "PFD in reset, pump reference and charge pump, eight phase buffers, dist_wire and four lane inputs on every "
          "phase, tap samplers, window delays, clock-loss detector and first divider stage, vctrl held at the seed's "
          f"lock point; steps of {MEASURED_CYCLES} phase cycles (odd and even rclk periods), from phase 5, launched by "
          "rclk's rises after the one at the third "
          f"input edge after enable ({SETTLE_CYCLES} cycle left out for the line to settle). "
          f"One closed-loop run, released {RELEASE_CYCLES:g} periods after enable from the same point, repeats the "
          f"worst of them, with {', '.join(PINNED_NODES)} held at that point through {PIN_SIEMENS * 1e3:g} mS until "
          "the release")
    print("# left out: vc_monitor (four comparator gates on vctrl beside the 60 fF loop capacitor, clocked by "
          "clk_div), the second and third divider stages (they load div2, not rclk), the window samplers (behind the "
          "window delays' output buffers, two gates from ref and fb); the lane interpolator is a fourth pi_load copy, "
          f"which moved no step by more than {INTERPOLATOR_CHECK_PS:g} ps against the interpolator itself (tt, no "
          "mismatch)" + (" (here the interpolator itself)" if options.interpolator else ""))
    mismatch = "every transistor" if runs.cells is None else "transistors of " + ", ".join(runs.cells) + " only"
    print(f"# mismatch: delvtrand 10 mV sigma on {mismatch}, seeds {' '.join(map(str, options.seeds))}")
    if runs.held:
        print(f"# vctrl set for tap 8 - tap 0 = T {runs.target * 1e12:+g} ps in place of the detector's balance")


if __name__ == "__main__":
    sys.exit(main())
