# ------------------------------------------------------------------------------
# test_model_loop.py   first-order decay and detector start in the model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import Core
from model_cases import ideal_params

FREF = 4.0e9


def released_errors(params, vctrl, cycles, enable_phase=0.0, band=0):
    core = Core(params, fref_hz=FREF, enable_phase=enable_phase, record=True)
    core.vctrl = vctrl
    core.set_controls(dcc_en=1, loop_en=0, preset=0, stage_bands=(band,) * 8)
    core.settle_reference()
    core.run_cycles(16)
    opened = len(core.trace())
    start = core.vctrl
    core.set_controls(loop_en=1)
    core.run_cycles(cycles)
    return core.trace()[opened:], start, core


# loop decay
@pytest.mark.parametrize("current, gain", [(20e-6, 0.75e-9), (10e-6, 1.2e-9)])
def test_error_shrinks_by_one_minus_beta(current, gain):
    params = ideal_params(gain=gain, current=current)
    beta = current * gain / params.loop_cap_f
    # start 20 ps slow: vctrl below the lock point by 20 ps / gain
    vctrl = params.vdd / 2 - 20e-12 / gain
    trace, _, _ = released_errors(params, vctrl, 40)
    errors = trace[4:24, 1]
    ratios = errors[1:] / errors[:-1]
    assert np.all(errors > 0)
    assert np.median(ratios) == pytest.approx(1 - beta, abs=0.01)


def test_decay_constant_matches_beta():
    from model import fit
    params = ideal_params(gain=0.8e-9, current=18e-6)
    beta = 18e-6 * 0.8e-9 / params.loop_cap_f
    vctrl = params.vdd / 2 + 15e-12 / 0.8e-9
    trace, _, _ = released_errors(params, vctrl, 60)
    tau = fit.decay_constant(trace[3:50, 1])
    assert tau == pytest.approx(-1 / math.log(1 - beta), rel=0.03)


def test_static_error_follows_pump_mismatch():
    import dataclasses
    params = ideal_params()
    params = dataclasses.replace(params, pump_up=params.pump_up * 1.1).check()
    trace, _, _ = released_errors(params, params.vdd / 2, 200)
    # tap 8 early: dn is on for |e| + reset and up for reset, so I_up reset = I_dn (|e| + reset)
    assert trace[-20:, 1].mean() == pytest.approx(-params.reset_s * 0.1, abs=0.05e-12)


# detector start gate
@pytest.mark.parametrize("phase", [k / 10 for k in range(10)])
@pytest.mark.parametrize("offset, direction", [(-40e-12, -1), (40e-12, 1)])
def test_detector_pairs_edges_at_any_enable_phase(phase, offset, direction):
    """A line 40 ps fast must pump vctrl down (slower), a slow one up, from the first cycles
    after release, whatever the phase at which loop_en lands."""
    params = ideal_params()
    vctrl = params.vdd / 2 - offset / 1.0e-9
    _, start, core = released_errors(params, vctrl, 3, enable_phase=phase)
    assert core.detector_enabled == 1
    assert np.sign(core.vctrl - start) == direction
    assert abs(core.vctrl - start) < 3 * abs(offset) * 20e-6 / params.loop_cap_f


def test_detector_holds_still_while_open():
    params = ideal_params()
    core = Core(params, fref_hz=FREF)
    core.vctrl = 0.3
    core.set_controls(dcc_en=1, loop_en=0, preset=0, stage_bands=(0,) * 8)
    core.run_cycles(64)
    assert core.vctrl == pytest.approx(0.3, abs=1e-9)
    assert core.detector_enabled == 0


def test_line_starts_empty_and_corrector_waits_two_cycles():
    params = ideal_params()
    core = Core(params, fref_hz=FREF, record=True)
    assert core.run_cycles(1).lost == 1
    core.set_controls(dcc_en=1, stage_bands=(0,) * 8)
    core.run_cycles(2)
    assert len(core.trace()) == 0
    core.run_cycles(4)
    assert core.flags().lost == 0
