# ------------------------------------------------------------------------------
# waves.py   edge times, duty, pairing and sampler words
# ------------------------------------------------------------------------------

import numpy as np


class WaveformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read waveform file {path}: {error.strerror}") from None
    if not names or not rows:
        raise WaveformError(f"waveform file {path} is empty")
    if any(len(row) != len(names) for row in rows):
        raise WaveformError(f"waveform file {path} has rows of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"waveform file {path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"waveform file {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"waveform file {path} has time running backwards")
    return {name: data[:, k] for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, volts, level, edge="rise"):
    """Times where volts crosses level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = volts > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_fractions(time, volts, level):
    """Duty of each whole cycle, rising edge to rising edge."""
    rises = crossings(time, volts, level, "rise")
    falls = crossings(time, volts, level, "fall")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise WaveformError(f"cycle at {start:.4e} s has {len(inside)} falling edges")
        duties.append((inside[0] - start) / (stop - start))
    return rises[:-1], np.array(duties)


def nearest_offsets(reference, feedback):
    """For each reference edge, the signed offset of the nearest feedback edge."""
    reference, feedback = np.asarray(reference), np.asarray(feedback)
    if len(reference) == 0 or len(feedback) == 0:
        raise WaveformError("no edges to pair")
    index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1)
    before, after = feedback[index - 1], feedback[index]
    pick = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return pick - reference


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Sampler word
# ------------------------------------------------------------------------------

def periods_spanned(word):
    """Low-to-high transitions in the sampled tap word, tap 0 first."""
    bits = [int(bit) for bit in word]
    if any(bit not in (0, 1) for bit in bits):
        raise WaveformError(f"sampler word {word!r} holds a value that is not a bit")
    return sum(1 for a, b in zip(bits[:-1], bits[1:]) if a == 0 and b == 1)
