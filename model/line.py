# ------------------------------------------------------------------------------
# line.py   stage delay tables of the current-starved line
# ------------------------------------------------------------------------------

import numpy as np
from numba import njit

FINE_POINTS = 1025
UNIT_HALVES = 2


def pchip(x, y, xq):
    """Monotone cubic interpolation (Fritsch and Carlson), held flat beyond the ends."""
    x, y, xq = (np.asarray(value, dtype=float) for value in (x, y, xq))
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("pchip needs at least two points with x rising strictly")
    step = np.diff(x)
    slope = np.diff(y) / step
    tangent = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if slope[k - 1] * slope[k] > 0:
            w1, w2 = 2 * step[k] + step[k - 1], step[k] + 2 * step[k - 1]
            tangent[k] = (w1 + w2) / (w1 / slope[k - 1] + w2 / slope[k])
    if len(x) == 2:
        tangent[:] = slope[0]
    else:
        tangent[0] = _end_tangent(step[0], step[1], slope[0], slope[1])
        tangent[-1] = _end_tangent(step[-1], step[-2], slope[-1], slope[-2])
    xq = np.clip(xq, x[0], x[-1])
    k = np.clip(np.searchsorted(x, xq, side="right") - 1, 0, len(x) - 2)
    h = step[k]
    s = (xq - x[k]) / h
    return (y[k] * (2 * s**3 - 3 * s**2 + 1) + h * tangent[k] * (s**3 - 2 * s**2 + s)
            + y[k + 1] * (-2 * s**3 + 3 * s**2) + h * tangent[k + 1] * (s**3 - s**2))


def _end_tangent(h0, h1, m0, m1):
    """Three-point end slope, kept monotone (the usual shape-preserving end condition)."""
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if np.sign(d) != np.sign(m0):
        return 0.0
    if np.sign(m0) != np.sign(m1) and abs(d) > abs(3 * m0):
        return 3 * m0
    return d


class LineTable:
    """Stage delay against band, vctrl, temperature and supply.

    Each fitted temperature row is made smooth in vctrl (monotone cubic in log delay) on a
    uniform grid, rows are blended linearly in temperature and held beyond the ends, and the
    supply moves every delay by the fitted gain of log delay on VDD.
    """

    def __init__(self, params):
        self.params = params
        self.grid = np.linspace(0.0, params.line_vctrl[-1], FINE_POINTS)
        self.grid_max = float(self.grid[-1])
        rows = params.line_delay
        self.rows = np.empty((rows.shape[0], rows.shape[1], FINE_POINTS, 2))
        for t in range(rows.shape[0]):
            for band in range(rows.shape[1]):
                for edge in range(2):
                    curve = np.log(rows[t, band, :, edge])
                    self.rows[t, band, :, edge] = np.exp(pchip(params.line_vctrl, curve, self.grid))

    def at(self, celsius, vdd=None):
        """Stage delay [band, grid point, edge] at a temperature and supply."""
        params = self.params
        vdd = params.vdd if vdd is None else vdd
        temps = params.line_temps
        if len(temps) == 1:
            table = self.rows[0].copy()
        else:
            k = int(np.clip(np.searchsorted(temps, celsius) - 1, 0, len(temps) - 2))
            weight = float(np.clip((celsius - temps[k]) / (temps[k + 1] - temps[k]), 0.0, 1.0))
            table = (1 - weight) * self.rows[k] + weight * self.rows[k + 1]
        return table * np.exp(params.line_vdd_gain * (vdd - params.vdd))

    def line_delay(self, band, vctrl, celsius=None, vdd=None):
        """Whole-line delay (eight stages, rising tap 8) in one band, s."""
        celsius = self.params.temp_c if celsius is None else celsius
        table = self.at(celsius, vdd)
        stage = table[band].mean(axis=1)
        return 8 * np.interp(vctrl, self.grid, stage)

    def gain(self, band, vctrl, celsius=None, step=2e-3):
        """dD/dvctrl of the whole line, s/V (negative: a higher vctrl speeds the line)."""
        above = self.line_delay(band, vctrl + step, celsius)
        below = self.line_delay(band, vctrl - step, celsius)
        return (above - below) / (2 * step)

    def lock_vctrl(self, band, fref, celsius=None):
        """vctrl at which the line spans one period in a band, or None outside the table."""
        delays = self.line_delay(band, self.grid, celsius)
        error = delays - 1.0 / fref
        if error[0] < 0 or error[-1] > 0:
            return None
        k = int(np.nonzero(error <= 0)[0][0])
        return float(self.grid[k - 1] + (self.grid[k] - self.grid[k - 1]) * error[k - 1] / (error[k - 1] - error[k]))

    def band_moves(self, vctrl_low, vctrl_high, celsius=None):
        """Largest change of line delay when one stage moves one band code, at vctrl inside
        [vctrl_low, vctrl_high], for each band step 0-1 to 6-7, s."""
        celsius = self.params.temp_c if celsius is None else celsius
        stage = self.at(celsius).mean(axis=2)
        inside = (self.grid >= vctrl_low) & (self.grid <= vctrl_high)
        return np.abs(np.diff(stage[:, inside], axis=0)).max(axis=1)

    def half_moves(self, vctrl_low, vctrl_high, celsius=None):
        """Largest change of line delay when one stage moves one half unit, for each half
        count 0-1 to 13-14, s. Each is half of its unit's move, since a stage with a half
        unit in lies halfway between the two band rows."""
        return np.repeat(self.band_moves(vctrl_low, vctrl_high, celsius) / UNIT_HALVES, UNIT_HALVES)


def half_table(table):
    """Stage delay [half count, grid point, edge] from a table [band, grid point, edge]. A
    stage with h halves in lies between bands floor(h/2) and ceil(h/2), linear in the delay."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 3 or table.shape[0] < 2:
        raise ValueError("half_table needs a table of at least two bands [band, point, edge]")
    lower = table[np.arange(UNIT_HALVES * (table.shape[0] - 1) + 1) // UNIT_HALVES]
    upper = table[(np.arange(UNIT_HALVES * (table.shape[0] - 1) + 1) + 1) // UNIT_HALVES]
    return np.ascontiguousarray(0.5 * (lower + upper))


@njit(cache=False)
def stage_delay(table, row, vctrl, rising, grid_max):
    """One stage's delay from a row of the fine table, linear between its points."""
    points = table.shape[1]
    edge = 0 if rising else 1
    position = vctrl / grid_max * (points - 1)
    if position <= 0.0:
        return table[row, 0, edge]
    if position >= points - 1:
        return table[row, points - 1, edge]
    k = int(position)
    weight = position - k
    return table[row, k, edge] * (1.0 - weight) + table[row, k + 1, edge] * weight
