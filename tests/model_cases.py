# ------------------------------------------------------------------------------
# model_cases.py   synthetic model parameters with known answers
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np

from model import nominal_params


def linear_line(delay_mid, gain, vdd=0.7, band_step=0.0):
    """A line whose whole delay is delay_mid - gain * (vctrl - VDD/2) in band 0, every stage
    and edge alike, held above a fifth of delay_mid near the top rail; each band code adds
    band_step to the line."""
    vctrl = np.linspace(0.0, vdd, 29)
    line = np.maximum(delay_mid - gain * (vctrl - vdd / 2), 0.2 * delay_mid)
    table = np.empty((1, 8, len(vctrl), 2))
    for band in range(8):
        table[0, band, :, :] = ((line + band * band_step) / 8)[:, None]
    return vctrl, table


def ideal_params(delay_mid=250e-12, gain=1.0e-9, current=20e-6, cap=150e-15, reset=20e-12,
                 band_step=0.0):
    """Hand-set tt parameters with a straight line, an ideal pump (equal currents, no
    compliance, no leakage, no handover offset) and no corrector error."""
    base = nominal_params("tt")
    vctrl, table = linear_line(delay_mid, gain, base.vdd, band_step)
    pump_vctrl = np.linspace(0.0, base.vdd, 8)
    return dataclasses.replace(
        base, line_vctrl=vctrl, line_temps=np.array([25.0]), line_delay=table, line_vdd_gain=0.0,
        pump_vctrl=pump_vctrl, pump_up=np.full(8, current), pump_down=np.full(8, current),
        pump_leak=np.zeros(8), pump_freqs=np.array([4.0e9]), pump_scale=np.array([1.0]),
        pump_down_offset_s=0.0, loop_cap_f=cap, reset_s=reset, reference_dead_s=0.0,
        corrector_duty_error=0.0).check()


def constant_line(line_delay):
    """Hand-set tt parameters whose line delay is line_delay at every vctrl and band."""
    base = nominal_params("tt")
    table = np.full((1, 8, len(base.line_vctrl), 2), line_delay / 8)
    return dataclasses.replace(base, line_temps=np.array([25.0]), line_delay=table).check()
