# ------------------------------------------------------------------------------
# test_spacing.py   phase steps, their worst, and the spacing bench's figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hoyda import phases, spice, waves
from model import fit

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
    figures = spacing.run_figures(loop_record(duty=0.52, odd_shift=-3e-12, fb_late=1.5e-12), VDD, 1 / PERIOD, skip=0)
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
    figures = spacing.run_figures(late, VDD, 1 / PERIOD, skip=0)
    assert np.abs(figures["errors"]).max() < 0.02e-12
    figures = spacing.run_figures(early, VDD, 1 / PERIOD, skip=0)
    assert np.abs(figures["errors"]).max() == pytest.approx(10e-12, abs=0.02e-12)


def test_bench_leaves_out_the_settling_cycle():
    # odd phases 10 ps early until 1.70 ns: the third input edge's cycle (phase 5 edges at
    # 1.471 and 1.721 ns) is left out, and the next one, from 1.721 ns, is clean
    early, late = loop_record(odd_shift=-10e-12, stop=2.7e-9), loop_record(stop=2.7e-9)
    before = early["time"] < 1.70e-9
    for k in range(8):
        late[f"v(phase{k})"] = np.where(before, early[f"v(phase{k})"], late[f"v(phase{k})"])
    assert np.abs(spacing.run_figures(late, VDD, 1 / PERIOD, skip=0)["errors"]).max() > 5e-12
    assert np.abs(spacing.run_figures(late, VDD, 1 / PERIOD)["errors"]).max() < 0.02e-12


def test_bench_measures_two_cycles_and_the_worst_of_both():
    # odd phases 4 ps late inside the second measured cycle only (phase 5 edges at 1.971 and
    # 2.221 ns), as an even rclk period would put them
    clean, shifted = loop_record(stop=2.7e-9), loop_record(odd_shift=4e-12, stop=2.7e-9)
    second = (clean["time"] > 1.98e-9) & (clean["time"] < 2.20e-9)
    for k in range(8):
        clean[f"v(phase{k})"] = np.where(second, shifted[f"v(phase{k})"], clean[f"v(phase{k})"])
    figures = spacing.run_figures(clean, VDD, 1 / PERIOD)
    assert figures["errors"].shape == (2, 8)
    assert np.abs(figures["errors"][0]).max() < 0.02e-12
    assert figures["errors"][1] * 1e12 == pytest.approx([4, -4, 4, -4, 0, 0, 4, -4], abs=0.02)
    assert abs(phases.worst_error(figures["errors"])[0]) == pytest.approx(4e-12, abs=0.02e-12)
    text = spacing.cycle_text(figures["errors"])
    assert "-0.00 | +4.00 -4.00 +4.00" in text and "(worst of each cycle +0.00, " in text


def test_bench_fails_on_a_short_record_or_a_missing_column(tmp_path):
    with pytest.raises(waves.WaveformError):
        spacing.run_figures(loop_record(stop=1.6e-9), VDD, 1 / PERIOD, skip=0)
    with pytest.raises(waves.WaveformError):
        spacing.run_figures(loop_record(stop=1.9e-9), VDD, 1 / PERIOD)
    with pytest.raises(waves.WaveformError):
        spacing.run_figures(loop_record(stop=2.1e-9), VDD, 1 / PERIOD)
    assert spacing.run_figures(loop_record(stop=2.1e-9), VDD, 1 / PERIOD, cycles=1)["errors"].shape == (1, 8)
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
    about 1 ps a mV there, as the bench's straight line in 1/D assumes. The detector deck
    gives offset as the balance and notes the vctrl it ran at."""

    def __init__(self, lock, guess, gain, offset=0.0, held=False):
        self.vdd, self.target, self.held = VDD, offset if held else 0.0, held
        self.guess, self.gain, self.lock, self.offset, self.decks = guess, gain, lock, offset, []

    def line_point(self, seed, volts, tag, reference):
        self.decks.append(tag)
        return {"error": PERIOD / (1 + 4.0 * (volts - self.lock)) - PERIOD, "growth": 0.0}

    def balance(self, seed, volts, reference):
        self.decks.append(f"detector at {volts:.4f}")
        return self.offset, []


def test_lock_point_from_two_decks_near_the_guess():
    runs = LineOf(lock=0.400, guess=0.398, gain=-1e-9)
    volts, target, points, _ = runs.lock_point(1, {})
    assert volts == pytest.approx(0.400, abs=1e-5) and target == pytest.approx(0.0, abs=1e-15)
    assert runs.decks == [1, "detector at 0.3980", 2] and len(points) == 2


def test_second_deck_aims_at_the_lock_that_the_balance_gives():
    # with tap 8 held 3 ps late the line locks near 0.3970 V, 7 mV above the guess, and the
    # second deck lands just past it, so the crossing lies between the decks
    runs = LineOf(lock=0.400, guess=0.390, gain=-1e-9, offset=3e-12)
    volts, _, points, _ = runs.lock_point(1, {})
    second = max(points)
    assert runs.decks == [1, "detector at 0.3900", 2]
    assert volts == pytest.approx(0.3970, abs=0.1e-3)
    assert second - volts == pytest.approx(spacing.LOCK_BEYOND, abs=0.2e-3)


@pytest.mark.parametrize("guess", [0.399, 0.401])
def test_second_deck_near_the_guess_lies_past_the_lock(guess):
    # a lock 1 mV from the guess puts the second deck the least spacing from the guess, on
    # the lock's side
    runs = LineOf(lock=0.400, guess=guess, gain=-1e-9)
    volts, _, points, _ = runs.lock_point(1, {})
    assert volts == pytest.approx(0.400, abs=1e-5)
    assert min(points) < volts < max(points)
    assert max(points) - min(points) == pytest.approx(spacing.LOCK_SPACING, abs=1e-6)


def test_lock_point_follows_the_detector_balance():
    # the detector holds tap 8 3 ps late, so the line locks where it is 3 ps slow, about
    # 3 mV below its zero-error level; a sign slip would put it 3 mV above
    runs = LineOf(lock=0.400, guess=0.398, gain=-1e-9, offset=3e-12)
    volts, target, _, _ = runs.lock_point(1, {})
    assert target == pytest.approx(3e-12, abs=0.01e-12)
    slow = PERIOD / (1 + 4.0 * (volts - 0.400)) - PERIOD
    assert slow == pytest.approx(3e-12, abs=0.05e-12) and volts < 0.3975


def test_held_lock_point_takes_the_given_offset():
    runs = LineOf(lock=0.400, guess=0.398, gain=-1e-9, offset=4e-12, held=True)
    runs.offset = -2e-12
    volts, target, _, balance = runs.lock_point(1, {})
    assert target == pytest.approx(4e-12) and balance is None and len(runs.decks) == 2
    assert PERIOD / (1 + 4.0 * (volts - 0.400)) - PERIOD == pytest.approx(4e-12, abs=0.05e-12)


def test_lock_point_far_from_the_guess_takes_a_third_deck():
    # the gain is ten times too small, so the second deck lands 0.2 mV beside the first
    runs = LineOf(lock=0.440, guess=0.400, gain=-10e-9)
    volts, _, points, _ = runs.lock_point(1, {})
    assert volts == pytest.approx(0.440, abs=1e-5)
    assert runs.decks == [1, "detector at 0.4000", 2, 3] and len(points) == 3


def test_lock_point_outside_the_window_fails():
    runs = LineOf(lock=0.600, guess=0.400, gain=-10e-9)
    with pytest.raises(waves.WaveformError):
        runs.lock_point(1, {})


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def test_band_gives_nets_and_sources_and_no_held_gates():
    nets, sources, gates = spacing.band(3, VDD)
    assert len(nets.split()) == 112
    levels = [line for line in sources if line.startswith("v")]
    assert len(levels) == 14
    assert levels[5].endswith(" {vdd}") and levels[6].endswith(" 0")
    assert gates == {}


@pytest.mark.parametrize("code", [-1, 8])
def test_band_of_no_band_fails(code):
    with pytest.raises(ValueError):
        spacing.band(code, VDD)


def test_line_deck_holds_the_reference_and_the_start_gate():
    deck = spacing.line_deck(4e9, 3, 0.39, VDD, {"ibias": 0.25}, 0.6e-9, 3e-12)
    assert ".ic v(xline." not in deck and "vbt6 bt6_s 0 {vdd}" in deck
    assert ".ic v(ibias)=0.25" in deck and ".ic v(xpfd.enr)=0" in deck
    assert "vloopen loop_en_s 0 0" in deck and "vc vctrl 0 0.39000" in deck
    assert spacing.QUICK_OP in deck


def test_detector_deck_releases_the_detector_and_takes_the_pump_current():
    deck = spacing.detector_deck(4e9, 0.39, VDD, {"ibias": 0.25}, 3e-9, 3e-12)
    assert "vloopen loop_en_s 0 {vdd}" in deck and ".ic v(xpfd.enr)=0" in deck and "i(vc)" in deck
    assert "xline" not in deck and "xcp" in deck and "xdbfb   tap8 fb" in deck


def test_tap_source_edges_follow_the_shifts():
    source, resistor = spacing.tap_source("tap8", 1 / PERIOD, (-5e-12, 0.0, 5e-12), 2, 3)
    assert resistor.split()[1:3] == ["tap8src", "tap8"]
    values = source[source.index("(") + 1:source.index(")")].split()
    times = np.array([float(value) for value in values[0::2]])
    rises = times[1::4] + spacing.TAP_EDGE / 2
    middle = 10e-12 + spacing.loop.LOCK_EDGE / 2
    shifts = rises - middle - np.arange(len(rises)) * PERIOD
    assert len(rises) == 11
    assert shifts * 1e12 == pytest.approx([-5, -5, -5, -5, -5, 0, 0, 0, 5, 5, 5], abs=1e-6)


def test_decks_list_the_blocks_in_one_order():
    detector = spacing.detector_deck(4e9, 0.39, VDD, {}, 3e-9, 3e-12)
    line = spacing.line_deck(4e9, 3, 0.39, VDD, {}, 0.6e-9, 3e-12)
    held = spacing.spacing_deck(4e9, 3, 40, VDD, {}, 2e-9, 3e-12, 0.4e-9, 1.2e-9, hold=0.39)
    closed = spacing.spacing_deck(4e9, 3, 40, VDD, {}, 2e-9, 3e-12, 0.4e-9, 1.2e-9)
    order = [[line.split()[0] for line in deck.splitlines() if line[:1].lower() == "x"]
             for deck in (detector, line, held, closed)]
    assert order[2] == order[3]
    assert order[1][:len(order[0])] == order[0] and order[2][:len(order[1])] == order[1]
    assert order[0][:3] == ["xdbref", "xdbfb", "xdbclk"] and order[2][-1] == "xdcc"
    assert "vc vctrl 0 0.39000" in held and "vloopen loop_en_s 0 0" in held
    assert "vc vctrl" not in closed and "pwl(0 0 1.200000e-09" in closed and "bpin" not in closed


def test_closed_run_pins_its_slow_nodes_until_the_release():
    pinned = {"vctrl": 0.39, "xcp.vrep": 0.3912}
    held = spacing.spacing_deck(4e9, 3, 40, VDD, {}, 2e-9, 3e-12, 0.4e-9, 1.2e-9, hold=0.39, pinned=pinned)
    closed = spacing.spacing_deck(4e9, 3, 40, VDD, {}, 2e-9, 3e-12, 0.4e-9, 1.2e-9, pinned=pinned)
    assert "bpin" not in held and "vpin" not in held
    assert "vpin pin 0 pwl(0 1 1.200000e-09 1 1.220000e-09 0)" in closed
    assert "bpin0 vctrl 0 i=0.01*v(pin)*(v(vctrl)-0.39)" in closed
    assert "bpin1 xcp.vrep 0 i=0.01*v(pin)*(v(xcp.vrep)-0.3912)" in closed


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
    runs.simulate("deck", lambda at: spacing.line_deck(4e9, 3, 0.39, VDD, {}, 0.6e-9, at), 1, 0.6e-9)
    assert spacing.QUICK_OP in runs.decks[0] and spacing.QUICK_OP not in runs.decks[1]


def test_another_failure_is_not_run_again(tmp_path, monkeypatch):
    runs = Failing(tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    monkeypatch.setattr(spice, "run_stepped", stepped(runs))
    with pytest.raises(spice.SimulationError):
        runs.simulate("deck", lambda at: spacing.line_deck(4e9, 3, 0.39, VDD, {}, 0.6e-9, at), 1, 0.6e-9)
    assert len(runs.decks) == 1


def test_ff_keeps_gmin_stepping(tmp_path, monkeypatch):
    runs = Failing(tmp_path, "Warning: source stepping failed\n", corner="ff")
    monkeypatch.setattr(spice, "run_stepped", stepped(runs))
    with pytest.raises(spice.SimulationError):
        runs.simulate("deck", lambda at: spacing.line_deck(4e9, 3, 0.39, VDD, {}, 0.6e-9, at), 1, 0.6e-9)
    assert len(runs.decks) == 1 and spacing.QUICK_OP not in runs.decks[0]


# ------------------------------------------------------------------------------
# Detector balance
# ------------------------------------------------------------------------------

def pump_current(time, edges, up, down, amps=20e-6):
    """Up for up seconds and down for down seconds after each edge, at amps."""
    current = np.zeros_like(time)
    for edge in edges:
        current += np.where((time >= edge) & (time < edge + up), amps, 0.0)
        current -= np.where((time >= edge) & (time < edge + down), amps, 0.0)
    return current


def test_cycle_charges_of_known_pulses():
    time = np.arange(0, 1e-9, 0.05e-12)
    edges = np.array([0.3e-9, 0.55e-9])
    charges = phases.cycle_charges(time, pump_current(time, edges, 30e-12, 25e-12), edges, PERIOD)
    assert charges == pytest.approx([100e-18, 100e-18], rel=0.01)
    charges = phases.cycle_charges(time, pump_current(time, edges, 25e-12, 30e-12), edges, PERIOD)
    assert charges == pytest.approx([-100e-18, -100e-18], rel=0.01)


def test_cycle_charges_keep_to_their_own_period():
    time = np.arange(0, 1e-9, 0.05e-12)
    edges = np.array([0.3e-9, 0.55e-9])
    current = pump_current(time, edges[:1], 60e-12, 0.0)
    assert phases.cycle_charges(time, current, edges, PERIOD) == pytest.approx([1200e-18, 0.0], abs=1e-20)


@pytest.mark.parametrize("edges", [[0.1e-9], [0.9e-9], []])
def test_cycle_charges_outside_the_record_or_of_no_edge_fail(edges):
    time = np.arange(0, 1e-9, 0.05e-12)
    with pytest.raises(waves.WaveformError):
        phases.cycle_charges(time, np.zeros_like(time), edges, PERIOD)


def test_balance_offset_between_points_in_either_order():
    offsets, charges = [1e-12, 3e-12], [-20e-18, 60e-18]
    assert phases.balance_offset(offsets, charges) == pytest.approx(1.5e-12)
    assert phases.balance_offset(offsets[::-1], charges[::-1]) == pytest.approx(1.5e-12)
    assert phases.balance_offset([0, 2e-12, 4e-12], [-40e-18, -10e-18, 30e-18]) == pytest.approx(2.5e-12)


def test_balance_offset_reaches_one_spacing_out_only_when_asked():
    offsets, charges = [1e-12, 3e-12], [20e-18, 60e-18]
    with pytest.raises(waves.WaveformError):
        phases.balance_offset(offsets, charges)
    assert phases.balance_offset(offsets, charges, reach=1.0) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(waves.WaveformError):
        phases.balance_offset(offsets, [60e-18, 100e-18], reach=1.0)


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12, 3e-12], [60e-18, -20e-18]),
    ([1e-12, 1e-12], [-20e-18, 60e-18]),
    ([1e-12], [0.0]),
    ([1e-12, np.nan], [-20e-18, 60e-18]),
])
def test_balance_offset_of_a_falling_or_garbled_charge_fails(offsets, charges):
    with pytest.raises(waves.WaveformError):
        phases.balance_offset(offsets, charges)


# ------------------------------------------------------------------------------
# Pulse growth
# ------------------------------------------------------------------------------

def test_pulse_growth_of_a_long_tap_8_pulse():
    # tap 8 rises 2 ps and falls 22 ps after a period, so it stays high 20 ps longer
    time = np.arange(0, 1.2e-9, 0.1e-12)
    ref = square(time, 20e-12, 0.5 * PERIOD)
    fb = square(time, 20e-12 + 2e-12, 0.5 * PERIOD + 20e-12)
    assert phases.pulse_growth(time, ref, fb, VDD / 2, 0.3e-9) == pytest.approx(20e-12, abs=0.05e-12)
    fb = square(time, 20e-12 + 2e-12, 0.5 * PERIOD - 20e-12)
    assert phases.pulse_growth(time, ref, fb, VDD / 2, 0.3e-9) == pytest.approx(-20e-12, abs=0.05e-12)


def test_pulse_growth_without_edges_fails():
    time = np.arange(0, 1.2e-9, 0.1e-12)
    ref = square(time, 20e-12, 0.5 * PERIOD)
    with pytest.raises(waves.WaveformError):
        phases.pulse_growth(time, ref, np.zeros_like(time), VDD / 2, 0.3e-9)
    with pytest.raises(waves.WaveformError):
        phases.pulse_growth(time, ref, ref, VDD / 2, 1.2e-9)


# ------------------------------------------------------------------------------
# Line deck figures
# ------------------------------------------------------------------------------

def line_record(late=3e-12, growth=0.0):
    """A line deck: ref from 20 ps, fb a period plus late after it and high growth longer."""
    time = np.arange(0, 2.45 * PERIOD, 0.05e-12)
    ref = square(time, 20e-12, 0.5 * PERIOD)
    fb = square(time, 20e-12 + late, 0.5 * PERIOD + growth)
    return {"time": time, "v(ref)": ref, "v(fb)": np.where(time < PERIOD, 0.0, fb)}


def test_line_figures_of_a_known_deck():
    figures = spacing.line_figures(line_record(late=3e-12, growth=-6e-12), VDD, 1 / PERIOD)
    assert figures["error"] == pytest.approx(3e-12, abs=0.05e-12)
    assert figures["growth"] == pytest.approx(-6e-12, abs=0.05e-12)
    assert spacing.line_figures(line_record(late=-4e-12), VDD, 1 / PERIOD)["error"] == pytest.approx(-4e-12, abs=0.05e-12)


def test_line_figures_fail_on_a_missing_record_or_a_lost_edge():
    data = line_record()
    del data["v(fb)"]
    with pytest.raises(waves.WaveformError):
        spacing.line_figures(data, VDD, 1 / PERIOD)
    with pytest.raises(waves.WaveformError):
        spacing.line_figures(line_record(late=0.4 * PERIOD), VDD, 1 / PERIOD)


# ------------------------------------------------------------------------------
# Detector deck figures
# ------------------------------------------------------------------------------

def detector_record(late=(-5e-12, 0.0, 5e-12), warm=4, cycles=3, reset=25e-12, skew=2e-12):
    """A detector deck: ref from 20 ps, fb late by each shift plus skew in turn, and the pump's
    up pulse (reset plus fb - ref) and down pulse (reset) at 20 uA after every ref edge from
    the second; the first cycle of each shift carries a stray 500 aC."""
    shifts = [late[0]] * warm + [shift for shift in late for _ in range(cycles)]
    time = np.arange(0, (len(shifts) + 0.6) * PERIOD, 0.05e-12)
    ref = square(time, 20e-12, 0.5 * PERIOD)
    fb, current = np.zeros_like(time), np.zeros_like(time)
    for n, shift in enumerate(shifts):
        edge = 20e-12 + n * PERIOD
        inside = (time >= edge - PERIOD / 2) & (time < edge + PERIOD / 2)
        fb = np.where(inside, square(time, edge + shift + skew, 0.5 * PERIOD), fb)
        if n:
            current += pump_current(time, [edge], reset + shift + skew, reset)
        if n >= warm and (n - warm) % cycles == 0:
            current += pump_current(time, [edge], 25e-12, 0.0)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "i(vc)": current}


def test_detector_figures_of_a_known_deck():
    offsets, charges = spacing.detector_figures(detector_record(), VDD, 1 / PERIOD, warm=4, cycles=3)
    assert np.array(offsets) * 1e12 == pytest.approx([-3, 2, 7], abs=0.05)
    assert np.array(charges) * 1e18 == pytest.approx([-60, 40, 140], abs=1)
    assert phases.balance_offset(offsets, charges) == pytest.approx(0.0, abs=0.05e-12)


def test_detector_figures_fail_on_a_short_or_unpaired_record():
    data = detector_record()
    short = {name: values[data["time"] < 10 * PERIOD] for name, values in data.items()}
    with pytest.raises(waves.WaveformError):
        spacing.detector_figures(short, VDD, 1 / PERIOD, warm=4, cycles=3)
    with pytest.raises(waves.WaveformError):
        spacing.detector_figures(detector_record(skew=0.3 * PERIOD), VDD, 1 / PERIOD, warm=4, cycles=3)
    del data["i(vc)"]
    with pytest.raises(waves.WaveformError):
        spacing.detector_figures(data, VDD, 1 / PERIOD, warm=4, cycles=3)


def _late_vdd(text):
    """Nodes named vdd past the 99th of an instance line, which ngspice reads as the parameter."""
    found = []
    for row in text.splitlines():
        words = row.split()
        if words and words[0][0] in "xX":
            found += [word for word in words[100:-1] if word == "vdd"]
    return found


def test_line_instances_keep_vdd_among_the_first_nodes():
    nets, _, _ = spacing.band(3, VDD)
    assert not _late_vdd("\n".join(spacing.line_blocks(nets)))
    assert not _late_vdd(spacing.loop.lock_deck(4e9, 3, [0.39], 1.25e-9, 2e-12))
    segments, tstop = fit.line_schedule([(0.3, 3, 1.0)], lambda *_: 100e-12)
    assert not _late_vdd(fit.ring_deck(0.7, 25.0, segments, tstop))


def test_late_vdd_is_found():
    assert _late_vdd("xa " + " ".join(["n"] * 100) + " vdd cell") == ["vdd"]


def test_missed_seeds_follow_seeds_1_to_8_with_wires_as_built():
    seeds = spacing.default_seeds(1.0)
    assert seeds[:8] == list(range(1, 9))
    assert seeds[8:] == list(spacing.MISSED_SEEDS)
    assert not set(spacing.MISSED_SEEDS) & set(range(1, 9))


def test_doubled_wires_keep_seeds_1_to_8():
    assert spacing.default_seeds(2.0) == list(range(1, 9))
