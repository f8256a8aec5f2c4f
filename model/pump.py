# ------------------------------------------------------------------------------
# pump.py   charge pump currents, compliance and leakage on vctrl
# ------------------------------------------------------------------------------

import numpy as np
from numba import njit

from .line import FINE_POINTS, pchip


def fine_table(params):
    """Up, down and leakage current [3, point] on the line's uniform vctrl grid, in A."""
    grid = np.linspace(0.0, params.line_vctrl[-1], FINE_POINTS)
    table = np.empty((3, FINE_POINTS))
    for row, values in enumerate((params.pump_up, params.pump_down, params.pump_leak)):
        table[row] = pchip(params.pump_vctrl, values, grid)
    table[:2] = np.maximum(table[:2], 0.0)
    return table


def rate_scale(params, fref):
    """Pump current at fref over its value at the highest fitted rate (straight line in F)."""
    freqs, scale = params.pump_freqs, params.pump_scale
    if len(freqs) == 1:
        return float(scale[0] * fref / freqs[0])
    slope = (scale[-1] - scale[0]) / (freqs[-1] - freqs[0])
    return float(max(scale[0] + slope * (fref - freqs[0]), 0.0))


@njit(cache=False)
def table_value(table, row, vctrl, grid_max):
    points = table.shape[1]
    position = vctrl / grid_max * (points - 1)
    if position <= 0.0:
        return table[row, 0]
    if position >= points - 1:
        return table[row, points - 1]
    k = int(position)
    weight = position - k
    return table[row, k] * (1.0 - weight) + table[row, k + 1] * weight
