# ------------------------------------------------------------------------------
# test_spacing.py   phase steps, their worst, and the spacing bench's figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hoyda import phases, spice, waves

BENCH = Path(__file__).resolve().parent.parent / "benches" / "spacing.py"
spec = importlib.util.spec_from_file_location("spacing_bench", BENCH)
spacing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spacing)

VDD = 0.7
PERIOD = 250e-12
EIGHTH = PERIOD / 8


def square(time, start, high, period=PERIOD, edge=6e-12):
    """Rail-to-rail clock with linear edges, crossing VDD/2 going up at start + k*period and
    going down high later."""
    points, levels = [0.0], [0.0]
    for rise in np.arange(start, time[-1] + period, period):
        for middle, before, after in ((rise, 0.0, VDD), (rise + high, VDD, 0.0)):
            points += [middle - edge / 2, middle + edge / 2]
            levels += [before, after]
    return np.interp(time, points, levels)


def phase_waves(time, offsets, first=1.0e-9):
    """Phase k rising at first + k*T/8 + offsets[k] each period, high for (40 + 2k)% of it, so
    that steps between falling edges would come out 5 ps longer."""
    return [square(time, first + k * EIGHTH + offsets[k], (0.4 + 0.02 * k) * PERIOD) for k in range(8)]


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_steps_of_known_phases():
    time = np.arange(0, 2e-9, 0.1e-12)
    offsets = np.array([0, 3, 0, -2, 0, 0, 5, 0]) * 1e-12
    _, steps = phases.phase_steps(time, phase_waves(time, offsets), VDD / 2, 1.1e-9, 1.35e-9, PERIOD)
    errors = phases.step_errors(steps, PERIOD)
    assert errors.shape == (1, 8)
    expected = np.array([3, -3, -2, 2, 0, 5, -5, 0]) * 1e-12
    assert errors[0] == pytest.approx(expected, abs=0.02e-12)


def test_a_late_phase_lengthens_the_step_before_it():
    edges = [np.array([1e-9 + k * EIGHTH, 1e-9 + k * EIGHTH + PERIOD]) for k in range(8)]
    edges[1] = edges[1] + 4e-12
    _, steps = phases.cycle_steps(edges, 0.9e-9, 1.1e-9, PERIOD)
    errors = phases.step_errors(steps, PERIOD)[0]
    assert errors[0] == pytest.approx(4e-12) and errors[1] == pytest.approx(-4e-12)
    assert errors[2:] == pytest.approx(np.zeros(6), abs=1e-18)


def test_a_cycle_from_phase_5_gives_each_step_by_its_phase():
    edges = [1e-9 + k * EIGHTH + np.arange(3) * PERIOD for k in range(8)]
    edges[3] = edges[3] + 2e-12
    _, from_0 = phases.cycle_steps(edges, 0.9e-9, 1.1e-9, PERIOD)
    starts, from_5 = phases.cycle_steps(edges, 1.1e-9, 1.35e-9, PERIOD, first=5)
    assert starts == pytest.approx([1e-9 + 5 * EIGHTH])
    assert from_5[0] == pytest.approx(from_0[0])
    assert from_5[0][2] == pytest.approx(EIGHTH + 2e-12) and from_5[0][3] == pytest.approx(EIGHTH - 2e-12)


def test_eighth_step_runs_to_the_next_phase_0():
    edges = [np.array([1e-9 + k * EIGHTH, 1e-9 + k * EIGHTH + PERIOD]) for k in range(8)]
    edges[0] = np.array([1e-9, 1e-9 + PERIOD + 2e-12])
    _, steps = phases.cycle_steps(edges, 0.9e-9, 1.1e-9, PERIOD)
    assert steps[0][7] == pytest.approx(EIGHTH + 2e-12)


def test_a_phase_crossing_before_the_one_ahead_gives_a_negative_step():
    edges = [np.array([1e-9 + k * EIGHTH, 1e-9 + k * EIGHTH + PERIOD]) for k in range(8)]
    edges[1] = edges[1] - 33e-12
    _, steps = phases.cycle_steps(edges, 0.9e-9, 1.1e-9, PERIOD)
    errors = phases.step_errors(steps, PERIOD)[0]
    assert errors[0] == pytest.approx(-33e-12) and errors[1] == pytest.approx(33e-12)
    assert steps[0][0] == pytest.approx(-1.75e-12)


@pytest.mark.parametrize("change", ["swap", "missing", "empty", "far"])
def test_swapped_missing_or_misplaced_phases_fail(change):
    edges = [np.array([1e-9 + k * EIGHTH, 1e-9 + k * EIGHTH + PERIOD]) for k in range(8)]
    if change == "swap":
        edges[2], edges[3] = edges[3], edges[2]
    elif change == "missing":
        edges[5] = edges[5][1:]
    elif change == "empty":
        edges[5] = np.array([])
    else:
        edges[5] = edges[5] + 0.3 * PERIOD
    with pytest.raises(waves.WaveformError):
        phases.cycle_steps(edges, 0.9e-9, 1.1e-9, PERIOD)


def test_no_cycle_in_the_window_fails():
    edges = [np.array([1e-9 + k * EIGHTH]) for k in range(8)]
    with pytest.raises(waves.WaveformError):
        phases.cycle_steps(edges, 2e-9, 3e-9, PERIOD)


def test_seven_phases_or_garbled_times_fail():
    edges = [np.array([1e-9 + k * EIGHTH, 1.25e-9 + k * EIGHTH]) for k in range(8)]
    with pytest.raises(waves.WaveformError):
        phases.cycle_steps(edges[:7], 0.9e-9, 1.1e-9, PERIOD)
    edges[3] = np.array([1e-9 + 3 * EIGHTH, np.nan])
    with pytest.raises(waves.WaveformError):
        phases.cycle_steps(edges, 0.9e-9, 1.1e-9, PERIOD)
    with pytest.raises(waves.WaveformError):
        phases.step_errors(np.zeros((1, 7)), PERIOD)


# ------------------------------------------------------------------------------
# Worst
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected, index", [
    ([3e-12, -5e-12, 1e-12], -5e-12, 1),
    ([-5e-12, 3e-12, 1e-12], -5e-12, 0),
    ([5e-12, -3e-12, 1e-12], 5e-12, 0),
    ([1e-12, -3e-12, 5e-12], 5e-12, 2),
])
def test_worst_error_keeps_sign_and_step(values, expected, index):
    assert phases.worst_error(values) == (pytest.approx(expected), index)


def test_worst_error_over_cycles_gives_the_step_within_a_cycle():
    errors = np.zeros((2, 8))
    errors[1, 6] = -7e-12
    assert phases.worst_error(errors) == (pytest.approx(-7e-12), 6)


def test_worst_of_runs_in_both_orders():
    small, large = np.r_[2e-12, np.zeros(7)], np.r_[np.zeros(3), -9e-12, np.zeros(4)]
    for runs in ({"a": small, "b": large}, {"b": large, "a": small}):
        assert phases.worst_of_runs(runs) == ("b", pytest.approx(-9e-12), 3)


@pytest.mark.parametrize("values", [[], [1e-12, np.nan]])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(waves.WaveformError):
        phases.worst_error(values)
    with pytest.raises(waves.WaveformError):
        phases.worst_of_runs({})


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def test_node_voltages_leave_out_internal_nodes_and_skipped_ones():
    log = "Doing analysis at TEMP = 25.0\nvctrl = 3.945e-01\nn.xcp.nbd#di = 7.0e-01\nvdd#branch = -1e-05\n" \
          "xline.xs1.np = 6.5e-01\nvdd = 7.0e-01\n"
    found = phases.node_voltages(log, skip={"vdd"})
    assert found == {"vctrl": pytest.approx(0.3945), "xline.xs1.np": pytest.approx(0.65)}


@pytest.mark.parametrize("log", ["", "no values here\n", "vctrl = 0.39x\n"])
def test_node_voltages_fail_on_no_or_garbled_values(log):
    with pytest.raises(waves.WaveformError):
        phases.node_voltages(log)


# ------------------------------------------------------------------------------
# Mismatch on chosen cells
# ------------------------------------------------------------------------------

NETLIST = """.subckt line_bias a b vdd vss
Nin a b vss vss nmos_slvt l=20n nfin=1    $ control device
.ends line_bias
.subckt phase_buffer in out vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=1
Np1 out in vdd vdd pmos_lvt l=20n nfin=1
.ends phase_buffer
"""


def test_mismatch_on_chosen_cells_only():
    text = spice.with_mismatch(NETLIST, cells=["phase_buffer"])
    bias, buffer = text.split(".ends line_bias")
    assert "delvtrand" not in bias
    assert buffer.count("delvtrand") == 2


def test_mismatch_on_every_cell_by_default():
    assert spice.with_mismatch(NETLIST).count("delvtrand") == 3
    assert spice.with_mismatch(NETLIST, cells=["LINE_BIAS", "phase_buffer"]).count("delvtrand") == 3


def test_mismatch_on_an_unknown_cell_fails():
    with pytest.raises(spice.SimulationError):
        spice.with_mismatch(NETLIST, cells=["delay_stage"])


def test_deck_passes_the_chosen_cells_on():
    deck = spice.deck_text("t", "", "", NETLIST, seed=3, mismatch_cells=["line_bias"])
    assert deck.count("delvtrand") == 1 and ".option seed=3" in deck


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def loop_record(duty=0.5, odd_shift=0.0, fb_late=0.0, stop=2.4e-9):
    """A loop run: input from 0.1 ns, enable at 0.4 ns, rclk 170 ps behind the input, the
    line one period long (plus fb_late at the detector), phases 45 ps behind their taps, odd
    phases moved by odd_shift."""
    time = np.arange(0, stop, 0.1e-12)
    rclk_first = 0.1e-9 + 0.17e-9
    data = {
        "time": time,
        "v(fin)": square(time, 0.1e-9, 0.4 * PERIOD, edge=20e-12),
        "v(dcc_en)": np.where(time > 0.4e-9, VDD, 0.0),
        "v(rclk)": square(time, rclk_first, duty * PERIOD),
        "v(ref)": square(time, rclk_first + 12e-12, 0.5 * PERIOD),
        "v(fb)": square(time, rclk_first + 12e-12 + fb_late, 0.5 * PERIOD),
        "v(vctrl)": np.full_like(time, 0.39),
    }
    for k in range(8):
        shift = odd_shift if k % 2 else 0.0
        data[f"v(phase{k})"] = square(time, rclk_first + 45e-12 + k * EIGHTH + shift, 0.5 * PERIOD)
    return data


def test_bench_figures_of_a_known_run():
    figures = spacing.run_figures(loop_record(duty=0.52, odd_shift=-3e-12, fb_late=1.5e-12), VDD, 1 / PERIOD)
    assert figures["errors"][0] == pytest.approx([-3e-12, 3e-12] * 4, abs=0.02e-12)
    assert figures["duty_pct"] == pytest.approx(52.0, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["vctrl_move_mv"] == pytest.approx(0.0)


def test_bench_measures_the_cycle_after_the_third_input_edge_after_enable():
    # rclk from the third input edge after enable (1.1 ns) rises at 1.27 ns, and the measured
    # cycle runs from its phase 5 edge at 1.471 ns; odd phases 10 ps early before then stay out
    early, late = loop_record(odd_shift=-10e-12), loop_record()
    before = early["time"] < 1.45e-9
    for k in range(8):
        late[f"v(phase{k})"] = np.where(before, early[f"v(phase{k})"], late[f"v(phase{k})"])
    figures = spacing.run_figures(late, VDD, 1 / PERIOD)
    assert np.abs(figures["errors"]).max() < 0.02e-12
    figures = spacing.run_figures(early, VDD, 1 / PERIOD)
    assert np.abs(figures["errors"]).max() == pytest.approx(10e-12, abs=0.02e-12)


def test_bench_fails_on_a_short_record_or_a_missing_column(tmp_path):
    with pytest.raises(waves.WaveformError):
        spacing.run_figures(loop_record(stop=1.6e-9), VDD, 1 / PERIOD)
    data = loop_record(stop=1.0e-9)
    path = tmp_path / "spacing.dat"
    names = [name for name in data if name != "v(fb)"]
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    with pytest.raises(waves.WaveformError):
        spacing.read_run(path)


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

class LineOf(spacing.Runs):
    """Runs whose line deck is a known line: 1/D rises 0.4% a mV from lock, so that D falls
    about 1 ps a mV there, as the bench's straight line in 1/D assumes."""

    def __init__(self, lock, guess, gain):
        self.vdd, self.target = VDD, 0.0
        self.guess, self.gain, self.lock, self.decks = guess, gain, lock, []

    def line_error(self, seed, volts, tag):
        self.decks.append(tag)
        return PERIOD / (1 + 4.0 * (volts - self.lock)) - PERIOD


def test_lock_point_from_two_decks_near_the_guess():
    runs = LineOf(lock=0.400, guess=0.398, gain=-1e-9)
    volts, points = runs.lock_point(1)
    assert volts == pytest.approx(0.400, abs=1e-5)
    assert runs.decks == [1, 2] and len(points) == 2


def test_lock_point_far_from_the_guess_takes_a_third_deck():
    # the gain is ten times too small, so the second deck lands 0.2 mV beside the first
    runs = LineOf(lock=0.440, guess=0.400, gain=-10e-9)
    volts, points = runs.lock_point(1)
    assert volts == pytest.approx(0.440, abs=1e-5)
    assert runs.decks == [1, 2, 3] and len(points) == 3


def test_lock_point_outside_the_window_fails():
    runs = LineOf(lock=0.600, guess=0.400, gain=-10e-9)
    with pytest.raises(waves.WaveformError):
        runs.lock_point(1)


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def test_switch_gates_follow_the_band():
    gates = spacing.switch_gates(3, VDD)
    assert len(gates) == 56
    assert gates["xline.g1_3"] == VDD and gates["xline.g8_4"] == 0.0
    assert sum(1 for value in gates.values() if value == VDD) == 24


@pytest.mark.parametrize("band", [-1, 8])
def test_switch_gates_of_no_band_fail(band):
    with pytest.raises(ValueError):
        spacing.switch_gates(band, VDD)


def test_line_deck_holds_the_gates_and_skips_gmin_stepping():
    deck = spacing.line_deck(4e9, 3, 0.39, VDD, 0.6e-9, 3e-12)
    assert ".ic v(xline.g2_1)=0.7" in deck and ".ic v(xline.g2_7)=0" in deck
    assert spacing.QUICK_OP in deck


class Failing(spacing.Runs):
    """Runs whose first ngspice run fails, with the given log."""

    def __init__(self, folder, log, corner="tt"):
        self.folder, self.step, self.cells, self.log, self.decks = folder, 3e-12, None, log, []
        self.corner = corner


def stepped(runs):
    def run(name, deck_at, steps, folder=None, **_):
        runs.decks.append(deck_at(steps[0]))
        if len(runs.decks) == 1:
            place = spice.run_folder(folder, name)
            place.mkdir(parents=True, exist_ok=True)
            (place / f"{name}.log").write_text(runs.log)
            raise spice.SimulationError("failed")
        return "", steps[0]
    return run


def test_a_failed_source_stepping_runs_again_with_gmin_stepping(tmp_path, monkeypatch):
    runs = Failing(tmp_path, "Warning: source stepping failed\n")
    monkeypatch.setattr(spice, "run_stepped", stepped(runs))
    runs.simulate("deck", lambda at: spacing.line_deck(4e9, 3, 0.39, VDD, 0.6e-9, at), 1, 0.6e-9)
    assert spacing.QUICK_OP in runs.decks[0] and spacing.QUICK_OP not in runs.decks[1]


def test_another_failure_is_not_run_again(tmp_path, monkeypatch):
    runs = Failing(tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    monkeypatch.setattr(spice, "run_stepped", stepped(runs))
    with pytest.raises(spice.SimulationError):
        runs.simulate("deck", lambda at: spacing.line_deck(4e9, 3, 0.39, VDD, 0.6e-9, at), 1, 0.6e-9)
    assert len(runs.decks) == 1


def test_ff_keeps_gmin_stepping(tmp_path, monkeypatch):
    runs = Failing(tmp_path, "Warning: source stepping failed\n", corner="ff")
    monkeypatch.setattr(spice, "run_stepped", stepped(runs))
    with pytest.raises(spice.SimulationError):
        runs.simulate("deck", lambda at: spacing.line_deck(4e9, 3, 0.39, VDD, 0.6e-9, at), 1, 0.6e-9)
    assert len(runs.decks) == 1 and spacing.QUICK_OP not in runs.decks[0]
