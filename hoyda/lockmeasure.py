# ------------------------------------------------------------------------------
# lockmeasure.py   closed-loop figures from the loop bench's waveforms
# ------------------------------------------------------------------------------

import numpy as np

from .waves import WaveformError, crossings, nearest_offsets, periods_spanned


def phase_errors(time, ref, fb, level):
    """Reference edge times and the signed tap 8 minus tap 0 error at each (positive: line slow)."""
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise WaveformError("fewer than two edges on the reference or the feedback")
    return ref_edges, nearest_offsets(ref_edges, fb_edges)



def buffer_delays(time, source, output, level, since, most):
    """Delay from each rising crossing of a buffer's input to the rising output crossing that
    follows it, for the output edges after since. A delay outside 0 to most means the edges
    do not pair."""
    inputs = crossings(time, source, level, "rise")
    outputs = crossings(time, output, level, "rise")
    outputs = outputs[outputs > since]
    if len(inputs) == 0 or len(outputs) == 0:
        raise WaveformError("no input edge, or no output edge after the start, to read a buffer delay from")
    index = np.searchsorted(inputs, outputs) - 1
    if np.any(index < 0):
        raise WaveformError("an output edge comes before every input edge")
    delays = outputs - inputs[index]
    if np.any(delays <= 0) or np.any(delays > most):
        raise WaveformError(f"a buffer delay of {1e12 * float(np.max(delays)):.1f} ps does not pair its edges")
    return delays


def path_difference(time, ref_in, ref_out, fb_in, fb_out, level, since, cycles, most):
    """Mean feedback buffer delay minus mean reference buffer delay over the first cycles
    output edges of each after since."""
    means = []
    for source, output in ((fb_in, fb_out), (ref_in, ref_out)):
        delays = buffer_delays(time, source, output, level, since, most)
        if len(delays) < cycles:
            raise WaveformError(f"only {len(delays)} buffer output edges after the start, fewer than {cycles}")
        means.append(float(np.mean(delays[:cycles])))
    return means[0] - means[1]

def settled(errors, window, limit):
    """Mean of the last window errors, and whether each of them lies within limit."""
    if len(errors) < window:
        raise WaveformError(f"only {len(errors)} cycles, fewer than the {window} to judge")
    last = np.asarray(errors[-window:])
    return float(np.mean(last)), bool(np.all(np.abs(last) < limit))


def settle_time(edges, errors, start, limit):
    """Time from start until the error enters limit for good; None if it never does."""
    edges, errors = np.asarray(edges), np.asarray(errors)
    after = edges >= start
    outside = np.nonzero(after & (np.abs(errors) >= limit))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(edges):
        return None
    return float(edges[last + 1] - start)


def cycle_means(time, values, edges):
    """Time average of values over each interval between consecutive edges."""
    time, values, edges = (np.asarray(array, dtype=float) for array in (time, values, edges))
    if len(edges) < 2:
        raise WaveformError("fewer than two edges, so no cycle to average over")
    if edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise WaveformError("the edges do not rise in time inside the waveform")
    area = np.r_[0.0, np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)]
    at_edges = np.interp(edges, time, area)
    return np.diff(at_edges) / np.diff(edges)


def settled_by(edges, means, stop, tolerance, final_cycles=4):
    """Time from zero after which every cycle mean before stop stays within tolerance of the
    mean of the last final_cycles cycles before stop; None when those cycles still drift by
    half the tolerance or more, or when too few cycles end before stop."""
    edges, means = np.asarray(edges, dtype=float), np.asarray(means, dtype=float)
    if len(means) != len(edges) - 1:
        raise WaveformError(f"{len(means)} cycle means do not fit {len(edges)} edges")
    before = means[edges[1:] <= stop]
    if len(before) < final_cycles:
        return None
    final = np.mean(before[-final_cycles:])
    if abs(before[-1] - before[-final_cycles]) >= tolerance / 2:
        return None
    return settle_time(edges[:len(before)], before - final, 0.0, tolerance)


def word_at(samples, level):
    """The tap word from the samplers' outputs, odd taps inverted back, tap 0 first."""
    return "".join(str(int(value > level) ^ (k % 2)) for k, value in enumerate(samples))


def spans_one_period(samples, level):
    return periods_spanned(word_at(samples, level)) == 1


def high_intervals(time, volts, level):
    """Start and end times of each stretch above level, edges interpolated; a stretch cut by
    either end of the record starts or ends there."""
    rises = list(crossings(time, volts, level, "rise"))
    falls = list(crossings(time, volts, level, "fall"))
    if volts[0] > level:
        rises.insert(0, time[0])
    if volts[-1] > level:
        falls.append(time[-1])
    if len(rises) != len(falls):
        raise WaveformError("the rising and falling edges do not pair")
    return np.array(rises), np.array(falls)


def overlap_width(time, up, dn, level, start):
    """Mean width of the intervals after start in which up and dn are both high, edges
    interpolated, so the figure does not move in steps of the time step."""
    up_on, up_off = high_intervals(time, up, level)
    dn_on, dn_off = high_intervals(time, dn, level)
    widths = []
    for on, off in zip(up_on, up_off):
        opens = np.maximum(on, dn_on)
        closes = np.minimum(off, dn_off)
        inside = (closes > opens) & (opens >= start)
        widths += list(closes[inside] - opens[inside])
    if not widths:
        raise WaveformError("up and dn never overlap, so the reset pulse cannot be read")
    return float(np.mean(widths))


def mean_power(time, current, volts, start, stop):
    """Average power drawn from a supply between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("no samples in the power window")
    t, i = time[inside], current[inside]
    return float(volts * np.trapezoid(i, t) / (t[-1] - t[0]))


def correction(edges, errors, vctrl_at_edges, release, cycles, before=4):
    """The loop's first response after release: the error at release (median of the last
    before cycles ahead of it), the error at the cycles-th reference edge after it, and the
    move of vctrl between the last edge before release and that edge.

    A slow line (positive error) needs vctrl to rise, since a higher vctrl speeds the line."""
    edges, errors, volts = (np.asarray(array, dtype=float) for array in (edges, errors, vctrl_at_edges))
    if not len(edges) == len(errors) == len(volts):
        raise WaveformError(f"{len(edges)} edges, {len(errors)} errors and {len(volts)} vctrl values do not pair")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors)) and np.all(np.isfinite(volts))):
        raise WaveformError("an edge, error or vctrl value is not finite")
    ahead = np.nonzero(edges < release)[0]
    after = np.nonzero(edges > release)[0]
    if len(ahead) < before:
        raise WaveformError(f"only {len(ahead)} reference edges before release, fewer than {before}")
    if len(after) < cycles:
        raise WaveformError(f"only {len(after)} reference edges after release, fewer than {cycles}")
    initial = float(np.median(errors[ahead[-before:]]))
    final = float(errors[after[cycles - 1]])
    move = float(volts[after[cycles - 1]] - volts[ahead[-1]])
    return initial, final, move


def corrects(initial, final, move, least, most):
    """Whether the response has the right sign: an initial error between least and most in
    size, vctrl moving the way that shrinks it, and a smaller error at the end."""
    if not all(np.isfinite(value) for value in (initial, final, move)):
        return False
    if not least <= abs(initial) <= most:
        return False
    return bool(np.sign(move) == np.sign(initial) and abs(final) < abs(initial))


def zero_crossing(volts, errors, reach=1.0):
    """vctrl at which the error, falling with vctrl, crosses zero, by straight lines between
    the points, and the slope there (s/V). Beyond the outer points the end line reaches at
    most reach spacings further."""
    volts, errors = np.asarray(volts, dtype=float), np.asarray(errors, dtype=float)
    if volts.ndim != 1 or volts.shape != errors.shape or len(volts) < 2:
        raise WaveformError("the lock point needs at least two vctrl points, each with an error")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(errors))):
        raise WaveformError("a vctrl point or its error is not finite")
    if np.any(np.diff(volts) <= 0):
        raise WaveformError("the vctrl points do not rise")
    slopes = np.diff(errors) / np.diff(volts)
    if np.any(slopes >= 0):
        raise WaveformError("the error does not fall as vctrl rises at every point")
    k = int(np.clip(np.searchsorted(-errors, 0.0) - 1, 0, len(volts) - 2))
    crossing = volts[k] - errors[k] / slopes[k]
    spacing = volts[k + 1] - volts[k]
    if crossing < volts[0] - reach * spacing or crossing > volts[-1] + reach * spacing:
        raise WaveformError(f"the error does not cross zero within reach of the points ({crossing:.4f} V)")
    return float(crossing), float(slopes[k])
