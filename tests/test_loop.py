# ------------------------------------------------------------------------------
# test_loop.py   loop bench start, release and deck assembly
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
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

def test_split_release_leaves_four_settled_cycles_after_the_line_fills():
    # rclk runs from the start, the line's error holds from the third reference edge, and the
    # settle check needs four cycle means before release
    for corner in ("tt", "ss", "ff"):
        for fref in (2.4e9, 4.0e9):
            assert loop.release_time(fref, 0.25, loop.split_start_cycles(corner, fref)) * fref >= 6
    body = loop.deck_body(4e9, 3, 0.25, 0.5, 12e-9, 2e-12, 0.7, start_volts=0.4, start=23)
    assert f"vloopen loop_en_s 0 pwl(0 0 {23.25 / 4e9:.6e} 0" in body


# ------------------------------------------------------------------------------
# Warm start
# ------------------------------------------------------------------------------

RAW = """Title: loop_corrector
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(rclk)\tvoltage
\t2\tv(n.xdcc.xclock.n1#di)\tvoltage
\t3\tv(xdcc.xrise_odd.ramp)\tvoltage
\t4\tv(fclk)\tvoltage
\t5\ti(vdd_dcc)\tcurrent
Values:
 0\t1.0e-09
\t0.0
\t0.1
\t0.2
\t0.3
\t-1.0e-06
 1\t1.002e-09
\t0.7
\t0.6
\t0.45
\t0.01
\t-2.0e-06
"""


def test_last_point_of_a_raw_file_keeps_the_node_voltages(tmp_path):
    path = tmp_path / "corrector.raw"
    path.write_text(RAW)
    assert loop.read_last_point(path) == {"rclk": pytest.approx(0.7), "xdcc.xrise_odd.ramp": pytest.approx(0.45),
                                          "fclk": pytest.approx(0.01)}


@pytest.mark.parametrize("text", [
    RAW.replace("\t-2.0e-06\n", ""),
    RAW.replace("\t0.45\n", "\tnan\n"),
    RAW.replace("\t0.45\n", "\t0.4.5\n"),
    RAW.replace("No. Variables: 6", "No. Variables: 7"),
    RAW.replace("Values:", "Binary:"),
    "",
])
def test_raw_file_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "corrector.raw"
    path.write_text(text)
    with pytest.raises(loop.waves.WaveformError):
        loop.read_last_point(path)
    with pytest.raises(loop.waves.WaveformError):
        loop.read_last_point(tmp_path / "absent.raw")


def test_corrector_nodes_take_the_core_names():
    last = {"fclk": 0.01, "dcc_en": 0.7, "fsrc": 0.0, "vdd_dcc": 0.7, "dcc_en_s": 0.7, "rclk": 0.69,
            "bclk": 0.02, "xdcc.xrise_odd.ramp": 0.45, "xinbuf.inb": 0.68}
    assert loop.corrector_nodes(last) == {"fclk": 0.01, "dcc_en": 0.7, "xcore.rclk": 0.69, "xcore.bclk": 0.02,
                                          "xcore.xdcc.xrise_odd.ramp": 0.45, "xcore.xinbuf.inb": 0.68}
    with pytest.raises(loop.waves.WaveformError):
        loop.corrector_nodes({"fclk": 0.01, "rclk": 0.69, "xinbuf.inb": 0.68})


def test_split_stop_keeps_every_judged_edge_and_the_tail():
    period = 250e-12
    # rclk rises 200 ps into each input period: the first edge after a release at 7.25 periods
    # is at 7.8 periods, the 42nd at 48.8
    assert loop.split_stop(4e9, 7, 0.25, 200e-12) == pytest.approx((48.8 + loop.TAIL) * period)
    # rclk rises 30 ps in, ahead of the release phase, so the first edge after it is a period on
    assert loop.split_stop(4e9, 7, 0.25, 30e-12) == pytest.approx((49.12 + loop.TAIL) * period)


def test_warm_deck_starts_the_corrector_running_from_its_state():
    corrector = {"xcore.rclk": 0.69, "xcore.xdcc.xrise_odd.ramp": 0.45, "dcc_en": 0.7, "fclk": 0.01}
    pump = {"xcore.ibias": 0.25, "xcore.xiref.gate": 0.53, "xcore.vctrl": 0.35}
    body = loop.deck_body(4e9, 3, 0.25, 0.5, 12e-9, 3e-12, 0.7, start_volts=0.388, pump=pump, start=7,
                          corrector=corrector)
    assert "vdd_dcc vdd_dcc 0 {vdd}" in body and "vdd_pump vdd_pump 0 {vdd}" in body
    assert "vdd_line vdd_line 0 pwl(0 0 50p {vdd})" in body
    assert "vdccen dcc_en_s 0 {vdd}" in body
    assert ".ic v(xcore.xdcc.xrise_odd.ramp)=0.45" in body and ".ic v(xcore.vctrl)=0.388" in body
    # the operating point holds every given node, so the device-internal nodes start consistent
    assert ".tran 3.000e-12 1.200000e-08 0 3.000e-12\n" in body
    cold = loop.deck_body(4e9, 3, 0.25, 0.5, 12e-9, 3e-12, 0.7, start_volts=0.388, pump=pump, start=7)
    assert "3.000e-12 uic" in cold and "vdd_dcc vdd_dcc 0 pwl(0 0 50p {vdd})" in cold


def test_pump_deck_ends_at_the_corrector_phase():
    body, tstop = loop.pump_deck(4e9, 0.388, 50e-12, 24, 3e-12)
    delay = 25e-12
    assert tstop == pytest.approx(delay + 0.5 * loop.BENCH_EDGE + 24 * 250e-12 + 50e-12)
    assert "vhold vctrl 0 0.38800" in body and "rclock csrc rclk 100" in body
    assert f"pulse(0 {{vdd}} {delay:.6e} 6.000e-12 6.000e-12" in body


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
    assert "xline_1 rclk_1 tap0_1 tap1_1" in body and "xdbref_1 tap0_1 ref_1" in body and "vbt6 bt6 0 {vdd}" in body and "vbt7 bt7 0 0" in body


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

    figures, trace = loop.settling_run(nominal_params("tt"), 4.0e9, 1, 0.240, 0.25, 25)
    assert figures["model_locked"] == 1
    assert figures["model_initial_error_ps"] > 20
    assert 0 < figures["model_settle_ns"] < 25 / 4.0
    assert abs(trace[-1, 1]) < 4e-12


def test_correction_figures_with_a_missing_file_fail(tmp_path):
    with pytest.raises(loop.waves.WaveformError):
        loop.correction_figures(tmp_path, 4e9, 0.7, 5e-9)


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def loop_waves(tmp_path, skip=()):
    from test_waves import square

    period, cycles, step = 250e-12, 48, 0.5e-12
    time, rclk = square(period, 0.5, cycles, step=step)
    columns = {
        "time": time,
        "ref": square(period, 0.5, cycles, delay=15e-12, step=step)[1],
        "fb": square(period, 0.5, cycles, delay=17e-12, step=step)[1],
        "rclk": rclk,
        "tap0": square(period, 0.5, cycles, delay=-3e-12, step=step)[1],
        "tap8": square(period, 0.5, cycles, delay=1e-12, step=step)[1],
        "vctrl": np.full_like(time, 0.39),
        "up": np.zeros_like(time),
        "dn": np.zeros_like(time),
        "ibias": np.full_like(time, 0.07),
        "replica": np.zeros_like(time),
    }
    columns |= {f"i_{group}": np.full_like(time, 1e-4) for group in loop.ALL_GROUPS}
    write_columns(tmp_path / "loop.dat", {name: values for name, values in columns.items() if name not in skip})
    word = {"time": time[-2:]}
    word |= {f"v(s{k})": np.full(2, 0.7 if k < 4 else 0.0) for k in range(9)}
    word |= {"v(w_early)": np.zeros(2), "v(w_late)": np.full(2, 0.7)}
    write_columns(tmp_path / "word.dat", word)
    return period


def test_figures_give_the_detector_buffers_difference(tmp_path):
    period = loop_waves(tmp_path)
    result, _, _, _ = loop.figures(tmp_path, 1 / period, 0.7, 5e-9)
    # fb path 16 ps (tap 8 to fb), ref path 18 ps (tap 0 to ref)
    assert result["detector_buffer_diff_ps"] == pytest.approx(-2.0, abs=0.1)
    assert result["static_error_signed_ps"] == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("skip", ["rclk", "tap0", "tap8"])
def test_figures_without_a_buffer_input_fail(tmp_path, skip):
    period = loop_waves(tmp_path, skip=(skip,))
    with pytest.raises(loop.waves.WaveformError):
        loop.figures(tmp_path, 1 / period, 0.7, 5e-9)
