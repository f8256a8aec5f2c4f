# ------------------------------------------------------------------------------
# detector.py   detector buffers against the input edge's transition time
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [path for path in sys.path if Path(path or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))
from hoyda import lockmeasure, spice, waves  # noqa: E402

# 10 to 90% edges from the loop bench's line deck at tt: tap 8 59.7 ps in band 3 at 4.0 GHz and
# 99.6 ps in band 7 at 2.4 GHz. Tap 0 comes from a stage like every tap, so it keeps a tap's
# edge while tap 8's moves with its load.
TAP0_EDGE  = 60e-12
TAP8_EDGES = (4.8e-12, 10e-12, 15e-12, 20e-12, 30e-12, 45e-12, 60e-12, 80e-12, 100e-12)
CYCLES = 3
STEP = 0.25e-12


def ramp_source(name, node, period, edge, cycles, centre):
    """Linear rising and falling ramps of edge (10 to 90%) with their 50% points at centre and
    half a period later, every period."""
    full = edge / 0.8
    points = [(0.0, "0")]
    for k in range(cycles):
        rise = k * period + centre
        fall = rise + period / 2
        points += [(rise - full / 2, "0"), (rise + full / 2, "{vdd}"),
                   (fall - full / 2, "{vdd}"), (fall + full / 2, "0")]
    text = " ".join(f"{time:.6e} {level}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def deck(fref, edges, tap0_edge=TAP0_EDGE, cycles=CYCLES, step=STEP):
    """One detector per tap 8 edge: its three buffers, the detector, the two window delays and
    samplers, and nine sampler clocks on clk, as in the core. ref and clk take tap 0's edge and
    fb the point's edge, all with their 50% points together."""
    period = 1.0 / fref
    centre = 0.25 * period
    lines = ["vdd vdd 0 {vdd}", "vlow low 0 0"]
    outputs = []
    for i, edge in enumerate(edges):
        lines += [
            f"* point {i}, tap 8 edge {edge * 1e12:g} ps",
            ramp_source(f"vtap0_{i}", f"tap0_{i}", period, tap0_edge, cycles, centre),
            ramp_source(f"vtap8_{i}", f"tap8_{i}", period, edge, cycles, centre),
            f"xdbref_{i} tap0_{i} ref_{i} vdd 0 detector_buffer",
            f"xdbfb_{i} tap8_{i} fb_{i} vdd 0 detector_buffer",
            f"xdbclk_{i} tap0_{i} clk_{i} vdd 0 detector_buffer",
            f"xpfd_{i} ref_{i} fb_{i} clk_{i} low up_{i} upb_{i} dn_{i} dnb_{i} vdd 0 pfd",
            f"xwref_{i} ref_{i} ref_early_{i} ref_mid_{i} ref_late_{i} vdd 0 window_delay",
            f"xwfb_{i} fb_{i} fb_early_{i} fb_mid_{i} fb_late_{i} vdd 0 window_delay",
            f"xwe_{i} fb_mid_{i} ref_early_{i} w_early_{i} vdd 0 sampler",
            f"xwl_{i} fb_mid_{i} ref_late_{i} w_late_{i} vdd 0 sampler",
        ]
        lines += [f"xs{k}_{i} tap0_{i} clk_{i} s{k}_{i} vdd 0 sampler" for k in range(9)]
        lines += [f"c_{node}_{i} {node}_{i} 0 {{0.15f*wscale}}" for node in
                  ("ref", "fb", "clk", "up", "upb", "dn", "dnb", "ref_early", "ref_mid", "ref_late",
                   "fb_early", "fb_mid", "fb_late")]
        outputs += [f"v(tap0_{i})", f"v(tap8_{i})", f"v(ref_{i})", f"v(fb_{i})", f"v(clk_{i})"]
    tstop = cycles * period
    lines += spice.transient("detector.dat", " ".join(outputs), tstop, step)
    return "\n".join(lines), tstop


def differences(data, count, fref, vdd, since):
    """Each point's fb path delay minus its ref path delay, and its ref and clk path delays,
    averaged over the edges after since."""
    period = 1.0 / fref
    cycles = int((data["time"][-1] - since) * fref)
    if cycles < 1:
        raise waves.WaveformError("no whole cycle after the start to average over")
    diffs, refs, clocks = [], [], []
    for i in range(count):
        names = [f"v({node}_{i})" for node in ("tap0", "tap8", "ref", "fb", "clk")]
        missing = [name for name in names if name not in data]
        if missing:
            raise waves.WaveformError(f"the waveforms hold no {', '.join(missing)}")
        tap0, tap8, ref, fb, clk = (data[name] for name in names)
        time, level = data["time"], vdd / 2
        diffs.append(lockmeasure.path_difference(time, tap0, ref, tap8, fb, level, since, cycles, 0.5 * period))
        for path, output in ((refs, ref), (clocks, clk)):
            delays = lockmeasure.buffer_delays(time, tap0, output, level, since, 0.5 * period)
            path.append(float(np.mean(delays[:cycles])))
    return np.array(diffs), np.array(refs), np.array(clocks)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref-ghz", type=float, default=spice.corner_value("fref_ghz", 4.0))
    parser.add_argument("--tap0-ps", type=float, default=TAP0_EDGE * 1e12, help="tap 0's edge, 10 to 90%")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    arguments = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))
    vdd = spice.corner_value("vdd", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1])
    fref = arguments.fref_ghz * 1e9
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "detector" / corner)
    body, tstop = deck(fref, TAP8_EDGES, arguments.tap0_ps * 1e-12, step=arguments.step_ps * 1e-12)
    try:
        spice.run("detector", body, folder=folder, tstop=tstop)
        data = waves.read_wrdata(spice.run_folder(folder, "detector") / "detector.dat")
        diffs, refs, clocks = differences(data, len(TAP8_EDGES), fref, vdd, 1.0 / fref)
    except (spice.SimulationError, waves.WaveformError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    print(f"# detector buffers (schematic) at {corner}, {vdd:g} V: ref and clk take a {arguments.tap0_ps:g} ps "
          f"ramp, fb the ramp named, loads as in the core; fb path minus ref path over {CYCLES - 1} cycles "
          f"at {arguments.fref_ghz:g} GHz")
    for edge, diff in zip(TAP8_EDGES, diffs):
        print(f"detector_buffer_diff_{edge * 1e12:g}ps_ps = {diff * 1e12:.3f}")
    print(f"detector_buffer_diff_worst_ps = {waves.worst(diffs) * 1e12:.3f}")
    print(f"ref_delay_ps = {float(np.mean(refs)) * 1e12:.3f}")
    print(f"clk_delay_ps = {float(np.mean(clocks)) * 1e12:.3f}")
    print(f"core_minutes = {spice.core_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
