# ------------------------------------------------------------------------------
# reference.py   switched-capacitor pump reference start-up
# ------------------------------------------------------------------------------

import math

from numba import njit


@njit(cache=False)
def settle(level, running, since_start, step, dead, tau, stop_tau):
    """Reference current as a fraction of its settled value after a step of time.

    With rclk running the current waits for the amplifier to slew (dead) and then settles
    exponentially; with rclk stopped the switched capacitor carries no charge and it decays.
    """
    if running:
        if since_start <= dead:
            return level
        return 1.0 - (1.0 - level) * math.exp(-step / tau)
    return level * math.exp(-step / stop_tau)

