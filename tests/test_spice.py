# ------------------------------------------------------------------------------
# test_spice.py   mismatch insertion and log reading
# ------------------------------------------------------------------------------

import sys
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


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

DECK = """probe bench: a title line
* banner
.param fref  = 4e9      $ reference clock
.param step  = 2e-12
.param period = {1/fref}
vclock a 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
.tran {step} 1n
.end
"""


@pytest.fixture
def decks(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    (tmp_path / "probe.sp").write_text(DECK)
    return tmp_path


def test_deck_sets_each_named_value_and_keeps_the_rest(decks):
    lines = spice.deck("probe", fref=2.4e9, step="{1e-12}").splitlines()
    assert lines[0] == "* banner"
    assert ".param fref  = 2400000000      $ reference clock" in lines
    assert ".param step  = {1e-12}" in lines
    assert ".param period = {1/fref}" in lines
    assert not any(line.strip().lower() == ".end" or "title" in line for line in lines)


def test_deck_at_its_defaults_is_the_file_without_title_and_end(decks):
    assert spice.deck("probe") == "\n".join(DECK.splitlines()[1:-1])


def test_deck_names_ignore_case_as_ngspice_does(decks):
    assert ".param fref  = 1000000000 " in spice.deck("probe", FREF=1e9)


@pytest.mark.parametrize("values", [{"fclk": 1e9}, {"fref": 1e9, "FRef": 2e9}, {"vdd": 0.7}])
def test_deck_fails_on_an_unknown_name_or_one_given_twice(decks, values):
    with pytest.raises(spice.SimulationError):
        spice.deck("probe", **values)


def test_deck_fails_on_a_name_set_on_two_lines(decks):
    (decks / "probe.sp").write_text(DECK.replace(".tran", ".param step = 1e-12\n.tran"))
    with pytest.raises(spice.SimulationError, match="more than one line"):
        spice.deck("probe", step=3e-12)


@pytest.mark.parametrize("text", [None, DECK.replace(".end\n", ""), ""])
def test_deck_fails_when_missing_or_without_end(decks, text):
    if text is None:
        (decks / "probe.sp").unlink()
    else:
        (decks / "probe.sp").write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.deck("probe")


def test_parameters_are_the_plain_number_defaults(decks):
    assert spice.parameters("probe") == {"fref": 4e9, "step": 2e-12}


# the parameters that each bench script sets in its deck
BENCH_SETTINGS = {
    "divider":       {"fref": 2.4e9, "step": 1.25e-12},
    "pump_sweep":    {"fref": 4e9, "step": 1e-12},
    "pump_detector": {"fref": 4e9, "step": 5e-13},
    "pump_rate":     {"fref": 2.4e9, "step": 1e-12},
    "pump_balance":  {"fref": 4e9, "step": 1e-12},
    "interp":        {"step": 1e-12, "tstop": "1.73962e-08"},
    "dcc":           {"fref": 2.4e9, "duty": 40, "step": 1e-12},
}


@pytest.mark.parametrize("name", sorted(BENCH_SETTINGS))
def test_bench_decks_have_a_title_banner_and_end_and_take_their_settings(name):
    lines = (spice.DECKS / f"{name}.sp").read_text().splitlines()
    assert lines[0].strip() and lines[0][0] not in "*."
    assert lines[1].startswith("* ----") and lines[2].startswith(f"* {name}.sp ")
    assert lines[-1] == ".end"
    body = spice.deck(name, **BENCH_SETTINGS[name])
    assert "{vdd}" in body and "run_complete" in body


def test_band_bits_thermometer_per_stage():
    bits = spice.band_bits([1, 0, 0, 0, 0, 0, 0, 14])
    assert len(bits) == 112
    assert bits[:2] == [True, False]
    assert not any(bits[14:98])
    assert all(bits[98:])


def test_band_halves_and_ports_agree():
    assert spice.band_bits(spice.band_halves(3)).count(True) == 8 * 6
    assert spice.band_ports()[14] == "h2_1"
    with pytest.raises(ValueError):
        spice.band_bits([15] * 8)
    with pytest.raises(ValueError):
        spice.band_halves(8)


def test_transient_closes_a_deck_with_its_measures_and_vectors():
    lines = spice.transient("x.dat", "v(a) v(b)", 2e-9, 1e-12, ["meas tran q avg v(a)"], shunt="1e9")
    assert lines[0] == ".options method=trap klu rshunt=1e9"
    assert lines[1] == ".tran 1.0000e-12 2.000000e-09 0 1.0000e-12"
    assert lines.index("meas tran q avg v(a)") == lines.index("run") + 1
    assert "wrdata x.dat v(a) v(b)" in lines and lines[-2:] == ["echo run_complete", ".endc"]


def test_thread_minutes_count_only_the_threads_own_runs(tmp_path):
    busy = [sys.executable, "-c", "sum(range(20_000_000))"]

    def one(command):
        before = spice.thread_minutes()
        code, _ = spice._counted(command, tmp_path, 1)
        return code, spice.thread_minutes() - before

    with ThreadPoolExecutor(2) as pool:
        (busy_code, busy_minutes), (idle_code, idle_minutes) = pool.map(one, [busy, ["true"]])
    assert busy_code == 0 and idle_code == 0
    assert busy_minutes > 0.1 / 60 and idle_minutes < 0.05 / 60


def test_a_run_over_its_minutes_gives_no_code(tmp_path):
    code, _ = spice._counted(["sleep", "5"], tmp_path, 0.002)
    assert code is None
