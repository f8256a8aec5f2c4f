# ------------------------------------------------------------------------------
# test_lockmeasure.py   loop figures on known signals
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from hoyda import lockmeasure, waves
from test_waves import square


def test_phase_error_sign_and_size():
    time, ref = square(250e-12, 0.5, 12)
    _, late = square(250e-12, 0.5, 12, delay=6e-12)
    _, early = square(250e-12, 0.5, 12, delay=-6e-12)
    _, errors = lockmeasure.phase_errors(time, ref, late, 0.35)
    assert errors[2:] == pytest.approx(6e-12, abs=1e-13)
    _, errors = lockmeasure.phase_errors(time, ref, early, 0.35)
    assert errors[2:] == pytest.approx(-6e-12, abs=1e-13)


def test_phase_error_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(waves.WaveformError):
        lockmeasure.phase_errors(time, np.zeros(100), np.zeros(100), 0.35)


def test_settled_judges_only_the_last_cycles():
    errors = np.r_[np.full(10, 20e-12), np.full(32, 1e-12)]
    mean, inside = lockmeasure.settled(errors, 32, 4e-12)
    assert mean == pytest.approx(1e-12) and inside
    mean, inside = lockmeasure.settled(np.r_[errors, 5e-12], 32, 4e-12)
    assert not inside


def test_settled_needs_enough_cycles():
    with pytest.raises(waves.WaveformError):
        lockmeasure.settled(np.zeros(10), 32, 4e-12)


def test_settle_time_from_the_last_excursion():
    edges = np.arange(10) * 1.0
    errors = np.array([9, 9, 1, 9, 1, 1, 1, 1, 1, 1]) * 1.0
    assert lockmeasure.settle_time(edges, errors, 0.0, 4.0) == 4.0
    assert lockmeasure.settle_time(edges, np.full(10, 9.0), 0.0, 4.0) is None


def test_word_reinverts_odd_taps():
    # raw samplers: even taps as sampled, odd taps inverted by the line
    raw = [1, 0, 0, 1, 0, 1, 1, 0, 1]
    assert lockmeasure.word_at(np.array(raw) * 0.7, 0.35) == "110000111"
    assert lockmeasure.spans_one_period(np.array(raw) * 0.7, 0.35)


def test_overlap_width_of_known_pulses():
    time = np.arange(0, 1000e-12, 1e-13)
    up = np.where((time % 250e-12) < 30e-12, 0.7, 0.0)
    dn = np.where(((time - 5e-12) % 250e-12) < 30e-12, 0.7, 0.0)
    assert lockmeasure.overlap_width(time, up, dn, 0.35, 100e-12) == pytest.approx(25e-12, abs=3e-13)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, 1e-3, 3e-3)
    assert lockmeasure.mean_power(time, current, 0.7, 0, 1e-9) == pytest.approx(1.4e-3, rel=1e-2)


def test_cycle_means_of_a_settling_level():
    time = np.linspace(0, 10e-9, 10001)
    level = 0.4 - 0.1 * np.exp(-time / 1e-9)
    edges = np.arange(0, 10e-9 + 1e-15, 1e-9)
    means = lockmeasure.cycle_means(time, level, edges)
    exact = 0.4 - 0.1 * (np.exp(-edges[:-1] / 1e-9) - np.exp(-edges[1:] / 1e-9))
    assert means == pytest.approx(exact, abs=1e-6)
    # cycle k lies 63 mV * exp(-k) below the end: 1.16 mV for k = 4, 0.43 mV for k = 5
    settle = lockmeasure.settle_time(edges[:-1], means - 0.4, 0.0, 1e-3)
    assert settle == pytest.approx(5e-9)


def test_cycle_means_refuse_bad_edges():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(waves.WaveformError):
        lockmeasure.cycle_means(time, np.ones(101), [0.5e-9])
    with pytest.raises(waves.WaveformError):
        lockmeasure.cycle_means(time, np.ones(101), [0.2e-9, 1.5e-9])
    with pytest.raises(waves.WaveformError):
        lockmeasure.cycle_means(time, np.ones(101), [0.6e-9, 0.2e-9])


def test_settled_by_looks_only_before_the_stop():
    edges = np.arange(13) * 1.0
    means = np.array([0.0, 0.5, 0.9, 0.998, 1.0, 1.0, 1.0, 1.0, 1.0, 5.0, 7.0, 9.0])
    # the means after the stop at 9 do not count
    assert lockmeasure.settled_by(edges, means, 9.0, 1e-2) == 3.0
    assert lockmeasure.settled_by(edges, means - 1.0, 9.0, 1e-2) == 3.0


def test_settled_by_refuses_a_drifting_or_short_record():
    edges = np.arange(13) * 1.0
    drifting = np.linspace(0.0, 0.12, 12)
    assert lockmeasure.settled_by(edges, drifting, 9.0, 1e-2) is None
    assert lockmeasure.settled_by(edges, np.ones(12), 2.0, 1e-2) is None
    with pytest.raises(waves.WaveformError):
        lockmeasure.settled_by(edges, np.ones(10), 9.0, 1e-2)


def test_overlap_width_is_interpolated_between_coarse_samples():
    # trapezoid pulses with 10 ps edges sampled every 2 ps: up high from 103.3 to 133.3 ps at
    # half swing, dn from 112.9 to 133.3 ps, so they overlap for 20.4 ps each period
    time = np.arange(0, 1000e-12, 2e-12)

    def pulses(rise_at, fall_at):
        phase = time % 250e-12
        return 0.7 * np.clip(np.minimum((phase - rise_at) / 10e-12 + 0.5, (fall_at - phase) / 10e-12 + 0.5), 0, 1)
    up, dn = pulses(103.3e-12, 133.3e-12), pulses(112.9e-12, 133.3e-12)
    assert lockmeasure.overlap_width(time, up, dn, 0.35, 0.0) == pytest.approx(20.4e-12, abs=0.05e-12)
    # the same in the other order
    assert lockmeasure.overlap_width(time, dn, up, 0.35, 0.0) == pytest.approx(20.4e-12, abs=0.05e-12)


# ------------------------------------------------------------------------------
# First response after release
# ------------------------------------------------------------------------------

def response(start_error, factor=0.8, period=250e-12, before=6, after=12, volts_per_second=-1e9):
    """Reference edges, errors and vctrl of a first-order loop released between edges 5 and 6;
    vctrl moves by the error over the line's gain each cycle."""
    edges = np.arange(before + after) * period
    errors = np.full(len(edges), start_error)
    errors[before:] = start_error * factor ** np.arange(1, after + 1)
    volts = 0.36 + np.r_[np.zeros(before), (start_error - errors[before:]) * -volts_per_second]
    return edges, errors, volts, (before - 0.5) * period


def test_correction_reads_start_end_and_move():
    edges, errors, volts, release = response(5e-12)
    initial, final, move = lockmeasure.correction(edges, errors, volts, release, 10)
    assert initial == pytest.approx(5e-12)
    assert final == pytest.approx(5e-12 * 0.8 ** 10)
    assert move == pytest.approx((5e-12 - 5e-12 * 0.8 ** 10) * 1e9)
    assert lockmeasure.corrects(initial, final, move, 1e-12, 10e-12)


def test_correction_sign_in_both_directions():
    # a fast line (negative error) needs vctrl to fall
    edges, errors, volts, release = response(-6e-12)
    initial, final, move = lockmeasure.correction(edges, errors, volts, release, 10)
    assert initial < 0 and move < 0
    assert lockmeasure.corrects(initial, final, move, 1e-12, 10e-12)
    # vctrl moving the wrong way, either sign
    assert not lockmeasure.corrects(initial, final, -move, 1e-12, 10e-12)
    assert not lockmeasure.corrects(-initial, -final, move, 1e-12, 10e-12)


def test_correction_needs_a_shrinking_error_inside_the_window():
    edges, errors, volts, release = response(5e-12, factor=1.05)
    initial, final, move = lockmeasure.correction(edges, errors, volts, release, 10)
    assert not lockmeasure.corrects(initial, final, -move, 1e-12, 10e-12)
    assert not lockmeasure.corrects(initial, final, move, 1e-12, 10e-12)
    assert not lockmeasure.corrects(0.5e-12, 0.2e-12, 1e-3, 1e-12, 10e-12)
    assert not lockmeasure.corrects(12e-12, 1e-12, 1e-3, 1e-12, 10e-12)
    assert not lockmeasure.corrects(float("nan"), 1e-12, 1e-3, 1e-12, 10e-12)


def test_correction_start_is_read_before_release_only():
    edges, errors, volts, release = response(5e-12)
    errors[:2] = 40e-12
    initial, _, _ = lockmeasure.correction(edges, errors, volts, release, 10)
    assert initial == pytest.approx(5e-12)


@pytest.mark.parametrize("change", ["short_after", "short_before", "unequal", "nan"])
def test_correction_with_missing_or_garbled_input_fails(change):
    edges, errors, volts, release = response(5e-12)
    if change == "short_after":
        edges, errors, volts = edges[:12], errors[:12], volts[:12]
    elif change == "short_before":
        release = edges[2] + 1e-12
    elif change == "unequal":
        volts = volts[:-1]
    else:
        errors[3] = np.nan
    with pytest.raises(waves.WaveformError):
        lockmeasure.correction(edges, errors, volts, release, 10)


# ------------------------------------------------------------------------------
# Lock point from a few vctrl points
# ------------------------------------------------------------------------------

def test_zero_crossing_inside_and_just_beyond_the_points():
    volts = np.array([0.38, 0.39, 0.40])
    # 0.7 ps/mV falling, zero at 0.3925 V
    errors = -0.7e-9 * (volts - 0.3925)
    crossing, slope = lockmeasure.zero_crossing(volts, errors)
    assert crossing == pytest.approx(0.3925) and slope == pytest.approx(-0.7e-9)
    crossing, _ = lockmeasure.zero_crossing(volts, errors + 12e-12)
    assert crossing == pytest.approx(0.3925 + 12e-12 / 0.7e-9)
    crossing, _ = lockmeasure.zero_crossing(volts, errors - 10e-12)
    assert crossing == pytest.approx(0.3925 - 10e-12 / 0.7e-9)


def test_zero_crossing_takes_the_bracketing_pair():
    volts = np.array([0.30, 0.31, 0.32])
    errors = np.array([8e-12, 2e-12, -1e-12])
    crossing, slope = lockmeasure.zero_crossing(volts, errors)
    assert crossing == pytest.approx(0.31 + 0.01 * 2 / 3)
    assert slope == pytest.approx(-3e-12 / 0.01)


@pytest.mark.parametrize("volts, errors", [
    ([0.38, 0.39, 0.40], [5e-12, 6e-12, -1e-12]),
    ([0.40, 0.39, 0.38], [5e-12, 1e-12, -3e-12]),
    ([0.38, 0.39, 0.40], [50e-12, 45e-12, 40e-12]),
    ([0.38, 0.39, 0.40], [5e-12, np.nan, -3e-12]),
    ([0.38, 0.39], [5e-12, 1e-12, -3e-12]),
    ([0.38], [5e-12]),
])
def test_zero_crossing_with_garbled_or_unreachable_points_fails(volts, errors):
    with pytest.raises(waves.WaveformError):
        lockmeasure.zero_crossing(volts, errors)


# ------------------------------------------------------------------------------
# Detector buffers
# ------------------------------------------------------------------------------

def test_buffer_delays_pair_each_output_with_its_input():
    time, source = square(250e-12, 0.5, 10)
    _, output = square(250e-12, 0.5, 10, delay=12e-12)
    delays = lockmeasure.buffer_delays(time, source, output, 0.35, 1e-9, 125e-12)
    assert len(delays) == 6
    assert delays == pytest.approx(12e-12, abs=0.15e-12)


@pytest.mark.parametrize("fb_delay, ref_delay, difference", [(15e-12, 12e-12, 3e-12), (12e-12, 15e-12, -3e-12)])
def test_path_difference_is_fb_minus_ref(fb_delay, ref_delay, difference):
    time, rclk = square(250e-12, 0.5, 12)
    _, tap8 = square(250e-12, 0.5, 12, delay=2e-12)
    _, ref = square(250e-12, 0.5, 12, delay=ref_delay)
    _, fb = square(250e-12, 0.5, 12, delay=2e-12 + fb_delay)
    found = lockmeasure.path_difference(time, rclk, ref, tap8, fb, 0.35, 1e-9, 6, 125e-12)
    assert found == pytest.approx(difference, abs=0.05e-12)


def test_path_difference_averages_only_the_first_cycles():
    time, rclk = square(250e-12, 0.5, 12)
    _, ref = square(250e-12, 0.5, 12, delay=10e-12)
    fb = ref.copy()
    late = time > 2.3e-9
    fb[late] = square(250e-12, 0.5, 12, delay=20e-12)[1][late]
    assert lockmeasure.path_difference(time, rclk, ref, rclk, fb, 0.35, 1e-9, 6, 125e-12) == pytest.approx(
        0.0, abs=0.05e-12)
    assert lockmeasure.path_difference(time, rclk, ref, rclk, fb, 0.35, 1e-9, 7, 125e-12) == pytest.approx(
        10e-12 / 7, abs=0.05e-12)


def test_buffer_delays_with_missing_or_unpaired_edges_fail():
    time, source = square(250e-12, 0.5, 10)
    _, output = square(250e-12, 0.5, 10, delay=12e-12)
    with pytest.raises(waves.WaveformError):
        lockmeasure.buffer_delays(time, np.zeros_like(time), output, 0.35, 1e-9, 125e-12)
    with pytest.raises(waves.WaveformError):
        lockmeasure.buffer_delays(time, source, np.zeros_like(time), 0.35, 1e-9, 125e-12)
    with pytest.raises(waves.WaveformError):
        lockmeasure.buffer_delays(time, source, output, 0.35, 3e-9, 125e-12)
    _, output = square(250e-12, 0.5, 10, delay=-12e-12)
    with pytest.raises(waves.WaveformError):
        lockmeasure.buffer_delays(time, source, output, 0.35, 1e-9, 125e-12)
    with pytest.raises(waves.WaveformError):
        lockmeasure.path_difference(time, source, source, source, source, 0.35, 1e-9, 12, 125e-12)
