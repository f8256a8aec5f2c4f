# ------------------------------------------------------------------------------
# fit.py   model parameters from short block simulations at one corner
# ------------------------------------------------------------------------------

import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hoyda import spice, waves

# load and save are offered here too, beside the fit that writes the file
from .params import BANDS, Params, ParamsError, load, nominal_params, save  # noqa: F401

EDGE = 20e-12
SOURCE_OHMS = 200
# HOYDA_WORKERS caps the ngspice runs a fit makes at once, for a machine shared with other runs
WORKERS = int(os.environ.get("HOYDA_WORKERS") or 2)


class FitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def corner_name():
    return os.environ.get("SIGNOFF_CORNER", os.environ.get("HOYDA_CORNER", "tt"))


def header_value(header, name):
    """A .param value (vdd, cscale) or the .temp of a deck header."""
    if name == "temp":
        found = re.findall(r"(?im)^\s*\.temp\s+([-0-9.eE+]+)", header)
    else:
        found = re.findall(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*([-0-9.eE+]+)", header)
    if not found:
        raise FitError(f"the deck header sets no {name}")
    return float(found[-1])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def check_end(log, tstop):
    ends = [float(value) for value in re.findall(r"(?im)^\s*tend\s*=\s*(\S+)", log)]
    if not ends or min(ends) < 0.999 * tstop:
        raise FitError(f"a fitting transient stopped before {tstop:g} s")


RETRIES = 3
RETRY_FACTOR = 0.6
TRAN = re.compile(r"(?m)^(\.tran \S+ \S+ 0 )(\S+)((?: uic)?)$")


def finer_step(body):
    """The deck with its largest transient step cut by RETRY_FACTOR; a deck without one fails."""
    finer, count = TRAN.subn(lambda match: f"{match[1]}{float(match[2]) * RETRY_FACTOR:.3e}{match[3]}", body)
    if count != 1:
        raise FitError("the deck has no single .tran line with a largest step to cut")
    return finer


def simulate(folder, name, body, tstop, minutes=20):
    """One transient deck, run again with a finer largest step if ngspice stalls.

    ASAP7 decks at ff stall now and then with 'Timestep too small' at a step that serves the
    other corners, so the step is cut by RETRY_FACTOR up to RETRIES times before the deck
    counts as failed."""
    attempt = 0
    while True:
        try:
            log = spice.run(name, body, folder=folder, minutes=minutes, tstop=tstop)
            check_end(log, tstop)
            return log
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == RETRIES:
                raise
        attempt += 1
        body = finer_step(body)


def control_block(outputs, tstop, step, klu=True):
    return [
        ".options method=trap klu rshunt=1e10" if klu else ".options method=trap rshunt=1e10",
        f".tran {min(step, 1e-12):.3e} {tstop:.6e} 0 {step:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tend = $&tend"',
        f"wrdata {outputs}",
        "echo run_complete",
        ".endc",
    ]


# ------------------------------------------------------------------------------
# Line: stage delay against band and vctrl
# ------------------------------------------------------------------------------

# The stage delay depends on how the shared bias is kicked by the other stages and on how far
# each output settles before its next edge, so it is measured on the whole line with its own
# bias and tap loads. Stages 1 to 4 close into a ring through a NAND, so every stage sees
# edges spaced by about four stage delays, as at lock, whatever the band and vctrl.
LINE_BANDS = (0, 7)
TEMP_BANDS = (0, 7)
TEMP_POINTS = (0.1, 0.5, 0.9)
LINE_STEP = 8e-12
# At -40 C the ring decks stalled at 8 and 4.8 ps (ff, 'Timestep too small' with the bias
# nodes ringing from step to step) and ran at 2.9 ps, so a cold deck starts there rather
# than pay for two stalled runs.
COLD_STEP_FACTOR = 0.36
VCTRL_SETTLE = 150e-12
BAND_SETTLE = 40e-12
# A band change can reach a stage during its edge, so the measure waits one ring period after
# it, in units of the schedule's estimate. The ring decks step vctrl inside a band and change
# the band as seldom as they can.
BAND_WAIT = 1.0
SUPPLY_STEP = 1.05
SUPPLY_POINTS = (0.3, 0.7)
SUPPLY_BAND = 7


# The top point stands just below VDD: with vctrl at VDD itself the ring decks stopped ngspice
# ("Timestep too small" about 70 ps after the step to the rail, at tt, 8 ps largest step), which
# cost a rerun at a finer step. The table is held beyond its outer points, and the stage delay
# moves by under 0.5% over the last 5 mV (band 0 at tt: 17 fs/mV on average from 0.5 V to VDD,
# against 17.2 ps at VDD).
TOP_MARGIN = 0.005


def line_points(vdd):
    """vctrl points: ground, VDD less TOP_MARGIN, and six across the window 0.2 V to VDD - 0.2 V."""
    window = [0.2 + f * (vdd - 0.4) for f in (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)]
    return np.round(np.array([0.0, *window, vdd - TOP_MARGIN]), 5)


def window_points(vdd, fractions):
    return np.round(np.array([0.2 + f * (vdd - 0.4) for f in fractions]), 5)


def line_estimator(corner):
    """A generous line delay (band, vctrl, temperature) for the schedule, from the hand-set
    tables of the corner, times 1.6."""
    from .line import LineTable
    table = LineTable(nominal_params(corner))
    return lambda band, volts, celsius: 1.6 * float(table.line_delay(band, volts, celsius))


def line_schedule(cases, estimate):
    """Segments (vctrl, band, supply factor, start, measure from, end) in time order.

    vctrl steps inside a band, each step followed by VCTRL_SETTLE for the bias, and a band
    change waits a ring period as well (BAND_WAIT). Each segment lasts one ring
    period and more.
    """
    segments, t, previous, previous_band = [], 150e-12, None, 0
    for volts, band, supply in cases:
        settle = VCTRL_SETTLE if (volts, supply) != previous else BAND_SETTLE
        if band != previous_band:
            settle += BAND_WAIT * estimate(band, volts)
        previous, previous_band = (volts, supply), band
        start = t
        begin = start + settle
        stop = begin + 1.2 * estimate(band, volts) + 50e-12
        segments.append((volts, band, supply, start, begin, stop))
        t = stop
    return segments, t


def ring_deck(vdd, celsius, segments, tstop):
    vctrl = [(0.0, segments[0][0])]
    supply = [(0.0, vdd * segments[0][2])]
    bits = {k: [(0.0, 0.0)] for k in range(1, spice.HALF_BITS + 1)}
    for volts, band, factor, start, _, _ in segments:
        vctrl += [(start, vctrl[-1][1]), (start + EDGE, volts)]
        supply += [(start, supply[-1][1]), (start + EDGE, vdd * factor)]
        levels = spice.band_bits(spice.band_halves(band))[:spice.HALF_BITS]
        for k, high in enumerate(levels, start=1):
            bits[k] += [(start, bits[k][-1][1]), (start + 10e-12, vdd * factor if high else 0.0)]
    taps = " ".join(f"t{k}" for k in range(1, 9))
    lines = [f".temp {celsius:g}", f"Vdd vdd 0 {pwl(supply)}", f"Vc vcs 0 {pwl(vctrl)}", "Rc vcs vc 1k",
             f"Ven en 0 pwl(0 0 60p 0 80p {vdd:.4f})"]
    lines += [f"Vbt{k} bt{k} 0 {pwl(bits[k])}" for k in bits]
    shared = " ".join(f"bt{k}" for _ in range(spice.LINE_STAGES) for k in bits)
    lines += [
        f"Xline rin t0 {taps} vc vdd 0 {shared} delay_line",
        "* ring closure from tap 4 into the line's input stage, held still until en rises",
        "Nrp1 rin t4 vdd vdd pmos_lvt l=20n nfin=2   $ NAND, fast against a stage",
        "Nrp2 rin en vdd vdd pmos_lvt l=20n nfin=2   $ NAND, fast against a stage",
        "Nrn1 rin t4 mid 0 nmos_lvt l=20n nfin=4     $ NAND, fast against a stage",
        "Nrn2 mid en 0 0 nmos_lvt l=20n nfin=4       $ NAND, fast against a stage",
        "Cmid mid 0 {0.15f*wscale}",
        "Crin rin 0 {0.15f*wscale}",
        "* Tap 0 carries only its wire. Its sampler and detector buffers load stage 0 alone, which",
        "* the fit does not read, and with them every retry of the tt deck stalled at vctrl 0.",
        "Ct0 t0 0 {0.15f*wscale}",
        "* tap loads as in the core; the samplers' clocks are parked low, because the clocked",
        "* TSPC nodes stall ngspice's time step at ring start",
    ]
    for k in range(1, 9):
        tap = f"t{k}"
        lines += [f"X{tap}q {tap} 0 {tap}q vdd 0 sampler", f"X{tap}p {tap} {tap}p vdd 0 phase_buffer",
                  f"X{tap}w {tap}p {tap}w 0 dist_wire", f"C{tap}w {tap}w 0 8f", f"C{tap} {tap} 0 {{0.15f*wscale}}"]
    lines += ["Xfb t8 fb vdd 0 detector_buffer", "Cfb fb 0 4f"]
    # Low in the window and cold the bias carries almost no current, and the operating point
    # of the ss -40 C deck failed every stepping on vbp until Newton started near the bias.
    lines += [f".nodeset v(xline.vbp)={0.6 * vdd:.4f} v(xline.vbn)={0.33 * vdd:.4f}"]
    outputs = " ".join(f"v(t{k})" for k in range(9))
    step = LINE_STEP * (COLD_STEP_FACTOR if celsius < 0 else 1.0)
    lines += control_block(f"ring.dat {outputs}", tstop, step)
    return "\n".join(lines)


def ring_delays(data, segments, level_of):
    """Mean stage delay of stages 2 to 7 in each segment, [segment, edge]: edge 0 for a rising
    stage output, 1 for a falling one. Each segment must hold both edges on every stage."""
    time_ = data["time"]
    result = np.empty((len(segments), 2))
    for index, (volts, band, factor, _, begin, stop) in enumerate(segments):
        level = level_of(factor)
        for edge, (input_edge, output_edge) in enumerate((("fall", "rise"), ("rise", "fall"))):
            delays = []
            for k in range(2, 8):
                ins = waves.crossings(time_, data[f"v(t{k - 1})"], level, input_edge)
                outs = waves.crossings(time_, data[f"v(t{k})"], level, output_edge)
                for out in outs[(outs > begin) & (outs < stop)]:
                    before = ins[(ins < out) & (ins >= begin)]
                    if len(before):
                        delays.append(out - before[-1])
            if len(delays) < 6:
                raise FitError(f"line at {volts:.3f} V, band {band}: only {len(delays)} stage "
                               f"{output_edge} edges in its segment")
            result[index, edge] = np.median(delays)
    return result


def run_ring(folder, name, vdd, celsius, cases, estimate):
    segments, tstop = line_schedule(cases, estimate)
    body = ring_deck(vdd, celsius, segments, tstop)
    simulate(folder, name, body, tstop)
    data = waves.read_wrdata(spice.run_folder(folder, name) / "ring.dat")
    return ring_delays(data, segments, lambda factor: vdd * factor / 2)


def expand_bands(codes, measured):
    """All eight bands from the measured codes [code, ...], quadratic in the band code (linear
    for two codes). The band units are equal gate loads on the stage output, so the delay is
    nearly affine in the code; the quadratic takes up the bend of their capacitance."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != measured.shape[0] or len(codes) < 2:
        raise FitError("the band fit needs one measurement for each of at least two codes")
    shape = measured.shape[1:]
    flat = measured.reshape(len(codes), -1)
    order = min(2, len(codes) - 1)
    fits = np.polyfit(codes, flat, order)
    result = np.array([np.polyval(fits, band) for band in range(BANDS)])
    if np.any(np.diff(result, axis=0) <= 0):
        raise FitError("the band fit does not slow the stage at every higher code")
    return result.reshape((BANDS, *shape))


def line_jobs(corner, vdd, celsius, temps, bands=LINE_BANDS):
    """Ring decks: the whole table at the corner's temperature with the supply step, and the
    temperature probe at each other temperature."""
    points = line_points(vdd)
    estimator = line_estimator(corner)

    def estimate_at(at):
        return lambda band, volts: estimator(band, volts, at)

    cases = [(volts, band, 1.0) for band in bands for volts in points]
    cases += [(volts, SUPPLY_BAND, SUPPLY_STEP) for volts in window_points(vdd, SUPPLY_POINTS)]
    jobs = [("line_corner", celsius, cases, estimate_at(celsius))]
    probe = window_points(vdd, TEMP_POINTS)
    for temp in temps:
        if abs(temp - celsius) > 1e-6:
            tag = f"line_{'m' if temp < 0 else 'p'}{abs(temp):g}".replace(".", "p")
            jobs.append((tag, temp, [(volts, band, 1.0) for band in TEMP_BANDS for volts in probe],
                         estimate_at(temp)))
    return jobs


def line_tables(vdd, celsius, jobs, results, bands=LINE_BANDS):
    """Stage delay [temperature, band, vctrl, edge] and the supply gain from the ring decks.

    Every temperature other than the corner's own gets a factor on the corner's table,
    measured in bands 0 and 7 at three window points, linear in band and in vctrl and held
    beyond the outer points."""
    points = line_points(vdd)
    main = results[0]
    count = len(points) * len(bands)
    measured = main[:count].reshape(len(bands), len(points), 2)
    table = expand_bands(bands, measured)
    supply = main[count:]
    base = np.array([[np.interp(volts, points, table[SUPPLY_BAND][:, edge]) for edge in range(2)]
                     for volts in window_points(vdd, SUPPLY_POINTS)])
    supply_gain = float(np.mean(np.log(supply / base)) / ((SUPPLY_STEP - 1) * vdd))

    probe = window_points(vdd, TEMP_POINTS)
    rows = {celsius: table}
    low, high = TEMP_BANDS
    for job, result in zip(jobs[1:], results[1:]):
        probed = result.reshape(len(TEMP_BANDS), len(probe), 2)
        here = np.array([[[np.interp(volts, points, table[band][:, edge]) for edge in range(2)]
                          for volts in probe] for band in TEMP_BANDS])
        ratio = probed / here
        factor = np.empty_like(table)
        for band in range(BANDS):
            weight = (band - low) / (high - low)
            for edge in range(2):
                across = (1 - weight) * ratio[0, :, edge] + weight * ratio[1, :, edge]
                factor[band, :, edge] = np.interp(points, probe, across)
        rows[job[1]] = table * factor
    order = sorted(rows)
    return points, np.array(order), np.array([rows[temp] for temp in order]), supply_gain


# ------------------------------------------------------------------------------
# Pump: reference start-up, currents against vctrl, detector reset and balance
# ------------------------------------------------------------------------------

FAST_START = 4.0e-9
SLOW_START = 6.0e-9
AVERAGE_PERIODS = 2
PUMP_STEP = 5e-12
LEAK_POINTS = (0.2, -0.2)


def clock_source(name, node, period, delay=10e-12):
    return [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
            f"{period / 2 - EDGE:.6e} {period:.6e})",
            f"r{name} {name}_src {node} {SOURCE_OHMS}"]


def pump_points(vdd):
    """vctrl points of the pump's current table, 25 mV apart from rail to rail."""
    return np.round(np.linspace(0.0, vdd, int(round(vdd / 0.025)) + 1), 5)


def pump_deck(vdd, period, tstop, detector=True):
    """The reference at the rate feeding a down-alone pump at mid-window and, with detector,
    the detector at zero phase error driving a second pump, every vctrl held, and an idle pump
    whose preset pulls vctrl from 0 V.

    The down-alone pump's idle switch pair gets both inputs at the level that opens both
    switches, as in the pump bench, so it neither pumps nor steers into the replica node."""
    middle = 0.5 * vdd
    lines = ["vdd vdd 0 {vdd}", *clock_source("rclk", "rclk", period), "xref rclk ibias vdd 0 pump_reference",
             "vhigh high 0 {vdd}", "vlow low 0 0",
             "xdn low low high low ibias low vdn vdd 0 charge_pump", f"vdn vdn 0 {middle:.5f}"]
    outputs = "i(vdn)"
    if detector:
        lines += ["* preset from 0 V, vctrl held at 0 V for the operating point only",
                  "xpre low high low high ibias high vpre vdd 0 charge_pump", ".ic v(vpre)=0",
                  "* detector at zero phase error through two phase buffers",
                  *clock_source("refin", "refin", period), *clock_source("fbin", "fbin", period),
                  "xdbref refin ref vdd 0 detector_buffer", "xdbfb fbin fb vdd 0 detector_buffer",
                  "xdbclk refin clk vdd 0 detector_buffer",
                  "ven en_src 0 {vdd}", f"ren en_src en {SOURCE_OHMS}",
                  "xpfd ref fb clk en up upb dn dnb vdd 0 pfd",
                  "xpump up upb dn dnb ibias low vcpfd vdd 0 charge_pump",
                  f"vcpfd vcpfd 0 {middle:.5f}",
                  "cref ref 0 {0.15f*wscale}", "cfb fb 0 {0.15f*wscale}"]
        outputs += " i(vcpfd) v(up) v(dn) v(vpre)"
    # With the phase buffers' slvt inputs the pump deck found no operating point at ff on KLU,
    # and does on the default solver.
    lines += control_block(f"pump.dat {outputs}", tstop, PUMP_STEP, klu=False)
    return "\n".join(lines)


def pump_dc_deck(vdd, current):
    """Steady currents of an up-alone, a down-alone and an idle pump against vctrl, rail to rail.

    With rclk held the reference gives no current, so ibias is fed from vdd through a resistor
    at about the reference's current, into the reference's own diode. The table is used as a
    shape, scaled to the transient's mid-window current."""
    ohms = (vdd - 0.3) / current
    points = pump_points(vdd)
    step = points[1] - points[0]
    return "\n".join([
        "vdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}",
        "xref low ibias vdd 0 pump_reference", f"rfeed vdd ibias {ohms:.1f}",
        "xup   high low  high high ibias low vup   vdd 0 charge_pump",
        "xdown low  low  high low  ibias low vdown vdd 0 charge_pump",
        "xidle low  high low  high ibias low vidle vdd 0 charge_pump",
        "vsweep sweep 0 0", "vup sweep vup 0", "vdown sweep vdown 0", "vidle sweep vidle 0",
        ".options klu rshunt=1e12",
        f".dc vsweep 0 {vdd + 0.4 * step:.6f} {step:.6f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata pump_dc.dat i(vup) i(vdown) i(vidle)",
        "echo run_complete",
        ".endc",
    ])


def mean_current(time_, current, start, stop):
    inside = (time_ >= start) & (time_ <= stop)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"no samples between {start:g} and {stop:g} s")
    t, i = time_[inside], current[inside]
    return float(np.trapezoid(i, t) / (t[-1] - t[0]))


def settling(time_, current, period, final, fractions=(0.5, 0.98)):
    """Times at which the current, averaged over the period before, first reaches each
    fraction of its final value, interpolated between samples."""
    grid = np.arange(period, time_[-1], period / 20)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time_))])
    average = (np.interp(grid, time_, charge) - np.interp(grid - period, time_, charge)) / period
    result = []
    for fraction in fractions:
        above = np.nonzero(average >= fraction * final)[0]
        if len(above) == 0:
            raise FitError(f"the pump current never reaches {fraction:.0%} of its final value")
        k = above[0]
        if k == 0:
            result.append(float(grid[0]))
            continue
        a, b = average[k - 1], average[k]
        result.append(float(grid[k - 1] + (fraction * final - a) / (b - a) * (grid[k] - grid[k - 1])))
    return result


def start_up(t_half, t_settled):
    """Dead time and time constant of a first-order start from its 50% and 98% times."""
    tau = (t_settled - t_half) / (np.log(50.0) - np.log(2.0))
    if tau <= 0:
        raise FitError("the reference current does not settle after it starts")
    dead = t_half - tau * np.log(2.0)
    return max(dead, 0.0), tau


def overlap_width(time_, up, down, level, begin, end):
    """Mean time in each cycle of [begin, end] that up and dn are both high: the reset pulse."""
    edges = [waves.crossings(time_, trace, level, edge) for trace in (up, down) for edge in ("rise", "fall")]
    up_rises, up_falls, down_rises, down_falls = [times[(times >= begin) & (times <= end)] for times in edges]
    widths = []
    for up_rise in up_rises:
        down_rise = down_rises[np.abs(down_rises - up_rise) < 0.5 * (end - begin)]
        if len(down_rise) == 0:
            continue
        down_rise = down_rise[np.argmin(np.abs(down_rise - up_rise))]
        opens = max(up_rise, down_rise)
        closes = [times[times > opens] for times in (up_falls, down_falls)]
        if all(len(times) for times in closes):
            widths.append(min(closes[0][0], closes[1][0]) - opens)
    if len(widths) < 2:
        raise FitError("up and dn overlap in fewer than two cycles")
    return float(np.mean(widths))


PRESET_REACH = 0.2


def preset_tau(time_, volts, target):
    """Time constant of vctrl pulled from 0 V toward target by the preset, from the time it
    takes to cover PRESET_REACH of the way (the deck is shorter than the constant)."""
    level = PRESET_REACH * target
    reached = np.nonzero(volts >= level)[0]
    if volts[0] > 0.05 * target or len(reached) == 0 or reached[0] == 0:
        raise FitError(f"the preset does not pull vctrl from 0 V to {PRESET_REACH:.0%} of mid-window")
    k = reached[0]
    crossing = time_[k - 1] + (level - volts[k - 1]) / (volts[k] - volts[k - 1]) * (time_[k] - time_[k - 1])
    return float(crossing / -np.log(1 - PRESET_REACH))


def run_pump(folder, name, vdd, period, start, detector=True):
    body = pump_deck(vdd, period, start, detector)
    simulate(folder, name, body, start)
    data = waves.read_wrdata(spice.run_folder(folder, name) / "pump.dat")
    time_ = data["time"]
    begin = start - AVERAGE_PERIODS * period
    down = -mean_current(time_, data["i(vdn)"], begin, start)
    # the down pump mirrors ibias directly, so its start is the reference's own
    timing = settling(time_, -data["i(vdn)"], period, down)
    result = {"down": down, "timing": timing}
    if detector:
        result["charge"] = -mean_current(time_, data["i(vcpfd)"], begin, start) * period
        result["reset"] = overlap_width(time_, data["v(up)"], data["v(dn)"], vdd / 2, start - 4 * period, start)
        result["preset_tau"] = preset_tau(time_, data["v(vpre)"], 0.5 * vdd)
    return result


def run_pump_dc(folder, vdd, current):
    spice.run("pump_dc", pump_dc_deck(vdd, current), folder=folder, minutes=5)
    data = waves.read_wrdata(spice.run_folder(folder, "pump_dc") / "pump_dc.dat")
    sweep = data["v-sweep"]
    points = pump_points(vdd)
    if len(sweep) != len(points) or np.max(np.abs(sweep - points)) > 1e-3:
        raise FitError(f"the pump sweep has {len(sweep)} points, not the {len(points)} of its table")
    # each source runs from the sweep node into its pump, so a current out of a pump reads negative
    up, down, leak = -data["i(vup)"], data["i(vdown)"], -data["i(vidle)"]
    if np.interp(0.5 * vdd, points, up) <= 0 or np.interp(0.5 * vdd, points, down) <= 0:
        raise FitError("the pump sweep gives no current at mid-window")
    return points, np.maximum(up, 0.0), np.maximum(down, 0.0), leak


# ------------------------------------------------------------------------------
# vctrl capacitance, small signal
# ------------------------------------------------------------------------------

CAP_FREQUENCY = 1e9


def capacitance_deck(vdd):
    """Every load on vctrl in the core (pump with C_loop, line bias, monitor, net) with a unit
    AC current into vctrl; vctrl is held at mid-window through 10 Mohm for the operating point."""
    return "\n".join([
        "vdd vdd 0 {vdd}", f"ribias vdd ibias {SOURCE_OHMS * 100}",
        "vhigh high 0 {vdd}", "vlow low 0 0",
        "xpump low high low high ibias low vctrl vdd 0 charge_pump",
        "xbias vctrl vbn vbp vdd 0 line_bias",
        "xmon vctrl low vc_min vc_low vc_high vc_max vdd 0 vc_monitor",
        "cvctrl vctrl 0 {0.15f*wscale}",
        f"vmid mid 0 {0.5 * vdd:.4f}", "rhold mid vctrl 10meg",
        "iprobe 0 vctrl dc 0 ac 1",
        ".options klu rshunt=1e10",
        f".ac lin 1 {CAP_FREQUENCY:.4e} {CAP_FREQUENCY:.4e}",
        ".control",
        "run",
        "let magnitude = mag(v(vctrl))",
        'echo "vctrl_ohms = $&magnitude"',
        "echo run_complete",
        ".endc",
    ])


def run_capacitance(folder, vdd):
    log = spice.run("vctrl_cap", capacitance_deck(vdd), folder=folder, minutes=5)
    ohms = spice.measured(log, "vctrl_ohms")
    if not ohms > 0:
        raise FitError(f"vctrl impedance {ohms} is not positive")
    return 1.0 / (2 * np.pi * CAP_FREQUENCY * ohms)


# ------------------------------------------------------------------------------
# Monitors, clock-loss detector and window samplers
# ------------------------------------------------------------------------------

WINDOW_OFFSETS = np.array([-22, -16, -12, -9, -6, -3, 0, 3, 6, 9, 12, 15, 18, 22, 27]) * 1e-12
WINDOW_PERIOD = 200e-12
WINDOW_STEP = 1.5e-12
MONITOR_OFFSETS = (-0.024, -0.008, 0.008, 0.024)
MONITOR_FRACTIONS = np.array([100, 130, 220, 250]) / 350.0
MONITOR_PERIOD = 0.5e-9
MONITOR_STEP = 3e-12
LOSS_RUN = 1.5e-9
LOSS_WAIT = 6e-9


def monitor_deck(vdd):
    """The four comparators against a vctrl staircase around each ladder tap, and the
    clock-loss detector with its clock stopped."""
    levels = [f * vdd + step for f in MONITOR_FRACTIONS for step in MONITOR_OFFSETS]
    steps, t = [(0.0, levels[0])], 0.0
    for k, volts in enumerate(levels):
        if k:
            steps += [(t, levels[k - 1]), (t + EDGE, volts)]
        t += MONITOR_PERIOD

    loss_clock, start, period = [(0.0, 0.0)], 10e-12, 250e-12
    while start + period <= LOSS_RUN:
        loss_clock += [(start, 0.0), (start + EDGE, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE, 0.0)]
        start += period
    last_edge = start - period / 2 + EDGE / 2

    tstop = max(t, LOSS_RUN + LOSS_WAIT)
    lines = [
        "vdd vdd 0 {vdd}", f"vsweep sweep 0 {pwl(steps)}", f"rsweep sweep vctrl {SOURCE_OHMS}",
        "cvctrl vctrl 0 {60f*cscale}",
        f"vclk clk_src 0 pulse(0 {{vdd}} {MONITOR_PERIOD / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{MONITOR_PERIOD / 2 - EDGE:.4e} {MONITOR_PERIOD:.4e})",
        f"rclk clk_src clk {SOURCE_OHMS}",
        "xmon vctrl clk vc_min vc_low vc_high vc_max vdd 0 vc_monitor",
        f"vloss loss_src 0 {pwl(loss_clock)}", f"rloss loss_src lclk {SOURCE_OHMS}",
        "xloss lclk lost vdd 0 clock_loss",
    ]
    outputs = "v(vc_min) v(vc_low) v(vc_high) v(vc_max) v(lost)"
    lines += control_block(f"monitor.dat {outputs}", tstop, MONITOR_STEP)
    return "\n".join(lines), levels, last_edge, tstop


def window_deck(vdd):
    """The window samplers as in the core, with tap 8 offset from rclk by a step each cycle.
    The samplers' dynamic nodes need a fine step, so this deck is kept apart and short."""
    first = 2 * WINDOW_PERIOD
    edges = [(0.0, 0.0)]
    for k, offset in enumerate(WINDOW_OFFSETS):
        rise = first + k * WINDOW_PERIOD + 10e-12 + offset
        edges += [(rise, 0.0), (rise + EDGE, vdd), (rise + WINDOW_PERIOD / 2, vdd),
                  (rise + WINDOW_PERIOD / 2 + EDGE, 0.0)]
    tstop = first + (len(WINDOW_OFFSETS) + 1) * WINDOW_PERIOD
    lines = [
        "vdd vdd 0 {vdd}",
        *clock_source("refin", "refin", WINDOW_PERIOD),
        f"vtap tap_src 0 {pwl(edges)}", f"rtap tap_src tap {SOURCE_OHMS}",
        "xdbref refin ref vdd 0 detector_buffer", "xdbfb tap fb vdd 0 detector_buffer",
        "xwref ref ref_early ref_mid ref_late vdd 0 window_delay",
        "xwfb fb fb_early fb_mid fb_late vdd 0 window_delay",
        "xwe fb_mid ref_early w_early vdd 0 sampler",
        "xwl fb_mid ref_late w_late vdd 0 sampler",
        "* the other load of ref and fb in the core: one detector flop clock each",
        "cref ref 0 1f", "cfb fb 0 1f",
    ]
    lines += control_block("window.dat v(w_early) v(w_late)", tstop, WINDOW_STEP)
    return "\n".join(lines), first, tstop


def monitor_thresholds(data, levels, vdd):
    """Each comparator's threshold as a fraction of VDD, from its decisions at the staircase
    points near its own ladder tap (read just before the next clock edge)."""
    time_ = data["time"]
    reads = (np.arange(len(levels)) + 1) * MONITOR_PERIOD - 20e-12
    result = []
    per = len(MONITOR_OFFSETS)
    for index, name in enumerate(("vc_min", "vc_low", "vc_high", "vc_max")):
        picks = slice(index * per, (index + 1) * per)
        volts = np.array(levels[picks])
        bits = np.interp(reads[picks], time_, data[f"v({name})"]) > vdd / 2
        if bits[0] or not bits[-1] or np.any(bits[:-1] & ~bits[1:]):
            raise FitError(f"{name} does not switch once across its threshold: {bits.astype(int)}")
        k = int(np.nonzero(bits)[0][0])
        result.append(0.5 * (volts[k - 1] + volts[k]) / vdd)
    return np.array(result)


def loss_delay(data, last_edge, vdd):
    rises = waves.crossings(data["time"], data["v(lost)"], vdd / 2, "rise")
    rises = rises[rises > last_edge]
    if len(rises) == 0:
        raise FitError("lost never rises after the clock stops")
    return float(rises[0] - last_edge)


def window_edge(time_, trace, level, first, period, offsets, name):
    """Offset of tap 8 at which a window sampler stops reading 1, from its output read just
    before each next reference edge over a sweep that starts reading 1 and ends reading 0."""
    reads = first + (np.arange(len(offsets)) + 0.9) * period + 10e-12
    bits = np.interp(reads, time_, trace) > level
    flips = np.nonzero(bits[:-1] & ~bits[1:])[0]
    if len(flips) != 1 or bits[-1] or not bits[0]:
        raise FitError(f"{name} does not fall exactly once over the offset sweep: {bits.astype(int)}")
    k = flips[0]
    return 0.5 * (offsets[k] + offsets[k + 1])


def run_monitor(folder, vdd):
    body, levels, last_edge, tstop = monitor_deck(vdd)
    simulate(folder, "monitor", body, tstop)
    data = waves.read_wrdata(spice.run_folder(folder, "monitor") / "monitor.dat")
    return monitor_thresholds(data, levels, vdd), loss_delay(data, last_edge, vdd)


def run_window(folder, vdd):
    body, first, tstop = window_deck(vdd)
    simulate(folder, "window", body, tstop)
    data = waves.read_wrdata(spice.run_folder(folder, "window") / "window.dat")
    early = window_edge(data["time"], data["v(w_early)"], vdd / 2, first, WINDOW_PERIOD, WINDOW_OFFSETS, "w_early")
    late = window_edge(data["time"], data["v(w_late)"], vdd / 2, first, WINDOW_PERIOD, WINDOW_OFFSETS, "w_late")
    return -early, late


# ------------------------------------------------------------------------------
# Corner fit
# ------------------------------------------------------------------------------

def corner_conditions():
    """Corner name, supply, temperature and capacitor scale from the header in force."""
    head = spice.header()
    return corner_name(), header_value(head, "vdd"), header_value(head, "temp"), header_value(head, "cscale")


def drift_temperatures(celsius):
    """Both ends of the drift ramp and the corner's own temperature; a corner at an end gets
    the middle of the ramp too, so the temperature rows stay three."""
    temps = {-40.0, 125.0, float(celsius)}
    if len(temps) == 2:
        temps.add(42.5)
    return sorted(temps)


def _run_jobs(jobs):
    """Run (callable, arguments) jobs on WORKERS threads; the first failure is raised."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def fit_corner(folder, corner=None, notes=None):
    """Parameters of the model at the corner in force, from its own block simulations.

    Nothing is read from an earlier fit: every deck runs here, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name, vdd, celsius, cscale = corner_conditions()
    corner = corner or name
    fast, slow = 1 / 4.0e9, 1 / 2.4e9
    temps = drift_temperatures(celsius)
    hand = nominal_params(corner)
    feed = 0.25 * np.interp(0.5 * vdd, hand.pump_vctrl, hand.pump_down)
    lines = line_jobs(corner, vdd, celsius, temps)
    jobs = [(run_ring, (folder, job[0], vdd, *job[1:])) for job in lines[:1]]
    jobs += [(run_pump, (folder, "pump_fast", vdd, fast, FAST_START))]
    jobs += [(run_ring, (folder, job[0], vdd, *job[1:])) for job in lines[1:]]
    jobs += [(run_pump, (folder, "pump_slow", vdd, slow, SLOW_START, False)),
             (run_monitor, (folder, vdd)), (run_window, (folder, vdd)), (run_capacitance, (folder, vdd)),
             (run_pump_dc, (folder, vdd, feed))]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = _run_jobs(jobs)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    line_results = [results[0], *results[2:1 + len(lines)]]
    fast_pump = results[1]
    slow_pump, (fractions, lost), window, cap, (points, up_dc, down_dc, leak) = results[1 + len(lines):]
    line_vctrl, temps, table, supply_gain = line_tables(vdd, celsius, lines, line_results)

    # The steady currents against vctrl come from the sweep, where the replica amplifier has
    # settled, scaled to the reference's own current at the rate. The down current mirrors
    # ibias directly, so it sets the scale for both, because the replica needs longer than a
    # short transient deck to settle.
    middle = 0.5 * vdd
    scale = fast_pump["down"] / np.interp(middle, points, down_dc)
    up, down = up_dc * scale, down_dc * scale
    dead, tau = start_up(*slow_pump["timing"])
    rate_scale = slow_pump["down"] / fast_pump["down"]

    # the detector's net charge at zero error goes to the down output's extra width
    reset = fast_pump["reset"]
    up_mid, down_mid = np.interp(middle, points, up), np.interp(middle, points, down)
    down_offset = (up_mid * reset - down_mid * reset - fast_pump["charge"]) / down_mid

    seconds = (used.ru_utime + used.ru_stime) - (started.ru_utime + started.ru_stime)
    params = Params(
        corner=corner, source=f"fit_corner at {corner}, {vdd:g} V, {celsius:g} C", vdd=vdd, temp_c=celsius,
        line_vctrl=line_vctrl, line_temps=temps, line_delay=table, line_vdd_gain=supply_gain,
        pump_vctrl=points, pump_up=up, pump_down=down, pump_leak=leak,
        pump_freqs=np.array([2.4e9, 4.0e9]), pump_scale=np.array([rate_scale, 1.0]),
        pump_down_offset_s=float(down_offset), loop_cap_f=float(cap),
        reference_dead_s=dead, reference_tau_s=tau, reference_stop_tau_s=hand.reference_stop_tau_s,
        reset_s=reset, window_early_s=window[0], window_late_s=window[1], sample_offset_s=hand.sample_offset_s,
        monitor_fractions=fractions, preset_fraction=0.5, preset_tau_s=fast_pump["preset_tau"],
        lost_delay_s=lost, corrector_delay_s=hand.corrector_delay_s, corrector_duty_error=0.0,
        notes={"cscale": cscale, "fit_core_seconds": seconds, **(notes or {})},
    )
    return params.check()


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

DECAY_LEAST = 8


def decay_constant(errors):
    """Decay constant, in cycles, of a phase error e_n = c + a r^n (one value a reference
    cycle, from the step on), by least squares over r with c and a linear at each r.

    The loop is first order, so whatever is left of an earlier transient decays at the same
    rate and merges into a; the settled value c is fitted with it, so the record needs to
    cover a few decay constants but not the settled tail."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < DECAY_LEAST or not np.all(np.isfinite(errors)):
        raise FitError(f"a step response needs at least {DECAY_LEAST} finite cycles")
    cycles = np.arange(len(errors))

    def residual(rate):
        basis = np.column_stack([np.ones_like(errors), rate ** cycles])
        solution, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        return float(np.sum((basis @ solution - errors) ** 2)), solution

    rates = np.linspace(0.30, 0.995, 140)
    costs = [residual(rate)[0] for rate in rates]
    k = int(np.argmin(costs))
    low, high = rates[max(k - 1, 0)], rates[min(k + 1, len(rates) - 1)]
    for _ in range(60):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if residual(a)[0] < residual(b)[0]:
            high = b
        else:
            low = a
    rate = 0.5 * (low + high)
    cost, (_, amplitude) = residual(rate)
    spread = float(np.sum((errors - errors.mean()) ** 2))
    if rate >= 0.99 or rate <= 0.31:
        raise FitError(f"the step response has no decay inside the fitted range (rate {rate:.3f})")
    if spread <= 0 or cost > 0.05 * spread:
        raise FitError("the step response is not a single exponential decay")
    if abs(amplitude) * (1 - rate ** (len(errors) - 1)) < 3 * np.sqrt(cost / len(errors)):
        raise FitError("the step response is too small against its residual")
    return float(-1.0 / np.log(rate))


def bandwidth_ratio(tau_cycles):
    """Loop bandwidth over the input rate, F_ref / (2 pi tau) / F_ref."""
    if not tau_cycles > 0:
        raise FitError(f"decay constant {tau_cycles} is not positive")
    return 1.0 / (2 * np.pi * tau_cycles)


# ------------------------------------------------------------------------------
# Range ends
# ------------------------------------------------------------------------------

def fit_range_end(folder, corner=None, bands=(0, 7)):
    """A cheaper fit for range-end cases: the line in bands 0 and 7 at the corner's own
    temperature (the bands between linear in the code), every other block hand-set for the
    corner. Band 7's low end matters at ff and band 0's high end at ss."""
    import dataclasses

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name, vdd, celsius, _ = corner_conditions()
    corner = corner or name
    jobs = line_jobs(corner, vdd, celsius, [celsius], bands=bands)
    results = [run_ring(folder, job[0], vdd, *job[1:]) for job in jobs]
    points, temps, table, gain = line_tables(vdd, celsius, jobs, results, bands=bands)
    hand = nominal_params(corner)
    return dataclasses.replace(
        hand, source=f"line fitted at {corner}, {vdd:g} V, {celsius:g} C; other blocks hand-set",
        line_vctrl=points, line_temps=temps, line_delay=table, line_vdd_gain=gain).check()
