# ------------------------------------------------------------------------------
# test_model_runs.py   lock from reset and drift, RTL against the model
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from harness import Harness, band_of, model_parameters

LOCK_LIMIT_S = 1.5e-6
RUN_LIMIT_S = 3.0e-6
HOLD_CYCLES = 64
RESET_CYCLES = 4
PHASES = 10
DRIFT_TIME_S = float(os.environ.get("HOYDA_MODEL_DRIFT_S") or 100e-6)
DRIFT_FROM_C = -40.0
DRIFT_TO_C = 125.0
CONTROL_REGISTER = 0
BAND_REGISTER = 1
RESTART = 0x01
OVERRIDE = 0x02


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def write(entry):
    path = os.environ.get("HOYDA_MODEL_RESULTS")
    if not path:
        raise RuntimeError("HOYDA_MODEL_RESULTS names no results file")
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def numbers(name, default, kind=float):
    text = os.environ.get(name)
    return [kind(item) for item in text.split(",")] if text else list(default)


def settings():
    """Input rates, band codes, rails and enable phases to run, from the environment."""
    return (numbers("HOYDA_MODEL_RATES_GHZ", (2.4, 4.0)), numbers("HOYDA_MODEL_BANDS", range(8), int),
            numbers("HOYDA_MODEL_PHASES", range(PHASES), int))


def line_periods(core):
    """Periods the line spans, from the latest tap 8 edge against the next reference edge."""
    return round(1 + core.phase_error_s / core.period_s)


# ------------------------------------------------------------------------------
# Lock from reset
# ------------------------------------------------------------------------------

async def lock_run(dut, params, fref, band, rail, phase):
    """Reset with the line in a band and vctrl at a rail, and run until lock and a hold."""
    harness = Harness(dut, params=params, fref_hz=fref, seed=band * 100 + phase,
                      enable_phase=phase / PHASES)
    core = harness.core
    core.set_controls(stage_bands=(band,) * 8)
    core.vctrl = rail * params.vdd
    await harness.reset(RESET_CYCLES)
    start = core.time_s
    limit = int(RUN_LIMIT_S / (8 * core.period_s)) + 1
    cycles = await harness.run_until(lambda record: record.lock == 1, limit)
    entry = {"kind": "lock", "fref_ghz": fref / 1e9, "band": band, "rail": rail, "phase": phase,
             "locked": cycles is not None}
    if cycles is not None:
        entry["lock_time_s"] = core.time_s - start
        await harness.run(HOLD_CYCLES)
        entry["held"] = all(record.lock == 1 for record in harness.records[-HOLD_CYCLES:])
        entry["periods"] = line_periods(core)
        entry["error_s"] = core.phase_error_s
        entry["final_band"] = band_of(harness.records[-1].halves)
        entry["vctrl"] = core.vctrl
    entry["illegal_bands"] = harness.illegal_bands
    entry["unknown_outputs"] = harness.unknown_outputs
    write(entry)


@cocotb.test()
async def lock_from_reset(dut):
    params = model_parameters()
    rates, bands, phases = settings()
    for rate in rates:
        for band in bands:
            for rail in (0, 1):
                for phase in phases:
                    await lock_run(dut, params, rate * 1e9, band, rail, phase)
    write({"kind": "done", "test": "lock_from_reset"})


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

async def drift_run(dut, params, fref, band=None):
    """Lock at the cold end, then ramp to the hot end in DRIFT_TIME_S with the tracker acting.
    With a band given, the loop locks in that band through the manual override, which is then
    cleared so that the tracker takes over in lock."""
    harness = Harness(dut, params=params, fref_hz=fref, temp_c=DRIFT_FROM_C, seed=7)
    core = harness.core
    await harness.reset(RESET_CYCLES)
    if band is not None:
        await harness.write(BAND_REGISTER, band)
        await harness.write(CONTROL_REGISTER, RESTART | OVERRIDE)
    limit = int(RUN_LIMIT_S / (8 * core.period_s)) + 1
    cycles = await harness.run_until(lambda record: record.lock == 1, limit)
    entry = {"kind": "drift", "fref_ghz": fref / 1e9, "locked": cycles is not None, "start_band": band}
    if cycles is None:
        write(entry)
        return
    if band is not None:
        await harness.write(CONTROL_REGISTER, 0)
    core.start_tap_reference()
    await harness.run(HOLD_CYCLES)
    core.hold_tap_reference()

    ramp = int(round(DRIFT_TIME_S / (8 * core.period_s)))
    first = len(harness.records)
    peak, tap_peak, drops, lock_before = 0.0, 0.0, 0, 1
    for index in range(ramp):
        core.set_temperature(DRIFT_FROM_C + (DRIFT_TO_C - DRIFT_FROM_C) * index / (ramp - 1))
        await harness.cycle()
        peak = max(peak, core.peak_error_s)
        tap_peak = max(tap_peak, core.peak_tap_error_s)
        lock = harness.records[-1].lock
        drops += int(lock_before == 1 and lock == 0)
        lock_before = lock
    records = harness.records[first:]
    moves = sum(1 for previous, record in zip(records, records[1:]) if previous.halves != record.halves)
    entry.update(peak_error_s=peak, tap_error_s=tap_peak, lock_drops=drops,
                 unlocked_cycles=sum(1 for r in records if r.lock == 0), half_moves=moves,
                 band_start=band_of(records[0].halves), band_end=band_of(records[-1].halves),
                 vctrl_start=records[0].vctrl, vctrl_end=records[-1].vctrl, cycles=ramp,
                 illegal_bands=harness.illegal_bands, unknown_outputs=harness.unknown_outputs)
    write(entry)


@cocotb.test()
async def drift(dut):
    params = model_parameters()
    rates, _, _ = settings()
    for rate in rates:
        await drift_run(dut, params, rate * 1e9)
    start = os.environ.get("HOYDA_MODEL_DRIFT_START")
    if start:
        rate, band = start.split(":")
        await drift_run(dut, params, float(rate) * 1e9, int(band))
    write({"kind": "done", "test": "drift"})
