# ------------------------------------------------------------------------------
# loop.py   closed loop: split runs, or one whole transient
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

# benches/model.py would shadow the model package, so this script's folder leaves the path
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [path for path in sys.path if Path(path or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))
from hoyda import lockmeasure, spice, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Preset start
# ------------------------------------------------------------------------------

# The band that the search would leave, per corner and input rate; from the line bench's lock
# points (the band whose mid-window delay lies nearest the period).
PRESET_BAND = {
    ("tt", 2.4): 6, ("tt", 4.0): 1,
    ("ss", 2.4): 4, ("ss", 4.0): 0,
    ("ff", 2.4): 7, ("ff", 4.0): 3,
}

# vctrl on C_loop at the start of a whole run (--full), about 25 ps of line delay below the
# lock level, so the line starts slow; from the line bench's lock points and delay gain.
START_VOLTS = {
    ("tt", 2.4): 0.300, ("tt", 4.0): 0.240,
    ("ss", 2.4): 0.290, ("ss", 4.0): 0.290,
    ("ff", 2.4): 0.260, ("ff", 4.0): 0.320,
}

# cycles from release to the judged window; the loop factor is near 0.06 a cycle at ss 4.0 GHz
SETTLE_CYCLES     = 25
SETTLE_SLOW       = {("ss", 4.0): 45}
JUDGED_CYCLES     = 32
START_CYCLES      = 22         # ibias still moved 0.5 mV in the 4 cycles before an 18-cycle release at ss 4.0 GHz
LOCK_LIMIT        = 4e-12
SETTLED_VOLTS     = 0.8e-3     # cycle means of ibias (2% of I_cp at tt, 40 mV an e-fold) and vrep - vctrl
STEP              = 2e-12
POWER_GROUPS = ("dcc", "line", "buf", "pump", "div", "pi")
ALL_GROUPS = POWER_GROUPS + ("aux",)

# The transistor run starts this far slow of the lock point. vctrl on C_loop rises as the
# other supplies ramp up, and on the 50 fF loop capacitor of then that took up to 4.6 ps off a 5.5 ps
# start at ff 2.4 GHz, so the run began 0.95 ps from a lock point of its own 1.5 ps the other
# side and its first response read as the wrong sign. The start stands off far enough that
# the error at release lies well beyond the static error.
SPLIT_OFFSET = {2.4: 8e-12, 4.0: 6e-12}

# Reference cycles before the transistor run's release. rclk and the pump group run from the
# start (warm start below), and the line's error holds from the third reference edge, which
# leaves four clean cycles for the error at release and for the settle check of ibias and the
# replica. At tt 4.0 GHz the ibias cycle means drifted by 0.32 mV over the first four cycles,
# near the 0.4 mV that the check allows, so the release there waits one cycle more. At ss
# 4.0 GHz with doubled wires the replica's cycle means moved 0.63 mV over the four cycles
# before a release after 7 (-6.41 to -7.05 mV, CI run of commit 2abfc83) and 0.08 mV over the
# three cycles after, so the release there waits two cycles more.
SPLIT_START_CYCLES = {
    ("tt", 2.4): 6, ("tt", 4.0): 7,
    ("ss", 2.4): 6, ("ss", 4.0): 9,
    ("ff", 2.4): 6, ("ff", 4.0): 7,
}
CHECK_CYCLES      = 10
CHECK_LEAST       = 1e-12      # a smaller start error shows no sign
WINDOW_LIMIT      = 10e-12     # the window samplers' lock window


def start_cycles(fref):
    """Reference cycles before the loop is released, once the pump current has settled. The
    switched-capacitor reference settles in a number of cycles rather than a time."""
    return START_CYCLES


def release_time(fref, release_phase, start=None):
    return ((start_cycles(fref) if start is None else start) + release_phase) / fref


def pump_state(vdd, start_volts=None, folder=None):
    """Node voltages of the pump reference and the pump in the core, from their operating point
    with rclk stopped and the detector in reset, as after a long reset.

    From zero supply the reference takes about 5.5 ns to settle at tt, because its VDD/2
    divider charges 20 fF through 100 kohm, so the loop run starts the pump group here.
    """
    hold = "vpreset preset 0 {vdd}" if start_volts is None else f"vpreset preset 0 0\nvhold vctrl 0 {start_volts:.5f}"
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vrclk rclk 0 0",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        hold,
        "xiref rclk ibias vdd 0 pump_reference",
        "xcp up upb dn dnb ibias preset vctrl vdd 0 charge_pump",
        "cibias ibias 0 {0.15f*wscale}",
        "cvctrl vctrl 0 {0.15f*wscale}",
        ".options klu",
        ".control",
        "op",
        "print all",
        "echo run_complete",
        ".endc",
    ])
    return state_from_log(spice.run("loop_pump_state", body, folder=folder))


def state_from_log(log):
    """Core node voltages from the operating point's 'name = value' lines of the pump group."""
    state = {}
    for name, value in re.findall(r"(?m)^\s*(x(?:iref|cp)\.[^\s#=]+|ibias|vctrl)\s*=\s*(\S+)\s*$", log):
        try:
            state[f"xcore.{name}"] = float(value)
        except ValueError:
            raise spice.SimulationError(f"{name} is not a number: {value}") from None
    if "xcore.ibias" not in state or not any(name.startswith("xcore.xiref.") for name in state):
        raise spice.SimulationError("the pump operating point holds no reference nodes")
    return state


# ------------------------------------------------------------------------------
# Warm start
# ------------------------------------------------------------------------------

WARM_CYCLES       = 7          # corrector run: input cycles from power-up; rclk starts after 3 to 4
PUMP_WARM_CYCLES  = {2.4: 16, 4.0: 24}   # pump group run: its reference settles in 7 to 13 cycles
RCLK_LOAD         = 5e-15      # the core's rclk fan-out, which the corrector drives with 5 to 6 ps edges
BENCH_EDGE        = 6e-12      # pump group's clock, as the corrector's rclk edges, 10 to 90%
TAIL              = 0.3        # periods kept after the last judged reference edge


def read_last_point(path):
    """Node voltages at the last time point of an ngspice ASCII raw file, by node name; the
    device-internal nodes (names holding '#') and branch currents are left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise waves.WaveformError(f"cannot read raw file {path}: {error.strerror}") from None
    head, found, values = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    listed = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(\S+)\s*$", head.partition("\nVariables:\n")[2])
    if not found or not count or len(listed) != int(count[1]) or len(listed) < 2:
        raise waves.WaveformError(f"raw file {path} has no readable variable list")
    tokens = values.split()
    width = len(listed) + 1
    if not tokens or len(tokens) % width:
        raise waves.WaveformError(f"raw file {path} holds a partial time point")
    try:
        last = np.array(tokens[-width + 1:], dtype=float)
    except ValueError:
        raise waves.WaveformError(f"raw file {path} holds a value that is not a number") from None
    if not np.all(np.isfinite(last)):
        raise waves.WaveformError(f"raw file {path} holds a value that is not finite")
    state = {}
    for (name, kind), value in zip(listed, last):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if kind == "voltage" and match:
            state[match[1]] = float(value)
    return state


def corrector_deck(fref, duty, tstop, tstep, window):
    """The input buffer and corrector of the core from power-up, as the core starts them, with
    rclk on the corrector's design load. The last window is kept for the state."""
    period = 1.0 / fref
    return "\n".join([
        "vdd_dcc vdd_dcc 0 pwl(0 0 50p {vdd})",
        f"vfclk fsrc 0 pulse(0 {{vdd}} 0 20p 20p {duty * period - 20e-12:.6e} {period:.6e})",
        "rfclk fsrc fclk 100",
        f"vdccen dcc_en_s 0 pwl(0 0 {0.5 * period:.6e} 0 {0.5 * period + 20e-12:.6e} {{vdd}})",
        "rdccen dcc_en_s dcc_en 1k",
        "xinbuf fclk bclk bclkb vdd_dcc 0 inbuf",
        "xdcc bclk bclkb dcc_en rclk vdd_dcc 0 dcc_asmd",
        "c_bclk bclk 0 {0.15f*wscale}",
        "c_bclkb bclkb 0 {0.15f*wscale}",
        "c_rclk rclk 0 {0.15f*wscale}",
        f"cload rclk 0 {RCLK_LOAD:.6g}",
        ".options method=trap klu rshunt=1e10",
        f".tran {tstep:.3e} {tstop:.6e} {tstop - window:.6e} {tstep:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "set filetype=ascii",
        "write corrector.raw",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        "wrdata rclk.dat v(rclk)",
        "echo run_complete",
        ".endc",
    ])


def corrector_state(fref, duty, vdd, folder, cycles, step):
    """Node voltages of the input buffer and corrector after cycles input periods from
    power-up, named as in the core, and the time from the last rclk rising edge to the end."""
    period = 1.0 / fref
    tstop = cycles * period
    spice.run_stepped("loop_corrector", lambda at: corrector_deck(fref, duty, tstop, at, 2.2 * period),
                      (step, step / 2), folder=folder, minutes=20, tstop=tstop)
    place = spice.run_folder(folder, "loop_corrector")
    data = waves.read_wrdata(place / "rclk.dat")
    rises = waves.crossings(data["time"], data["v(rclk)"], vdd / 2, "rise")
    if len(rises) < 2 or abs(rises[-1] - rises[-2] - period) > 0.05 * period:
        raise waves.WaveformError(f"rclk does not run at the input rate {cycles} cycles after power-up")
    return corrector_nodes(read_last_point(place / "corrector.raw")), float(tstop - rises[-1])


def corrector_nodes(last):
    """The corrector run's node voltages named as in the core deck."""
    state = {}
    for name, volts in last.items():
        if name in ("fclk", "dcc_en"):
            state[name] = volts
        elif name in ("bclk", "bclkb", "rclk") or name.startswith(("xinbuf.", "xdcc.")):
            state[f"xcore.{name}"] = volts
    if not any(name.startswith("xcore.xdcc.") for name in state) or "xcore.rclk" not in state:
        raise waves.WaveformError("the corrector run holds no corrector nodes")
    return state


def pump_deck(fref, start_volts, phase, cycles, tstep):
    """Pump reference and pump clocked by a bench clock at fref with real edges through 100 ohm,
    from the operating point with the clock stopped, ending phase after a rising edge; the
    detector held in reset and vctrl held at start_volts."""
    period = 1.0 / fref
    delay = 0.1 * period
    tstop = delay + 0.5 * BENCH_EDGE + cycles * period + phase
    high = 0.5 * period - BENCH_EDGE
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"vclock csrc 0 pulse(0 {{vdd}} {delay:.6e} {BENCH_EDGE:.3e} {BENCH_EDGE:.3e} {high:.6e} {period:.6e})",
        "rclock csrc rclk 100",
        "crclk rclk 0 {0.15f*wscale}",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "vpreset preset 0 0",
        f"vhold vctrl 0 {start_volts:.5f}",
        "xiref rclk ibias vdd 0 pump_reference",
        "xcp up upb dn dnb ibias preset vctrl vdd 0 charge_pump",
        "cibias ibias 0 {0.15f*wscale}",
        "cvctrl vctrl 0 {0.15f*wscale}",
        ".options method=trap klu rshunt=1e10",
        f".tran {tstep:.3e} {tstop:.6e} {tstop - 0.2 * period:.6e} {tstep:.3e}",
        ".control",
        "run",
        "set filetype=ascii",
        "write pump.raw",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        "echo run_complete",
        ".endc",
    ]), tstop


def pump_periodic_state(vdd, fref, start_volts, phase, folder=None, cycles=24, step=STEP):
    """Node voltages of the pump reference and pump in the core in their periodic state, phase
    after a rising edge of their clock (pump_deck), with vctrl at start_volts."""
    _, tstop = pump_deck(fref, start_volts, phase, cycles, step)
    spice.run_stepped("loop_pump", lambda at: pump_deck(fref, start_volts, phase, cycles, at)[0], (step, step / 2),
                      folder=folder, minutes=10, tstop=tstop)
    last = read_last_point(spice.run_folder(folder, "loop_pump") / "pump.raw")
    state = {f"xcore.{name}": volts for name, volts in last.items()
             if name.startswith(("xiref.", "xcp.")) or name == "ibias"}
    if "xcore.ibias" not in state or not any(name.startswith("xcore.xiref.") for name in state):
        raise spice.SimulationError("the pump group's raw file holds no reference nodes")
    state["xcore.vctrl"] = start_volts
    return state


def split_stop(fref, start, release_phase, first_rise):
    """End of the transistor run, TAIL periods after the last judged reference edge, with the
    rclk edges every period from first_rise. The buffered reference edges come a few ps
    later, so the count of edges after release never falls short."""
    period = 1.0 / fref
    release = (start + release_phase) * period
    first = first_rise + math.ceil((release - first_rise) / period) * period
    return first + (CHECK_CYCLES + JUDGED_CYCLES - 1 + TAIL) * period


COLD_NOTE = (
    "* The run starts from power-up, with vctrl at its preset level, because the flops",
    "* have no reliable operating point at ss and ff. The pump group starts from its own",
    "* operating point with the clock stopped.",
)
WARM_NOTE = (
    "* The corrector and the pump group start running, from the node voltages of their own",
    "* runs, and every other group from zero supply. The operating point holds each given",
    "* node, so the device-internal nodes, which take no .ic, start consistent; with uic they",
    "* would start at 0 V and upset rclk and ibias for two cycles.",
)


STAGES = spice.LINE_STAGES
UNITS  = spice.BAND_UNITS
HALVES = spice.HALF_BITS


def band_nets(shared=True):
    """The line's 112 band port nets, stage 1 first: with shared, the nets bt1 to bt14 that
    every stage takes, one band in every stage; otherwise the core's own port names."""
    if shared:
        return " ".join(f"bt{bit}" for _ in range(STAGES) for bit in range(1, HALVES + 1))
    return " ".join(spice.band_ports())


def band_sources(band):
    """One band in every stage: fourteen half bits through 1 kohm, as the logic drives them."""
    levels = spice.band_bits(spice.band_halves(band))[:HALVES]
    lines = []
    for k, high in enumerate(levels, start=1):
        lines += [f"vbt{k} bt{k}_s 0 {'{vdd}' if high else '0'}", f"rbt{k} bt{k}_s bt{k} 1k"]
    return lines


def deck_body(fref, band, release_phase, duty, tstop, tstep, vdd, method="trap", fclk_source=None,
              start_volts=None, pump=None, start=None, corrector=None, band_drive=None, probes=()):
    """The whole core with its supplies ramped up from zero. With start_volts the preset stays
    low and vctrl starts at that level on C_loop; otherwise the preset holds vctrl at
    mid-window until release. pump holds node voltages (pump_state or pump_periodic_state)
    that the pump group starts from, at full supply. start is the number of reference cycles
    before release (default: start_cycles). corrector holds node voltages (corrector_state)
    that the input buffer and corrector start from, at full supply with the corrector
    enabled, so rclk runs from the start. band_drive holds the band's source lines and the
    112 port nets instead of one band in every stage; probes are further vectors written to
    probe.dat."""
    period = 1.0 / fref
    release = release_time(fref, release_phase, start)
    if start_volts is None:
        preset = f"vpreset preset_s 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)"
        start_volts = vdd / 2
    else:
        preset = "vpreset preset_s 0 0"
    pump = dict(pump or {})
    pump["xcore.vctrl"] = start_volts
    bit_lines, bits = band_drive or (band_sources(band), band_nets())
    lines = ["* supplies, one for each group of blocks, ramped up from zero"]
    warm = {"pump"} if len(pump) > 1 else set()
    warm |= {"dcc"} if corrector else set()
    lines += [f"vdd_{group} vdd_{group} 0 {{vdd}}" if group in warm else
              f"vdd_{group} vdd_{group} 0 pwl(0 0 50p {{vdd}})" for group in ALL_GROUPS]
    enable = "{vdd}" if corrector else f"pwl(0 0 {0.5 * period:.6e} 0 {0.5 * period + 20e-12:.6e} {{vdd}})"
    lines += [
        "",
        "* forwarded clock through a real source impedance",
        fclk_source or f"vfclk fsrc 0 pulse(0 {{vdd}} 0 20p 20p {duty * period - 20e-12:.6e} {period:.6e})",
        "rfclk fsrc fclk 100",
        "",
        "* control levels that the logic holds during the run",
        f"vdccen dcc_en_s 0 {enable}",
        f"vloopen loop_en_s 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})",
        preset,
        "rdccen dcc_en_s dcc_en 1k",
        "rloopen loop_en_s loop_en 1k",
        "rpreset preset_s preset 1k",
    ]
    lines += bit_lines
    for k in range(7):
        lines += [f"vcode{k} code{k}_s 0 0", f"rcode{k} code{k}_s code{k} 1k"]
    lines += [
        "",
        "* core; the lane sampler's clock input loads the interpolator",
        "xcore fclk dcc_en loop_en preset",
        "+ " + bits,
        "+ code0 code1 code2 code3 code4 code5 code6",
        "+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 pi_out",
        "+ s0 s1 s2 s3 s4 s5 s6 s7 s8 w_early w_late vc_min vc_low vc_high vc_max lost clk_div",
        "+ " + " ".join(f"vdd_{group}" for group in ALL_GROUPS) + " 0 hoyda_core",
        "cpi pi_out 0 4f",
        "",
        "* the off band units leave device nodes with no DC path when cold",
        # With 10 Gohm on every node the whole core at ff, -40 C found no operating point from
        # its warm-start levels (gmin and source stepping failed); 1 Gohm finds it, and leaks
        # under 1 nA from vctrl, a few fs of static error.
        f".options method={method} klu rshunt=1e9",
        "",
        *(WARM_NOTE if corrector else COLD_NOTE),
        *(f".ic v({node})={volts:.6g}" for node, volts in pump.items()),
        *(f".ic v({node})={volts:.6g}" for node, volts in (corrector or {}).items()),
        f".tran {tstep:.3e} {tstop:.6e} 0 {tstep:.3e}" + ("" if corrector else " uic"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        "let ref = v(xcore.ref)",
        "let fb = v(xcore.fb)",
        "let rclk = v(xcore.rclk)",
        "let tap0 = v(xcore.tap0)",
        "let tap8 = v(xcore.tap8)",
        "let vctrl = v(xcore.vctrl)",
        "let up = v(xcore.up)",
        "let dn = v(xcore.dn)",
        "let ibias = v(xcore.ibias)",
        "let replica = v(xcore.xcp.vrep) - v(xcore.vctrl)",
    ]
    lines += [f"let i_{group} = -i(vdd_{group})" for group in ALL_GROUPS]
    samples = " ".join(f"v(s{k})" for k in range(9))
    lines += [
        "wrdata loop.dat ref fb rclk tap0 tap8 vctrl up dn ibias replica " + " ".join(f"i_{group}" for group in ALL_GROUPS),
        f"wrdata word.dat {samples} v(w_early) v(w_late)",
        *([f"wrdata probe.dat {' '.join(probes)}"] if probes else []),
        "echo run_complete",
        ".endc",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder, fref, vdd, release):
    period = 1.0 / fref
    waves_ = waves.read_wrdata(folder / "loop.dat")
    word = waves.read_wrdata(folder / "word.dat")
    time, level = waves_["time"], vdd / 2
    missing = [name for name in ("ref", "fb", "rclk", "tap0", "tap8") if name not in waves_]
    if missing:
        raise waves.WaveformError(f"the loop waveforms hold no {', '.join(missing)}")
    edges, errors = lockmeasure.phase_errors(time, waves_["ref"], waves_["fb"], level)
    mean, inside = lockmeasure.settled(errors, JUDGED_CYCLES, LOCK_LIMIT)
    finals = [word[f"v(s{k})"][-1] for k in range(9)]
    one_period = lockmeasure.spans_one_period(finals, level)
    start = edges[-JUDGED_CYCLES]
    powers = {group: lockmeasure.mean_power(time, waves_[f"i_{group}"], vdd, start, time[-1])
              for group in ALL_GROUPS}
    before = errors[(edges > 4 * period) & (edges < release)]
    settle = lockmeasure.settle_time(edges, errors, release, LOCK_LIMIT)
    pump = [lockmeasure.settled_by(edges, lockmeasure.cycle_means(time, waves_[name], edges), release,
                                   SETTLED_VOLTS) for name in ("ibias", "replica")]
    result = {
        "locked": int(inside and one_period),
        "static_error_ps": abs(mean) * 1e12,
        "static_error_signed_ps": mean * 1e12,
        "power_mw": sum(powers[group] for group in POWER_GROUPS) * 1e3,
        "initial_error_ps": float(np.median(before)) * 1e12 if len(before) else float("nan"),
        "settle_ns": settle * 1e9 if settle is not None else -1.0,
        "release_ns": release * 1e9,
        "reference_settle_ns": pump[0] * 1e9 if pump[0] is not None else -1.0,
        "replica_settle_ns": pump[1] * 1e9 if pump[1] is not None else -1.0,
        "word_periods": waves.periods_spanned(lockmeasure.word_at(finals, level)),
        "window_ok": int(word["v(w_early)"][-1] < level and word["v(w_late)"][-1] > level),
        "vctrl_final_v": float(np.mean(waves_["vctrl"][time >= start])),
    }
    # Each buffer's fb edge comes within a few ps of its ref edge at lock, so half a period
    # ahead of the first judged ref edge holds the judged fb edges too.
    result["detector_buffer_diff_ps"] = lockmeasure.path_difference(
        time, waves_["tap0"], waves_["ref"], waves_["tap8"], waves_["fb"], level, start - 0.5 * period,
        JUDGED_CYCLES, 0.5 * period) * 1e12
    try:
        result["reset_ps"] = lockmeasure.overlap_width(time, waves_["up"], waves_["dn"], level, start) * 1e12
    except waves.WaveformError:
        result["reset_ps"] = 0.0
    result |= {f"power_{group}_mw": powers[group] * 1e3 for group in ALL_GROUPS}
    return result, edges, errors, waves_


def plot(path, edges, errors, data, fref, release):
    period = 1.0 / fref
    shown = edges > 4 * period
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    top.plot(data["time"] * 1e9, data["vctrl"], lw=1)
    top.set_ylabel("vctrl (V)")
    for axis in (top, bottom):
        axis.axvline(release * 1e9, color="grey", lw=0.6, ls="--")
    bottom.plot(edges[shown] * 1e9, errors[shown] * 1e12, ".", ms=3)
    bottom.axhline(4, color="grey", lw=0.6)
    bottom.axhline(-4, color="grey", lw=0.6)
    bottom.set_ylabel("tap 8 - tap 0 - T (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Lock transient, {fref / 1e9:.1f} GHz, tt, transistor core")
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
# Split runs
# ------------------------------------------------------------------------------

LOCK_CYCLES       = 5          # line deck: cycles run
LOCK_SINCE        = 2.5        # line deck: cycles before the averaged edges; the error holds from the third edge
LOCK_NEAR         = 3e-12      # line deck: a point this near lock is moved by the fitted gain alone
LOCK_STEP         = 2e-12      # line deck, as the agreement bench runs it
SPLIT_LOCK_STEP   = 3e-12      # line deck of the split runs; its lock point moved 0.06 ps at 1.5 ps
LOCK_EDGE         = 6e-12      # rclk edges of the corrector, 10 to 90%, into the core


def lock_deck(fref, band, points, tstop, step):
    """The line of the core at each vctrl point, driven at fref through a real source
    impedance, with the core's tap loads and the detector's three buffers and their loads.
    The line bias is settled at each point, so the deck needs only a few cycles."""
    period = 1.0 / fref
    high = 0.5 * period - LOCK_EDGE
    lines = ["vdd vdd 0 {vdd}", "vlow low 0 0",
             f"vrclk rsrc 0 pulse(0 {{vdd}} 10p {LOCK_EDGE:.3e} {LOCK_EDGE:.3e} {high:.6e} {period:.6e})"]
    levels = spice.band_bits(spice.band_halves(band))[:HALVES]
    lines += [f"vbt{k} bt{k} 0 {'{vdd}' if high else '0'}" for k, high in enumerate(levels, start=1)]
    outputs = []
    for i, volts in enumerate(points):
        taps = " ".join(f"tap{k}_{i}" for k in range(0, 9))
        lines += [
            f"* point {i}, vctrl {volts:.5f} V",
            f"rrclk_{i} rsrc rclk_{i} 100",
            f"vc_{i} vctrl_{i} 0 {volts:.5f}",
            f"xline_{i} rclk_{i} {taps} vctrl_{i} vdd 0 {band_nets()} delay_line",
            f"xdbref_{i} tap0_{i} ref_{i} vdd 0 detector_buffer",
            f"xdbfb_{i} tap8_{i} fb_{i} vdd 0 detector_buffer",
            f"xdbclk_{i} tap0_{i} clk_{i} vdd 0 detector_buffer",
            f"xpfd_{i} ref_{i} fb_{i} clk_{i} low up_{i} upb_{i} dn_{i} dnb_{i} vdd 0 pfd",
            f"xwref_{i} ref_{i} ref_early_{i} ref_mid_{i} ref_late_{i} vdd 0 window_delay",
            f"xwfb_{i} fb_{i} fb_early_{i} fb_mid_{i} fb_late_{i} vdd 0 window_delay",
            f"xwe_{i} fb_mid_{i} ref_early_{i} w_early_{i} vdd 0 sampler",
            f"xwl_{i} fb_mid_{i} ref_late_{i} w_late_{i} vdd 0 sampler",
            f"xs0_{i} tap0_{i} clk_{i} s0_{i} vdd 0 sampler",
        ]
        lines += [f"c_{node}_{i} {node}_{i} 0 {{0.15f*wscale}}" for node in
                  ("rclk", "tap0", "ref", "fb", "clk", "ref_early", "ref_mid", "ref_late", "fb_early", "fb_mid", "fb_late")]
        for k in range(1, 9):
            tap = f"tap{k}_{i}"
            lines += [f"xpb{k}_{i} {tap} pnear{k}_{i} vdd 0 phase_buffer",
                      f"xwire{k}_{i} pnear{k}_{i} phase{k}_{i} 0 dist_wire",
                      f"xs{k}_{i} {tap} clk_{i} s{k}_{i} vdd 0 sampler",
                      f"c_{tap} {tap} 0 {{0.15f*wscale}}",
                      f"c_pnear{k}_{i} pnear{k}_{i} 0 {{0.15f*wscale}}"]
            # three lane replicas and the interpolator's own input stage
            lines += [f"xload{k}{n}_{i} phase{k}_{i} vdd 0 pi_load" for n in "abcd"]
        outputs += [f"v(ref_{i})", f"v(fb_{i})"]
    lines += [
        ".options method=trap klu rshunt=1e10",
        f".tran {step:.3e} {tstop:.6e} 0 {step:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        "wrdata lock.dat " + " ".join(outputs),
        "echo run_complete",
        ".endc",
    ]
    return "\n".join(lines)


def lock_errors(data, count, vdd, since):
    """Mean tap 8 minus tap 0 error at the buffers of each line instance, over the reference
    edges after since."""
    errors = []
    for i in range(count):
        if f"v(ref_{i})" not in data or f"v(fb_{i})" not in data:
            raise waves.WaveformError(f"the line deck's waveforms hold no point {i}")
        edges, values = lockmeasure.phase_errors(data["time"], data[f"v(ref_{i})"], data[f"v(fb_{i})"], vdd / 2)
        values = values[edges > since]
        if len(values) < 2:
            raise waves.WaveformError(f"line point {i} has {len(values)} reference edges to average")
        errors.append(float(np.mean(values)))
    return np.array(errors)


def transistor_lock_point(folder, fref, band, vdd, guess, gain, step=LOCK_STEP):
    """vctrl of the lock point from the line on transistors: one point at guess, moved by the
    fitted gain, and a second point at the moved level when the first is over LOCK_NEAR from
    lock, with the lock point then between the two. Returns the lock point, the gain used,
    and each point with its error."""
    tstop = LOCK_CYCLES / fref
    points, errors = [guess], []
    for attempt in range(2):
        name = f"loop_lock_{attempt + 1}"
        spice.run_stepped(name, lambda at: lock_deck(fref, band, points[-1:], tstop, at), (step, step / 2),
                          folder=folder, minutes=20, tstop=tstop)
        data = waves.read_wrdata(spice.run_folder(folder, name) / "lock.dat")
        errors += list(lock_errors(data, 1, vdd, LOCK_SINCE / fref))
        if abs(errors[-1]) <= LOCK_NEAR or attempt == 1:
            break
        points.append(points[-1] - errors[-1] / gain)
    if len(points) == 2:
        order = np.argsort(points)
        lock, gain = lockmeasure.zero_crossing(np.array(points)[order], np.array(errors)[order])
    else:
        lock = points[0] - errors[0] / gain
    return lock, gain, list(zip(points, errors))


def split_start_cycles(corner, fref):
    """Reference cycles before release in the transistor run of the split mode."""
    return SPLIT_START_CYCLES[(corner, round(fref / 1e9, 1))]


def neighbour_band(band):
    return band + 1 if band < 7 else band - 1


def fitted_line(folder, corner, band):
    """Model parameters with the line of the preset band and its neighbour fitted by this run's
    own ring deck at the header's corner, supply, temperature and wire scale; the other blocks
    as nominal_params gives them for the corner."""
    from model import fit
    return fit.fit_range_end(Path(folder) / "fit", corner, bands=tuple(sorted((band, neighbour_band(band)))))


def settling_run(params, fref, band, start_volts, release_phase, settle):
    """The whole-transient run's start in the edge-by-edge model: the same band, start vctrl,
    release and cycle counts. Returns its figures and its trace."""
    import model
    from model.samplers import periods

    core = model.Core(params, fref_hz=fref, enable_phase=release_phase, record=True)
    core.vctrl = start_volts
    core.set_controls(dcc_en=1, loop_en=0, preset=0, stage_bands=(band,) * 8)
    core.run_cycles(start_cycles(fref))
    release = core.time_s + release_phase / fref
    core.set_controls(loop_en=1)
    flags = core.run_cycles(settle + JUDGED_CYCLES)
    trace = core.trace()
    edges, errors = trace[:, 0], trace[:, 1]
    mean, inside = lockmeasure.settled(errors, JUDGED_CYCLES, LOCK_LIMIT)
    before = errors[(edges > release - 4 / fref) & (edges < release)]
    if len(before) == 0:
        raise waves.WaveformError("the model run has no reference edge before release")
    settle_s = lockmeasure.settle_time(edges, errors, release, LOCK_LIMIT)
    locked = inside and periods(flags.word) == 1 and flags.w_early == 0 and flags.w_late == 1
    return {
        "model_locked": int(locked),
        "model_static_error_ps": abs(mean) * 1e12,
        "model_initial_error_ps": float(np.median(before)) * 1e12,
        "model_settle_ns": settle_s * 1e9 if settle_s is not None else -1.0,
    }, trace


def fitted_lock_point(params, fref, band):
    """vctrl at which the fitted line spans one period in a band, and its gain there (s/V)."""
    from model.line import LineTable

    table = LineTable(params)
    volts = table.lock_vctrl(band, fref)
    if volts is None:
        raise spice.SimulationError(f"band {band} does not span {1e-9 * fref:g} GHz in the fitted line")
    gain = table.gain(band, volts)
    if not gain < 0:
        raise spice.SimulationError(f"the fitted line does not speed up with vctrl at {volts:.4f} V")
    return volts, gain


def correction_figures(folder, fref, vdd, release):
    """The transistor run's response over the check cycles after release."""
    data = waves.read_wrdata(folder / "loop.dat")
    edges, errors = lockmeasure.phase_errors(data["time"], data["ref"], data["fb"], vdd / 2)
    volts = np.interp(edges, data["time"], data["vctrl"])
    initial, final, move = lockmeasure.correction(edges, errors, volts, release, CHECK_CYCLES)
    after = np.count_nonzero(edges > release)
    if after < CHECK_CYCLES + JUDGED_CYCLES:
        raise waves.WaveformError(f"only {after} reference edges after release, fewer than "
                                  f"{CHECK_CYCLES} checked and {JUDGED_CYCLES} judged")
    return {
        "initial_error_ps": initial * 1e12,
        "check_error_ps": final * 1e12,
        "check_vctrl_mv": move * 1e3,
        "correction_ok": int(lockmeasure.corrects(initial, final, move, CHECK_LEAST, WINDOW_LIMIT)),
    }


def run_split(arguments, corner, vdd, fref, band, folder, step):
    """Settling run in the model, lock point from the line on transistors, and the whole core
    on transistors started near lock; prints every figure with the run it comes from."""
    from model import fit

    rate = round(fref / 1e9, 1)
    start_volts = arguments.start_volts if arguments.start_volts is not None else START_VOLTS[(corner, rate)]
    settle = arguments.settle_cycles
    if settle is None:
        settle = SETTLE_SLOW.get((corner, rate), SETTLE_CYCLES)
    wscale = spice.corner_value("wscale", 1.0)
    celsius = fit.header_value(spice.header(), "temp")

    # ring step follows the step study
    fit.LINE_STEP = fit.LINE_STEP * arguments.step_scale
    spent = [spice.core_minutes()]
    params = fitted_line(folder, corner, band)
    spent.append(spice.core_minutes())
    model_result, _ = settling_run(params, fref, band, start_volts, arguments.release, settle)
    model_volts, model_gain = fitted_lock_point(params, fref, band)
    lock_volts, gain, line_points = transistor_lock_point(folder, fref, band, vdd, model_volts, model_gain,
                                                          SPLIT_LOCK_STEP * arguments.step_scale)
    offset = SPLIT_OFFSET[rate]
    check_volts = lock_volts + offset / gain
    spent.append(spice.core_minutes())

    start = split_start_cycles(corner, fref)
    release = release_time(fref, arguments.release, start)
    corrector, elapsed = corrector_state(fref, arguments.duty, vdd, folder, WARM_CYCLES, step)
    pump = pump_periodic_state(vdd, fref, check_volts, elapsed, folder, PUMP_WARM_CYCLES[rate], step)
    spent.append(spice.core_minutes())
    tstop = split_stop(fref, start, arguments.release, 1.0 / fref - elapsed)
    _, step = spice.run_stepped(
        "loop", lambda at: deck_body(fref, band, arguments.release, arguments.duty, tstop, at, vdd, arguments.method,
                                     start_volts=check_volts, pump=pump, start=start, corrector=corrector),
        (step, step / 2), folder=folder, minutes=60, tstop=tstop)
    spent.append(spice.core_minutes())
    run = spice.run_folder(folder, "loop")
    result, _, _, _ = figures(run, fref, vdd, release)
    check = correction_figures(run, fref, vdd, release)
    held = result.pop("locked")
    settled = result["reference_settle_ns"] >= 0 and result["replica_settle_ns"] >= 0
    locked = model_result["model_locked"] and held and result["window_ok"] and check["correction_ok"] and settled
    for name in ("initial_error_ps", "settle_ns"):
        result.pop(name)

    print(f"# settling run: edge-by-edge model from vctrl {start_volts:.4f} V, release {arguments.release:g} of a "
          f"period after {start_cycles(fref)} cycles, {settle} settling and {JUDGED_CYCLES} judged cycles; line of "
          f"bands {band} and {neighbour_band(band)} fitted by this run's ring deck at {corner}, {vdd:g} V, "
          f"{celsius:g} C, wscale {wscale:g}; pump, reference, detector and samplers hand-set "
          f"(model.params.nominal_params('{corner}'))")
    print(f"# lock point: the fitted line of band {band} spans one period at {model_volts:.4f} V; the line on "
          f"transistors with the core's loads (line deck, " + ", ".join(
              f"{volts:.4f} V: {error * 1e12:+.2f} ps" for volts, error in line_points) +
          f") at {lock_volts:.4f} V ({gain * 1e9:.3f} ps/mV); the transistor run starts "
          f"{offset * 1e12:g} ps slow of it")
    print(f"# transistor run: whole core (schematic) with the input buffer and corrector {WARM_CYCLES} input "
          f"cycles after power-up (corrector run, rclk on {RCLK_LOAD * 1e15:g} fF) and the pump group in its "
          f"periodic state after {PUMP_WARM_CYCLES[rate]} cycles of a bench clock (pump run), every other block "
          f"from power-up; vctrl {check_volts:.4f} V on C_loop, released after {start} cycles, {CHECK_CYCLES} "
          f"checked and {JUDGED_CYCLES} judged cycles")
    print("# model_* figures come from the settling run; every other figure from the transistor run, and locked "
          "from both (it also needs ibias and the replica settled before release, -1 when not)")
    print(f"# ngspice core-minutes: ring fit {spent[1] - spent[0]:.2f}, line deck {spent[2] - spent[1]:.2f}, "
          f"corrector and pump runs {spent[3] - spent[2]:.2f}, whole core {spent[4] - spent[3]:.2f}")
    print(f"preset_band = {band}")
    print(f"time_step_ps = {step * 1e12:g}")
    print(f"locked = {int(bool(locked))}")
    # the fitted line's error at the transistor lock point, from the line deck's gain
    model_lock = {"model_lock_vctrl_v": model_volts, "model_lock_error_ps": (model_volts - lock_volts) * gain * 1e12}
    for name, value in {**model_result, **model_lock, "lock_vctrl_v": lock_volts, "start_vctrl_v": check_volts,
                        **check, **result}.items():
        print(f"{name} = {value:.6g}")
    # the model runs in this process, so its own time counts too
    used = resource.getrusage(resource.RUSAGE_SELF)
    print(f"core_minutes = {spice.core_minutes() + (used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref-ghz", type=float, default=spice.corner_value("fref_ghz", 4.0))
    parser.add_argument("--full", action="store_true",
                        help="one whole-transient run from the preset start instead of the split runs")
    parser.add_argument("--release", type=float, default=0.25, help="loop enable, in periods after a rising edge")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--band", type=int)
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="largest time step")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on the largest time step")
    parser.add_argument("--start-volts", type=float, help="vctrl at the start (default: from START_VOLTS)")
    parser.add_argument("--preset", action="store_true", help="start from the mid-window preset instead (--full)")
    parser.add_argument("--settle-cycles", type=int)
    parser.add_argument("--method", default="trap")
    parser.add_argument("--plot", help="lock transient figure (--full)")
    parser.add_argument("--replot", help="draw the plot again from the waveforms of an earlier run folder (--full)")
    arguments = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    fref = arguments.fref_ghz * 1e9
    band = arguments.band if arguments.band is not None else PRESET_BAND[(corner, round(arguments.fref_ghz, 1))]
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "loop" / f"{corner}_{arguments.fref_ghz:g}")
    step = arguments.step_ps * arguments.step_scale * 1e-12
    if not arguments.full:
        if arguments.plot or arguments.replot or arguments.preset:
            parser.error("--plot, --replot and --preset need --full")
        try:
            return run_split(arguments, corner, vdd, fref, band, folder, step)
        except (spice.SimulationError, waves.WaveformError, ValueError, RuntimeError, OSError) as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1

    start_volts = arguments.start_volts
    if start_volts is None and not arguments.preset:
        start_volts = START_VOLTS[(corner, round(arguments.fref_ghz, 1))]
    settle = arguments.settle_cycles
    if settle is None:
        settle = SETTLE_SLOW.get((corner, round(arguments.fref_ghz, 1)), SETTLE_CYCLES)
    cycles = start_cycles(fref) + settle + JUDGED_CYCLES
    tstop = cycles / fref
    release = release_time(fref, arguments.release)
    if arguments.replot:
        folder = Path(arguments.replot)
    else:
        try:
            pump = pump_state(vdd, start_volts, folder)
            _, step = spice.run_stepped(
                "loop", lambda at: deck_body(fref, band, arguments.release, arguments.duty, tstop, at, vdd,
                                             arguments.method, start_volts=start_volts, pump=pump),
                (step, step / 2), folder=folder, minutes=80, tstop=tstop)
        except spice.SimulationError as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
        folder = spice.run_folder(folder, "loop")
    try:
        result, edges, errors, data = figures(folder, fref, vdd, release)
    except waves.WaveformError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("# whole-transient run: whole core (schematic) from the preset start to the judged cycles")
    print(f"preset_band = {band}")
    if not arguments.replot:
        print(f"time_step_ps = {step * 1e12:g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    if arguments.plot:
        plot(arguments.plot, edges, errors, data, fref, release)
    return 0


if __name__ == "__main__":
    sys.exit(main())
