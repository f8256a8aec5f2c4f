# ------------------------------------------------------------------------------
# test_line.py   range, overlap and band move figures of the line bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "line.py"
spec = importlib.util.spec_from_file_location("line_bench", BENCH)
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)


def made_up_table(step=1.1, ratio=2.0):
    """Band b spans 1/(200 ps * step^b) at the top of the window to ratio times slower at the
    bottom, with 20% and 80% points on a straight line in delay."""
    table = {}
    for band in range(8):
        fast = 200e-12 * step ** band
        slow = fast * ratio
        table[band] = {0: slow, 20: slow + 0.2 * (fast - slow), 80: slow + 0.8 * (fast - slow), 100: fast}
    return table


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_range_and_overlap_known_answer():
    figures = line.range_figures(made_up_table())
    assert figures["fmax_ghz"] == pytest.approx(5.0, rel=1e-9)
    assert figures["fmin_ghz"] == pytest.approx(1 / (0.2 * 1.1 ** 7 * 2.0), rel=1e-9)
    # every adjacent pair: band b+1 spans [f/2.2, f/1.1] against band b [f/2, f]
    shared = 1 / 1.1 - 1 / 2.0
    narrower = 1 / 1.1 - 1 / 2.2
    assert figures["overlap_pct"] == pytest.approx(100 * shared / narrower, rel=1e-9)


def test_swapped_band_order_changes_the_ends():
    table = made_up_table()
    swapped = {band: table[7 - band] for band in range(8)}
    figures = line.range_figures(swapped)
    assert figures["fmax_ghz"] != pytest.approx(5.0, rel=1e-3)
    assert figures["fmin_ghz"] == pytest.approx(1 / (0.2 * 2.0), rel=1e-9)


def test_least_overlap_is_picked_in_both_orders():
    table = made_up_table()
    for gap_band in (1, 5):
        uneven = {band: dict(points) for band, points in table.items()}
        for point in uneven[gap_band + 1]:
            uneven[gap_band + 1][point] *= 1.3
        # the slowed band tops at f/1.43 against f/2 for the band above, and is the narrower
        top = 1 / (1.1 * 1.3)
        pair = 100 * (top - 1 / 2.0) / (top - top / 2.0)
        assert line.range_figures(uneven)["overlap_pct"] == pytest.approx(pair, rel=1e-9)


def test_band_move_at_the_slow_end():
    move = line.band_move_ps(made_up_table(step=1.08))
    assert move == pytest.approx(0.08 * 1e12 / 2.4e9 / 8, rel=1e-9)


# ------------------------------------------------------------------------------
# Gaps and bad input
# ------------------------------------------------------------------------------

def test_bands_with_a_gap_give_negative_overlap():
    figures = line.range_figures(made_up_table(step=2.5, ratio=2.0))
    assert figures["overlap_pct"] < 0
    # band b+1 tops at f/2.5, band b bottoms at f/2: gap of 0.1 f over the narrower span f/2.5
    assert figures["overlap_pct"] == pytest.approx(100 * (1 / 2.5 - 1 / 2.0) / (1 / 2.5 - 1 / 5.0), rel=1e-9)


@pytest.mark.parametrize("spoil", ["missing band", "missing point", "zero", "nan", "text", "upside down"])
def test_bad_tables_raise(spoil):
    table = made_up_table()
    if spoil == "missing band":
        del table[4]
    elif spoil == "missing point":
        del table[2][80]
    elif spoil == "zero":
        table[3][20] = 0.0
    elif spoil == "nan":
        table[6][100] = float("nan")
    elif spoil == "text":
        table[0][0] = "412p"
    else:
        table[5][0], table[5][100] = table[5][100], table[5][0]
    with pytest.raises(line.TableError):
        line.range_figures(table)


def test_header_without_supply_raises():
    with pytest.raises(line.spice.SimulationError):
        line.supply(".temp 25\n.param rscale=1\n")
    assert line.supply(".temp 25\n.param vdd=0.665\n") == pytest.approx(0.665)


def test_decks_hold_every_band_point_once():
    decks = line.decks()
    names = [name for points in decks.values() for name in points]
    assert len(names) == len(set(names)) == 8 * 4 + 2
    for band in range(8):
        for point in line.POINTS:
            assert any(points.get(f"b{band}p{point:03d}") == (band, point) for points in decks.values())
    # each deck waits for its slowest tap 8, so the fast points share a deck
    assert sorted({point for points in decks.values() for _, point in points.values()}) == [0, 20, 45, 55, 80, 100]
    assert {point for _, point in decks["v080"].values()} == {80, 100}


def test_deck_stops_once_every_tap_8_has_risen():
    text = line.body({"b0p000": (0, 0), "b7p100": (7, 100)}, 0.7)
    assert "stop when v(b0p000_t8) > 0.35 when v(b7p100_t8) > 0.35" in text
    assert ".tran 2e-12 2e-09 0 2e-12" in text


def test_operating_point_settles_by_transient_before_the_run():
    text = line.body({"b0p000": (0, 0)}, 0.7).splitlines()
    settle = text.index("optran 0 0 0 5e-12 5e-10 0")
    assert settle < text.index("run")


def test_kept_gates_start_at_the_band_bits():
    text = line.held_gates("b3p020", 3, 0.7)
    assert text.startswith(".ic ")
    levels = dict(item.split("=") for item in text.split()[1:])
    assert len(levels) == 8 * 7
    assert levels["v(xb3p020.g1_3)"] == "0.7" and levels["v(xb3p020.g8_1)"] == "0.7"
    assert levels["v(xb3p020.g1_4)"] == "0" and levels["v(xb3p020.g8_7)"] == "0"
    assert line.held_gates("b3p020", 3, 0.7) in line.body({"b3p020": (3, 20)}, 0.7)


@pytest.mark.parametrize("band", [-1, 8, 3.5])
def test_kept_gates_of_a_band_outside_the_line_raise(band):
    with pytest.raises(ValueError):
        line.held_gates("bad", band, 0.7)
