# ------------------------------------------------------------------------------
# test_spice.py   mismatch insertion and log reading
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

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


def test_two_threads_run_side_by_side_in_one_fresh_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice, "cells", lambda: "")
    body = "\n".join(["vin a 0 0.7", "r1 a b 1k", "r2 b 0 {name}k", ".op", ".control", "run",
                      "print v(b)", "echo run_complete", ".endc"])

    def one(name):
        log = spice.run(name, body.replace("{name}", name[-1]), folder=tmp_path)
        return spice.measured(log, "v(b)")

    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(one, ["divide_1", "divide_3"]))
    assert found == pytest.approx([0.35, 0.525], rel=1e-6)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["divide_1", "divide_3"]


def test_process_minutes_adds_own_and_children_time(monkeypatch):
    class Usage:
        def __init__(self, user, system):
            self.ru_utime, self.ru_stime = user, system

    times = {spice.resource.RUSAGE_SELF: Usage(30.0, 6.0), spice.resource.RUSAGE_CHILDREN: Usage(84.0, 0.0)}
    monkeypatch.setattr(spice.resource, "getrusage", lambda who: times[who])
    assert spice.process_minutes() == pytest.approx(2.0)
    assert spice.core_minutes() == pytest.approx(1.4)
