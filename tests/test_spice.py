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
