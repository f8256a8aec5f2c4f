# ------------------------------------------------------------------------------
# test_loop.py   loop bench start, release and deck assembly
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

STATE_LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ibias = 7.311997e-02
vctrl = 3.700000e-01
vdd#branch = -1.2e-06
xcp.vrep = 5.845441e-01
xiref.gate = 3.430059e-01
xiref.nsw1#dbody = 1.0e-03
run_complete
"""


def test_state_takes_the_pump_group_nodes_only():
    state = loop.state_from_log(STATE_LOG)
    assert state == {"xcore.ibias": pytest.approx(0.07311997), "xcore.vctrl": pytest.approx(0.37),
                     "xcore.xcp.vrep": pytest.approx(0.5845441), "xcore.xiref.gate": pytest.approx(0.3430059)}


@pytest.mark.parametrize("log", [
    STATE_LOG.replace("xiref.gate = 3.430059e-01", "xiref.gate = nan(ind)"),
    STATE_LOG.replace("xiref.gate = 3.430059e-01\n", ""),
    STATE_LOG.replace("ibias = 7.311997e-02\n", ""),
    "",
])
def test_state_with_a_missing_or_garbled_node_fails(log):
    with pytest.raises(loop.spice.SimulationError):
        loop.state_from_log(log)


def test_release_waits_for_the_pump_current_at_both_rates():
    # the up current settles within 2% by 5.8 ns at ss 2.4 GHz and ibias within 0.5 mV by
    # 4.5 ns at ss 4.0 GHz
    for fref, settled in ((2.4e9, 5.8e-9), (4.0e9, 4.5e-9)):
        release = loop.release_time(fref, 0.25)
        assert release > settled
        assert release == pytest.approx((loop.start_cycles(fref) + 0.25) / fref)


def test_preset_start_holds_vctrl_at_mid_window_until_release():
    body = loop.deck_body(4e9, 3, 0.25, 0.5, 5e-9, 2e-12, 0.7)
    release = loop.release_time(4e9, 0.25)
    assert f"vpreset preset_s 0 pwl(0 {{vdd}} {release:.6e} {{vdd}}" in body
    assert ".ic v(xcore.vctrl)=0.35" in body
    assert "vdd_pump vdd_pump 0 pwl(0 0 50p {vdd})" in body


def test_voltage_start_with_pump_state_keeps_the_preset_off():
    state = {"xcore.ibias": 0.25, "xcore.xiref.gate": 0.53, "xcore.vctrl": 0.35}
    body = loop.deck_body(2.4e9, 7, 0.25, 0.5, 5e-9, 2e-12, 0.7, start_volts=0.303, pump=state)
    assert "vpreset preset_s 0 0" in body
    assert ".ic v(xcore.vctrl)=0.303" in body and ".ic v(xcore.vctrl)=0.35" not in body
    assert ".ic v(xcore.xiref.gate)=0.53" in body
    # the pump group starts at full supply, the other groups ramp from zero
    assert "vdd_pump vdd_pump 0 {vdd}" in body
    assert "vdd_line vdd_line 0 pwl(0 0 50p {vdd})" in body


# ------------------------------------------------------------------------------
# Split runs
# ------------------------------------------------------------------------------

def test_split_release_follows_the_pump_settling_at_both_rates():
        # ibias settled by 4.5 ns at ss 4.0 GHz and the replica by 4.4 ns at tt 2.4 GHz, and four
    # cycles of means after that
    assert loop.release_time(4.0e9, 0.25, loop.split_start_cycles("ss", 4.0e9)) > 4.5e-9 + 4 / 4.0e9
    for corner in ("tt", "ss", "ff"):
        assert loop.release_time(2.4e9, 0.25, loop.split_start_cycles(corner, 2.4e9)) > 4.4e-9 + 4 / 2.4e9
    body = loop.deck_body(4e9, 3, 0.25, 0.5, 12e-9, 2e-12, 0.7, start_volts=0.4, start=23)
    assert f"vloopen loop_en_s 0 pwl(0 0 {23.25 / 4e9:.6e} 0" in body


def test_fitted_lock_point_spans_one_period():
    from model.line import LineTable
    from model.params import nominal_params

    params = nominal_params("tt")
    table = LineTable(params)
    for fref, band in ((4.0e9, 3), (2.4e9, 7)):
        volts, gain = loop.fitted_lock_point(params, fref, band)
        assert table.line_delay(band, volts) == pytest.approx(1 / fref, abs=0.05e-12)
        # 5 ps slow of lock by the gain
        assert table.line_delay(band, volts + 5e-12 / gain) - 1 / fref == pytest.approx(5e-12, abs=0.3e-12)


def test_fitted_lock_point_outside_the_band_fails():
    from model.params import nominal_params

    with pytest.raises(loop.spice.SimulationError):
        loop.fitted_lock_point(nominal_params("tt"), 1.5e9, 0)


def test_lock_deck_holds_the_core_loads_at_each_point():
    body = loop.lock_deck(4e9, 3, [0.39, 0.40], 1.25e-9, 2e-12)
    assert "vc_0 vctrl_0 0 0.39000" in body and "vc_1 vctrl_1 0 0.40000" in body
    assert body.count(" pi_load") == 2 * 8 * 4 and body.count(" sampler") == 2 * 11
    assert "xline_1 rclk_1 tap1_1" in body and "vbt3 bt3 0 {vdd}" in body and "vbt4 bt4 0 0" in body


def test_lock_errors_read_each_instance_after_the_start():
    from test_waves import square

    time, ref = square(250e-12, 0.5, 8)
    _, slow = square(250e-12, 0.5, 8, delay=3e-12)
    _, fast = square(250e-12, 0.5, 8, delay=-2e-12)
    data = {"time": time, "v(ref_0)": ref, "v(fb_0)": slow, "v(ref_1)": ref, "v(fb_1)": fast}
    assert loop.lock_errors(data, 2, 0.7, 600e-12) == pytest.approx([3e-12, -2e-12], abs=0.05e-12)
    with pytest.raises(loop.waves.WaveformError):
        loop.lock_errors(data, 2, 0.7, 1.9e-9)
    with pytest.raises(loop.waves.WaveformError):
        loop.lock_errors(data, 3, 0.7, 600e-12)


def test_settling_run_locks_from_the_preset_start():
    from model.params import nominal_params

    figures, trace = loop.settling_run(nominal_params("tt"), 4.0e9, 3, 0.3606, 0.25, 25)
    assert figures["model_locked"] == 1
    assert figures["model_initial_error_ps"] > 20
    assert 0 < figures["model_settle_ns"] < 25 / 4.0
    assert abs(trace[-1, 1]) < 4e-12


def test_correction_figures_with_a_missing_file_fail(tmp_path):
    with pytest.raises(loop.waves.WaveformError):
        loop.correction_figures(tmp_path, 4e9, 0.7, 5e-9)
