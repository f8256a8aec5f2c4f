# ------------------------------------------------------------------------------
# corrector.py   corrected reference edges from the forwarded clock
# ------------------------------------------------------------------------------

from numba import njit


@njit(cache=False)
def rising_edge(fclk_rise, previous_high, delay):
    """rclk rises at the middle of the high phase, replayed from the previous high time."""
    return fclk_rise + 0.5 * previous_high + delay


@njit(cache=False)
def falling_edge(fclk_fall, previous_low, delay, duty_error, period):
    """rclk falls at the middle of the low phase, with the corrector's residual duty error."""
    return fclk_fall + 0.5 * previous_low + delay + duty_error * period
