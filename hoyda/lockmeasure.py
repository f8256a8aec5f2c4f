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


def word_at(samples, level):
    """The tap word from the samplers' outputs, odd taps inverted back, tap 0 first."""
    return "".join(str(int(value > level) ^ (k % 2)) for k, value in enumerate(samples))


def spans_one_period(samples, level):
    return periods_spanned(word_at(samples, level)) == 1


def overlap_width(time, up, dn, level, start):
    """Mean width of the intervals after start in which up and dn are both high."""
    both = (up > level) & (dn > level) & (time >= start)
    edges = np.diff(both.astype(int))
    opens, closes = time[1:][edges == 1], time[1:][edges == -1]
    if len(opens) == 0 or len(closes) == 0:
        raise WaveformError("up and dn never overlap, so the reset pulse cannot be read")
    closes = closes[closes > opens[0]]
    count = min(len(opens), len(closes))
    return float(np.mean(closes[:count] - opens[:count]))


def mean_power(time, current, volts, start, stop):
    """Average power drawn from a supply between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("no samples in the power window")
    t, i = time[inside], current[inside]
    return float(volts * np.trapezoid(i, t) / (t[-1] - t[0]))
