# ------------------------------------------------------------------------------
# test_header.py   hand-run header from the HOYDA corner variables
# ------------------------------------------------------------------------------

from hoyda import spice


def test_hand_header_takes_corner_supply_temperature_and_wires(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    for name, value in (("HOYDA_CORNER", "ss"), ("HOYDA_VDD", "0.7"), ("HOYDA_TEMP", "-40"), ("HOYDA_WSCALE", "2")):
        monkeypatch.setenv(name, value)
    head = spice.header()
    assert "7nm_SS.pm" in head
    assert ".temp -40.0" in head and ".param vdd=0.7" in head
    assert "rscale=1.2 cscale=1.2 wscale=2.0" in head


def test_hand_header_defaults_to_wires_as_drawn(monkeypatch):
    for name in ("SIGNOFF_HEADER", "HOYDA_CORNER", "HOYDA_VDD", "HOYDA_TEMP", "HOYDA_WSCALE"):
        monkeypatch.delenv(name, raising=False)
    assert "rscale=1.0 cscale=1.0 wscale=1.0" in spice.header()
