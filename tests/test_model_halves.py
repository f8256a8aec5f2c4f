# ------------------------------------------------------------------------------
# test_model_halves.py   half units of the band and tap places in the model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model import Core
from model.line import LineTable, half_table
from model_cases import ideal_params

FREF = 4.0e9
BAND_STEP = 16e-12
HALF_STEP = BAND_STEP / 16


def open_core(halves=(0,) * 8):
    """A core with the loop open and vctrl held at mid-window, where the line of
    ideal_params spans 250 ps in band 0, one period at 4.0 GHz."""
    params = ideal_params(band_step=BAND_STEP)
    core = Core(params, fref_hz=FREF, record=True)
    core.vctrl = params.vdd / 2
    core.set_controls(dcc_en=1, loop_en=0, preset=1, stage_halves=halves)
    core.run_cycles(20)
    return core


# half table
def test_half_table_lies_between_the_bands():
    table = (10.0 * np.arange(8) + 1.0)[:, None, None] * np.ones((8, 3, 2))
    halves = half_table(table)
    assert halves.shape == (15, 3, 2)
    assert halves[[0, 1, 2, 13, 14], 0, 0] == pytest.approx([1.0, 6.0, 11.0, 66.0, 71.0])


@pytest.mark.parametrize("table", [np.ones((8, 3)), np.ones((1, 3, 2)), [[1.0]]])
def test_half_table_refuses_a_bad_table(table):
    with pytest.raises(ValueError):
        half_table(table)


def test_half_moves_are_half_the_unit_moves():
    table = LineTable(ideal_params(band_step=BAND_STEP))
    low, high = 0.3, 0.4
    moves = table.half_moves(low, high)
    assert len(moves) == 14
    assert moves == pytest.approx(table.band_moves(low, high).repeat(2) / 2)
    assert moves.max() == pytest.approx(HALF_STEP, rel=1e-6)


# line delay from the half counts
def test_line_delay_follows_half_counts():
    whole = open_core((0,) * 8)
    assert whole.phase_error_s == pytest.approx(0.0, abs=0.02e-12)
    halves = open_core((1,) * 8)
    assert halves.phase_error_s == pytest.approx(8 * HALF_STEP, abs=0.02e-12)
    bands = open_core((0,) * 8)
    bands.set_controls(stage_bands=(1,) * 8)
    bands.run_cycles(10)
    assert bands.phase_error_s == pytest.approx(16 * HALF_STEP, abs=0.02e-12)
    assert bands.stage_halves == (2,) * 8


def test_stage_halves_refuse_bad_counts():
    core = open_core()
    for halves in ((15,) * 8, (-1,) * 8, (1,) * 7):
        with pytest.raises(ValueError):
            core.set_controls(stage_halves=halves)
    with pytest.raises(ValueError):
        core.set_controls(stage_halves=(1,) * 8, stage_bands=(1,) * 8)


# tap places
def test_tap_places_start_at_their_share_of_the_period():
    core = open_core()
    core.start_tap_reference()
    core.run_cycles(20)
    places = core.hold_tap_reference()
    assert places.shape == (2, 8)
    assert np.abs(places).max() < 0.02e-12
    core.run_cycles(10)
    assert core.peak_tap_error_s < 0.02e-12


@pytest.mark.parametrize("halves, moved", [
    ((0, 0, 3, 0, 0, 0, 0, 0), 3 * HALF_STEP),
    ((0, 0, 0, 0, 0, 0, 0, 1), HALF_STEP),
    ((2, 0, 0, 0, 0, 0, 0, 1), 3 * HALF_STEP),
])
def test_tap_error_counts_every_stage_up_to_the_tap(halves, moved):
    core = open_core()
    core.start_tap_reference()
    core.run_cycles(20)
    core.hold_tap_reference()
    core.set_controls(stage_halves=halves)
    core.run_cycles(10)
    assert core.peak_tap_error_s == pytest.approx(moved, abs=0.02e-12)


def test_tap_error_is_zero_until_a_reference_is_held():
    core = open_core()
    core.set_controls(stage_halves=(4,) * 8)
    core.run_cycles(10)
    assert core.peak_tap_error_s == 0.0


def test_tap_reference_needs_edges():
    params = ideal_params(band_step=BAND_STEP)
    core = Core(params, fref_hz=FREF)
    core.start_tap_reference()
    with pytest.raises(RuntimeError):
        core.hold_tap_reference()
