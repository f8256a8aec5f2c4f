# ------------------------------------------------------------------------------
# test_model_samplers.py   sampler word and window samplers in the model
# ------------------------------------------------------------------------------

import pytest

from model import Core, samplers
from model_cases import constant_line

FREF = 4.0e9
PERIOD = 1 / FREF


def word_for(line_delay):
    core = Core(constant_line(line_delay), fref_hz=FREF)
    core.set_controls(dcc_en=1, loop_en=0, preset=0, stage_bands=(0,) * 8)
    core.run_cycles(24)
    return core.flags()


@pytest.mark.parametrize("line_delay, periods", [
    (PERIOD, 1), (0.9 * PERIOD, 1), (1.2 * PERIOD, 1),
    (0.3 * PERIOD, 0), (0.45 * PERIOD, 0),
    (1.9 * PERIOD, 2), (2.05 * PERIOD, 2),
])
def test_word_counts_periods(line_delay, periods):
    assert samplers.periods(word_for(line_delay).word) == periods


def test_raw_word_has_odd_taps_inverted():
    flags = word_for(PERIOD)
    levels = samplers.retimed(flags.word)
    assert levels == [1, 0, 0, 0, 0, 1, 1, 1, 1]
    assert flags.word == 0b101001011


@pytest.mark.parametrize("offset, early, late", [(0.0, 0, 1), (-20e-12, 1, 1), (20e-12, 0, 0),
                                                 (-5e-12, 0, 1), (5e-12, 0, 1)])
def test_window_samplers(offset, early, late):
    flags = word_for(PERIOD + offset)
    assert (flags.w_early, flags.w_late) == (early, late)


@pytest.mark.parametrize("word", [-1, 512, 3.0, "101", None, True])
def test_garbled_word_fails(word):
    with pytest.raises(ValueError):
        samplers.periods(word)


def test_periods_counts_low_to_high_only():
    # re-inverted 0 1 1 0 1 0 0 0 0 has two rising transitions
    raw = sum((bit ^ (k & 1)) << k for k, bit in enumerate([0, 1, 1, 0, 1, 0, 0, 0, 0]))
    assert samplers.periods(raw) == 2
