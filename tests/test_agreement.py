# ------------------------------------------------------------------------------
# test_agreement.py   step alignment and line matching of the agreement bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.line import LineTable
from model_cases import ideal_params

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 1 / bench.AGREEMENT_RATE


def stepped(first, count=60, settled=-0.9e-12, rate=0.9, step_at=20.2 * PERIOD):
    """Edges one period apart and an error that holds, then leaves by the step on edge first
    and decays by rate a cycle."""
    times = np.arange(count) * PERIOD
    errors = np.full(count, settled)
    for k in range(first, count):
        errors[k] = settled - 10e-12 * rate ** (k - first)
    return times, errors, step_at


# step alignment
def test_after_step_starts_skip_pairs_after_the_first_answer():
    times, errors, step_at = stepped(22)
    kept = bench.after_step(times, errors, step_at)
    assert len(kept) == bench.AGREEMENT_CYCLES
    assert kept[0] == pytest.approx(errors[22 + bench.SKIP_PAIRS])


def test_after_step_follows_a_later_answer():
    early = bench.after_step(*stepped(21))
    late = bench.after_step(*stepped(23))
    assert np.allclose(early, late)


def test_after_step_without_an_answer_fails():
    times, errors, step_at = stepped(22)
    with pytest.raises(bench.BenchError, match="never answers"):
        bench.after_step(times, np.full_like(errors, -0.9e-12), step_at)


def test_after_step_with_too_few_edges_fails():
    times, errors, step_at = stepped(22, count=40)
    with pytest.raises(bench.BenchError, match="edges after the step"):
        bench.after_step(times, errors, step_at)
    with pytest.raises(bench.BenchError, match="before the step"):
        bench.after_step(times[19:], errors[19:], step_at)


# line matching
@pytest.mark.parametrize("shift", [-8e-3, 6e-3])
def test_matched_line_moves_the_lock_point(shift):
    params = ideal_params()
    band = 3
    lock = LineTable(params).lock_vctrl(band, bench.AGREEMENT_RATE)
    matched, volts = bench.matched_line(params, band, lock + shift)
    assert volts == pytest.approx(lock + shift, abs=0.5e-3)
    assert LineTable(matched).lock_vctrl(band, bench.AGREEMENT_RATE) == pytest.approx(lock + shift, abs=0.5e-3)
    ratio = matched.line_delay / params.line_delay
    assert np.allclose(ratio, ratio.flat[0])
    assert (ratio.flat[0] < 1) == (shift < 0)


def test_matched_line_out_of_reach_fails():
    params = ideal_params()
    with pytest.raises(bench.BenchError, match="outside the line table"):
        bench.matched_line(params, 3, 5.0)
    with pytest.raises(bench.BenchError, match="delay scale"):
        bench.matched_line(params, 3, params.line_vctrl[1])
