# ------------------------------------------------------------------------------
# test_line.py   figures of the line bench and the one-device table
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


line = load("line")
sensitivity = load("line_sensitivity")


def made_up_table(step=1.1, ratio=1.5):
    """Band b spans 200 ps * step^b at the top of the window to ratio times that at the
    bottom, straight in delay between the points."""
    table = {}
    for band in range(8):
        fast = 200e-12 * step ** band
        slow = fast * ratio
        table[band] = {point: slow + point / 100 * (fast - slow) for point in line.POINTS}
    return table


# ------------------------------------------------------------------------------
# Range and overlap
# ------------------------------------------------------------------------------

def test_range_and_overlap_known_answer():
    figures = line.range_figures(made_up_table(ratio=2.0))
    assert figures["fmax_ghz"] == pytest.approx(5.0, rel=1e-9)
    assert figures["fmin_ghz"] == pytest.approx(1 / (0.2 * 1.1 ** 7 * 2.0), rel=1e-9)
    # every adjacent pair: band b+1 spans [f/2.2, f/1.1] against band b [f/2, f]
    shared = 1 / 1.1 - 1 / 2.0
    narrower = 1 / 1.1 - 1 / 2.2
    assert figures["overlap_pct"] == pytest.approx(100 * shared / narrower, rel=1e-9)


def test_swapped_band_order_changes_the_ends():
    table = made_up_table(ratio=2.0)
    swapped = {band: table[7 - band] for band in range(8)}
    figures = line.range_figures(swapped)
    assert figures["fmax_ghz"] != pytest.approx(5.0, rel=1e-3)
    assert figures["fmin_ghz"] == pytest.approx(1 / (0.2 * 2.0), rel=1e-9)


def test_least_overlap_is_picked_in_both_orders():
    table = made_up_table(ratio=2.0)
    for gap_band in (1, 5):
        uneven = {band: dict(points) for band, points in table.items()}
        for point in uneven[gap_band + 1]:
            uneven[gap_band + 1][point] *= 1.3
        top = 1 / (1.1 * 1.3)
        pair = 100 * (top - 1 / 2.0) / (top - top / 2.0)
        assert line.range_figures(uneven)["overlap_pct"] == pytest.approx(pair, rel=1e-9)


def test_bands_with_a_gap_give_negative_overlap():
    figures = line.range_figures(made_up_table(step=2.5, ratio=2.0))
    assert figures["overlap_pct"] == pytest.approx(100 * (1 / 2.5 - 1 / 2.0) / (1 / 2.5 - 1 / 5.0), rel=1e-9)


def test_vctrl_ratio_is_the_widest_band():
    table = made_up_table(ratio=1.5)
    assert line.vctrl_ratio(table) == pytest.approx(1.5, rel=1e-9)
    for band in (0, 7):
        wide = {b: dict(points) for b, points in table.items()}
        wide[band][0] *= 1.2
        wide[band][50] = (wide[band][0] + wide[band][100]) / 2
        assert line.vctrl_ratio(wide) == pytest.approx(1.8, rel=1e-9)


# ------------------------------------------------------------------------------
# Lock points, gain and half moves
# ------------------------------------------------------------------------------

def test_search_picks_the_band_whose_mid_window_delay_is_nearest():
    table = made_up_table()
    # band 3 mid-window: 1.25 * 200 ps * 1.331 = 332.75 ps
    assert line.picked_band(table, 332e-12) == 3
    assert line.picked_band(table, 1e-12) == 0
    assert line.picked_band(table, 1e-6) == 7


def test_lock_point_known_answer_and_outside_the_window():
    table = made_up_table(step=1.0, ratio=1.5)
    # 300 ps at 0%, 200 ps at 100%, straight between
    assert line.lock_point(table, 0, 250e-12) == pytest.approx(50.0, rel=1e-9)
    assert line.lock_point(table, 0, 280e-12) == pytest.approx(20.0, rel=1e-9)
    assert line.lock_point(table, 0, 190e-12) == pytest.approx(110.0, rel=1e-9)
    assert line.lock_point(table, 0, 330e-12) == pytest.approx(-30.0, rel=1e-9)


def test_lock_gain_known_answer():
    table = made_up_table(step=1.0, ratio=1.5)
    # 100 ps over a 0.3 V window
    assert line.lock_gain(table, 0, 30.0, 0.3) == pytest.approx(100e-12 / 0.3, rel=1e-9)


def test_half_move_is_a_sixteenth_of_the_band_step():
    table = made_up_table(step=1.16, ratio=1.5)
    period = 1 / 2.4e9
    assert line.half_move_ps(table, period) == pytest.approx(0.16 * period / 16 * 1e12, rel=1e-9)


def test_half_move_takes_the_larger_side():
    table = made_up_table(step=1.1, ratio=1.5)
    period = 1 / 2.4e9
    band = line.picked_band(table, period)
    for other in (band - 1, band + 1):
        uneven = {b: dict(points) for b, points in table.items()}
        factor = 1.3 if other > band else 1 / 1.3
        for point in uneven[other]:
            uneven[other][point] = table[band][point] * factor
        assert line.half_move_ps(uneven, period) >= 0.3 / 1.3 * period / 16 * 1e12 * 0.999


def test_half_move_without_a_lock_raises():
    with pytest.raises(line.TableError):
        line.half_move_ps(made_up_table(), 1e-6)


def test_figures_name_both_rates():
    found = line.figures(made_up_table(step=1.12, ratio=1.5), 0.3)
    for name in ("lock_4g0_band", "lock_4g0_pct", "lock_2g4_band", "lock_2g4_pct", "half_move_4g0_ps",
                 "half_move_2g4_ps", "kline_ps_per_v", "vctrl_ratio", "fmin_ghz", "fmax_ghz", "overlap_pct"):
        assert name in found
    assert found["lock_4g0_band"] < found["lock_2g4_band"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("spoil", ["missing band", "missing point", "zero", "nan", "text", "upside down"])
def test_bad_tables_raise(spoil):
    table = made_up_table()
    if spoil == "missing band":
        del table[4]
    elif spoil == "missing point":
        del table[2][50]
    elif spoil == "zero":
        table[3][50] = 0.0
    elif spoil == "nan":
        table[6][100] = float("nan")
    elif spoil == "text":
        table[0][0] = "412p"
    else:
        table[5][0], table[5][100] = table[5][100], table[5][0]
    with pytest.raises(line.TableError):
        line.range_figures(table)
    with pytest.raises(line.TableError):
        line.figures(table, 0.3)


def test_header_without_supply_raises():
    with pytest.raises(line.spice.SimulationError):
        line.supply(".temp 25\n.param rscale=1\n")
    assert line.supply(".temp 25\n.param vdd=0.665\n") == pytest.approx(0.665)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_stops_once_tap_8_has_risen():
    text = line.body(7, 100, 0.7, 2e-12)
    assert "stop when v(t8) > 0.35" in text
    assert ".tran 2e-12 2e-09 0 2e-12" in text
    assert text.count("delay_line") == 1


def test_line_takes_its_band_and_a_supply_not_named_vdd():
    text = line.instance(3, 50)
    row = next(item for item in text if item.startswith("Xline ")).split()
    assert row[-1] == "delay_line" and len(row) == 2 + 10 + 112 + 3
    assert row[11:14] == ["vc", line.SUPPLY, "0"]
    bits = row[14:126]
    assert bits.count(line.SUPPLY) == 8 * 6 and "vdd" not in row
    assert bits[:7] == [line.SUPPLY] * 6 + ["0"]


def test_step_follows_the_expected_delay(monkeypatch):
    for band in range(7):
        assert line.expected_delay(band + 1, 50) > line.expected_delay(band, 50)
    assert line.expected_delay(0, 0) > line.expected_delay(0, 50) > line.expected_delay(0, 100)
    decks = []

    def run_stepped(name, body_at, steps):
        decks.append(body_at(steps[0]))
        return "delay = 3e-10", steps[0]

    monkeypatch.setattr(line.spice, "run_stepped", run_stepped)
    delay, step = line.simulate(0, 100, 0.7, scale=0.5)
    assert delay == pytest.approx(3e-10)
    assert step == pytest.approx(0.5 * line.STEP_SHARE * line.expected_delay(0, 100))
    assert f".tran {step:.3g} " in decks[0]
    assert line.simulate(7, 0, 0.7)[1] == line.STEP_LIMIT


def test_a_failed_deck_fails_the_bench(monkeypatch):
    def fail(*arguments, **keywords):
        raise line.spice.SimulationError("line_b0p000.sp failed: Timestep too small")
    monkeypatch.setattr(line.spice, "run_stepped", fail)
    monkeypatch.setattr(line.spice, "header", lambda: ".param vdd=0.7\n")
    monkeypatch.setattr(line.sys, "argv", ["line.py"])
    assert line.main() == 1


# ------------------------------------------------------------------------------
# One-device table
# ------------------------------------------------------------------------------

CELL = """.subckt cell a b vdd vss
Npf1 b a vdd vdd pmos_lvt l=20n nfin=1   $ pull-up line
Npf2 b a vdd vdd pmos_lvt l=20n nfin=1
Nnf1 b a vss vss nmos_lvt l=20n nfin=1   $ pull-down
.ends cell"""


def test_groups_gather_parallel_lines():
    assert sensitivity.groups(CELL) == {"Npf": ["Npf1", "Npf2"], "Nnf": ["Nnf1"]}


def test_offset_lands_on_one_device_ahead_of_its_comment():
    text = sensitivity.offset_copy(CELL, "cell", "cell_x", "Npf2")
    assert ".subckt cell_x a b vdd vss" in text and ".ends cell_x" in text
    assert "Npf2 b a vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0.01" in text
    assert text.count("delvtrand") == 1
    with pytest.raises(sensitivity.spice.SimulationError):
        sensitivity.offset_copy(CELL, "cell", "cell_x", "Npf9")


def test_edge_sigma_weights_each_shift_by_its_count():
    rows = [{"device": "a", "count": 16, "rise": 0.05, "fall": 0.0},
            {"device": "b", "count": 4, "rise": -0.2, "fall": 0.1}]
    assert sensitivity.edge_sigma(rows, "rise") == pytest.approx(math.sqrt(16 * 0.05 ** 2 + 4 * 0.04), rel=1e-9)
    assert sensitivity.edge_sigma(rows, "fall") == pytest.approx(0.2, rel=1e-9)
    rows[1]["fall"] = float("nan")
    with pytest.raises(ValueError):
        sensitivity.edge_sigma(rows, "fall")
