# ------------------------------------------------------------------------------
# test_stepped.py   fallback to a finer time step on a stalled transient
# ------------------------------------------------------------------------------

import pytest

from hoyda import spice


def fake_run(failures):
    """spice.run stand-in that fails with the given messages, one a call, then succeeds."""
    calls = []

    def run(name, body, folder=None, seed=None, minutes=30, tstop=None):
        calls.append(body)
        if len(calls) <= len(failures):
            raise spice.SimulationError(failures[len(calls) - 1])
        return f"log of {body}"
    return run, calls


def test_first_step_that_runs_is_kept(monkeypatch):
    run, calls = fake_run([])
    monkeypatch.setattr(spice, "run", run)
    assert spice.run_stepped("deck", lambda step: f"step {step}", (2e-12, 1e-12)) == ("log of step 2e-12", 2e-12)
    assert calls == ["step 2e-12"]


def test_stalled_transient_falls_back_to_the_finer_step(monkeypatch):
    run, calls = fake_run(["deck.sp failed: doAnalyses: TRAN:  Timestep too small; time = 1.7e-10"])
    monkeypatch.setattr(spice, "run", run)
    assert spice.run_stepped("deck", lambda step: f"step {step}", (2e-12, 1e-12)) == ("log of step 1e-12", 1e-12)
    assert calls == ["step 2e-12", "step 1e-12"]


def test_other_failures_and_the_last_step_raise(monkeypatch):
    run, calls = fake_run(["deck.sp failed: Error: no such vector v(out)"])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run_stepped("deck", lambda step: f"step {step}", (2e-12, 1e-12))
    assert calls == ["step 2e-12"]

    run, calls = fake_run(["Timestep too small", "Timestep too small"])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        spice.run_stepped("deck", lambda step: f"step {step}", (2e-12, 1e-12))
    assert len(calls) == 2
