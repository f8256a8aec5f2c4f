# ------------------------------------------------------------------------------
# loop.py   whole core on transistors, locking from a preset start
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hoyda import lockmeasure, spice, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Preset start
# ------------------------------------------------------------------------------

# The band that the search would leave, per corner and input rate; from the line bench's band
# table. vctrl starts at mid-window, so the line starts this far from one period.
PRESET_BAND = {
    ("tt", 2.4): 7, ("tt", 4.0): 3,
    ("ss", 2.4): 4, ("ss", 4.0): 0,
    ("ff", 2.4): 7, ("ff", 4.0): 7,
}
SETTLE_CYCLES = 40
JUDGED_CYCLES = 32
START_CYCLES = 6
LOCK_LIMIT = 4e-12
POWER_GROUPS = ("dcc", "line", "buf", "pump", "div", "pi")
ALL_GROUPS = POWER_GROUPS + ("aux",)


def deck_body(fref, band, release_phase, duty, tstop, tstep, vdd, method="trap", fclk_source=None):
    period = 1.0 / fref
    release = (START_CYCLES + release_phase) * period
    bits = " ".join(f"bt{k}" for k in range(1, 8))
    lines = ["* supplies, one for each group of blocks, ramped up from zero"]
    lines += [f"vdd_{group} vdd_{group} 0 pwl(0 0 50p {{vdd}})" for group in ALL_GROUPS]
    lines += [
        "",
        "* forwarded clock through a real source impedance",
        fclk_source or f"vfclk fsrc 0 pulse(0 {{vdd}} 0 20p 20p {duty * period - 20e-12:.6e} {period:.6e})",
        "rfclk fsrc fclk 100",
        "",
        "* control levels that the logic holds during the run",
        f"vdccen dcc_en_s 0 pwl(0 0 {0.5 * period:.6e} 0 {0.5 * period + 20e-12:.6e} {{vdd}})",
        f"vloopen loop_en_s 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})",
        f"vpreset preset_s 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)",
        "rdccen dcc_en_s dcc_en 1k",
        "rloopen loop_en_s loop_en 1k",
        "rpreset preset_s preset 1k",
    ]
    for k in range(1, 8):
        level = "{vdd}" if k <= band else "0"
        lines += [f"vbt{k} bt{k}_s 0 {level}", f"rbt{k} bt{k}_s bt{k} 1k"]
    for k in range(7):
        lines += [f"vcode{k} code{k}_s 0 0", f"rcode{k} code{k}_s code{k} 1k"]
    lines += [
        "",
        "* core; the lane sampler's clock input loads the interpolator",
        "xcore fclk dcc_en loop_en preset " + bits + " code0 code1 code2 code3 code4 code5 code6",
        "+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 pi_out",
        "+ s0 s1 s2 s3 s4 s5 s6 s7 s8 w_early w_late vc_min vc_low vc_high vc_max lost clk_div",
        "+ " + " ".join(f"vdd_{group}" for group in ALL_GROUPS) + " 0 hoyda_core",
        "cpi pi_out 0 4f",
        "",
        "* the off band units leave device nodes with no DC path when cold",
        f".options method={method} klu rshunt=1e10",
        "",
        "* The run starts from power-up, with vctrl at its preset level, because the flops",
        "* have no reliable operating point at ss and ff.",
        f".ic v(xcore.vctrl)={vdd / 2:.4f}",
        f".tran {tstep:.3e} {tstop:.6e} 0 {tstep:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        "let ref = v(xcore.ref)",
        "let fb = v(xcore.fb)",
        "let vctrl = v(xcore.vctrl)",
        "let up = v(xcore.up)",
        "let dn = v(xcore.dn)",
    ]
    lines += [f"let i_{group} = -i(vdd_{group})" for group in ALL_GROUPS]
    samples = " ".join(f"v(s{k})" for k in range(9))
    lines += [
        "wrdata loop.dat ref fb vctrl up dn " + " ".join(f"i_{group}" for group in ALL_GROUPS),
        f"wrdata word.dat {samples} v(w_early) v(w_late)",
        "echo run_complete",
        ".endc",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder, fref, vdd):
    period = 1.0 / fref
    waves_ = waves.read_wrdata(folder / "loop.dat")
    word = waves.read_wrdata(folder / "word.dat")
    time, level = waves_["time"], vdd / 2
    edges, errors = lockmeasure.phase_errors(time, waves_["ref"], waves_["fb"], level)
    release = (START_CYCLES + 0.5) * period
    mean, inside = lockmeasure.settled(errors, JUDGED_CYCLES, LOCK_LIMIT)
    finals = [word[f"v(s{k})"][-1] for k in range(9)]
    one_period = lockmeasure.spans_one_period(finals, level)
    start = edges[-JUDGED_CYCLES]
    powers = {group: lockmeasure.mean_power(time, waves_[f"i_{group}"], vdd, start, time[-1])
              for group in ALL_GROUPS}
    before = errors[(edges > 4 * period) & (edges < release)]
    settle = lockmeasure.settle_time(edges, errors, release, LOCK_LIMIT)
    result = {
        "locked": int(inside and one_period),
        "static_error_ps": abs(mean) * 1e12,
        "static_error_signed_ps": mean * 1e12,
        "power_mw": sum(powers[group] for group in POWER_GROUPS) * 1e3,
        "initial_error_ps": float(np.median(before)) * 1e12 if len(before) else float("nan"),
        "settle_ns": settle * 1e9 if settle is not None else -1.0,
        "word_periods": waves.periods_spanned(lockmeasure.word_at(finals, level)),
        "window_ok": int(word["v(w_early)"][-1] < level and word["v(w_late)"][-1] > level),
        "vctrl_final_v": float(np.mean(waves_["vctrl"][time >= start])),
    }
    try:
        result["reset_ps"] = lockmeasure.overlap_width(time, waves_["up"], waves_["dn"], level, start) * 1e12
    except waves.WaveformError:
        result["reset_ps"] = 0.0
    result |= {f"power_{group}_mw": powers[group] * 1e3 for group in ALL_GROUPS}
    return result, edges, errors, waves_


def plot(path, edges, errors, data, fref):
    period = 1.0 / fref
    shown = edges > 4 * period
    release = (START_CYCLES + 0.5) * period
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref-ghz", type=float, default=spice.corner_value("fref_ghz", 4.0))
    parser.add_argument("--release", type=float, default=0.25, help="loop enable, in periods after a rising edge")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--band", type=int)
    parser.add_argument("--step-ps", type=float, default=1.0)
    parser.add_argument("--method", default="trap")
    parser.add_argument("--plot")
    parser.add_argument("--replot", help="draw the plot again from the waveforms of an earlier run folder")
    arguments = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    fref = arguments.fref_ghz * 1e9
    band = arguments.band if arguments.band is not None else PRESET_BAND[(corner, round(arguments.fref_ghz, 1))]
    cycles = START_CYCLES + SETTLE_CYCLES + JUDGED_CYCLES
    tstop = cycles / fref
    body = deck_body(fref, band, arguments.release, arguments.duty, tstop, arguments.step_ps * 1e-12, vdd, arguments.method)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "loop" / f"{corner}_{arguments.fref_ghz:g}")
    if arguments.replot:
        folder = Path(arguments.replot)
    else:
        spice.run("loop", body, folder=folder, minutes=58, tstop=tstop)
        folder = spice.run_folder(folder, "loop")
    result, edges, errors, data = figures(folder, fref, vdd)
    print(f"preset_band = {band}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(arguments.plot, edges, errors, data, fref)


if __name__ == "__main__":
    main()
