# ------------------------------------------------------------------------------
# test_margins.py   wire-load margin record on known runs
# ------------------------------------------------------------------------------

import pytest

from hoyda import margins

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss"

[[spec]]
name   = "static_error"
figure = "loop.static_error_ps"
max    = 4
unit   = "ps"
about  = "static phase error (transistors, schematic)"
at     = {fref_ghz = [2.4, 4.0]}

[[spec]]
name    = "static_error_wires"
figure  = "loop.static_error_ps"
max     = 4
stretch = true
at      = {fref_ghz = [2.4, 4.0], wscale = 2.0}

[[spec]]
name   = "duty_low"
figure = "dcc.duty_min_pct"
min    = 48
unit   = "%"
about  = "corrected duty, least (transistors, schematic)"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 3
unit    = "mW"
at      = {fref_ghz = 4.0}
corners = ["tt"]

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]

[[spec]]
name   = "spacing"
figure = "spacing.step_error_ps"
max    = 7
"""

BENCHES = """
include = "limits.toml"
[[bench]]
name = "loop"
[[bench]]
name = "dcc"
[[bench]]
name       = "logic"
no_corners = "RTL only"
"""


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "top.toml").write_text(BENCHES)
    return margins.read_config(tmp_path / "top.toml", tmp_path)


def write_run(folder, bench, corner, load, values=None, log="", code=0, seconds="60.0 0.0"):
    """One run as make wire-margins leaves it; values None leaves no values.csv."""
    name = margins.run_name(bench, corner, load)
    (folder / f"{name}.log").write_text(log)
    (folder / f"{name}.rc").write_text(f"{code}\n")
    (folder / f"{name}.time").write_text(seconds + "\n")
    if values is not None:
        spec = folder / name / "spec"
        spec.mkdir(parents=True)
        lines = [f"{row},{where},{value},,schematic" for row, where, value in values]
        lines.insert(0, "row,where,value,unit,netlist")
        (spec / "values.csv").write_text("\n".join(lines) + "\n")


def loop_values(corner, load, errors=(1.5, 0.5), power="1.3"):
    places = [f"{corner} fref_ghz=2.4 wscale={load}.0", f"{corner} fref_ghz=4.0 wscale={load}.0"]
    values = [("static_error", place, error) for place, error in zip(places, errors)]
    return values + [("power", places[1], power)]


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def test_max_row_margin_is_limit_minus_figure():
    assert margins.margin("1.5", maximum=4) == pytest.approx(2.5)
    assert margins.margin(5.5, maximum=4) == pytest.approx(-1.5)


def test_min_row_margin_is_figure_minus_limit():
    assert margins.margin("48.891", minimum=48) == pytest.approx(0.891)
    assert margins.margin(46.5, minimum=48) == pytest.approx(-1.5)


def test_row_with_both_limits_takes_the_nearer():
    assert margins.margin(51.5, minimum=48, maximum=52) == pytest.approx(0.5)
    assert margins.margin(48.25, minimum=48, maximum=52) == pytest.approx(0.25)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_a_max_row_is_the_largest(config, values):
    row = next(row for row in config.rows if row.name == "static_error")
    assert margins.worst(values, row) == (3.0, pytest.approx(1.0))


@pytest.mark.parametrize("values", [[49.0, 50.5], [50.5, 49.0]])
def test_worst_of_a_min_row_is_the_smallest(config, values):
    row = next(row for row in config.rows if row.name == "duty_low")
    assert margins.worst(values, row) == (49.0, pytest.approx(1.0))


@pytest.mark.parametrize("text", ["abc", "nan", "inf", "", None, "4,2"])
def test_garbled_figure_fails(text):
    with pytest.raises(margins.MarginError):
        margins.margin(text, maximum=4)


def test_margin_without_limit_fails():
    with pytest.raises(margins.MarginError):
        margins.margin(1.0)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_binding_rows_and_benches(config):
    assert [row.name for row in config.rows] == ["static_error", "duty_low", "power", "logic_bench", "spacing"]
    assert margins.wired_benches(config) == ["loop", "dcc"]
    row = config.rows[0]
    assert row.at == (("fref_ghz", (2.4, 4.0)),)
    assert row.points(["tt", "ss"]) == [("tt", (("fref_ghz", 2.4),)), ("tt", (("fref_ghz", 4.0),)),
                                        ("ss", (("fref_ghz", 2.4),)), ("ss", (("fref_ghz", 4.0),))]
    assert config.rows[2].points(["tt", "ss"]) == [("tt", (("fref_ghz", 4.0),))]
    assert row.source == "transistors, schematic"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_config(tmp_path / "absent.toml")


# ------------------------------------------------------------------------------
# Values left by a run
# ------------------------------------------------------------------------------

def test_values_are_read_by_row_and_place(tmp_path):
    write_run(tmp_path, "loop", "ss", 2, loop_values("ss", 2))
    found = margins.read_values(tmp_path / "loop_ss_w2" / "spec" / "values.csv", 2)
    assert found[("static_error", "ss", (("fref_ghz", 2.4),))] == [1.5]
    assert found[("power", "ss", (("fref_ghz", 4.0),))] == [1.3]


def test_values_from_the_other_wire_load_fail(tmp_path):
    write_run(tmp_path, "loop", "tt", 1, loop_values("tt", 1))
    with pytest.raises(margins.MarginError, match="wscale"):
        margins.read_values(tmp_path / "loop_tt_w1" / "spec" / "values.csv", 2)


@pytest.mark.parametrize("where", ["", "fref_ghz=2.4", "tt fref_ghz"])
def test_garbled_place_fails(where):
    with pytest.raises(margins.MarginError):
        margins.parse_where(where)


def test_garbled_value_in_a_run_fails(tmp_path):
    write_run(tmp_path, "loop", "tt", 1, loop_values("tt", 1, errors=("1.5", "lots")))
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "loop_tt_w1" / "spec" / "values.csv", 1)
    run = margins.read_run(tmp_path, "loop", "tt", 1)
    assert run.broken and "lots" in run.fault


def test_minutes_from_gnu_time(tmp_path):
    write_run(tmp_path, "dcc", "tt", 1, [], seconds="Command exited with non-zero status 1\n600.0 60.0", code=1)
    run = margins.read_run(tmp_path, "dcc", "tt", 1)
    assert run.exit == 1 and run.minutes == pytest.approx(11.0)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(config, folder, monkeypatch, benches=("loop",), corners=("tt",)):
    monkeypatch.setattr(margins, "commit_of", lambda root: "abc1234")
    out = folder / "record.rst"
    whole = margins.record(config, folder, list(benches), list(corners), "8", out)
    return whole, out.read_text()


def table_line(text, *starts):
    return next(line.split() for line in text.split("\n") if line.split()[:len(starts)] == list(starts))


def test_margins_and_move_recorded(config, tmp_path, monkeypatch):
    write_run(tmp_path, "loop", "tt", 1, loop_values("tt", 1, errors=(1.5, 0.5), power="1.3"))
    write_run(tmp_path, "loop", "tt", 2, loop_values("tt", 2, errors=(3.0, 0.5), power="1.4"))
    whole, text = record(config, tmp_path, monkeypatch)
    assert whole
    assert table_line(text, "static_error", "tt", "fref_ghz=2.4")[3:] == ["1.5", "2.5", "3", "1", "-1.5"]
    assert table_line(text, "power", "tt") == ["power", "tt", "fref_ghz=4", "1.3", "1.7", "1.4", "1.6", "-0.1"]
    assert "commit abc1234" in text and "Every figure appeared." in text
    assert "logic_bench" in text and "spacing" in text


def test_missing_figure_is_printed_as_failed(config, tmp_path, monkeypatch):
    write_run(tmp_path, "loop", "tt", 1, loop_values("tt", 1))
    log = "row static_error, not measured: 1 of 2 runs gave no value: at tt fref_ghz=2.4 wscale=2.0, lock lost\n"
    kept = [row for row in loop_values("tt", 2) if row[0] != "static_error"]
    write_run(tmp_path, "loop", "tt", 2, kept, log=log, code=1)
    whole, text = record(config, tmp_path, monkeypatch)
    assert whole
    assert table_line(text, "static_error", "tt", "fref_ghz=4") == ["static_error", "tt", "fref_ghz=4", "0.5", "3.5",
                                                                   "failed", "failed", "figure", "lost"]
    assert table_line(text, "static_error", "tt", "fref_ghz=2.4", "2")[4:8] == ["1", "of", "2", "runs"]
    assert "no value: at tt fref_ghz=2.4 wscale=2.0, lock lost" in " ".join(text.split())


def test_run_without_values_is_printed_as_failed(config, tmp_path, monkeypatch):
    write_run(tmp_path, "dcc", "tt", 1, [("duty_low", "tt wscale=1.0", "48.9")])
    log = "dcc: the finder fired out of turn\nSIGNOFF ERROR: broken\n"
    write_run(tmp_path, "dcc", "tt", 2, None, log=log, code=2)
    whole, text = record(config, tmp_path, monkeypatch, benches=("dcc",))
    assert whole
    assert table_line(text, "duty_low", "tt", "corner")[3:] == ["48.9", "0.9", "failed", "failed", "figure", "lost"]
    assert "exited 2 and left no values.csv: SIGNOFF ERROR: broken" in " ".join(text.split())


def test_missing_run_or_garbled_values_fail_the_record(config, tmp_path, monkeypatch):
    write_run(tmp_path, "loop", "tt", 1, loop_values("tt", 1))
    whole, text = record(config, tmp_path, monkeypatch)
    assert not whole and "not run" in text
    write_run(tmp_path, "loop", "tt", 2, loop_values("tt", 2, errors=("1.0", "garbled")))
    whole, text = record(config, tmp_path, monkeypatch)
    assert not whole and "garbled" in text


def test_unknown_bench_or_corner_fails(config, tmp_path, monkeypatch):
    with pytest.raises(margins.MarginError):
        record(config, tmp_path, monkeypatch, benches=("logic",))
    with pytest.raises(margins.MarginError):
        record(config, tmp_path, monkeypatch, corners=("sf",))
    with pytest.raises(margins.MarginError):
        record(config, tmp_path, monkeypatch, benches=())


def test_run_output_is_escaped_for_a_table():
    assert margins.escaped("no *value*  for\nname_ | in `log`") == r"no \*value\* for name\_ \| in \`log\`"


def test_log_paths_are_left_out_of_a_reason():
    assert margins.escaped("exited with 1: no edge; see build/x/command.log") == "exited with 1: no edge"
