# ------------------------------------------------------------------------------
# test_logic_harness.py   band decoding and band-move judgement of the logic harness
# ------------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import harness  # noqa: E402
import model  # noqa: E402
from model.samplers import periods  # noqa: E402


def thermometer(codes):
    return sum(((1 << code) - 1) << (7 * stage) for stage, code in enumerate(codes))


def records(bands, loop_en=1):
    """Records with one band tuple a cycle; loop_en may be a list."""
    flags = loop_en if isinstance(loop_en, list) else [loop_en] * len(bands)
    return [harness.Record(cycle=n, time_s=0.0, period_s=4e-10, running=True, lock=1, lol=0,
                           cal_fail=0, state=3, bands=tuple(b), legal=True, loop_en=flags[n],
                           preset=1 - flags[n], vctrl=0.35, phase_error_s=0.0, word=0, w_early=0,
                           w_late=1, vc_min=1, vc_max=0, lost=0)
            for n, b in enumerate(bands)]


def step(start, stop):
    """Band tuples of a clean move from start to stop, one stage a cycle."""
    rows = [(start,) * 8]
    for stage in range(8):
        rows.append(tuple(stop if s <= stage else start for s in range(8)))
    return rows


# ------------------------------------------------------------------------------
# Thermometer decoding
# ------------------------------------------------------------------------------

def test_stage_codes_read_each_stage():
    codes = (0, 1, 2, 3, 4, 5, 6, 7)
    assert harness.stage_codes(thermometer(codes)) == (codes, True)


def test_stage_codes_flag_a_gap():
    value = thermometer((3,) * 8) ^ (0b0000010 << 14)
    codes, legal = harness.stage_codes(value)
    assert not legal
    assert codes[2] == 2


def test_stage_codes_flag_bits_from_the_top():
    value = thermometer((0,) * 8) | (0b1000000 << 7)
    assert harness.stage_codes(value)[1] is False


@pytest.mark.parametrize("value", [-1, 1 << 56, "12", None, 1.5])
def test_stage_codes_refuse_garbage(value):
    with pytest.raises(harness.HarnessError):
        harness.stage_codes(value)


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("taps, count", [
    ([1, 0, 0, 0, 0, 0, 0, 0, 0], 0),
    ([1, 0, 0, 0, 0, 1, 1, 1, 1], 1),
    ([1, 0, 0, 1, 1, 0, 0, 1, 1], 2),
])
def test_raw_word_inverts_odd_taps(taps, count):
    word = harness.raw_word(taps)
    assert periods(word) == count
    assert (word >> 1) & 1 == taps[1] ^ 1
    assert word & 1 == taps[0]


def test_raw_word_refuses_short_or_bad_taps():
    with pytest.raises(harness.HarnessError):
        harness.raw_word([1, 0, 0])
    with pytest.raises(harness.HarnessError):
        harness.raw_word([2, 0, 0, 0, 0, 0, 0, 0, 0])


def test_window_runs_find_each_run():
    rows = records([(3,) * 8] * 10)
    for index in (1, 2, 3, 7, 9):
        rows[index].w_early = 1
    rows[8].w_late = 0
    assert harness.window_runs(rows) == [(1, 3), (7, 3)]


def test_window_runs_of_a_clean_run_are_empty():
    assert harness.window_runs(records([(3,) * 8] * 5)) == []


# ------------------------------------------------------------------------------
# Band moves
# ------------------------------------------------------------------------------

def test_clean_moves_both_ways():
    rows = step(3, 4) + [(4,) * 8] * 40 + step(4, 3)[1:]
    moves, errors = harness.band_moves(records(rows))
    assert errors == []
    assert [(move.step, move.code) for move in moves] == [(1, 3), (-1, 4)]
    assert moves[0].end - moves[0].start == 7
    assert moves[1].start - moves[0].end == 41


def test_slow_move_is_allowed():
    rows = []
    for row in step(2, 3):
        rows += [row, row]
    moves, errors = harness.band_moves(records(rows))
    assert errors == [] and len(moves) == 1


def test_two_stages_at_once_is_an_error():
    rows = step(3, 4)
    rows[2] = (4, 4, 4, 3, 3, 3, 3, 3)
    del rows[3]
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_two_codes_in_one_stage_is_an_error():
    rows = [(3,) * 8, (5, 3, 3, 3, 3, 3, 3, 3)]
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_unfinished_move_is_an_error():
    rows = step(3, 4)[:5]
    moves, errors = harness.band_moves(records(rows))
    assert moves == [] and any("unfinished" in error for error in errors)


def test_direction_change_inside_a_move_is_an_error():
    rows = step(3, 4)
    rows[4] = (4, 4, 4, 2, 3, 3, 3, 3)
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_move_starting_at_a_later_stage_is_an_error():
    rows = [(3,) * 8, (3, 3, 4, 3, 3, 3, 3, 3)]
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_search_load_is_allowed_only_with_the_loop_open():
    rows = [(4,) * 8, (6,) * 8]
    assert harness.band_moves(records(rows, loop_en=[0, 0])) == ([], [])
    assert harness.band_moves(records(rows, loop_en=[0, 1])) == ([], [])
    assert harness.band_moves(records(rows, loop_en=[1, 1]))[1]


# ------------------------------------------------------------------------------
# Range ends and search result, on a line of known delays
# ------------------------------------------------------------------------------

STAGE_PS = 30.0
BAND_STEP_PS = 2.0
SLOPE_PER_V = 4.0


def known_line(late_ps=11.5):
    """Stage delay (30 + 2 b) ps x exp(-4 (vctrl - 0.35 V)) for both edges, so the line is
    240 + 16 b ps at the 0.35 V preset; window edges at 0.2 V and 0.5 V."""
    base = model.nominal_params("tt")
    vctrl = np.linspace(0.0, 0.7, 15)
    bands = STAGE_PS + BAND_STEP_PS * np.arange(8)
    stage = bands[:, None] * np.exp(-SLOPE_PER_V * (vctrl[None, :] - 0.35)) * 1e-12
    table = np.repeat(stage[None, :, :, None], 2, axis=3)
    return dataclasses.replace(
        base, vdd=0.7, temp_c=25.0, line_vctrl=vctrl, line_temps=np.array([25.0]),
        line_delay=table, line_vdd_gain=0.0, preset_fraction=0.5, window_late_s=late_ps * 1e-12,
        monitor_fractions=np.array([0.2, 0.26, 0.44, 0.5]) / 0.7).check()


def test_range_ends_of_a_known_line():
    low, high = harness.range_ends(known_line())
    assert low == pytest.approx(1 / (8 * 44e-12 * np.exp(0.6)), rel=1e-3)
    assert high == pytest.approx(1 / (8 * 30e-12 * np.exp(-0.6)), rel=1e-3)


def test_range_ends_follow_the_window_edges():
    params = known_line()
    wider = dataclasses.replace(params, monitor_fractions=np.array([0.1, 0.26, 0.44, 0.6]) / 0.7)
    low, high = harness.range_ends(params)
    wide_low, wide_high = harness.range_ends(wider)
    assert wide_low < low and wide_high > high


def test_search_keeps_the_slowest_band_not_late():
    # lines of 240 + 16 b ps at the preset, late edge 11.5 ps
    params = known_line()
    assert harness.search_bands(params, 250e-12, margin_s=0) == [1]
    assert harness.search_bands(params, 300e-12, margin_s=0) == [4]
    assert harness.search_bands(params, 340e-12, margin_s=0) == [6]


def test_search_below_band_0_and_above_band_7():
    params = known_line()
    assert harness.search_bands(params, 150e-12) == [0]
    assert harness.search_bands(params, 800e-12) == [7]


def test_search_margin_admits_the_neighbour():
    # band 2 is 272 ps, right at 260.5 ps plus the 11.5 ps late edge
    params = known_line()
    assert harness.search_bands(params, 260.5e-12, margin_s=0.5e-12) == [1, 2]
    assert harness.search_bands(params, 255.0e-12, margin_s=0.5e-12) == [1]


def test_search_follows_the_late_edge():
    assert harness.search_bands(known_line(late_ps=0.0), 250e-12, margin_s=0) == [0]
