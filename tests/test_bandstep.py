# ------------------------------------------------------------------------------
# test_bandstep.py   band step bench: band drive and step figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bandstep_bench", ROOT / "benches" / "bandstep.py")
bandstep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bandstep)

PERIOD = 1 / 2.4e9


# ------------------------------------------------------------------------------
# Band drive
# ------------------------------------------------------------------------------

def test_moves_are_four_clk_div_periods_apart_after_the_rclk_edge():
    times = bandstep.move_times(0.1e-9, PERIOD, 10, 3, 70e-12)
    assert times[0] == pytest.approx(0.1e-9 + 10 * PERIOD + 70e-12)
    assert np.diff(times) == pytest.approx([32 * PERIOD, 32 * PERIOD])


@pytest.mark.parametrize("moves", [0, 17])
def test_no_move_or_more_than_sixteen_fail(moves):
    with pytest.raises(bandstep.BenchError):
        bandstep.move_times(0.0, PERIOD, 10, moves)


def test_a_one_code_step_moves_the_upper_unit_either_way():
    assert bandstep.moving_unit(3, 4) == 4
    assert bandstep.moving_unit(4, 3) == 4
    assert bandstep.moving_unit(0, 1) == 1


@pytest.mark.parametrize("codes", [(3, 5), (3, 3), (7, 8), (-1, 0)])
def test_a_step_of_other_than_one_code_fails(codes):
    with pytest.raises(bandstep.BenchError):
        bandstep.moving_unit(*codes)


def test_bit_wave_holds_a_level_or_ramps_at_each_change():
    assert bandstep.bit_wave(True, []) == "{vdd}"
    assert bandstep.bit_wave(False, []) == "0"
    wave = bandstep.bit_wave(False, [(1e-9, True), (2e-9, False)], edge=20e-12)
    assert wave == ("pwl(0.000000e+00 0 1.000000e-09 0 1.020000e-09 {vdd} "
                    "2.000000e-09 {vdd} 2.020000e-09 0)")


def test_bit_changes_out_of_order_fail():
    with pytest.raises(bandstep.BenchError):
        bandstep.bit_wave(False, [(2e-9, True), (1e-9, False)])


def test_halves_move_in_bit_reversed_stage_order_first_halves_first():
    order = bandstep.half_order(4, True)
    assert order[:8] == [(s, 7) for s in (1, 5, 3, 7, 2, 6, 4, 8)]
    assert order[8:] == [(s, 8) for s in (1, 5, 3, 7, 2, 6, 4, 8)]
    assert bandstep.half_order(4, False) == order[::-1]


def test_band_drive_moves_the_halves_of_unit_four_in_turn():
    up = bandstep.move_times(0.0, PERIOD, 10, 16)
    down = bandstep.move_times(0.0, PERIOD, 600, 16)
    lines, nets = bandstep.band_drive(3, 4, up, down)
    assert nets.split() == [f"h{s}_{k}" for s in range(1, 9) for k in range(1, 15)]
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    resistors = [line for line in lines if line.startswith("r")]
    assert len(sources) == 112 and len(resistors) == 112
    assert all(line.endswith(" 1000") for line in resistors)
    for stage in range(1, 9):
        for bit in range(1, 7):
            assert sources[f"vh{stage}_{bit}"].endswith(" {vdd}")
        for bit in range(9, 15):
            assert sources[f"vh{stage}_{bit}"].endswith(" 0 0")
    # stage 5's first half is the second move up and the second-last move back
    first = sources["vh5_7"]
    assert f"{up[1]:.6e} 0 {up[1] + 20e-12:.6e} {{vdd}}" in first
    assert f"{down[14]:.6e} {{vdd}} {down[14] + 20e-12:.6e} 0" in first
    # stage 8's second half is the last move up and the first move back
    second = sources["vh8_8"]
    assert f"{up[15]:.6e} 0" in second and f"{down[0]:.6e} {{vdd}}" in second


def test_band_drive_steps_down_with_the_last_half_falling_first():
    up = bandstep.move_times(0.0, PERIOD, 10, 1)
    down = bandstep.move_times(0.0, PERIOD, 100, 1)
    lines, _ = bandstep.band_drive(4, 3, up, down)
    first = next(line for line in lines if line.startswith("vh8_8 "))
    assert first.startswith("vh8_8 h8_8_s 0 pwl(0.000000e+00 {vdd} ")
    assert f"{up[0] + 20e-12:.6e} 0" in first
    # halves past the moved one stay at the first band
    assert next(line for line in lines if line.startswith("vh1_8 ")).endswith(" {vdd}")


# ------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------

def test_settled_error_is_the_mean_of_the_last_cycles_before_the_step():
    edges = np.arange(40) * PERIOD
    errors = np.r_[np.full(20, 3e-12), np.full(20, 1e-12)]
    mean, drift = bandstep.settled_before(edges, errors, edges[30] + 1e-13, cycles=8)
    assert mean == pytest.approx(1e-12)
    # the eight before those are two at 3 ps and six at 1 ps
    assert drift == pytest.approx(1e-12 - 1.5e-12)


def test_settled_error_with_too_few_cycles_fails():
    edges = np.arange(10) * PERIOD
    with pytest.raises(bandstep.waves.WaveformError):
        bandstep.settled_before(edges, np.zeros(10), edges[-1] + 1e-13, cycles=8)


@pytest.mark.parametrize("bumps", [(5e-12, -7e-12), (-7e-12, 5e-12)])
def test_excursion_is_the_largest_departure_from_the_settled_error(bumps):
    edges = np.arange(30) * PERIOD
    errors = np.full(30, 1e-12)
    errors[12], errors[18] = 1e-12 + bumps[0], 1e-12 + bumps[1]
    errors[25] = 1e-12 + 20e-12           # after the window
    assert bandstep.excursion(edges, errors, edges[10], edges[20], 1e-12) == pytest.approx(7e-12)


def test_excursion_with_no_edge_in_its_window_fails():
    edges = np.arange(10) * PERIOD
    with pytest.raises(bandstep.waves.WaveformError):
        bandstep.excursion(edges, np.zeros(10), 20 * PERIOD, 30 * PERIOD, 0.0)


def clock_and_words(count, bad=None):
    """A clk_div square wave of count periods and sampler outputs holding one period, or two
    periods around the rising edge numbered bad."""
    index = np.arange(count * 800 + 1)
    time = index * (8 * PERIOD / 800)
    clock = np.where(index % 800 >= 400, 0.7, 0.0)       # rising half-way through each period
    one = [0, 1, 0, 1, 1, 0, 1, 0, 1]      # word 000011111 once odd taps are turned back
    two = [0, 0, 0, 1, 1, 1, 1, 0, 1]      # word 010010101, three periods
    samples = [np.full(len(time), 0.7 * bit) for bit in one]
    if bad is not None:
        near = np.abs(time - (bad + 0.5) * 8 * PERIOD) < PERIOD
        for k, bit in enumerate(two):
            samples[k][near] = 0.7 * bit
    return time, clock, samples


def test_words_read_at_each_clk_div_edge_span_one_period():
    time, clock, samples = clock_and_words(6)
    good, count = bandstep.words_one_period(time, clock, samples, 0.35, 0.0)
    assert good and count == 6


def test_one_wrong_word_clears_the_flag():
    time, clock, samples = clock_and_words(6, bad=3)
    good, count = bandstep.words_one_period(time, clock, samples, 0.35, 0.0)
    assert not good and count == 6


def test_a_wrong_word_before_since_is_not_read():
    time, clock, samples = clock_and_words(6, bad=1)
    good, count = bandstep.words_one_period(time, clock, samples, 0.35, 2 * 8 * PERIOD)
    assert good and count == 4


def test_no_clk_div_edge_or_a_missing_sampler_fails():
    time, clock, samples = clock_and_words(6)
    with pytest.raises(bandstep.waves.WaveformError):
        bandstep.words_one_period(time, np.zeros(len(time)), samples, 0.35, 0.0)
    with pytest.raises(bandstep.waves.WaveformError):
        bandstep.words_one_period(time, clock, samples[:8], 0.35, 0.0)


def test_divider_delay_is_taken_from_the_rclk_edge_before():
    time = np.linspace(0.0, 40 * PERIOD, 40001)
    rclk = np.where((time / PERIOD) % 1.0 < 0.5, 0.7, 0.0)
    rclk[0] = 0.0
    late = (time - 45e-12) / (8 * PERIOD)
    clock = np.where((late >= 0) & (late % 1.0 < 0.5), 0.7, 0.0)
    assert bandstep.divider_delay(time, rclk, clock, 0.35, 0.0) == pytest.approx(45e-12, abs=0.1e-12)
    with pytest.raises(bandstep.waves.WaveformError):
        bandstep.divider_delay(time, rclk, np.zeros(len(time)), 0.35, 0.0)


# ------------------------------------------------------------------------------
# Core deck with the band drive
# ------------------------------------------------------------------------------

def test_one_band_ties_each_half_of_every_stage_to_one_net():
    nets = bandstep.loop.band_nets().split()
    assert nets == [f"bt{bit}" for _ in range(8) for bit in range(1, 15)]
    body = bandstep.loop.deck_body(4e9, 3, 0.25, 0.5, 5e-9, 2e-12, 0.7)
    assert "vbt6 bt6_s 0 {vdd}" in body and "vbt7 bt7_s 0 0" in body
    assert "+ " + " ".join(nets) in body


def test_the_core_deck_takes_the_band_drive_and_probes():
    up = bandstep.move_times(0.0, PERIOD, 10, 16)
    drive = bandstep.band_drive(3, 4, up, [])
    body = bandstep.loop.deck_body(2.4e9, 3, 0.25, 0.5, 5e-9, 2e-12, 0.7, band_drive=drive,
                                   probes=("v(clk_div)",))
    assert "vbt" not in body
    assert "+ " + " ".join(f"h{s}_{k}" for s in range(1, 9) for k in range(1, 15)) in body
    assert "wrdata probe.dat v(clk_div)" in body
