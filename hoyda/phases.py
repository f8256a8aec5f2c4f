# ------------------------------------------------------------------------------
# phases.py   phase steps of the eight phases, and their errors
# ------------------------------------------------------------------------------

import re

import numpy as np

from .waves import WaveformError, crossings, nearest_offsets

PHASES = 8


def cycle_steps(edges, start, stop, period, first=0):
    """The eight steps of each cycle that starts with a rising edge of phase first in
    [start, stop): phase first to first + 1 and so on round to phase first again. edges holds
    the rising crossings of phase 0 to 7. Returns the starting edges and a cycles x 8 array in
    which step k runs from phase k to phase k + 1, the eighth from phase 7 to phase 0.

    Each next phase's edge is the one nearest to an eighth of a period after the edge before,
    and must lie within a quarter period of that point. A step can then come out negative,
    where one phase crosses before the phase ahead of it, while a missing edge fails rather
    than giving a step near a whole period."""
    if len(edges) != PHASES:
        raise WaveformError(f"{len(edges)} phases given, {PHASES} needed")
    edges = [np.asarray(times, dtype=float) for times in edges]
    for k, times in enumerate(edges):
        if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise WaveformError(f"the edges of phase {k} are not finite times that rise")
    starts = edges[first][(edges[first] >= start) & (edges[first] < stop)]
    if len(starts) == 0:
        raise WaveformError(f"phase {first} has no rising edge in the measured cycles")
    eighth = period / PHASES
    steps = []
    for edge in starts:
        times, previous = [edge], edge
        for j in range(1, PHASES + 1):
            k = (first + j) % PHASES
            expected = previous + eighth
            nearest = edges[k][np.argmin(np.abs(edges[k] - expected))]
            if abs(nearest - expected) >= period / 4:
                raise WaveformError(f"phase {k} has no rising edge within a quarter period of {expected:.4e} s, "
                                    f"an eighth of a period after phase {(k - 1) % PHASES}")
            previous = nearest
            times.append(previous)
        steps.append(np.roll(np.diff(times), first))
    return starts, np.array(steps)


def phase_steps(time, phases, level, start, stop, period, first=0):
    """cycle_steps from the waveforms of phase 0 to 7, crossing level upward."""
    return cycle_steps([crossings(time, volts, level, "rise") for volts in phases], start, stop, period, first)


def step_errors(steps, period):
    """Each step less its ideal eighth of the period."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or steps.shape[-1] != PHASES or not np.all(np.isfinite(steps)):
        raise WaveformError("the steps are not cycles of eight finite values")
    return steps - period / PHASES


def worst_error(errors):
    """The signed error of largest size, and the step (0 to 7) it belongs to."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise WaveformError("no finite step errors to pick the worst of")
    index = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return float(errors[index]), int(index[-1])


def worst_of_runs(results):
    """The run, signed error and step of the largest error over runs given as
    {run: errors}."""
    if not results:
        raise WaveformError("no runs to pick the worst of")
    picked = {run: worst_error(errors) for run, errors in results.items()}
    run = max(picked, key=lambda name: abs(picked[name][0]))
    return run, *picked[run]


def node_voltages(log, skip=()):
    """Node voltages that 'print all' wrote after an operating point, as {node: volts}. Device
    internal nodes and branch currents, whose names hold '#', take no initial condition and are
    left out, and so are the nodes in skip."""
    found = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", log):
        if name.lower() in skip:
            continue
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise WaveformError(f"node {name} has a voltage that is not a number: {value}") from None
    if not found:
        raise WaveformError("the log holds no node voltages")
    if not all(np.isfinite(list(found.values()))):
        raise WaveformError("a node voltage is not finite")
    return found


# ------------------------------------------------------------------------------
# Detector balance and pulse growth
# ------------------------------------------------------------------------------

def cycle_charges(time, current, edges, period):
    """Charge that current carries over the period centred on each edge. Every window must lie
    inside the record."""
    time, current, edges = (np.asarray(array, dtype=float) for array in (time, current, edges))
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2 or len(edges) == 0:
        raise WaveformError("no current record or no edges to take the charge at")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(edges))):
        raise WaveformError("the current or an edge is not finite")
    starts, stops = edges - period / 2, edges + period / 2
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise WaveformError("a charge window runs past the record")
    area = np.r_[0.0, np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)]
    return np.interp(stops, time, area) - np.interp(starts, time, area)


def balance_offset(offsets, charges, reach=0.0):
    """Offset at which the net charge a cycle is zero, on the straight line through the two
    neighbouring points around it. The charge must rise with the offset (a later fb pumps
    up), and zero may lie at most reach spacings beyond the outer points."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise WaveformError("the balance needs at least two offsets, each with a charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise WaveformError("an offset or its charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0) or np.any(np.diff(charges) <= 0):
        raise WaveformError("the charge does not rise with the offset at every point")
    k = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, len(offsets) - 2))
    spacing = offsets[k + 1] - offsets[k]
    zero = offsets[k] - charges[k] * spacing / (charges[k + 1] - charges[k])
    if zero < offsets[0] - reach * spacing or zero > offsets[-1] + reach * spacing:
        raise WaveformError(f"the charge does not cross zero within reach of the offsets ({zero:.4e} s)")
    return float(zero)


def pulse_growth(time, ref, fb, level, since):
    """How much longer tap 8 stays high than rclk, at the detector's buffers: the mean offset of
    fb's falling edges from ref's less that of its rising edges, over ref edges after since."""
    time = np.asarray(time, dtype=float)
    delays = []
    for edge in ("rise", "fall"):
        ref_edges = crossings(time, ref, level, edge)
        fb_edges = crossings(time, fb, level, edge)
        ref_edges = ref_edges[ref_edges > since]
        if len(ref_edges) == 0 or len(fb_edges) == 0:
            raise WaveformError(f"no {edge} of ref after {since:.4e} s, or none of fb, to pair")
        delays.append(float(np.mean(nearest_offsets(ref_edges, fb_edges))))
    return delays[1] - delays[0]
