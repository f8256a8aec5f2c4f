# ------------------------------------------------------------------------------
# core.py   edge-by-edge model of the Hoyda core
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from . import corrector, detector, divider, monitors, pump, reference, samplers
from .line import UNIT_HALVES, LineTable, half_table, stage_delay
from .params import BANDS, STAGES

NEVER = detector.NEVER
EDGE_SLOTS = 64
RISE_SLOTS = 16
QUEUE_SLOTS = 8
HISTORY_SLOTS = 8
TRACE_BLOCK = 4096

# ------------------------------------------------------------------------------
# Kernel state
# ------------------------------------------------------------------------------

# floats
NOW, FCLK_NEXT, PERIOD, DUTY, LAST_RISE, LAST_FALL, HIGH_PREV, LOW_PREV = range(8)
VCTRL, VDD, IREF, RCLK_LAST, RESET_END, ENABLE_AT, CLOCK_START, ERROR = range(8, 16)
PENDING_T8, SAMPLE_AT, WINDOW_AT, WINDOW_RISE, SCALE, PEAK, TAP_PEAK = range(16, 23)
FLOATS = 23

# integers
FCLK_RUNNING, FCLK_RISING, DCC_EN, CYCLES, LOOP_EN, LANDED, ENR, PRESET = range(8)
UP, DN, RCLK_LEVEL, RUNNING, RISES, PENDING_M, WORD, W_EARLY = range(8, 16)
W_LATE, EDGE_HEAD, EDGE_COUNT, HISTORY_COUNT, QUEUE_HEAD, QUEUE_COUNT, STATUS, TRACE_COUNT = range(16, 24)
ARMED, ERRORS, TAP_ARMED = range(24, 27)
INTEGERS = 27

# tap places, [launching edge, tap, entry]
TAP_SUM, TAP_COUNT, TAP_REFERENCE = range(3)

# constants
GRID_MAX, CAP, RESET, DN_OFFSET, EARLY, LATE, SAMPLE, PRESET_V = range(8)
PRESET_TAU, REF_DEAD, REF_TAU, REF_STOP_TAU, CORR_DELAY, CORR_DUTY, READY = range(8, 15)
CONSTANTS = 15

OVERFLOW = 1
HALVES = UNIT_HALVES * (BANDS - 1)


@dataclass
class Flags:
    word: int
    w_early: int
    w_late: int
    vc_min: int
    vc_low: int
    vc_high: int
    vc_max: int
    lost: int


# ------------------------------------------------------------------------------
# Kernel
# ------------------------------------------------------------------------------

@njit(cache=False)
def _pump_current(fs, ints, pump_table, grid_max, vctrl):
    current = 0.0
    if ints[UP] == 1:
        current += pump.table_value(pump_table, 0, vctrl, grid_max)
    if ints[DN] == 1:
        current -= pump.table_value(pump_table, 1, vctrl, grid_max)
    return current * fs[SCALE] * fs[IREF]


@njit(cache=False)
def _advance_analog(fs, ints, pump_table, consts, until):
    """vctrl, the reference current and the clock state from now until a later time."""
    grid_max, cap = consts[GRID_MAX], consts[CAP]
    while fs[NOW] < until:
        pumping = ints[UP] == 1 or ints[DN] == 1
        step = until - fs[NOW]
        limit = 2e-12 if pumping else 0.5e-9
        if step > limit:
            step = limit
        vctrl = fs[VCTRL]
        current = pump.table_value(pump_table, 2, vctrl, grid_max)
        if pumping:
            current += _pump_current(fs, ints, pump_table, grid_max, vctrl)
        vctrl += current * step / cap
        if ints[PRESET] == 1:
            vctrl = consts[PRESET_V] + (vctrl - consts[PRESET_V]) * math.exp(-step / consts[PRESET_TAU])
        if vctrl < 0.0:
            vctrl = 0.0
        if vctrl > fs[VDD]:
            vctrl = fs[VDD]
        fs[VCTRL] = vctrl
        if ints[RUNNING] == 1 and fs[NOW] - fs[RCLK_LAST] > 2.0 * fs[PERIOD]:
            ints[RUNNING] = 0
        fs[IREF] = reference.settle(fs[IREF], ints[RUNNING] == 1, fs[NOW] - fs[CLOCK_START], step,
                                    consts[REF_DEAD], consts[REF_TAU], consts[REF_STOP_TAU])
        fs[NOW] += step


@njit(cache=False)
def _record(fs, ints, trace, time, error):
    fs[ERROR] = error
    ints[ERRORS] += 1
    if abs(error) > fs[PEAK]:
        fs[PEAK] = abs(error)
    n = ints[TRACE_COUNT]
    if n < trace.shape[0]:
        trace[n, 0] = time
        trace[n, 1] = error
        trace[n, 2] = fs[VCTRL]
        ints[TRACE_COUNT] = n + 1


@njit(cache=False)
def _queue_rclk(ints, queue_time, queue_level, time, level):
    if ints[QUEUE_COUNT] >= QUEUE_SLOTS:
        ints[STATUS] = OVERFLOW
        return
    slot = (ints[QUEUE_HEAD] + ints[QUEUE_COUNT]) % QUEUE_SLOTS
    queue_time[slot] = time
    queue_level[slot] = level
    ints[QUEUE_COUNT] += 1


@njit(cache=False)
def run_until(fs, ints, taps, edge_next, edge_pos, edge_level, edge_source, edge_launch, rises, queue_time,
              queue_level, history_time, history_level, halves, line_table, pump_table, consts, trace,
              tap_places, horizon):
    """Process every event before horizon in time order, then bring the analog state to it."""
    grid_max = consts[GRID_MAX]
    while ints[STATUS] == 0:
        best = horizon
        kind = 0
        which = -1
        if ints[FCLK_RUNNING] == 1 and fs[FCLK_NEXT] < best:
            best, kind = fs[FCLK_NEXT], 1
        if ints[QUEUE_COUNT] > 0 and queue_time[ints[QUEUE_HEAD]] < best:
            best, kind = queue_time[ints[QUEUE_HEAD]], 2
        for j in range(ints[EDGE_COUNT]):
            slot = (ints[EDGE_HEAD] + j) % EDGE_SLOTS
            if edge_next[slot] < best:
                best, kind, which = edge_next[slot], 3, slot
        if fs[RESET_END] < best:
            best, kind = fs[RESET_END], 4
        if fs[ENABLE_AT] < best:
            best, kind = fs[ENABLE_AT], 5
        if fs[SAMPLE_AT] < best:
            best, kind = fs[SAMPLE_AT], 6
        if fs[WINDOW_AT] < best:
            best, kind = fs[WINDOW_AT], 7
        _advance_analog(fs, ints, pump_table, consts, best)
        if kind == 0:
            break
        now = best

        # forwarded clock into the corrector
        if kind == 1:
            if ints[FCLK_RISING] == 1:
                fs[LOW_PREV] = now - fs[LAST_FALL]
                fs[LAST_RISE] = now
                ints[ARMED] = 0
                if ints[DCC_EN] == 1:
                    ints[CYCLES] += 1
                    if ints[CYCLES] > consts[READY]:
                        _queue_rclk(ints, queue_time, queue_level,
                                    corrector.rising_edge(now, fs[HIGH_PREV], consts[CORR_DELAY]), 1)
                        ints[ARMED] = 1
                fs[FCLK_NEXT] = now + fs[DUTY] * fs[PERIOD]
                ints[FCLK_RISING] = 0
            else:
                fs[HIGH_PREV] = now - fs[LAST_RISE]
                fs[LAST_FALL] = now
                if ints[DCC_EN] == 1 and ints[ARMED] == 1:
                    _queue_rclk(ints, queue_time, queue_level,
                                corrector.falling_edge(now, fs[LOW_PREV], consts[CORR_DELAY], consts[CORR_DUTY],
                                                       fs[PERIOD]), 0)
                fs[FCLK_NEXT] = fs[LAST_RISE] + fs[PERIOD]
                ints[FCLK_RISING] = 1

        # corrected reference edge into the line, the detector and the samplers
        elif kind == 2:
            level = queue_level[ints[QUEUE_HEAD]]
            ints[QUEUE_HEAD] = (ints[QUEUE_HEAD] + 1) % QUEUE_SLOTS
            ints[QUEUE_COUNT] -= 1
            taps[0] = level
            ints[RCLK_LEVEL] = level
            fs[RCLK_LAST] = now
            if ints[RUNNING] == 0:
                ints[RUNNING] = 1
                fs[CLOCK_START] = now
            if ints[EDGE_COUNT] >= EDGE_SLOTS:
                ints[STATUS] = OVERFLOW
                break
            slot = (ints[EDGE_HEAD] + ints[EDGE_COUNT]) % EDGE_SLOTS
            ints[EDGE_COUNT] += 1
            edge_pos[slot] = 0
            edge_level[slot] = 1 - level
            edge_next[slot] = now + stage_delay(line_table, halves[0], fs[VCTRL], level == 0, grid_max)
            edge_launch[slot] = now
            edge_source[slot] = -1
            if level == 1:
                m = ints[RISES]
                rises[m % RISE_SLOTS] = now
                edge_source[slot] = m
                ints[RISES] = m + 1
                ints[UP], fs[RESET_END] = detector.clock_edge(now, ints[ENR] == 1, ints[UP], ints[DN],
                                                              fs[RESET_END], consts[RESET])
                fs[SAMPLE_AT] = now + consts[SAMPLE]
                fs[WINDOW_AT] = now + consts[LATE]
                fs[WINDOW_RISE] = now
                if ints[PENDING_M] == m - 1 and m >= 1:
                    _record(fs, ints, trace, now, fs[PENDING_T8] - now)
                    ints[PENDING_M] = -1
            else:
                ints[ENR] = ints[LANDED]
                if ints[ENR] == 0:
                    ints[UP] = 0
                    ints[DN] = 0
                    fs[RESET_END] = NEVER

        # an edge reaches the next tap
        elif kind == 3:
            tap = edge_pos[which] + 1
            level = edge_level[which]
            taps[tap] = level

            # Each tap's place is its delay from the launching rclk edge less k/8 of a
            # period, kept apart for the two rclk edges because rise and fall differ.
            launched = 0 if edge_source[which] >= 0 else 1
            place = now - edge_launch[which] - tap * fs[PERIOD] / STAGES
            tap_places[launched, tap, TAP_SUM] += place
            tap_places[launched, tap, TAP_COUNT] += 1.0
            if ints[TAP_ARMED] == 1:
                moved = abs(place - tap_places[launched, tap, TAP_REFERENCE])
                if moved > fs[TAP_PEAK]:
                    fs[TAP_PEAK] = moved
            if tap == STAGES:
                slot = ints[HISTORY_COUNT] % HISTORY_SLOTS
                history_time[slot] = now
                history_level[slot] = level
                ints[HISTORY_COUNT] += 1
                if level == 1:
                    ints[DN], fs[RESET_END] = detector.clock_edge(now, ints[ENR] == 1, ints[DN], ints[UP],
                                                                  fs[RESET_END], consts[RESET])
                    m = edge_source[which]
                    if m >= 0:
                        if ints[RISES] > m + 1:
                            _record(fs, ints, trace, now, now - rises[(m + 1) % RISE_SLOTS])
                        else:
                            ints[PENDING_M] = m
                            fs[PENDING_T8] = now
                ints[EDGE_HEAD] = (ints[EDGE_HEAD] + 1) % EDGE_SLOTS
                ints[EDGE_COUNT] -= 1
            else:
                edge_pos[which] = tap
                edge_level[which] = 1 - level
                arrival = now + stage_delay(line_table, halves[tap], fs[VCTRL], level == 0, grid_max)
                # An edge never overtakes the one ahead of it on the same stage.
                if which != ints[EDGE_HEAD]:
                    ahead = (which - 1) % EDGE_SLOTS
                    if edge_pos[ahead] == tap and edge_next[ahead] > arrival:
                        arrival = edge_next[ahead] + 1e-15
                edge_next[which] = arrival

        # detector reset ends; the down output's extra handover width is charged here
        elif kind == 4:
            extra = pump.table_value(pump_table, 1, fs[VCTRL], grid_max) * fs[SCALE] * fs[IREF] * consts[DN_OFFSET]
            fs[VCTRL] -= extra / consts[CAP]
            ints[UP] = 0
            ints[DN] = 0
            fs[RESET_END] = NEVER

        elif kind == 5:
            ints[LANDED] = ints[LOOP_EN]
            fs[ENABLE_AT] = NEVER

        elif kind == 6:
            word = 0
            for k in range(STAGES + 1):
                word |= taps[k] << k
            ints[WORD] = word
            fs[SAMPLE_AT] = NEVER

        elif kind == 7:
            ints[W_LATE] = taps[STAGES]
            ints[W_EARLY] = samplers.level_at(history_time, history_level, ints[HISTORY_COUNT],
                                              fs[WINDOW_RISE] - consts[EARLY], STAGES % 2)
            fs[WINDOW_AT] = NEVER


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

class Core:
    """The analog core, edge by edge, for one reference input and the logic's controls.

    Time starts at 0 with the line empty, rclk low and the corrector off, so lost reads 1
    until rclk's first edge. Each logic cycle is eight forwarded-clock periods, starting on an
    fclk rising edge. A loop_en change lands enable_phase of a period after the start of the
    next cycle. temp_c defaults to the temperature the parameters were fitted at.
    """

    def __init__(self, params, fref_hz=2.4e9, duty=0.5, temp_c=None, vdd=None, seed=0, enable_phase=0.0,
                 record=False):
        params.check()
        if not 0.0 <= enable_phase < 1.0:
            raise ValueError(f"enable_phase must lie in [0, 1), not {enable_phase}")
        if not 0.2 <= duty <= 0.8:
            raise ValueError(f"input duty {duty} is outside 0.2 to 0.8")
        self.params = params
        self.enable_phase = float(enable_phase)
        self.record = record
        self.pi_code = 0
        self.table = LineTable(params)
        self._temp = params.temp_c if temp_c is None else float(temp_c)
        self._vdd = params.vdd if vdd is None else float(vdd)
        self._pump_table = pump.fine_table(params)

        self.fs = np.zeros(FLOATS)
        self.ints = np.zeros(INTEGERS, dtype=np.int64)
        self.taps = np.array([k % 2 for k in range(STAGES + 1)], dtype=np.int64)
        self.edge_next = np.zeros(EDGE_SLOTS)
        self.edge_pos = np.zeros(EDGE_SLOTS, dtype=np.int64)
        self.edge_level = np.zeros(EDGE_SLOTS, dtype=np.int64)
        self.edge_source = np.zeros(EDGE_SLOTS, dtype=np.int64)
        self.edge_launch = np.zeros(EDGE_SLOTS)
        self.tap_places = np.zeros((2, STAGES + 1, 3))
        self.rises = np.zeros(RISE_SLOTS)
        self.queue_time = np.zeros(QUEUE_SLOTS)
        self.queue_level = np.zeros(QUEUE_SLOTS, dtype=np.int64)
        self.history_time = np.zeros(HISTORY_SLOTS)
        self.history_level = np.zeros(HISTORY_SLOTS, dtype=np.int64)
        self.halves = np.full(STAGES, UNIT_HALVES * 3, dtype=np.int64)
        self.trace_block = np.zeros((TRACE_BLOCK if record else 1, 3))
        self._traces = []

        fs, ints = self.fs, self.ints
        fs[PERIOD] = 1.0 / fref_hz
        fs[DUTY] = duty
        fs[LAST_RISE] = fs[LAST_FALL] = -fs[PERIOD]
        fs[HIGH_PREV] = duty * fs[PERIOD]
        fs[LOW_PREV] = (1 - duty) * fs[PERIOD]
        fs[VCTRL] = 0.5 * self._vdd
        fs[VDD] = self._vdd
        fs[RCLK_LAST] = -NEVER
        fs[RESET_END] = fs[ENABLE_AT] = fs[SAMPLE_AT] = fs[WINDOW_AT] = NEVER
        fs[CLOCK_START] = -NEVER
        ints[FCLK_RUNNING] = 1
        ints[FCLK_RISING] = 1
        ints[PENDING_M] = -1

        # sampler power-up states are unknown, so they are drawn from the seed
        draw = np.random.default_rng(seed)
        ints[WORD] = int(draw.integers(0, 512))
        ints[W_EARLY], ints[W_LATE] = (int(bit) for bit in draw.integers(0, 2, size=2))

        self.consts = np.zeros(CONSTANTS)
        self._set_constants()
        self._set_line()
        self._set_rate()

    # --------------------------------------------------------------------------
    # Settings
    # --------------------------------------------------------------------------

    def _set_constants(self):
        p, c = self.params, self.consts
        c[GRID_MAX] = self.table.grid_max
        c[CAP] = p.loop_cap_f
        c[RESET] = p.reset_s
        c[DN_OFFSET] = p.pump_down_offset_s
        c[EARLY] = p.window_early_s
        c[LATE] = p.window_late_s
        c[SAMPLE] = p.sample_offset_s
        c[PRESET_V] = p.preset_fraction * self._vdd
        c[PRESET_TAU] = p.preset_tau_s
        c[REF_DEAD] = p.reference_dead_s
        c[REF_TAU] = p.reference_tau_s
        c[REF_STOP_TAU] = p.reference_stop_tau_s
        c[CORR_DELAY] = p.corrector_delay_s
        c[CORR_DUTY] = p.corrector_duty_error
        c[READY] = p.corrector_ready_cycles

    def _set_line(self):
        self._line_table = half_table(self.table.at(self._temp, self._vdd))
        self._line_temp = self._temp

    def _set_rate(self):
        self.fs[SCALE] = pump.rate_scale(self.params, 1.0 / self.fs[PERIOD])

    def set_controls(self, dcc_en=None, loop_en=None, preset=None, stage_halves=None, stage_bands=None,
                     pi_code=None):
        """The logic's outputs, applied from now (the start of the next logic cycle). The line
        takes either each stage's count of half units in or, with every half of a unit alike,
        each stage's band code."""
        fs, ints = self.fs, self.ints
        if stage_halves is not None and stage_bands is not None:
            raise ValueError("give stage_halves or stage_bands, not both")
        if stage_bands is not None:
            bands = [int(band) for band in stage_bands]
            if len(bands) != STAGES or any(not 0 <= band < BANDS for band in bands):
                raise ValueError(f"stage_bands must be {STAGES} codes from 0 to {BANDS - 1}, not {stage_bands!r}")
            stage_halves = [UNIT_HALVES * band for band in bands]
        if stage_halves is not None:
            halves = [int(count) for count in stage_halves]
            if len(halves) != STAGES or any(not 0 <= count <= HALVES for count in halves):
                raise ValueError(f"stage_halves must be {STAGES} counts from 0 to {HALVES}, not {stage_halves!r}")
            self.halves[:] = halves
        if pi_code is not None:
            if not 0 <= int(pi_code) < 128:
                raise ValueError(f"pi_code must lie in 0 to 127, not {pi_code!r}")
            self.pi_code = int(pi_code)
        if preset is not None:
            ints[PRESET] = int(bool(preset))
        if loop_en is not None and int(bool(loop_en)) != ints[LOOP_EN]:
            ints[LOOP_EN] = int(bool(loop_en))
            fs[ENABLE_AT] = fs[NOW] + self.enable_phase * fs[PERIOD]
        if dcc_en is not None and int(bool(dcc_en)) != ints[DCC_EN]:
            ints[DCC_EN] = int(bool(dcc_en))
            ints[CYCLES] = 0
            ints[ARMED] = 0
            if not ints[DCC_EN]:
                # the idle corrector holds rclk low at once
                ints[QUEUE_COUNT] = 0
                if ints[RCLK_LEVEL] == 1:
                    self.queue_time[ints[QUEUE_HEAD]] = fs[NOW]
                    self.queue_level[ints[QUEUE_HEAD]] = 0
                    ints[QUEUE_COUNT] = 1

    def set_fref(self, hz):
        """A new input rate from the next fclk edge."""
        if not 0.5e9 <= hz <= 10e9:
            raise ValueError(f"input rate {hz:g} Hz is outside 0.5 to 10 GHz")
        self.fs[PERIOD] = 1.0 / hz
        self._set_rate()

    def set_temperature(self, celsius):
        self._temp = float(celsius)
        if abs(self._temp - self._line_temp) > 1e-3:
            self._set_line()

    def set_vdd(self, volts):
        self._vdd = float(volts)
        self.fs[VDD] = self._vdd
        self._set_constants()
        self._set_line()

    # --------------------------------------------------------------------------
    # Running
    # --------------------------------------------------------------------------

    def _run(self, horizon):
        self.fs[PEAK] = 0.0
        self.fs[TAP_PEAK] = 0.0
        self.ints[TRACE_COUNT] = 0
        run_until(self.fs, self.ints, self.taps, self.edge_next, self.edge_pos, self.edge_level, self.edge_source,
                  self.edge_launch, self.rises, self.queue_time, self.queue_level, self.history_time,
                  self.history_level, self.halves, self._line_table, self._pump_table, self.consts, self.trace_block,
                  self.tap_places, horizon)
        if self.ints[STATUS] != 0:
            raise RuntimeError("model state overflow: more edges in flight than the line can hold")
        if self.record and self.ints[TRACE_COUNT]:
            self._traces.append(self.trace_block[:self.ints[TRACE_COUNT]].copy())
        return self.flags()

    def run_logic_cycle(self):
        """Advance eight input periods, one clk_div period, and return the flags at its end."""
        if not self.ints[FCLK_RUNNING]:
            raise RuntimeError("the forwarded clock is stopped, so clk_div does not run")
        return self._run(self.fs[NOW] + divider.logic_period(1.0 / self.fs[PERIOD]))

    def run_cycles(self, cycles):
        """Advance a number of input periods (for model-only runs), in blocks that the trace
        block can hold."""
        flags = self.flags()
        while cycles > 0:
            block = min(cycles, TRACE_BLOCK // 2)
            flags = self._run(self.fs[NOW] + block * self.fs[PERIOD])
            cycles -= block
        return flags

    def stop_clock(self):
        self.ints[FCLK_RUNNING] = 0

    def advance_stopped(self, seconds):
        """Time passes with fclk stopped; edges still in the line run out."""
        if self.ints[FCLK_RUNNING]:
            raise RuntimeError("advance_stopped needs the clock stopped first")
        return self._run(self.fs[NOW] + seconds)

    def start_clock(self):
        """fclk returns with a rising edge now; the corrector needs its two cycles again."""
        fs, ints = self.fs, self.ints
        ints[FCLK_RUNNING] = 1
        ints[FCLK_RISING] = 1
        ints[CYCLES] = 0
        ints[ARMED] = 0
        fs[FCLK_NEXT] = fs[NOW]
        fs[LAST_FALL] = fs[NOW] - (1 - fs[DUTY]) * fs[PERIOD]

    def flags(self):
        ints = self.ints
        levels = monitors.flags(self.params, self.fs[VCTRL], self._vdd)
        lost = monitors.lost(self.params, self.fs[NOW] - self.fs[RCLK_LAST])
        return Flags(int(ints[WORD]), int(ints[W_EARLY]), int(ints[W_LATE]), *levels, lost)

    # --------------------------------------------------------------------------
    # State
    # --------------------------------------------------------------------------

    @property
    def time_s(self):
        return float(self.fs[NOW])

    @property
    def period_s(self):
        return float(self.fs[PERIOD])

    @property
    def vctrl(self):
        return float(self.fs[VCTRL])

    @vctrl.setter
    def vctrl(self, volts):
        if not 0.0 <= volts <= self._vdd:
            raise ValueError(f"vctrl {volts} V lies outside 0 to VDD")
        self.fs[VCTRL] = float(volts)

    @property
    def phase_error_s(self):
        """tap 8 minus the next rclk rising edge, for the latest pair (positive: line slow)."""
        return float(self.fs[ERROR])

    @property
    def peak_error_s(self):
        """Largest |phase error| of the edges in the last call."""
        return float(self.fs[PEAK])

    @property
    def temperature_c(self):
        return self._temp

    @property
    def vdd(self):
        return self._vdd

    @property
    def stage_halves(self):
        return tuple(int(count) for count in self.halves)

    @property
    def peak_tap_error_s(self):
        """Largest change of any tap's place (taps 1 to 8, both rclk edges) from its
        reference, over the edges of the last call; zero until a reference is held."""
        return float(self.fs[TAP_PEAK])

    def start_tap_reference(self):
        """Start averaging every tap's place afresh, with no reference held."""
        self.tap_places[:, :, TAP_SUM] = 0.0
        self.tap_places[:, :, TAP_COUNT] = 0.0
        self.ints[TAP_ARMED] = 0

    def hold_tap_reference(self):
        """Hold the mean place of every tap since start_tap_reference as its reference, from
        which peak_tap_error_s is measured. Returns the references [edge, tap 1 to 8], s."""
        counts = self.tap_places[:, 1:, TAP_COUNT]
        if np.any(counts < 1):
            raise RuntimeError("a tap saw no edge since start_tap_reference, so it has no place")
        self.tap_places[:, 1:, TAP_REFERENCE] = self.tap_places[:, 1:, TAP_SUM] / counts
        self.ints[TAP_ARMED] = 1
        return self.tap_places[:, 1:, TAP_REFERENCE].copy()

    @property
    def reference_level(self):
        """Pump reference current as a fraction of its settled value."""
        return float(self.fs[IREF])

    @property
    def detector_enabled(self):
        return int(self.ints[ENR])

    def settle_reference(self):
        """Start with the pump reference settled (for runs that begin near lock)."""
        self.fs[IREF] = 1.0

    def trace(self):
        """Per rising edge: time, phase error and vctrl, for a Core made with record=True."""
        if not self.record:
            raise RuntimeError("this core keeps no trace; make it with record=True")
        if not self._traces:
            return np.zeros((0, 3))
        return np.concatenate(self._traces)
