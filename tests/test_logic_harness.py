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


def thermometer(counts):
    return sum(((1 << count) - 1) << (14 * stage) for stage, count in enumerate(counts))


def records(rows, loop_en=1):
    """Records with one tuple of half counts a cycle; loop_en may be a list."""
    flags = loop_en if isinstance(loop_en, list) else [loop_en] * len(rows)
    return [harness.Record(cycle=n, time_s=0.0, period_s=4e-10, running=True, lock=1, lol=0,
                           cal_fail=0, state=3, halves=tuple(row), legal=True, loop_en=flags[n],
                           preset=1 - flags[n], vctrl=0.35, phase_error_s=0.0, word=0, w_early=0,
                           w_late=1, vc_min=1, vc_max=0, lost=0)
            for n, row in enumerate(rows)]


def step(start, stop, spacing=4):
    """Half counts of a clean band step from band start to band stop, one half move every
    spacing cycles in the order of the logic."""
    direction = 1 if stop > start else -1
    order = [0, 4, 2, 6, 1, 5, 3, 7] * 2
    if direction < 0:
        order = order[::-1]
    row = [2 * start] * 8
    rows = [tuple(row)]
    for stage in order:
        row[stage] += direction
        rows += [tuple(row)] * spacing
    return rows[:len(rows) - spacing + 1]


# ------------------------------------------------------------------------------
# Thermometer decoding
# ------------------------------------------------------------------------------

def test_stage_halves_read_each_stage():
    counts = (0, 1, 2, 5, 8, 13, 14, 7)
    assert harness.stage_halves(thermometer(counts)) == (counts, True)


def test_stage_halves_put_stage_1_in_the_lowest_bits():
    assert harness.stage_halves(0b11) == ((2, 0, 0, 0, 0, 0, 0, 0), True)
    assert harness.stage_halves(1 << 14) == ((0, 1, 0, 0, 0, 0, 0, 0), True)
    assert harness.stage_halves(1 << 98) == ((0, 0, 0, 0, 0, 0, 0, 1), True)


def test_stage_halves_flag_a_gap():
    value = thermometer((6,) * 8) ^ (0b10 << 28)
    counts, legal = harness.stage_halves(value)
    assert not legal
    assert counts[2] == 5


def test_stage_halves_flag_bits_from_the_top():
    value = thermometer((0,) * 8) | (1 << 13 << 14)
    assert harness.stage_halves(value)[1] is False


@pytest.mark.parametrize("value", [-1, 1 << 112, "12", None, 1.5])
def test_stage_halves_refuse_garbage(value):
    with pytest.raises(harness.HarnessError):
        harness.stage_halves(value)


def test_band_of_whole_bands_only():
    assert harness.band_of((6,) * 8) == 3
    assert harness.band_of((14,) * 8) == 7
    assert harness.band_of((7,) * 8) is None
    assert harness.band_of((7, 6, 6, 6, 6, 6, 6, 6)) is None


def test_step_sequence_is_bit_reversed_and_reversed_down():
    up = harness.step_sequence(+1)
    assert [stage + 1 for stage in up[:8]] == [1, 5, 3, 7, 2, 6, 4, 8]
    assert up[8:] == up[:8]
    assert harness.step_sequence(-1) == up[::-1]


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
    rows = records([(6,) * 8] * 10)
    for index in (1, 2, 3, 7, 9):
        rows[index].w_early = 1
    rows[8].w_late = 0
    assert harness.window_runs(rows) == [(1, 3), (7, 3)]


def test_window_runs_of_a_clean_run_are_empty():
    assert harness.window_runs(records([(6,) * 8] * 5)) == []


# ------------------------------------------------------------------------------
# Band steps
# ------------------------------------------------------------------------------

def test_clean_steps_both_ways():
    rows = step(3, 4) + [(8,) * 8] * 40 + step(4, 3)[1:]
    moves, errors = harness.band_moves(records(rows))
    assert errors == []
    assert [(move.step, move.code) for move in moves] == [(1, 3), (-1, 4)]
    assert moves[0].end - moves[0].start == 60
    assert moves[1].start - moves[0].end == 41
    assert [move.spacing for move in moves] == [4, 4]


def test_step_ends_on_the_next_band():
    rows = step(2, 3)
    assert rows[-1] == (6,) * 8
    assert rows[1] == (5, 4, 4, 4, 4, 4, 4, 4)
    assert rows[-1 - 4] == (6, 6, 6, 6, 6, 6, 6, 5)


def test_close_moves_are_reported():
    moves, errors = harness.band_moves(records(step(3, 4, spacing=1)))
    assert errors == [] and moves[0].spacing == 1
    moves, _ = harness.band_moves(records(step(3, 4, spacing=7)))
    assert moves[0].spacing == 7


def test_two_stages_at_once_is_an_error():
    rows = step(3, 4, spacing=1)
    rows[2] = (7, 6, 7, 6, 6, 6, 6, 6)
    del rows[3]
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_two_halves_in_one_stage_is_an_error():
    rows = [(6,) * 8, (8, 6, 6, 6, 6, 6, 6, 6)]
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_stage_order_is_checked():
    rows = step(3, 4, spacing=1)
    rows[2] = (7, 6, 7, 6, 6, 6, 6, 6)
    _, errors = harness.band_moves(records(rows))
    assert any("expected stage 5" in error for error in errors)


def test_second_halves_before_first_halves_is_an_error():
    rows = [(6,) * 8, (7, 6, 6, 6, 6, 6, 6, 6), (8, 6, 6, 6, 6, 6, 6, 6)]
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_unfinished_step_is_an_error():
    rows = step(3, 4)[:30]
    moves, errors = harness.band_moves(records(rows))
    assert moves == [] and any("unfinished" in error for error in errors)


def test_direction_change_inside_a_step_is_an_error():
    rows = step(3, 4, spacing=1)
    rows[4] = rows[3][:3] + (rows[3][3] - 1,) + rows[3][4:]
    _, errors = harness.band_moves(records(rows))
    assert errors


def test_step_starting_at_another_stage_is_an_error():
    rows = [(6,) * 8, (6, 6, 7, 6, 6, 6, 6, 6)]
    _, errors = harness.band_moves(records(rows))
    assert errors
    rows = [(6,) * 8, (6, 6, 6, 6, 6, 6, 6, 5)]
    _, errors = harness.band_moves(records(rows))
    assert errors == ["band step from cycle 1 left unfinished"]


def test_search_load_is_allowed_only_with_the_loop_open():
    rows = [(8,) * 8, (12,) * 8]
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
