# ------------------------------------------------------------------------------
# test_phase_buffer.py   phase buffer bench measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from hoyda import spice

bench = spice.bench_module("phase_buffer")

PERIOD = 250e-12
STEP   = 0.5e-12


def square(delay, duty=0.5, cycles=8, low=0.0, high=0.7, edge=10e-12):
    """A trapezoid clock whose 50% crossings are delay after k*PERIOD and duty*PERIOD later."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - duty * PERIOD + edge / 2) / edge, 0, 1)
    shape = np.where(phase < duty * PERIOD - edge / 2, rise, 1 - fall)
    shape = np.where(phase > PERIOD - edge / 2, np.clip((phase - PERIOD + edge / 2) / edge, 0, 1), shape)
    return time, low + (high - low) * shape


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_delays_of_both_edges():
    time, source = square(20e-12)
    _, output = square(52e-12, duty=0.48)
    rise = bench.edge_delays(time, source, output, 0.35, "rise", 2 * PERIOD)
    fall = bench.edge_delays(time, source, output, 0.35, "fall", 2 * PERIOD)
    assert rise == pytest.approx(32e-12, abs=0.1e-12)
    assert fall == pytest.approx(32e-12 - 0.02 * PERIOD, abs=0.1e-12)


def test_inverted_output_is_not_taken_for_a_delay():
    time, source = square(20e-12)
    _, output = square(20e-12 + PERIOD / 2)
    rise = bench.edge_delays(time, source, output, 0.35, "rise", 2 * PERIOD)
    assert rise == pytest.approx(PERIOD / 2, abs=0.1e-12)


def test_delays_need_edges_and_equal_traces():
    time, source = square(20e-12)
    with pytest.raises(bench.MeasurementError):
        bench.edge_delays(time, source, np.zeros_like(source), 0.35, "rise", 2 * PERIOD)
    with pytest.raises(bench.MeasurementError):
        bench.edge_delays(time, source, source[:-1], 0.35, "rise", 2 * PERIOD)
    with pytest.raises(bench.MeasurementError):
        bench.edge_delays(time, source, source, 0.35, "rise", 10 * PERIOD)
    garbled = source.copy()
    garbled[5] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.edge_delays(time, garbled, source, 0.35, "rise", 2 * PERIOD)


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

def test_extremes_of_an_unsettled_output():
    time, output = square(50e-12, low=0.1, high=0.6)
    highs, lows = bench.half_period_extremes(time, output, 0.35, 2 * PERIOD)
    assert highs.min() == pytest.approx(0.6, abs=1e-6)
    assert lows.max() == pytest.approx(0.1, abs=1e-6)


def test_extremes_keep_the_worst_half():
    time, output = square(50e-12, high=0.7)
    output = output.copy()
    late = (time > 4 * PERIOD) & (time < 5 * PERIOD)
    output[late] = np.minimum(output[late], 0.5)
    highs, lows = bench.half_period_extremes(time, output, 0.35, 2 * PERIOD)
    assert highs.min() == pytest.approx(0.5, abs=1e-6)
    assert highs.max() == pytest.approx(0.7, abs=1e-6)
    assert lows.max() == pytest.approx(0.0, abs=1e-6)


def test_extremes_need_crossings():
    time, _ = square(50e-12)
    with pytest.raises(bench.MeasurementError):
        bench.half_period_extremes(time, np.full_like(time, 0.7), 0.35, 0)


# ------------------------------------------------------------------------------
# Duty slope and sums
# ------------------------------------------------------------------------------

def test_duty_slope_per_percent():
    assert bench.duty_slope([0.4, 0.5, 0.6], [30.0, 31.0, 32.0]) == pytest.approx(0.1)
    assert bench.duty_slope([0.6, 0.5, 0.4], [30.0, 31.0, 32.0]) == pytest.approx(-0.1)


def test_duty_slope_refuses_bad_input():
    with pytest.raises(bench.MeasurementError):
        bench.duty_slope([0.5, 0.5], [30.0, 31.0])
    with pytest.raises(bench.MeasurementError):
        bench.duty_slope([0.4, 0.6], [30.0])
    with pytest.raises(bench.MeasurementError):
        bench.duty_slope([0.4, 0.6], [30.0, float("nan")])


def test_root_sum_square_counts_lines():
    assert bench.root_sum_square([(0.1, 4), (0.3, 1)]) == pytest.approx(np.sqrt(0.04 + 0.09))
    assert bench.root_sum_square([(0.3, 1), (0.1, 4)]) == pytest.approx(np.sqrt(0.13))
    with pytest.raises(bench.MeasurementError):
        bench.root_sum_square([])
    with pytest.raises(bench.MeasurementError):
        bench.root_sum_square([(0.1, 0)])


# ------------------------------------------------------------------------------
# One-device copies
# ------------------------------------------------------------------------------

CELL = """.subckt phase_buffer in out vdd vss
Nn1a a in vss vss nmos_lvt l=20n nfin=1    $ line
Nn1b a in vss vss nmos_lvt l=20n nfin=1    $ line
Np1a a in vdd vdd pmos_lvt l=20n nfin=1
Nn2a out a vss vss nmos_lvt l=20n nfin=2
.ends phase_buffer
"""


def test_groups_of_lines():
    groups = bench.device_groups(bench.buffer_devices(CELL))
    assert groups == {"Nn1": ["Nn1a", "Nn1b"], "Np1": ["Np1a"], "Nn2": ["Nn2a"]}
    with pytest.raises(bench.MeasurementError):
        bench.device_groups(["Nfoo"])


def test_offset_lands_on_one_device_only():
    copy = bench.offset_copy(CELL, "Nn1b", 0.01)
    assert ".subckt phase_buffer_Nn1b" in copy
    assert copy.count("delvtrand=0.01") == 1
    line = next(text for text in copy.splitlines() if text.startswith("Nn1b"))
    assert line.index("delvtrand") < line.index("$")
    with pytest.raises(spice.SimulationError):
        bench.offset_copy(CELL, "Nn9a", 0.01)
