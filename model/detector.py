# ------------------------------------------------------------------------------
# detector.py   phase-frequency detector with retimed start gate
# ------------------------------------------------------------------------------

from numba import njit

NEVER = 1e30


@njit(cache=False)
def clock_edge(time, enabled, own, other, reset_end, reset):
    """A rising edge on one input: the new (own, reset_end).

    The flop sets only while enabled and out of reset, since the reset also clears its arm
    node. Both outputs high start the reset, which clears them reset later.
    """
    if not enabled or reset_end < NEVER or own:
        return own, reset_end
    if other:
        return 1, time + reset
    return 1, reset_end
