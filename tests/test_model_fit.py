# ------------------------------------------------------------------------------
# test_model_fit.py   fitting arithmetic on signals with known answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import fit
from model.line import LineTable, pchip
from model_cases import ideal_params

LEVEL = 0.35


def edge_wave(time, edges, start_level=0):
    """A rail-to-rail wave with 2 ps linear edges at the given times."""
    level = np.full_like(time, 0.7 * start_level)
    high = start_level
    for edge in edges:
        high = 1 - high
        ramp = np.clip((time - edge + 1e-12) / 2e-12, 0, 1)
        level = np.where(time >= edge - 1e-12, 0.7 * (ramp if high else 1 - ramp), level)
    return level


# tables
def test_pchip_reproduces_a_known_curve():
    x = np.linspace(0.0, 0.7, 9)
    curve = lambda v: 60e-12 / (0.3 + v)  # noqa: E731
    grid = np.linspace(0.0, 0.7, 301)
    assert np.max(np.abs(pchip(x, curve(x), grid) / curve(grid) - 1)) < 0.01


def test_fitted_table_reproduces_known_line():
    params = ideal_params(delay_mid=300e-12, gain=0.9e-9, band_step=20e-12)
    table = LineTable(params)
    for band in (0, 3, 7):
        for volts in (0.3, 0.35, 0.42):
            expect = 300e-12 - 0.9e-9 * (volts - 0.35) + band * 20e-12
            assert table.line_delay(band, volts) == pytest.approx(expect, rel=0.002)
    assert table.gain(0, 0.35) == pytest.approx(-0.9e-9, rel=0.02)
    assert table.lock_vctrl(0, 1 / 300e-12) == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("codes", [(0, 7), (0, 3, 7)])
def test_expand_bands_reproduces_known_bands(codes):
    truth = np.array([[20e-12 + 2e-12 * band + 0.05e-12 * band ** 2 * (len(codes) - 2)] for band in range(8)])
    measured = truth[list(codes)]
    result = fit.expand_bands(codes, measured)
    assert np.allclose(result, truth, rtol=1e-9)


def test_expand_bands_refuses_a_slower_low_code():
    with pytest.raises(fit.FitError):
        fit.expand_bands((0, 7), np.array([[30e-12], [20e-12]]))


def test_ring_delays_reads_stage_delays():
    time = np.arange(0, 2e-9, 0.25e-12)
    rise_delay, fall_delay, start = 30e-12, 45e-12, 100e-12
    data = {"time": time}
    edges = [[start], [], [], [], [], [], [], [], []]
    second = start + 400e-12
    edges[0].append(second)
    for k in range(1, 9):
        # an input rise gives a falling output at odd taps
        first_out = edges[k - 1][0] + (fall_delay if k % 2 else rise_delay)
        second_out = edges[k - 1][1] + (rise_delay if k % 2 else fall_delay)
        edges[k] = [first_out, second_out]
    for k in range(9):
        data[f"v(t{k})"] = edge_wave(time, edges[k], start_level=k % 2)
    segment = [(0.35, 0, 1.0, 0.0, 50e-12, 1.5e-9)]
    result = fit.ring_delays(data, segment, lambda factor: LEVEL)
    assert result[0, 0] == pytest.approx(rise_delay, abs=0.2e-12)
    assert result[0, 1] == pytest.approx(fall_delay, abs=0.2e-12)


def test_ring_delays_fails_without_edges():
    time = np.arange(0, 1e-9, 1e-12)
    data = {"time": time, **{f"v(t{k})": np.zeros_like(time) for k in range(9)}}
    with pytest.raises(fit.FitError):
        fit.ring_delays(data, [(0.35, 0, 1.0, 0.0, 0.0, 1e-9)], lambda factor: LEVEL)


# step response
@pytest.mark.parametrize("rate, settled", [(0.88, 1e-12), (0.7, -2e-12), (0.95, 0.0)])
def test_decay_constant_of_known_exponential(rate, settled):
    n = np.arange(36)
    errors = settled - 10e-12 * rate ** n
    assert fit.decay_constant(errors) == pytest.approx(-1 / math.log(rate), rel=1e-3)


def test_decay_constant_sign_does_not_matter():
    n = np.arange(30)
    assert fit.decay_constant(10e-12 * 0.85 ** n) == pytest.approx(fit.decay_constant(-10e-12 * 0.85 ** n))


@pytest.mark.parametrize("errors", [np.full(30, 1e-12), np.arange(30) * 1e-12, np.array([1e-12] * 5),
                                    np.array([np.nan] * 30), np.sin(np.arange(40)) * 1e-12])
def test_decay_constant_refuses_what_is_no_decay(errors):
    with pytest.raises(fit.FitError):
        fit.decay_constant(errors)


def test_bandwidth_ratio():
    assert fit.bandwidth_ratio(1 / (2 * math.pi * 0.02)) == pytest.approx(0.02)
    with pytest.raises(fit.FitError):
        fit.bandwidth_ratio(0.0)


# pump, detector, window, monitors
def test_settling_and_start_up_of_known_exponential():
    period = 250e-12
    time = np.arange(0, 8e-9, 1e-12)
    dead, tau = 1.0e-9, 0.5e-9
    current = 20e-6 * np.where(time > dead, 1 - np.exp(-(time - dead) / tau), 0.0)
    half, settled = fit.settling(time, current, period, 20e-6)
    # the average over the period before lags the current by half a period
    assert half == pytest.approx(dead + tau * math.log(2) + period / 2, abs=10e-12)
    found_dead, found_tau = fit.start_up(half, settled)
    assert found_tau == pytest.approx(tau, rel=0.05)
    assert found_dead == pytest.approx(dead + period / 2, abs=30e-12)


def test_settling_fails_when_never_reached():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.settling(time, np.full_like(time, 5e-6), 250e-12, 20e-6)


def test_overlap_width_of_known_pulses():
    time = np.arange(0, 2e-9, 0.5e-12)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for start in np.arange(4) * 250e-12 + 100e-12:
        up[(time >= start) & (time < start + 30e-12)] = 0.7
        down[(time >= start + 8e-12) & (time < start + 30e-12)] = 0.7
    assert fit.overlap_width(time, up, down, LEVEL, 0.0, 1.2e-9) == pytest.approx(22e-12, abs=1e-12)


def test_window_edge_between_the_flipping_offsets():
    offsets = np.array([-9, -6, -3, 0, 3]) * 1e-12
    first, period = 400e-12, 200e-12
    time = np.arange(0, first + 6 * period, 1e-12)
    bits = [1, 1, 0, 0, 0]
    trace = np.zeros_like(time)
    for k, bit in enumerate(bits):
        trace[(time >= first + k * period) & (time < first + (k + 1) * period)] = 0.7 * bit
    assert fit.window_edge(time, trace, LEVEL, first, period, offsets, "w") == pytest.approx(-4.5e-12)
    bad = trace.copy()
    bad[time >= first + 4 * period] = 0.7
    with pytest.raises(fit.FitError):
        fit.window_edge(time, bad, LEVEL, first, period, offsets, "w")


def test_preset_tau_of_known_exponential():
    time = np.arange(0, 4e-9, 5e-12)
    volts = 0.35 * (1 - np.exp(-time / 9e-9))
    assert fit.preset_tau(time, volts, 0.35) == pytest.approx(9e-9, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.preset_tau(time, volts * 0.4, 0.35)


@pytest.mark.parametrize("line, expect", [
    (".tran 1.000e-12 4.0e-09 0 1.000e-11", ".tran 1.000e-12 4.0e-09 0 6.000e-12"),
    (".tran 2.000e-12 1.2e-08 0 2.000e-12 uic", ".tran 2.000e-12 1.2e-08 0 1.200e-12 uic"),
])
def test_finer_step_cuts_the_largest_step(line, expect):
    assert fit.finer_step(f"* deck\n{line}\n.end") == f"* deck\n{expect}\n.end"


def test_finer_step_refuses_a_deck_without_transient():
    with pytest.raises(fit.FitError):
        fit.finer_step("* deck\n.op\n.end")


# line schedule with the band retiming
def test_schedule_waits_for_the_retiming_only_after_a_band_change():
    estimate = lambda band, volts: 100e-12  # noqa: E731
    cases = [(0.3, 0, 1.0), (0.4, 0, 1.0), (0.3, 7, 1.0), (0.4, 7, 1.0)]
    segments, _ = fit.line_schedule(cases, estimate)
    settles = [begin - start for _, _, _, start, begin, _ in segments]
    assert settles[0] == pytest.approx(fit.VCTRL_SETTLE)
    assert settles[1] == pytest.approx(fit.VCTRL_SETTLE)
    assert settles[2] == pytest.approx(fit.VCTRL_SETTLE + fit.BAND_WAIT * 100e-12)
    assert settles[3] == pytest.approx(fit.VCTRL_SETTLE)


def test_ring_cases_step_vctrl_inside_each_band():
    jobs = fit.line_jobs("tt", 0.7, 25, [25], bands=(0, 7))
    bands = [band for _, band, supply in jobs[0][2] if supply == 1.0]
    assert bands == sorted(bands) and bands[0] == 0 and bands[-1] == 7


def test_line_tables_read_band_major_results():
    vdd, points = 0.7, fit.line_points(0.7)
    jobs = fit.line_jobs("tt", vdd, 25, [25], bands=(0, 7))
    # band 7 twice as slow as band 0, every vctrl point and both edges
    main = [np.full(2, 50e-12 * (2 if band == 7 else 1)) for _, band, supply in jobs[0][2] if supply == 1.0]
    supply = [np.full(2, 100e-12) for _, _, s in jobs[0][2] if s != 1.0]
    results = [np.array(main + supply)]
    _, _, table, _ = fit.line_tables(vdd, 25, jobs, results, bands=(0, 7))
    assert table[0][0][:, 0] == pytest.approx(np.full(len(points), 50e-12))
    assert table[0][7][:, 0] == pytest.approx(np.full(len(points), 100e-12))


def test_line_points_stop_short_of_the_rail():
    points = fit.line_points(0.7)
    assert points[0] == 0.0 and points[-1] == pytest.approx(0.695)
    assert np.all(np.diff(points) > 0)


@pytest.mark.parametrize("celsius, step", [(25, 8e-12), (125, 8e-12), (-40, 2.88e-12)])
def test_ring_deck_starts_cold_decks_at_a_finer_step(celsius, step):
    segments, tstop = fit.line_schedule([(0.3, 0, 1.0), (0.4, 0, 1.0)], lambda band, volts: 100e-12)
    body = fit.ring_deck(0.7, celsius, segments, tstop)
    largest = float(fit.TRAN.search(body)[2])
    assert largest == pytest.approx(step, rel=1e-3)
