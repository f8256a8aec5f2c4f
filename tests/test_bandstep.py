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

def test_moves_are_one_clk_div_period_apart_after_the_rclk_edge():
    times = bandstep.move_times(0.1e-9, PERIOD, 10, 3, 70e-12)
    assert times[0] == pytest.approx(0.1e-9 + 10 * PERIOD + 70e-12)
    assert np.diff(times) == pytest.approx([8 * PERIOD, 8 * PERIOD])


@pytest.mark.parametrize("stages", [0, 9])
def test_moves_of_no_stage_or_too_many_fail(stages):
    with pytest.raises(bandstep.BenchError):
        bandstep.move_times(0.0, PERIOD, 10, stages)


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


def test_band_drive_moves_unit_four_of_each_stage_in_turn():
    up = bandstep.move_times(0.0, PERIOD, 10, 8)
    down = bandstep.move_times(0.0, PERIOD, 200, 8)
    lines, nets = bandstep.band_drive(3, 4, up, down)
    assert nets.split() == [f"b{s}_{u}" for s in range(1, 9) for u in range(1, 8)]
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    resistors = [line for line in lines if line.startswith("r")]
    assert len(sources) == 56 and len(resistors) == 56
    assert all(line.endswith(" 1000") for line in resistors)
    for stage in range(1, 9):
        for unit in (1, 2, 3):
            assert sources[f"vb{stage}_{unit}"].endswith(" {vdd}")
        for unit in (5, 6, 7):
            assert sources[f"vb{stage}_{unit}"].endswith(" 0 0")
        moving = sources[f"vb{stage}_4"]
        assert f"{up[stage - 1]:.6e} 0 {up[stage - 1] + 20e-12:.6e} {{vdd}}" in moving
        assert f"{down[stage - 1]:.6e} {{vdd}} {down[stage - 1] + 20e-12:.6e} 0" in moving


def test_band_drive_steps_down_with_the_unit_falling_first():
    up = bandstep.move_times(0.0, PERIOD, 10, 1)
    down = bandstep.move_times(0.0, PERIOD, 100, 1)
    lines, _ = bandstep.band_drive(4, 3, up, down)
    first = next(line for line in lines if line.startswith("vb1_4 "))
    assert first.startswith("vb1_4 b1_4_s 0 pwl(0.000000e+00 {vdd} ")
    assert f"{up[0] + 20e-12:.6e} 0" in first
    # stages past the moved ones stay at the first band
    assert next(line for line in lines if line.startswith("vb2_4 ")).endswith(" {vdd}")


def test_bypass_holds_every_pass_gate_of_the_retiming_block_open():
    text = (ROOT / "analog" / "band_retime.sp").read_text()
    held = bandstep.bypassed(text)
    for k in range(1, 8):
        assert f"Nt{k}n g{k} vdd b{k} " in held and f"Nt{k}p g{k} vss b{k} " in held
        assert f"Nt{k}n g{k} open" not in held and f"Nt{k}p g{k} shut" not in held
    assert "Nin  shut   open" in held


def test_bypass_of_cells_without_the_retiming_block_fails():
    with pytest.raises(bandstep.BenchError):
        bandstep.bypassed("* no retiming here\n")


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

def test_one_band_ties_each_unit_of_every_stage_to_one_net():
    nets = bandstep.loop.band_nets().split()
    assert nets == [f"bt{unit}" for _ in range(8) for unit in range(1, 8)]
    body = bandstep.loop.deck_body(4e9, 3, 0.25, 0.5, 5e-9, 2e-12, 0.7)
    assert "vbt3 bt3_s 0 {vdd}" in body and "vbt4 bt4_s 0 0" in body
    assert "+ " + " ".join(nets) in body


def test_the_core_deck_takes_the_band_drive_and_probes():
    up = bandstep.move_times(0.0, PERIOD, 10, 8)
    drive = bandstep.band_drive(3, 4, up, [])
    body = bandstep.loop.deck_body(2.4e9, 3, 0.25, 0.5, 5e-9, 2e-12, 0.7, band_drive=drive,
                                   probes=("v(clk_div)",))
    assert "vbt" not in body
    assert "+ " + " ".join(f"b{s}_{u}" for s in range(1, 9) for u in range(1, 8)) in body
    assert "wrdata probe.dat v(clk_div)" in body
