# ------------------------------------------------------------------------------
# test_waves.py   edge, duty and word measurements on known signals
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from hoyda import waves


def square(period, duty, cycles, delay=0.0, step=1e-13, swing=0.7):
    time = np.arange(0, cycles * period, step)
    phase = ((time - delay) % period) / period
    return time, np.where(phase < duty, swing, 0.0)


# ------------------------------------------------------------------------------
# Edges and duty
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp_interpolate():
    time = np.array([0.0, 1.0, 2.0])
    volts = np.array([0.0, 1.0, 0.0])
    assert waves.crossings(time, volts, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, volts, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        waves.crossings(np.arange(3.0), np.arange(3.0), 1.0, "both")


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_high_fractions_of_a_known_clock(duty):
    time, volts = square(250e-12, duty, 6, delay=10e-12)
    _, duties = waves.high_fractions(time, volts, 0.35)
    assert duties == pytest.approx(duty, abs=2e-3)


def test_inverted_clock_reads_the_complement():
    time, volts = square(250e-12, 0.4, 6, delay=10e-12)
    _, duties = waves.high_fractions(time, 0.7 - volts, 0.35)
    assert duties == pytest.approx(0.6, abs=2e-3)


# ------------------------------------------------------------------------------
# Pairing and worst
# ------------------------------------------------------------------------------

def test_nearest_offsets_keep_their_sign():
    reference = np.array([0.0, 250.0, 500.0])
    assert waves.nearest_offsets(reference, reference + 7.0) == pytest.approx([7.0] * 3)
    assert waves.nearest_offsets(reference, reference - 7.0) == pytest.approx([-7.0] * 3)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert waves.worst([1.0, -3.0, 2.0]) == -3.0
    assert waves.worst([2.0, -3.0, 1.0]) == -3.0
    assert waves.worst([-1.0, 3.0]) == 3.0
    assert waves.worst([3.0, -1.0]) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(waves.WaveformError):
        waves.worst([])


# ------------------------------------------------------------------------------
# Sampler word
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("word, count", [("110000000", 0), ("110000111", 1), ("100110011", 2)])
def test_periods_spanned(word, count):
    assert waves.periods_spanned(word) == count


def test_word_with_a_non_bit_fails():
    with pytest.raises(waves.WaveformError):
        waves.periods_spanned("1102")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_wrdata_by_name(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    data = waves.read_wrdata(path)
    assert data["v(b)"] == pytest.approx([2, 4])


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1 2\n", " time v(a)\n 1 1\n 0 1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waves.WaveformError, match="cannot read"):
        waves.read_wrdata(tmp_path / "absent.dat")
