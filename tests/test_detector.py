# ------------------------------------------------------------------------------
# test_detector.py   detector buffer deck and its differences
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from hoyda import spice, waves
from test_waves import square

detector = spice.bench_module("detector")


def test_deck_holds_one_core_detector_per_edge():
    body, tstop = detector.deck(4e9, (4.8e-12, 30e-12), cycles=3)
    assert tstop == pytest.approx(750e-12)
    assert body.count(" detector_buffer") == 2 * 3 and body.count(" pfd") == 2
    assert body.count(" sampler") == 2 * 11 and body.count(" window_delay") == 2 * 2
    assert "xpfd_1 ref_1 fb_1 clk_1 low" in body and "xs8_0 tap0_0 clk_0 s8_0" in body


def test_ramp_source_centres_each_edge():
    line = detector.ramp_source("v", "n", 250e-12, 8e-12, 2, 62.5e-12)
    times = [float(token) for token in line.split("pwl(")[1].rstrip(")").split()[::2]]
    assert times[1] == pytest.approx(62.5e-12 - 5e-12) and times[2] == pytest.approx(62.5e-12 + 5e-12)
    assert times[5] == pytest.approx(312.5e-12 - 5e-12)


def waveforms(fb_delay, ref_delay, clk_delay, skip=None):
    time, rclk = square(250e-12, 0.5, 4)
    data = {"time": time, "v(tap0_0)": rclk, "v(tap8_0)": rclk,
            "v(ref_0)": square(250e-12, 0.5, 4, delay=ref_delay)[1],
            "v(fb_0)": square(250e-12, 0.5, 4, delay=fb_delay)[1],
            "v(clk_0)": square(250e-12, 0.5, 4, delay=clk_delay)[1]}
    data.pop(skip, None)
    return data


@pytest.mark.parametrize("fb_delay, ref_delay", [(16e-12, 15e-12), (15e-12, 16e-12)])
def test_differences_are_fb_minus_ref(fb_delay, ref_delay):
    diffs, refs, clocks = detector.differences(waveforms(fb_delay, ref_delay, 19e-12), 1, 4e9, 0.7, 250e-12)
    assert diffs[0] == pytest.approx(fb_delay - ref_delay, abs=0.05e-12)
    assert refs[0] == pytest.approx(ref_delay, abs=0.15e-12)
    assert clocks[0] == pytest.approx(19e-12, abs=0.15e-12)


@pytest.mark.parametrize("skip", ["v(tap0_0)", "v(tap8_0)", "v(fb_0)", "v(clk_0)"])
def test_differences_with_a_missing_waveform_fail(skip):
    with pytest.raises(waves.WaveformError):
        detector.differences(waveforms(16e-12, 15e-12, 19e-12, skip), 1, 4e9, 0.7, 250e-12)


def test_differences_without_a_whole_cycle_fail():
    with pytest.raises(waves.WaveformError):
        detector.differences(waveforms(16e-12, 15e-12, 19e-12), 1, 4e9, 0.7, 0.9e-9)
