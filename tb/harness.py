# ------------------------------------------------------------------------------
# harness.py   cocotb harness: hoyda_logic closed around the model
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass

from cocotb.triggers import Timer

STAGES = 8
SLOWEST_BAND = 7
UNIT_HALVES = 2
STAGE_BITS = SLOWEST_BAND * UNIT_HALVES
STEP_MOVES = STAGES * UNIT_HALVES
MOVE_CYCLES = 4
# stages 1, 5, 3, 7, 2, 6, 4, 8, counted from 0
MOVE_ORDER = (0, 4, 2, 6, 1, 5, 3, 7)
REGISTER_SETTLE_PS = 1
STOPPED_CHUNK_S = 10e-9


class HarnessError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------

def stage_halves(band):
    """Each stage's count of half units in, from the 112-bit band output (stage 1's fourteen
    bits first, each stage a thermometer from its bit 0), and whether every stage is a
    thermometer."""
    if not isinstance(band, int) or band < 0 or band >= 1 << (STAGES * STAGE_BITS):
        raise HarnessError(f"band output {band!r} is not a 112-bit value")
    counts, legal = [], True
    for stage in range(STAGES):
        field = (band >> (STAGE_BITS * stage)) & ((1 << STAGE_BITS) - 1)
        count = bin(field).count("1")
        legal = legal and field == (1 << count) - 1
        counts.append(count)
    return tuple(counts), legal


def band_of(halves):
    """The band code of a line whose stages all hold the same whole number of units, else
    None (a step in progress)."""
    if len(set(halves)) != 1 or halves[0] % UNIT_HALVES:
        return None
    return halves[0] // UNIT_HALVES


def step_sequence(step):
    """The stages, counted from 0, of the sixteen half moves of a band step: the first halves
    in MOVE_ORDER and then the second halves, slower; the exact reverse, faster."""
    order = [MOVE_ORDER[move % STAGES] for move in range(STEP_MOVES)]
    return order if step > 0 else order[::-1]


@dataclass
class Move:
    start: int
    end: int
    step: int
    code: int
    spacing: int


def band_moves(records):
    """Band steps of the drift tracker in a run, and every way the band changed otherwise.

    A step starts from a whole band in a closed loop and makes sixteen half moves, one stage
    by one half each, in the order of step_sequence, until all eight stages have moved. A
    change of every stage to one band at once is a load of the search, allowed only while the
    loop was open. Any other change, and a step left unfinished at the end, is an error. Each
    step's spacing is the fewest cycles between two of its moves."""
    moves, errors, active = [], [], None
    expected, last = [], 0
    for previous, record in zip(records, records[1:]):
        changed = [s for s in range(STAGES) if previous.halves[s] != record.halves[s]]
        if not changed:
            continue
        deltas = [record.halves[s] - previous.halves[s] for s in changed]
        where = f"cycle {record.cycle}"
        if active is None and not previous.loop_en and band_of(record.halves) is not None:
            continue
        if len(changed) > 1:
            errors.append(f"{where}: stages {[s + 1 for s in changed]} changed at once by {deltas}")
            active = None
            continue
        stage, delta = changed[0], deltas[0]
        if active is None:
            code = band_of(previous.halves)
            if code is None or abs(delta) != 1 or not (previous.loop_en and record.loop_en) \
                    or stage != step_sequence(delta)[0]:
                errors.append(f"{where}: stage {stage + 1} moved by {delta} outside a band step")
                continue
            active = Move(start=record.cycle, end=record.cycle, step=delta, code=code, spacing=len(records))
            expected = step_sequence(delta)[1:]
        elif stage != expected[0] or delta != active.step:
            errors.append(f"{where}: stage {stage + 1} moved by {delta}, expected stage "
                          f"{expected[0] + 1} by {active.step}")
            active = None
            continue
        else:
            active.spacing = min(active.spacing, record.cycle - last)
            expected = expected[1:]
        last = record.cycle
        if active is not None and not expected:
            active.end = record.cycle
            moves.append(active)
            active = None
    if active is not None:
        errors.append(f"band step from cycle {active.start} left unfinished")
    return moves, errors


def raw_word(taps):
    """The raw sampler word (odd taps inverted) for re-inverted tap levels, tap 0 first."""
    if len(taps) != STAGES + 1 or any(level not in (0, 1) for level in taps):
        raise HarnessError(f"{taps!r} are not nine tap levels")
    return sum((level ^ (k & 1)) << k for k, level in enumerate(taps))


def window_runs(records):
    """Runs of consecutive records whose window samplers fail (tap 8 more than 10 ps early or
    late), as (first index, length)."""
    runs, start = [], None
    for index, record in enumerate(records):
        failing = record.w_early == 1 or record.w_late == 0
        if failing and start is None:
            start = index
        elif not failing and start is not None:
            runs.append((start, index - start))
            start = None
    if start is not None:
        runs.append((start, len(records) - start))
    return runs


def range_ends(params, temp_c=None):
    """Lowest and highest frequency the line can lock to in the model's tables: the slowest
    band with vctrl at the lower window edge, and band 0 with vctrl at the upper window edge."""
    from model import monitors
    from model.line import LineTable

    table = LineTable(params)
    lower, _, _, upper = monitors.thresholds(params, params.vdd)
    return (float(1 / table.line_delay(SLOWEST_BAND, lower, temp_c)),
            float(1 / table.line_delay(0, upper, temp_c)))


def search_bands(params, period_s, temp_c=None, margin_s=2e-12):
    """Bands the binary search may keep for a period: the slowest band whose delay at the preset
    vctrl is not late by more than the window samplers' late edge, within a margin for the
    preset's residue."""
    from model.line import LineTable

    table = LineTable(params)
    preset = params.preset_fraction * params.vdd
    delays = [float(table.line_delay(band, preset, temp_c)) for band in range(SLOWEST_BAND + 1)]
    late = period_s + params.window_late_s
    return [band for band in range(SLOWEST_BAND + 1)
            if (band == 0 or delays[band] <= late + margin_s)
            and (band == SLOWEST_BAND or delays[band + 1] >= late - margin_s)]


def model_parameters(corner=None):
    """Parameters from the file named by HOYDA_MODEL_PARAMS, else the model's nominal set."""
    import model

    path = os.environ.get("HOYDA_MODEL_PARAMS")
    if path:
        if not os.path.isfile(path):
            raise HarnessError(f"model parameter file {path} is missing")
        return model.load(path)
    return model.nominal_params(corner or os.environ.get("HOYDA_CORNER", "tt"))


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

@dataclass
class Record:
    cycle: int
    time_s: float
    period_s: float
    running: bool
    lock: int
    lol: int
    cal_fail: int
    state: int
    halves: tuple
    legal: bool
    loop_en: int
    preset: int
    vctrl: float
    phase_error_s: float
    word: int
    w_early: int
    w_late: int
    vc_min: int
    vc_max: int
    lost: int


class Harness:
    """Runs hoyda_logic against a model.Core, one model call per clk_div cycle.

    Between calls the simulation stands just before a rising edge of clk_div, with clk_div low
    and the model's flags from the last cycle on the inputs."""

    def __init__(self, dut, params=None, fref_hz=2.4e9, duty=0.5, temp_c=None, vdd=None,
                 seed=0, vctrl=None, **core_options):
        from model import Core

        self.dut = dut
        self.params = params if params is not None else model_parameters()
        self.core = Core(self.params, fref_hz=fref_hz, duty=duty, temp_c=temp_c, vdd=vdd,
                         seed=seed, **core_options)
        if vctrl is not None:
            self.core.vctrl = vctrl
        self.records = []
        self.illegal_bands = 0
        self.unknown_outputs = 0
        self.cycles = 0
        self.flags = None
        self.write_pending = None
        self.forced = {}
        self._drive_idle()

    # inputs
    def _drive_idle(self):
        dut = self.dut
        dut.clk_div.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.word.value = 0
        dut.w_early.value = 0
        dut.w_late.value = 0
        dut.vc_min.value = 1
        dut.vc_low.value = 1
        dut.vc_high.value = 0
        dut.vc_max.value = 0
        dut.lost.value = 0

    def _drive_flags(self, flags):
        for name, value in self.forced.items():
            setattr(flags, name, value)
        dut = self.dut
        dut.word.value = int(flags.word)
        dut.w_early.value = int(flags.w_early)
        dut.w_late.value = int(flags.w_late)
        dut.vc_min.value = int(flags.vc_min)
        dut.vc_low.value = int(flags.vc_low)
        dut.vc_high.value = int(flags.vc_high)
        dut.vc_max.value = int(flags.vc_max)
        dut.lost.value = int(flags.lost)
        self.flags = flags

    # outputs
    def _read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown_outputs += 1
            return 0
        return int(value)

    def _state(self):
        try:
            value = self.dut.sequencer.state.value
        except AttributeError:
            return -1
        return int(value) if value.is_resolvable else -1

    def _controls(self):
        counts, legal = stage_halves(self._read("band"))
        if not legal:
            self.illegal_bands += 1
        return dict(dcc_en=self._read("dcc_en"), loop_en=self._read("loop_en"),
                    preset=self._read("preset"), stage_halves=counts,
                    pi_code=self._read("pi_code")), legal

    def _record(self, controls, legal, running):
        core, flags = self.core, self.flags
        self.records.append(Record(
            cycle=self.cycles, time_s=core.time_s, period_s=core.period_s, running=running,
            lock=self._read("lock"), lol=self._read("lol"), cal_fail=self._read("cal_fail"),
            state=self._state(), halves=controls["stage_halves"], legal=legal,
            loop_en=controls["loop_en"], preset=controls["preset"], vctrl=core.vctrl,
            phase_error_s=core.phase_error_s,
            word=int(flags.word), w_early=int(flags.w_early), w_late=int(flags.w_late),
            vc_min=int(flags.vc_min), vc_max=int(flags.vc_max), lost=int(flags.lost)))

    def half_period_ps(self):
        return max(1, round(4 * self.core.period_s * 1e12))

    # one clk_div cycle
    async def cycle(self):
        dut = self.dut
        half = self.half_period_ps()
        dut.clk_div.value = 1
        await Timer(half, unit="ps")
        dut.clk_div.value = 0

        controls, legal = self._controls()
        self.core.set_controls(**controls)
        flags = self.core.run_logic_cycle()
        self._drive_flags(flags)
        self.cycles += 1
        self._record(controls, legal, True)

        if self.write_pending is not None:
            address, data = self.write_pending
            dut.reg_we.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            self.write_pending = None
        else:
            dut.reg_we.value = 0
        await Timer(half, unit="ps")

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, predicate, max_cycles):
        """Cycles run until predicate(record) holds, or None after max_cycles."""
        for count in range(1, max_cycles + 1):
            await self.cycle()
            if predicate(self.records[-1]):
                return count
        return None

    async def reset(self, cycles=4):
        """rst_n low over a few cycles with the model running, released away from an edge."""
        self.dut.rst_n.value = 1
        await Timer(1, unit="ps")
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1

    # scenarios
    def step_frequency(self, hz):
        self.core.set_fref(hz)

    async def stop_clock(self, seconds, chunk_s=STOPPED_CHUNK_S):
        """fclk stopped for a time: clk_div stays low while the model advances without edges."""
        self.core.stop_clock()
        elapsed = 0.0
        while elapsed < seconds - 1e-15:
            step = min(chunk_s, seconds - elapsed)
            flags = self.core.advance_stopped(step)
            self._drive_flags(flags)
            await Timer(round(step * 1e12), unit="ps")
            elapsed += step
            controls, legal = self._controls()
            self._record(controls, legal, False)
        self.core.start_clock()

    async def ramp_temperature(self, start_c, stop_c, cycles):
        for index in range(cycles):
            self.core.set_temperature(start_c + (stop_c - start_c) * index / max(1, cycles - 1))
            await self.cycle()

    def force_flags(self, **values):
        """Drive fixed values in place of some of the model's flags, from the next cycle, while
        the model runs on; the records keep what the RTL saw."""
        unknown = set(values) - {"word", "w_early", "w_late", "vc_min", "vc_low", "vc_high",
                                 "vc_max", "lost"}
        if unknown:
            raise HarnessError(f"no flags named {', '.join(sorted(unknown))}")
        self.forced = dict(values)

    def release_flags(self):
        self.forced = {}

    async def write(self, address, data):
        self.write_pending = (address, data)
        await self.cycle()

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(REGISTER_SETTLE_PS, unit="ps")
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            self.unknown_outputs += 1
            return -1
        return int(value)
