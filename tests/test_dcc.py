# ------------------------------------------------------------------------------
# test_dcc.py   duty measurement of the dcc bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hoyda import waves

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dcc.py"
spec = importlib.util.spec_from_file_location("dcc_bench", BENCH)
dcc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcc)

VDD = 0.7
PERIOD = 250e-12


def square(time, start, high, period=PERIOD, edge=20e-12):
    """Rail-to-rail clock with linear edges, crossing VDD/2 at start + k*period going up and
    high later going down."""
    points, levels = [0.0], [0.0]
    for rise in np.arange(start, time[-1] + period, period):
        for middle, before, after in ((rise, 0.0, VDD), (rise + high, VDD, 0.0)):
            points += [middle - edge / 2, middle + edge / 2]
            levels += [before, after]
    return np.interp(time, points, levels)


def synthetic(rclk_duty, input_duty=0.4, enable=0.8e-9, delay=110e-12, stop=4e-9):
    time = np.arange(0, stop, 0.25e-12)
    return {
        "time": time,
        "v(fin)": square(time, 0.1e-9, input_duty * PERIOD),
        "v(en)": np.where(time > enable, VDD, 0.0),
        "v(rclk)": square(time, 0.1e-9 + delay, rclk_duty * PERIOD),
    }


# ------------------------------------------------------------------------------
# Duty of a known waveform
# ------------------------------------------------------------------------------

def test_known_duty_is_measured_in_percent():
    duties = dcc.cycle_duties(synthetic(0.45), VDD)
    assert np.allclose(duties, 45.0, atol=0.05)


def test_rclk_low_phase_is_not_taken_for_the_high_phase():
    duties = dcc.cycle_duties(synthetic(0.30), VDD)
    assert np.allclose(duties, 30.0, atol=0.05)


def test_cycles_before_the_third_input_edge_are_skipped():
    data = synthetic(0.45)
    early = data["time"] < 1.5e-9
    data["v(rclk)"] = np.where(early, square(data["time"], 0.21e-9, 0.6 * PERIOD), data["v(rclk)"])
    start = dcc.first_measured_edge(data["time"], data["v(fin)"], data["v(en)"], VDD / 2)
    assert start == pytest.approx(0.1e-9 + 5 * PERIOD, abs=1e-12)
    assert np.allclose(dcc.cycle_duties(data, VDD), 45.0, atol=0.05)


def test_a_stopped_rclk_fails():
    data = synthetic(0.45)
    data["v(rclk)"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveformError):
        dcc.cycle_duties(data, VDD)


# ------------------------------------------------------------------------------
# Worst of the runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_extremes_come_from_every_run_in_either_order(order):
    runs = [np.array([49.2, 50.9]), np.array([48.7, 50.1])]
    results = {k: runs[k] for k in order}
    assert dcc.duty_extremes(results) == (48.7, 50.9)


def test_extremes_of_no_cycles_fail():
    with pytest.raises(waves.WaveformError):
        dcc.duty_extremes({(1, 50): np.array([])})


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(waves.WaveformError):
        dcc.read_run(tmp_path / "absent.dat")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(fin) v(en) v(rclk)\n0 0 0 0\n1e-12 0.7 nan? 0\n")
    with pytest.raises(waves.WaveformError):
        dcc.read_run(path)


def test_waveform_file_without_rclk_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(fin) v(en)\n0 0 0\n1e-12 0.7 0\n")
    with pytest.raises(waves.WaveformError):
        dcc.read_run(path)


# ------------------------------------------------------------------------------
# Edges of each finder
# ------------------------------------------------------------------------------

def clock_from_edges(time, rises, falls, edge=20e-12):
    marks = sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls])
    points, levels = [0.0], [0.0]
    for middle, before, after in marks:
        points += [middle - edge / 2, middle + edge / 2]
        levels += [before, after]
    return np.interp(time, points, levels)


def pulses(time, starts, width=50e-12):
    return clock_from_edges(time, starts, [start + width for start in starts])


def finder_run(rise_shift=(0.0, 0.0), fall_shift=(0.0, 0.0), cycles=10):
    """rclk made by four finders: rising edges alternate odd and even, and so do falling edges.
    Each fire pulse rises 35 ps before its rclk edge, and each finder's edges move by its shift."""
    time = np.arange(0, 4e-9, 0.25e-12)
    index = np.arange(cycles)
    rises = 1.0e-9 + PERIOD * index + np.where(index % 2 == 0, rise_shift[0], rise_shift[1])
    falls = 1.0e-9 + PERIOD * index + PERIOD / 2 + np.where(index % 2 == 0, fall_shift[0], fall_shift[1])
    nominal = 1.0e-9 + PERIOD * index
    return {
        "time": time,
        "v(rclk)": clock_from_edges(time, rises, falls),
        "v(xdcc.rise_odd)": pulses(time, nominal[0::2] - 35e-12),
        "v(xdcc.rise_even)": pulses(time, nominal[1::2] - 35e-12),
        "v(xdcc.fall_odd)": pulses(time, nominal[0::2] + PERIOD / 2 - 35e-12),
        "v(xdcc.fall_even)": pulses(time, nominal[1::2] + PERIOD / 2 - 35e-12),
    }


def test_each_rclk_edge_goes_to_the_finder_that_fired_before_it():
    edges = dcc.finder_edges(finder_run(), VDD, 0.9e-9, PERIOD)
    assert edges["rise_odd"][0] == pytest.approx(1.0e-9, abs=0.1e-12)
    assert edges["rise_even"][0] == pytest.approx(1.0e-9 + PERIOD, abs=0.1e-12)
    assert edges["fall_odd"][0] == pytest.approx(1.0e-9 + PERIOD / 2, abs=0.1e-12)
    assert edges["fall_even"][0] == pytest.approx(1.0e-9 + 1.5 * PERIOD, abs=0.1e-12)
    assert all(len(times) == 5 for times in edges.values())


def test_finder_shifts_keep_sign_and_finder():
    shifted = finder_run(rise_shift=(2e-12, -1e-12), fall_shift=(0.5e-12, -3e-12))
    shifts = dcc.finder_shifts(shifted, finder_run(), VDD, 0.9e-9, PERIOD)
    assert shifts["rise_odd"] == pytest.approx(2e-12, abs=0.02e-12)
    assert shifts["rise_even"] == pytest.approx(-1e-12, abs=0.02e-12)
    assert shifts["fall_odd"] == pytest.approx(0.5e-12, abs=0.02e-12)
    assert shifts["fall_even"] == pytest.approx(-3e-12, abs=0.02e-12)


def test_a_run_without_fire_pulses_fails():
    data = finder_run()
    del data["v(xdcc.fall_even)"]
    with pytest.raises(waves.WaveformError):
        dcc.finder_edges(data, VDD, 0.9e-9, PERIOD)


def test_an_rclk_edge_far_from_any_fire_pulse_fails():
    data = finder_run()
    data["v(xdcc.rise_even)"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveformError):
        dcc.finder_edges(data, VDD, 0.9e-9, PERIOD)


def test_an_edge_without_a_partner_in_the_reference_fails():
    with pytest.raises(waves.WaveformError):
        dcc.finder_shifts(finder_run(rise_shift=(60e-12, 0.0)), finder_run(), VDD, 0.9e-9, PERIOD)


# ------------------------------------------------------------------------------
# One-device offsets
# ------------------------------------------------------------------------------

NETLIST = """
.subckt leaf a b vdd vss
Nunit1   a   b   vss  vss  nmos_lvt  l=20n nfin=2     $ first unit
Nunit2   a   b   vss  vss  nmos_lvt  l=20n nfin=2     $ second unit
Ntop     a   b   mid  vss  nmos_lvt  l=20n nfin=2     $ stacked
Nbottom  mid b   vss  vss  nmos_lvt  l=20n nfin=2     $ stacked
Rload    vdd a   10k
.ends leaf
.subckt parent in out vdd vss
Nself    out in  vss  vss  pmos_lvt  l=20n nfin=1
Xleaf    out in  vdd  vss  leaf
.ends parent
"""


def test_like_devices_group_and_a_stack_does_not():
    groups = dcc.device_groups(dcc.subcircuits(NETLIST), "parent")
    names = sorted(tuple(devices) for _, _, devices in groups)
    assert names == [("Nbottom",), ("Nself",), ("Ntop",), ("Nunit1", "Nunit2")]
    assert [path for path, _, devices in groups if devices == ["Ntop"]] == [("Xleaf",)]


def test_offset_lands_on_the_named_devices_ahead_of_the_comment():
    text = dcc.offset_devices(dcc.subcircuits(NETLIST)["leaf"], ["Nunit2"], 0.01)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}
    assert "delvtrand=0.01" in lines["Nunit2"]
    assert lines["Nunit2"].index("delvtrand") < lines["Nunit2"].index("$")
    assert "delvtrand" not in lines["Nunit1"] + lines["Ntop"]


def test_offset_on_an_unknown_device_fails():
    with pytest.raises(ValueError):
        dcc.offset_devices(dcc.subcircuits(NETLIST)["leaf"], ["Nabsent"], 0.01)


def test_probe_copies_rename_the_path_and_offset_only_the_copy():
    subckts = dcc.subcircuits(NETLIST)
    text, top = dcc.probe_copies(subckts, "parent", ("Xleaf",), ["Ntop"], 0.01, "p")
    assert top == "parent_p0"
    copies = dcc.subcircuits(text)
    assert set(copies) == {"parent_p0", "leaf_p1"}
    assert "leaf_p1" in copies["parent_p0"].split("Xleaf")[1].splitlines()[0]
    assert copies["leaf_p1"].count("delvtrand") == 1
    assert "delvtrand" not in subckts["leaf"]


def test_probe_copies_of_a_missing_instance_fail():
    with pytest.raises(KeyError):
        dcc.probe_copies(dcc.subcircuits(NETLIST), "parent", ("Xabsent",), ["Ntop"], 0.01, "p")


def test_sensitivity_deck_puts_the_instances_on_the_copies():
    body = dcc.on_copies(dcc.spice.deck("dcc"), ".subckt dcc_asmd_s1_0 a\n.ends", "dcc_asmd_s1_0", "inbuf")
    instances = {line.split()[0]: line.split()[-1] for line in body.splitlines() if line[:1] == "x"}
    assert instances == {"xinbuf": "inbuf", "xdcc": "dcc_asmd_s1_0"}
    assert body.endswith(".subckt dcc_asmd_s1_0 a\n.ends")


def test_sensitivity_deck_without_the_instance_fails():
    with pytest.raises(ValueError):
        dcc.on_copies("xother a b inbuf\n", "", "dcc_asmd_s1_0", "inbuf")


def test_run_length_covers_the_skipped_and_measured_cycles():
    # en, three skipped input edges, four measured cycles and a tail of more than a period
    assert dcc.RUN_CYCLES - dcc.ENABLE_CYCLES - dcc.SKIP_EDGES - dcc.MIN_CYCLES > 1


# ------------------------------------------------------------------------------
# Restart runs
# ------------------------------------------------------------------------------

def restarted(rclk_period, judged=6e-9, stop=12e-9, duty=0.5):
    """rclk at the input period before judged and at rclk_period from there on."""
    time = np.arange(0, stop, 0.25e-12)
    before = square(time, 0.1e-9, duty * PERIOD)
    after = square(time, judged + 0.05e-9, duty * rclk_period, rclk_period)
    return {"time": time, "v(rclk)": np.where(time < judged, before, after)}


def test_a_restart_at_the_input_rate_reads_a_small_error():
    figures = dcc.restart_figures(restarted(PERIOD), VDD, 6e-9, PERIOD)
    assert figures["period_error_ps"] < 0.01
    assert figures["duty_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["cycles"] >= 20


def test_a_restart_at_half_the_rate_reads_the_period_and_duty_it_made():
    figures = dcc.restart_figures(restarted(2 * PERIOD, duty=0.25), VDD, 6e-9, PERIOD)
    assert figures["period_error_ps"] == pytest.approx(250.0, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(25.0, abs=0.05)


def test_cycles_before_the_judged_time_do_not_count():
    data = restarted(PERIOD, judged=6e-9)
    data["v(rclk)"] = np.where(data["time"] < 3e-9, 0.0, data["v(rclk)"])
    figures = dcc.restart_figures(data, VDD, 6e-9, PERIOD)
    assert figures["period_error_ps"] < 0.01


def test_a_restart_with_too_few_cycles_fails():
    data = restarted(PERIOD)
    data["v(rclk)"] = np.where(data["time"] > 7e-9, 0.0, data["v(rclk)"])
    with pytest.raises(waves.WaveformError):
        dcc.restart_figures(data, VDD, 6e-9, PERIOD)


@pytest.mark.parametrize("mode", ["stop_high", "stop_low"])
def test_a_stop_holds_the_level_it_names_and_returns_in_phase(mode):
    values, judged, tstop = dcc.restart_timing(mode, 4e9)
    high = 0.4 * PERIOD
    within = values["stop_at"] % PERIOD
    assert (within < high) == (mode == "stop_high")
    assert values["held"] == int(mode == "stop_high")
    assert values["stop_len"] / PERIOD == pytest.approx(round(values["stop_len"] / PERIOD))
    assert values["stop_len"] == pytest.approx(20e-9)
    assert judged == pytest.approx(values["stop_at"] + values["stop_len"] + 2e-9)
    assert tstop == pytest.approx(judged + 4e-9)


def test_a_power_up_is_judged_after_the_ramp():
    values, judged, tstop = dcc.restart_timing("powerup", 4e9)
    assert values == {"supply_ramp": 20e-9}
    assert judged == pytest.approx(22e-9)
    assert tstop == pytest.approx(26e-9)


def test_an_unknown_restart_fails():
    with pytest.raises(ValueError):
        dcc.restart_timing("brownout", 4e9)
