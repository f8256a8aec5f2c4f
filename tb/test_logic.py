# ------------------------------------------------------------------------------
# test_logic.py   self-checking logic bench closed around the model
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from model.samplers import periods as line_periods

from harness import (MOVE_CYCLES, UNIT_HALVES, Harness, band_moves, band_of, model_parameters, range_ends,
                     raw_word, search_bands, window_runs)

LOCK_LIMIT_S = 1.5e-6
LOCK_CYCLES = 32
SYNC_CYCLES = 2
LOCK_ERROR_S = 10e-12
HOLD_CYCLES = 64
CAL_FAIL_CYCLES = 1200
RANGE_MARGIN = 0.05
UNREACHABLE_FACTOR = 0.8
WINDOW_CYCLES = 2
CLOSE_CYCLES = 256
WRONG_SAMPLES = 4
LOL_SLACK = SYNC_CYCLES + 2
STEP_WATCH_CYCLES = 16
STEP_LOL_CYCLES = 8
STOP_S = 1e-6
STOP_STEP_S = 1e-9
TRACKER_SPACING = 32
RAMP_CYCLES = 1500
RAMP_REACH = 0.95
ZERO_PERIODS = raw_word([1, 0, 0, 0, 0, 0, 0, 0, 0])
TWO_PERIODS = raw_word([1, 0, 0, 1, 1, 0, 0, 1, 1])
UNUSED_ADDRESSES = range(5, 16)
READ_ONLY_ADDRESSES = (3, 4)
MANUAL_BAND = 5
PATTERNS = (0xFF, 0x00, 0xA5, 0x5A)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Checks:
    """Checks of one case, each appended to the results file as it is made."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failed = []
        self.path = os.environ.get("HOYDA_LOGIC_RESULTS")
        if not self.path:
            raise RuntimeError("HOYDA_LOGIC_RESULTS names no results file")

    def _write(self, entry):
        with open(self.path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")

    def expect(self, name, ok, detail=""):
        ok = bool(ok)
        self._write({"case": self.case, "check": name, "ok": ok, "detail": str(detail)})
        level = self.dut._log.info if ok else self.dut._log.error
        level("%s %s: %s %s", self.case, name, "pass" if ok else "FAIL", detail)
        if not ok:
            self.failed.append(name)

    def figure(self, name, value):
        self._write({"case": self.case, "figure": name, "value": value})

    def finish(self, *harnesses):
        illegal = sum(harness.illegal_bands for harness in harnesses)
        unknown = sum(harness.unknown_outputs for harness in harnesses)
        self.expect("bands_thermometer", illegal == 0,
                    f"{illegal} cycles with a band output that is no thermometer")
        self.expect("outputs_known", unknown == 0, f"{unknown} unknown output reads")
        self._write({"case": self.case, "done": True})
        assert not self.failed, f"{self.case}: failed {', '.join(self.failed)}"


def corner_parameters(corner):
    """The fitted parameters of a corner, from HOYDA_MODEL_PARAMS_<CORNER>, else nominal."""
    if corner == "tt":
        return model_parameters("tt")
    import model

    path = os.environ.get(f"HOYDA_MODEL_PARAMS_{corner.upper()}")
    return model.load(path) if path else model.nominal_params(corner)


def limit_cycles(harness):
    return int(LOCK_LIMIT_S / (8 * harness.core.period_s)) + 1


def first(records, predicate):
    return next((record for record in records if predicate(record)), None)


def good_sample(record):
    """A closed-loop sample that counts toward lock: one period, tap 8 inside the window and
    vctrl inside the window edges."""
    return (record.loop_en == 1 and line_periods(record.word) == 1 and record.w_early == 0
            and record.w_late == 1 and record.vc_min == 1 and record.vc_max == 0)


def settled_one_period(record):
    return line_periods(record.word) == 1 and abs(record.phase_error_s) <= LOCK_ERROR_S


async def lock_from_reset(harness, checks, label, vctrl=None):
    """Reset, run until lock within the limit, and check the lock is a true one."""
    if vctrl is not None:
        harness.core.vctrl = vctrl
    await harness.reset()
    start_s = harness.core.time_s
    start = len(harness.records)
    limit = int(LOCK_LIMIT_S / (8 * harness.core.period_s)) + 1
    cycles = await harness.run_until(lambda record: record.lock == 1, limit)
    locked = harness.records[-1]
    time_s = locked.time_s - start_s
    checks.figure(f"{label}_lock_time_us", time_s * 1e6)
    checks.expect(f"{label}_lock_within_limit", cycles is not None and time_s <= LOCK_LIMIT_S,
                  f"lock after {time_s * 1e6:.3f} us" if cycles else f"no lock in {limit} cycles")
    if cycles is None:
        return False

    # the search keeps the slowest band not longer than one period at the preset
    history = harness.records[start:]
    closed = first(history, lambda record: record.loop_en)
    allowed = search_bands(harness.params, history[0].period_s, harness.core.temperature_c)
    kept = band_of(closed.halves) if closed is not None else None
    checks.expect(f"{label}_search_band", kept is not None and kept in allowed,
                  f"search kept band {kept} (halves {closed.halves if closed else None}), allowed {allowed}")

    # lock is declared only after 32 good cycles, counted through the synchronisers
    before = history[-(LOCK_CYCLES + SYNC_CYCLES + 1):-(SYNC_CYCLES + 1)]
    early = [record.cycle for record in before if not good_sample(record)]
    checks.expect(f"{label}_lock_after_32_good_cycles", len(before) == LOCK_CYCLES and not early,
                  f"closed-loop samples failing the lock rule before lock: {early}")

    await harness.run(HOLD_CYCLES)
    held = harness.records[-HOLD_CYCLES:]
    checks.expect(f"{label}_lock_holds", all(record.lock for record in held),
                  f"lock dropped in {sum(1 for r in held if not r.lock)} of {HOLD_CYCLES} cycles")
    final = harness.records[-1]
    checks.figure(f"{label}_final_error_ps", final.phase_error_s * 1e12)
    checks.expect(f"{label}_no_false_lock", settled_one_period(final),
                  f"line spans {line_periods(final.word)} periods, "
                  f"error {final.phase_error_s * 1e12:.2f} ps")
    checks.expect(f"{label}_flags_clear", not final.lol and not final.cal_fail,
                  f"lol {final.lol}, cal_fail {final.cal_fail}")
    return True


async def expect_cal_fail(harness, checks, label):
    await harness.reset()
    cycles = await harness.run_until(lambda record: record.cal_fail == 1, CAL_FAIL_CYCLES)
    await harness.run(8)
    checks.expect(f"{label}_cal_fail", cycles is not None,
                  f"cal_fail after {cycles} cycles" if cycles else f"no cal_fail in {CAL_FAIL_CYCLES} cycles")
    checks.expect(f"{label}_never_locked", not any(record.lock for record in harness.records),
                  f"lock high in {sum(1 for r in harness.records if r.lock)} cycles")
    if cycles is not None:
        checks.figure(f"{label}_cal_fail_us", harness.records[-9].time_s * 1e6)


# ------------------------------------------------------------------------------
# Lock from reset
# ------------------------------------------------------------------------------

@cocotb.test()
async def lock_2g4(dut):
    """From reset with vctrl at the lower rail."""
    checks = Checks(dut, "lock_2g4")
    harness = Harness(dut, fref_hz=2.4e9)
    await lock_from_reset(harness, checks, "lock_2g4", vctrl=0.0)
    checks.finish(harness)


@cocotb.test()
async def lock_4g0(dut):
    """From reset with vctrl at the upper rail."""
    checks = Checks(dut, "lock_4g0")
    harness = Harness(dut, fref_hz=4.0e9)
    await lock_from_reset(harness, checks, "lock_4g0", vctrl=harness.params.vdd)
    checks.finish(harness)


# ------------------------------------------------------------------------------
# Frequencies calibration cannot reach, and the range ends
# ------------------------------------------------------------------------------

@cocotb.test()
async def unreachable(dut):
    checks = Checks(dut, "unreachable")
    low_hz, high_hz = range_ends(corner_parameters("tt"))
    checks.figure("tt_range_low_ghz", low_hz / 1e9)
    checks.figure("tt_range_high_ghz", high_hz / 1e9)
    harnesses = []
    for label, hz in (("below", low_hz * UNREACHABLE_FACTOR), ("above", high_hz / UNREACHABLE_FACTOR)):
        checks.figure(f"unreachable_{label}_ghz", hz / 1e9)
        harness = Harness(dut, fref_hz=hz)
        await expect_cal_fail(harness, checks, f"unreachable_{label}")
        harnesses.append(harness)
    checks.finish(*harnesses)


async def range_end(dut, corner, end):
    case = f"range_{corner}_{end}"
    checks = Checks(dut, case)
    params = corner_parameters(corner)
    low_hz, high_hz = range_ends(params)
    edge = low_hz if end == "low" else high_hz
    checks.figure(f"{corner}_range_{end}_ghz", edge / 1e9)
    inward = 1 + RANGE_MARGIN if end == "low" else 1 - RANGE_MARGIN
    inside, outside = edge * inward, edge / inward
    checks.figure(f"{case}_inside_ghz", inside / 1e9)
    checks.figure(f"{case}_outside_ghz", outside / 1e9)

    inner = Harness(dut, params=params, fref_hz=inside)
    await lock_from_reset(inner, checks, f"{case}_inside")
    outer = Harness(dut, params=params, fref_hz=outside)
    await expect_cal_fail(outer, checks, f"{case}_outside")
    checks.finish(inner, outer)


@cocotb.test()
async def range_ff_low(dut):
    await range_end(dut, "ff", "low")


@cocotb.test()
async def range_ss_high(dut):
    await range_end(dut, "ss", "high")


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

@cocotb.test()
async def frequency_step(dut):
    """4.0 to 2.4 GHz in lock. The tap leaves the window for a few logic cycles while the loop
    pulls in, so lol must be set within STEP_LOL_CYCLES of the step, and the logic must lock
    again at the new rate."""
    checks = Checks(dut, "frequency_step")
    harness = Harness(dut, fref_hz=4.0e9)
    if await lock_from_reset(harness, checks, "step_start"):
        step = len(harness.records)
        harness.step_frequency(2.4e9)
        await harness.run(STEP_WATCH_CYCLES)
        after = harness.records[step:]
        runs = window_runs(after)
        longest = max((length for _, length in runs), default=0)
        flagged = next((index for index, record in enumerate(after) if record.lol), None)
        checks.figure("step_window_fail_cycles", longest)
        checks.figure("step_lol_cycles", flagged if flagged is not None else -1)
        checks.expect("step_lol_in_time", flagged is not None and flagged <= STEP_LOL_CYCLES,
                      f"lol at logic cycle {flagged} after the step, due by {STEP_LOL_CYCLES}; "
                      f"longest window failure {longest} cycles")
        relocked = await harness.run_until(lambda record: record.lock, limit_cycles(harness))
        checks.figure("step_relock_cycles", relocked if relocked is not None else -1)
        checks.expect("step_relocks", relocked is not None,
                      f"lock at 2.4 GHz {relocked} logic cycles after the watch" if relocked is not None
                      else "no lock at 2.4 GHz after the step")
        if relocked is not None:
            checks.expect("step_relock_one_period", settled_one_period(harness.records[-1]),
                          f"error {harness.records[-1].phase_error_s * 1e12:.2f} ps, "
                          f"{line_periods(harness.records[-1].word)} periods")
    checks.finish(harness)


async def inject(harness, checks, label, cycles, expect_lol, **flags):
    """Force some flags for a number of cycles in lock, then check lol against the rule."""
    start = len(harness.records)
    harness.force_flags(**flags)
    await harness.run(cycles)
    harness.release_flags()
    await harness.run(2 * LOL_SLACK + 2)
    seen = harness.records[start:]
    flagged = next((index for index, record in enumerate(seen) if record.lol), None)
    if expect_lol:
        due = expect_lol
        checks.expect(f"{label}_lol", flagged is not None and due <= flagged <= due + LOL_SLACK,
                      f"lol at {flagged}, due {due} to {due + LOL_SLACK} cycles after the first sample")
        checks.expect(f"{label}_lock_drops", seen[-1].lock == 0, f"lock {seen[-1].lock} after lol")
        relocked = await harness.run_until(lambda record: record.lock == 1,
                                           int(LOCK_LIMIT_S / (8 * harness.core.period_s)))
        checks.expect(f"{label}_relock", relocked is not None, f"relock after {relocked} cycles")
        await harness.write(0, 0x08)
        await harness.run(2)
        checks.expect(f"{label}_lol_clear", harness.records[-1].lol == 0,
                      f"lol {harness.records[-1].lol} after the clear")
    else:
        checks.expect(f"{label}_no_lol", flagged is None and all(record.lock for record in seen),
                      f"lol at {flagged}, lock dropped in {sum(1 for r in seen if not r.lock)} cycles")


@cocotb.test()
async def loss_rules(dut):
    """Each loss-of-lock rule at its threshold, with the flags forced while the model runs. The
    rate lies just inside the slowest band's reach, so the search ends at band 7 and the rule of
    a window edge with no band left can be shown."""
    checks = Checks(dut, "loss_rules")
    low_hz, _ = range_ends(corner_parameters("tt"))
    harness = Harness(dut, fref_hz=low_hz / RAMP_REACH)
    if await lock_from_reset(harness, checks, "rules_start"):
        band = band_of(harness.records[-1].halves)
        checks.figure("rules_band", band if band is not None else -1)
        await inject(harness, checks, "early_below_run", WINDOW_CYCLES - 1, 0, w_early=1)
        await inject(harness, checks, "early_run", WINDOW_CYCLES, WINDOW_CYCLES, w_early=1)
        await inject(harness, checks, "late_run", WINDOW_CYCLES, WINDOW_CYCLES, w_late=0)
        await inject(harness, checks, "zero_periods_3", WRONG_SAMPLES - 1, 0, word=ZERO_PERIODS)
        await inject(harness, checks, "zero_periods_4", WRONG_SAMPLES, WRONG_SAMPLES, word=ZERO_PERIODS)
        await inject(harness, checks, "two_periods_4", WRONG_SAMPLES, WRONG_SAMPLES, word=TWO_PERIODS)
        if band == 7:
            await inject(harness, checks, "no_band_left", 4, 1, vc_min=0, vc_low=0)
        elif band == 0:
            await inject(harness, checks, "no_band_left", 4, 1, vc_max=1, vc_high=1)
        else:
            checks.expect("no_band_left_band", False,
                          f"lock at {low_hz / RAMP_REACH / 1e9:.3f} GHz in band {band}, not at a range end")
    checks.finish(harness)


async def closed_attempt(harness, label, checks, limit, **flags):
    """Wait for the loop to close, force flags, and count the closed cycles until it opens."""
    closed = await harness.run_until(lambda record: record.loop_en == 1, limit)
    if closed is None:
        checks.expect(f"{label}_closes", False, f"loop not closed in {limit} cycles")
        return None
    harness.force_flags(**flags)
    length = await harness.run_until(lambda record: record.loop_en == 0, limit)
    harness.release_flags()
    return length


@cocotb.test()
async def closure_rules(dut):
    """False lock and the closed-loop time-out, each a failed attempt; the third sets cal_fail."""
    checks = Checks(dut, "closure_rules")
    harness = Harness(dut, fref_hz=2.4e9)
    await harness.reset()
    limit = CLOSE_CYCLES + 4 * LOCK_CYCLES

    length = await closed_attempt(harness, "false_lock", checks, limit, word=TWO_PERIODS)
    checks.figure("false_lock_closed_cycles", length if length is not None else -1)
    checks.expect("false_lock_restarts", length is not None
                  and WRONG_SAMPLES <= length <= WRONG_SAMPLES + LOL_SLACK + 1,
                  f"loop open again after {length} closed cycles")
    checks.expect("false_lock_attempt", (await harness.read(3) >> 4) & 3 == 1,
                  f"status {await harness.read(3):#04x}")

    for attempt in (2, 3):
        length = await closed_attempt(harness, f"timeout_{attempt}", checks, limit, w_early=1)
        checks.figure(f"timeout_{attempt}_closed_cycles", length if length is not None else -1)
        checks.expect(f"timeout_{attempt}_restarts", length is not None
                      and CLOSE_CYCLES <= length <= CLOSE_CYCLES + LOL_SLACK,
                      f"loop open again after {length} closed cycles")
    await harness.run(4)
    status = await harness.read(3)
    record = harness.records[-1]
    checks.expect("third_attempt_cal_fail", record.cal_fail == 1 and (status >> 4) & 3 == 3
                  and record.preset == 1 and record.loop_en == 0,
                  f"cal_fail {record.cal_fail}, status {status:#04x}, loop_en {record.loop_en}")
    checks.expect("closure_never_locked", not any(r.lock or r.lol for r in harness.records),
                  f"lock or lol high in {sum(1 for r in harness.records if r.lock or r.lol)} cycles")
    await harness.run(CLOSE_CYCLES)
    checks.expect("cal_fail_holds", harness.records[-1].cal_fail == 1
                  and not any(r.loop_en for r in harness.records[-CLOSE_CYCLES:]),
                  f"cal_fail {harness.records[-1].cal_fail}, loop closed in "
                  f"{sum(1 for r in harness.records[-CLOSE_CYCLES:] if r.loop_en)} cycles")
    checks.finish(harness)


@cocotb.test()
async def clock_stop(dut):
    checks = Checks(dut, "clock_stop")
    harness = Harness(dut, fref_hz=2.4e9)
    if await lock_from_reset(harness, checks, "stop_start"):
        start = len(harness.records)
        stop_s = harness.core.time_s
        await harness.stop_clock(STOP_S, STOP_STEP_S)
        stopped = harness.records[start:]
        lost = first(stopped, lambda record: record.lost)
        flagged = first(stopped, lambda record: record.lol)
        checks.figure("stop_lol_ns", (flagged.time_s - stop_s) * 1e9 if flagged else -1)
        checks.expect("stop_lol_while_stopped", flagged is not None,
                      f"lol {'set' if flagged else 'not set'} while clk_div stopped")
        checks.expect("stop_lol_with_lost", flagged is not None and lost is not None
                      and flagged.time_s <= lost.time_s,
                      f"lol at {flagged.time_s if flagged else None} s, lost at "
                      f"{lost.time_s if lost else None} s")
        checks.expect("stop_lock_drops", all(not record.lock for record in stopped if record.lost),
                      f"lock high in {sum(1 for r in stopped if r.lost and r.lock)} lost steps")
        relocked = await harness.run_until(lambda record: record.lock == 1, int(LOCK_LIMIT_S * 2.4e9 / 8))
        checks.expect("stop_relock", relocked is not None, f"relock after {relocked} cycles")
        checks.expect("stop_lol_sticky", harness.records[-1].lol == 1, f"lol {harness.records[-1].lol}")
        await harness.write(0, 0x08)
        await harness.run(4)
        checks.expect("stop_lol_clear", harness.records[-1].lol == 0 and harness.records[-1].lock == 1,
                      f"lol {harness.records[-1].lol}, lock {harness.records[-1].lock} after the clear")
    checks.finish(harness)


@cocotb.test()
async def reset_in_lock(dut):
    checks = Checks(dut, "reset_in_lock")
    harness = Harness(dut, fref_hz=4.0e9)
    if await lock_from_reset(harness, checks, "reset_first"):
        await harness.reset()
        cleared = harness.records[-1]
        checks.expect("reset_clears_flags", not cleared.lock and not cleared.lol and not cleared.cal_fail,
                      f"lock {cleared.lock}, lol {cleared.lol}, cal_fail {cleared.cal_fail} in reset")
        start_s = harness.core.time_s
        relocked = await harness.run_until(lambda record: record.lock == 1, int(LOCK_LIMIT_S * 4.0e9 / 8))
        time_s = harness.records[-1].time_s - start_s
        checks.expect("reset_relock", relocked is not None and time_s <= LOCK_LIMIT_S,
                      f"relock {time_s * 1e6:.3f} us after reset")
        await harness.run(8)
        checks.expect("reset_relock_one_period", settled_one_period(harness.records[-1]),
                      f"error {harness.records[-1].phase_error_s * 1e12:.2f} ps")
    checks.finish(harness)


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    checks = Checks(dut, "registers")
    harness = Harness(dut, fref_hz=2.4e9)
    if await lock_from_reset(harness, checks, "registers_start"):
        await harness.write(2, 0x5B)
        await harness.run(1)
        checks.expect("pi_code_written", int(dut.pi_code.value) == 0x5B and await harness.read(2) == 0x5B,
                      f"pi_code {int(dut.pi_code.value):#x}")

        before = [await harness.read(address) for address in range(16)]
        before_record = harness.records[-1]
        for address in list(UNUSED_ADDRESSES) + list(READ_ONLY_ADDRESSES):
            for pattern in PATTERNS:
                await harness.write(address, pattern)
        await harness.run(4)
        after = [await harness.read(address) for address in range(16)]
        unused = {address: after[address] for address in UNUSED_ADDRESSES if after[address] != 0}
        checks.expect("unused_read_zero", not unused and all(before[a] == 0 for a in UNUSED_ADDRESSES),
                      f"unused addresses read {unused}")
        checks.expect("registers_unchanged", before[:5] == after[:5],
                      f"before {before[:5]}, after {after[:5]}")
        record = harness.records[-1]
        checks.expect("outputs_unchanged",
                      record.lock == 1 and record.lol == 0 and record.cal_fail == 0
                      and record.loop_en == before_record.loop_en
                      and record.halves == before_record.halves and int(dut.pi_code.value) == 0x5B,
                      f"lock {record.lock}, lol {record.lol}, halves {record.halves}")
        status = after[3]
        checks.expect("status_reads_lock", status & 0x07 == 0x01, f"status {status:#04x}")
        checks.expect("sequence_reads_band", (after[4] >> 4) & 0x07 == band_of(record.halves),
                      f"sequence {after[4]:#04x}, halves {record.halves}")

        # force open, then release
        await harness.write(0, 0x04)
        await harness.run(4)
        opened = harness.records[-1]
        checks.expect("force_open", not opened.loop_en and opened.preset and not opened.lock
                      and not opened.lol and opened.state == 0,
                      f"loop_en {opened.loop_en}, preset {opened.preset}, lock {opened.lock}, "
                      f"state {opened.state}")
        await harness.write(0, 0x00)
        relocked = await harness.run_until(lambda record: record.lock == 1, limit_cycles(harness))
        checks.expect("force_open_release_relocks", relocked is not None, f"relock after {relocked} cycles")

        # manual band through a restart, with the search skipped
        await harness.write(1, MANUAL_BAND)
        await harness.write(0, 0x03)
        await harness.run(4)
        start = len(harness.records)
        relocked = await harness.run_until(lambda record: record.lock == 1, limit_cycles(harness))
        seen = {record.halves for record in harness.records[start:] if record.loop_en}
        checks.expect("manual_band_locks", relocked is not None and seen == {(UNIT_HALVES * MANUAL_BAND,) * 8},
                      f"closed-loop bands {sorted(seen)} after the restart, lock after {relocked} cycles")
        await harness.write(0, 0x01)
        await harness.run(4)
        relocked = await harness.run_until(lambda record: record.lock == 1, limit_cycles(harness))
        checks.expect("restart_searches_again", relocked is not None
                      and harness.records[-1].halves == record.halves,
                      f"halves {harness.records[-1].halves} after the search, {record.halves} before")
    checks.finish(harness)


# ------------------------------------------------------------------------------
# Drift tracker
# ------------------------------------------------------------------------------

@cocotb.test()
async def drift_tracker(dut):
    """A slow frequency ramp in lock from 4.0 GHz to near the lower range end and on to near the
    upper one, so the tracker must move the band several codes each way."""
    checks = Checks(dut, "drift_tracker")
    low_hz, high_hz = range_ends(corner_parameters("tt"))
    harness = Harness(dut, fref_hz=4.0e9)
    if await lock_from_reset(harness, checks, "tracker_start"):
        start = len(harness.records)
        for direction, target in (("slower", low_hz / RAMP_REACH), ("faster", high_hz * RAMP_REACH)):
            checks.figure(f"tracker_{direction}_to_ghz", target / 1e9)
            begin = 1 / harness.core.period_s
            leg = len(harness.records)
            for index in range(RAMP_CYCLES):
                harness.step_frequency(begin + (target - begin) * (index + 1) / RAMP_CYCLES)
                await harness.cycle()
            await harness.run(2 * TRACKER_SPACING)
            moves, errors = band_moves(harness.records[leg - 1:])
            checks.figure(f"tracker_{direction}_moves", len(moves))
            wanted = +1 if direction == "slower" else -1
            checks.expect(f"tracker_{direction}_moves",
                          len(moves) >= 1 and all(move.step == wanted for move in moves),
                          f"moves {[(move.start, move.step) for move in moves]}")
            checks.expect(f"tracker_{direction}_glitch_free", not errors, "; ".join(errors[:4]))
            spacing = min((move.spacing for move in moves), default=MOVE_CYCLES)
            checks.expect(f"tracker_{direction}_half_spacing", spacing >= MOVE_CYCLES,
                          f"half moves as close as {spacing} cycles, allowed {MOVE_CYCLES}")
            end = 7 if direction == "slower" else 0
            checks.expect(f"tracker_{direction}_reaches_band_{end}",
                          harness.records[-1].halves == (UNIT_HALVES * end,) * 8,
                          f"halves {harness.records[-1].halves} at the end of the ramp")
        moves, _ = band_moves(harness.records[start - 1:])
        gaps = [later.start - earlier.end for earlier, later in zip(moves, moves[1:])]
        checks.expect("tracker_spacing", all(gap >= TRACKER_SPACING for gap in gaps),
                      f"gaps between moves {gaps}")
        ramp = harness.records[start:]
        checks.expect("tracker_lock_holds", all(record.lock and not record.lol for record in ramp),
                      f"lock dropped in {sum(1 for r in ramp if not r.lock)} cycles")
        worst = max(abs(record.phase_error_s) for record in ramp)
        checks.figure("tracker_worst_error_ps", worst * 1e12)
    checks.finish(harness)
