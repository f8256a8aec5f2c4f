# ------------------------------------------------------------------------------
# test_divider.py   divider count and clock-loss judgement on known edges
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import divider

PERIOD = 250e-12
CYCLES = 88
DELAY = 30e-12


def clock_rises(cycles=CYCLES, period=PERIOD):
    return 0.2e-9 + period * np.arange(cycles)


def divided(ratio, clock=None):
    clock = clock_rises() if clock is None else clock
    return clock[::ratio] + DELAY


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def test_exact_divide_by_8_has_no_errors():
    assert divider.count_errors(clock_rises(), divided(8)) == 0


def test_divide_by_8_at_the_low_frequency_has_no_errors():
    clock = clock_rises(period=1 / 2.4e9)
    assert divider.count_errors(clock, divided(8, clock)) == 0


def test_divide_by_4_counts_every_period():
    output = divided(4)
    assert divider.count_errors(clock_rises(), output) == len(output) - 3


def test_divide_by_16_counts_every_period():
    output = divided(16)
    assert divider.count_errors(clock_rises(), output) >= len(output) - 3


def test_skipped_edge_counts_once():
    output = np.delete(divided(8), 5)
    assert divider.count_errors(clock_rises(), output) == 1


def test_extra_edge_counts_twice():
    output = divided(8)
    output = np.sort(np.r_[output, output[5] + 4 * PERIOD])
    assert divider.count_errors(clock_rises(), output) == 2


def test_late_edge_beyond_a_quarter_period_counts():
    output = divided(8)
    output[6] += 0.3 * PERIOD
    assert divider.count_errors(clock_rises(), output) == 2


def test_late_edge_within_a_quarter_period_passes():
    output = divided(8)
    output[6] += 0.2 * PERIOD
    assert divider.count_errors(clock_rises(), output) == 0


def test_first_two_edges_are_not_judged():
    output = divided(8)
    output[0] -= 3 * PERIOD
    assert divider.count_errors(clock_rises(), output) == 0


def test_output_that_stops_counts_the_missing_periods():
    output = divided(8)[:6]
    assert divider.count_errors(clock_rises(), output) == 5


def test_dead_output_counts_errors():
    assert divider.count_errors(clock_rises(), []) >= CYCLES // 8 - 1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_clock_edges_raise():
    with pytest.raises(divider.MeasurementError):
        divider.count_errors(None, divided(8))


def test_too_few_clock_edges_raise():
    with pytest.raises(divider.MeasurementError):
        divider.count_errors(clock_rises(cycles=10), divided(8, clock_rises(cycles=10)))


def test_garbled_edges_raise():
    with pytest.raises(divider.MeasurementError):
        divider.count_errors(clock_rises(), ["x", 1e-9])
    output = divided(8)
    output[3] = np.nan
    with pytest.raises(divider.MeasurementError):
        divider.count_errors(clock_rises(), output)


def test_edges_out_of_order_raise():
    with pytest.raises(divider.MeasurementError):
        divider.count_errors(clock_rises(), divided(8)[::-1])


# ------------------------------------------------------------------------------
# Clock loss
# ------------------------------------------------------------------------------

START = 0.2e-9
STOP = 22e-9
END = 40e-9
VDD = 0.7


def lost_wave(fall=0.3e-9, rise=3e-9, glitch=None):
    time = np.arange(0.0, END, 10e-12)
    lost = np.where((time > START + fall) & (time < STOP + rise), 0.0, VDD)
    if glitch is not None:
        lost[(time > glitch) & (time < glitch + 0.1e-9)] = VDD
    return time, lost


def test_flag_that_rises_after_the_stop_passes():
    ok, rise, fall = divider.loss_figures(*lost_wave(), VDD / 2, START, STOP)
    assert ok
    assert rise == pytest.approx(3e-9, abs=20e-12)
    assert fall == pytest.approx(0.3e-9, abs=20e-12)


def test_flag_that_rises_late_fails():
    ok, rise, _ = divider.loss_figures(*lost_wave(rise=12e-9), VDD / 2, START, STOP, limit=10e-9)
    assert not ok
    assert rise == pytest.approx(12e-9, abs=20e-12)


def test_flag_that_never_rises_fails():
    ok, rise, _ = divider.loss_figures(*lost_wave(rise=45e-9), VDD / 2, START, STOP, limit=10e-9)
    assert not ok
    assert np.isnan(rise)


def test_flag_set_while_the_clock_runs_fails():
    ok, _, _ = divider.loss_figures(*lost_wave(glitch=10e-9), VDD / 2, START, STOP)
    assert not ok


def test_flag_that_never_clears_fails():
    ok, _, _ = divider.loss_figures(*lost_wave(fall=30e-9), VDD / 2, START, STOP)
    assert not ok


def test_run_that_ends_after_the_rise_passes():
    time, lost = lost_wave()
    inside = time < STOP + 3.1e-9
    ok, rise, _ = divider.loss_figures(time[inside], lost[inside], VDD / 2, START, STOP, limit=10e-9)
    assert ok
    assert rise == pytest.approx(3e-9, abs=20e-12)


def test_run_too_short_for_the_limit_without_a_rise_raises():
    time, lost = lost_wave(rise=45e-9)
    with pytest.raises(divider.MeasurementError):
        divider.loss_figures(time, lost, VDD / 2, START, STOP, limit=20e-9)


def test_garbled_flag_raises():
    time, lost = lost_wave()
    with pytest.raises(divider.MeasurementError):
        divider.loss_figures(time, lost[:-5], VDD / 2, START, STOP)
    lost[100] = np.inf
    with pytest.raises(divider.MeasurementError):
        divider.loss_figures(time, lost, VDD / 2, START, STOP)
