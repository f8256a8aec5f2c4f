# ------------------------------------------------------------------------------
# samplers.py   tap word, window samplers and period count
# ------------------------------------------------------------------------------

from numba import njit


def retimed(word):
    """Tap levels from a raw word, odd taps inverted back, tap 0 first."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 512:
        raise ValueError(f"a sampler word has nine bits, not {word!r}")
    return [((word >> k) & 1) ^ (k & 1) for k in range(9)]


def periods(word):
    """Low-to-high transitions in the re-inverted word: the periods that the line spans."""
    bits = retimed(word)
    return sum(1 for a, b in zip(bits[:-1], bits[1:]) if a == 0 and b == 1)


@njit(cache=False)
def level_at(history_time, history_level, count, time, initial):
    """Level of a tap at an earlier time, from the ring of its latest edges.

    count is the number of edges ever written; slot count - 1 holds the newest. Before the
    oldest edge in the ring the level is the opposite of that edge's.
    """
    size = history_time.shape[0]
    kept = min(count, size)
    if kept == 0:
        return initial
    for j in range(kept):
        slot = (count - 1 - j) % size
        if history_time[slot] <= time:
            return history_level[slot]
    oldest = (count - kept) % size
    if count > size:
        return 1 - history_level[oldest]
    return initial
