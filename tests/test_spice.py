# ------------------------------------------------------------------------------
# test_spice.py   mismatch insertion and log reading
# ------------------------------------------------------------------------------

import pytest

from hoyda import spice


def test_offset_goes_ahead_of_an_inline_comment():
    line = "Nn1 out in vss vss nmos_lvt l=20n nfin=2    $ matches the p side"
    text = spice.with_mismatch(line)
    assert text.index("delvtrand") < text.index("$")
    assert text.endswith("$ matches the p side")


def test_offset_on_a_bare_device_and_not_on_passives():
    text = spice.with_mismatch("Np1 a b c d pmos_slvt l=20n nfin=1\nC1 a vss 1f\nR1 a b 1k\n")
    lines = text.splitlines()
    assert "delvtrand" in lines[0] and "delvtrand" not in lines[1] + lines[2]


def test_every_device_gets_one_offset():
    text = spice.with_mismatch("Na a b c d nmos_lvt nfin=1 ; note\nNb a b c d pmos_lvt nfin=1\n")
    assert text.count("delvtrand") == 2


def test_measured_reads_the_last_value():
    assert spice.measured("x = 1\nx = 2.5\n", "x") == 2.5


@pytest.mark.parametrize("log", ["", "x = nan?\n", "y = 1\n"])
def test_measured_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(spice.SimulationError):
        spice.measured(log, "x")


def test_bench_seed_comes_before_and_replaces_the_header_seed():
    head = ".include models.pm\n.option seed=1 reltol=1e-4\n.temp 25\n"
    deck = spice.deck_text("t", ".tran 1p 1n", head, "Nn1 a b c d nmos_lvt nfin=1\n", seed=5)
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert options[0] == ".option seed=5"
    assert all("seed=1" not in line for line in options)
    assert "reltol=1e-4" in deck and "delvtrand" in deck


def test_no_seed_leaves_header_and_devices_alone():
    head = ".option seed=1\n"
    deck = spice.deck_text("t", "", head, "Nn1 a b c d nmos_lvt nfin=1\n")
    assert ".option seed=1" in deck and "delvtrand" not in deck
