# ------------------------------------------------------------------------------
# test_interp.py   interpolator steps and delays on known lists
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from benches import interp
from hoyda import spice

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 250e-12
IDEAL = PERIOD / 128


def ramp(step=IDEAL, offset=80e-12):
    return offset + step * np.arange(128)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_even_ramp_reads_the_ideal_step():
    steps = interp.steps(ramp())
    assert steps.min() == pytest.approx(IDEAL, rel=1e-9)
    assert steps.max() == pytest.approx(IDEAL, rel=1e-9)
    assert steps.sum() == pytest.approx(PERIOD)


def test_uneven_steps_read_in_both_orders():
    widths = np.where(np.arange(128) % 2 == 0, 1.5e-12, 2.4e-12)
    widths *= PERIOD / widths.sum()
    delays = 80e-12 + np.r_[0.0, np.cumsum(widths[:-1])]
    steps = interp.steps(delays)
    assert steps.min() == pytest.approx(widths.min())
    assert steps.max() == pytest.approx(widths.max())
    assert steps[-1] == pytest.approx(widths[-1])
    reversed_steps = interp.steps(delays[::-1])
    assert reversed_steps.min() == pytest.approx(-widths.max())


def test_delays_taken_modulo_the_period_unwrap():
    delays = ramp(offset=200e-12) % PERIOD
    steps = interp.steps(delays)
    assert steps == pytest.approx(np.full(128, IDEAL))


def test_wrap_step_closes_the_turn():
    delays = ramp()
    delays[-1] -= 1.0e-12
    steps = interp.steps(delays)
    assert steps[-1] == pytest.approx(IDEAL + 1.0e-12)
    assert steps[-2] == pytest.approx(IDEAL - 1.0e-12)
    assert steps.max() == pytest.approx(IDEAL + 1.0e-12)


def test_stuck_output_reads_one_whole_period():
    steps = interp.steps(np.full(128, 90e-12))
    assert steps.max() == pytest.approx(PERIOD)
    assert steps.min() == 0.0


def test_reversed_code_reads_negative():
    steps = interp.steps(ramp()[::-1])
    assert steps.min() == pytest.approx(-IDEAL)


def test_one_step_back_is_negative():
    delays = ramp()
    delays[40], delays[41] = delays[41], delays[40]
    steps = interp.steps(delays)
    assert steps.min() == pytest.approx(-IDEAL)
    assert steps.max() == pytest.approx(2 * IDEAL)


def test_integral_error_of_one_displaced_code():
    delays = ramp()
    delays[70] += 2e-12
    assert interp.integral_error(delays) == pytest.approx(2e-12 * 127 / 128)


@pytest.mark.parametrize("delays", [
    ramp()[:127],
    np.r_[ramp()[:60], np.nan, ramp()[61:]],
    ["80p"] * 128,
    [],
])
def test_missing_or_garbled_delays_raise(delays):
    with pytest.raises(interp.MeasurementError):
        interp.steps(delays)


# ------------------------------------------------------------------------------
# Delays from edges
# ------------------------------------------------------------------------------

def test_code_delays_pair_each_anchor_with_its_edge():
    codes = [14, 15, 16, 17]
    starts = interp.anchors(codes)
    ph0 = interp.FIRST_EDGE + interp.EDGE / 2 + PERIOD * np.arange(12)
    expected = np.array([100e-12, 102e-12, 135e-12, 137e-12])
    out = ph0[interp.WARM_CYCLES:interp.WARM_CYCLES + 4] + expected
    assert interp.code_delays(ph0, out, starts) == pytest.approx(expected)


def test_code_delays_refuse_a_missing_or_extra_edge():
    codes = [0, 1, 2]
    starts = interp.anchors(codes)
    ph0 = interp.FIRST_EDGE + interp.EDGE / 2 + PERIOD * np.arange(8)
    out = starts + 90e-12
    with pytest.raises(interp.MeasurementError):
        interp.code_delays(ph0, out[:2], starts)
    with pytest.raises(interp.MeasurementError):
        interp.code_delays(ph0, np.sort(np.r_[out, starts[1] + 20e-12]), starts)


def test_code_sources_switch_ahead_of_each_anchor():
    codes = [15, 16]
    starts = interp.anchors(codes)
    line = interp.code_source(4, codes, starts)
    switch = starts[1] - 0.3 * PERIOD
    assert f"{switch:.5e} 0 {switch + interp.CODE_EDGE:.5e} {{vdd}}" in line
    assert line.startswith("vcode4 code4 0 pwl(0.00000e+00 0 ")


def test_a_new_pair_gets_a_settling_cycle():
    applied, measured = interp.cycles([14, 15, 16, 17, 32])
    assert applied == [14, 15, 16, 16, 17, 32, 32]
    assert measured == [0, 1, 3, 4, 6]


# ------------------------------------------------------------------------------
# Code sources
# ------------------------------------------------------------------------------

def test_code_file_steps_each_bit_and_stops_a_period_after_the_last_cycle():
    text, tstop = interp.code_file([14, 15, 16])
    sources = [line for line in text.splitlines() if line.startswith("vcode")]
    assert len(sources) == 7
    # 14 to 15 sets bit 0, 15 to 16 clears bits 0 to 3 and sets bit 4, with 16 held two cycles
    assert sources[0].count("{vdd}") == 2 and sources[4].count("{vdd}") == 1 and sources[5].count("{vdd}") == 0
    assert tstop == pytest.approx(interp.anchors([14, 15, 16, 16])[-1] + PERIOD)


def test_hand_run_codes_match_the_first_run_and_the_deck_stop_time():
    text, tstop = interp.code_file(list(range(64)))
    committed = (ROOT / "benches" / "interp_codes.inc").read_text()
    assert [line for line in committed.splitlines() if line.startswith("vcode")] == \
        [line for line in text.splitlines() if line.startswith("vcode")]
    assert spice.parameters("interp")["tstop"] == float(f"{tstop:.5e}")


def test_deck_phases_are_the_ones_the_bench_measures_against():
    sources = [line.split("pulse(")[1].rstrip(")").split() for line in
               (ROOT / "benches" / "interp.sp").read_text().splitlines() if line.startswith("vph")]
    assert len(sources) == interp.PHASES
    for k, fields in enumerate(sources):
        delay, rise, fall, width, period = (float(value) for value in fields[2:7])
        assert delay == pytest.approx(interp.FIRST_EDGE + k * interp.PERIOD / interp.PHASES, abs=1e-16)
        assert (rise, fall, period) == pytest.approx((interp.EDGE, interp.EDGE, interp.PERIOD), abs=1e-16)
        assert width == pytest.approx(interp.PERIOD / 2 - interp.EDGE, abs=1e-16)
