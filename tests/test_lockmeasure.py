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
