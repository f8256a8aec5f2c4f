# ------------------------------------------------------------------------------
# params.py   model parameters, hand-set values and parameter files
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

FORMAT = "hoyda-model-params"
VERSION = 1
BANDS = 8
STAGES = 8
CORNERS = {
    "tt": ("tt", 0.700, 25.0, 1.0, 1.0),
    "ss": ("ss", 0.665, 125.0, 1.2, 1.2),
    "ff": ("ff", 0.735, -40.0, 0.8, 0.8),
}


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    """Every value the edge-by-edge model reads, in SI units.

    line_delay holds the delay of one stage, indexed [temperature, band, vctrl, edge], where
    edge 0 is a rising stage output and edge 1 a falling one.
    """
    corner: str
    source: str
    vdd: float
    temp_c: float

    line_vctrl: np.ndarray
    line_temps: np.ndarray
    line_delay: np.ndarray
    line_vdd_gain: float

    pump_vctrl: np.ndarray
    pump_up: np.ndarray
    pump_down: np.ndarray
    pump_leak: np.ndarray
    pump_freqs: np.ndarray
    pump_scale: np.ndarray
    pump_down_offset_s: float
    loop_cap_f: float

    reference_dead_s: float
    reference_tau_s: float
    reference_stop_tau_s: float

    reset_s: float
    window_early_s: float
    window_late_s: float
    sample_offset_s: float

    monitor_fractions: np.ndarray
    preset_fraction: float
    preset_tau_s: float
    lost_delay_s: float

    corrector_delay_s: float
    corrector_duty_error: float
    corrector_ready_cycles: int = 2

    notes: dict = field(default_factory=dict)

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def check(self):
        """Shapes, order and physical sense of every value; raises ParamsError."""
        arrays = {
            "line_vctrl": 1, "line_temps": 1, "line_delay": 4, "pump_vctrl": 1, "pump_up": 1,
            "pump_down": 1, "pump_leak": 1, "pump_freqs": 1, "pump_scale": 1, "monitor_fractions": 1,
        }
        for name, dims in arrays.items():
            value = getattr(self, name)
            if not isinstance(value, np.ndarray) or value.ndim != dims:
                raise ParamsError(f"{name} must be an array of {dims} dimensions")
            if not np.all(np.isfinite(value)):
                raise ParamsError(f"{name} holds a value that is not finite")
        for name in ("line_vctrl", "line_temps", "pump_vctrl", "pump_freqs"):
            if np.any(np.diff(getattr(self, name)) <= 0):
                raise ParamsError(f"{name} must rise strictly")
        expect = (len(self.line_temps), BANDS, len(self.line_vctrl), 2)
        if self.line_delay.shape != expect:
            raise ParamsError(f"line_delay has shape {self.line_delay.shape}, not {expect}")
        if len(self.line_vctrl) < 4:
            raise ParamsError("the line table needs at least four vctrl points")
        if np.any(self.line_delay <= 0) or np.any(self.line_delay > 1e-9):
            raise ParamsError("a stage delay lies outside 0 to 1 ns")
        for name in ("pump_up", "pump_down", "pump_leak"):
            if getattr(self, name).shape != self.pump_vctrl.shape:
                raise ParamsError(f"{name} does not match pump_vctrl")
        if np.any(self.pump_up < 0) or np.any(self.pump_down < 0):
            raise ParamsError("a pump current is negative")
        if self.pump_scale.shape != self.pump_freqs.shape or np.any(self.pump_scale <= 0):
            raise ParamsError("pump_scale must be positive, one value for each of pump_freqs")
        if self.monitor_fractions.shape != (4,) or np.any(np.diff(self.monitor_fractions) <= 0):
            raise ParamsError("monitor_fractions must be four rising fractions of VDD")
        positive = ("vdd", "loop_cap_f", "reference_tau_s", "reference_stop_tau_s", "reset_s",
                    "preset_tau_s", "lost_delay_s")
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParamsError(f"{name} must be a positive number, not {value!r}")
        finite = ("temp_c", "line_vdd_gain", "pump_down_offset_s", "reference_dead_s",
                  "window_early_s", "window_late_s", "sample_offset_s", "preset_fraction",
                  "corrector_delay_s", "corrector_duty_error")
        for name in finite:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{name} must be a finite number, not {value!r}")
        if not 1e-15 < self.loop_cap_f < 1e-11:
            raise ParamsError(f"loop capacitance {self.loop_cap_f:g} F is not plausible")
        if self.corrector_ready_cycles < 1:
            raise ParamsError("the corrector needs at least one cycle")
        return self


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def save(params, path):
    """Write the parameters as JSON, arrays as nested lists."""
    params.check()
    record = {"format": FORMAT, "version": VERSION}
    for item in fields(Params):
        value = getattr(params, item.name)
        record[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
    Path(path).write_text(json.dumps(record, indent=1))
    return Path(path)


def load(path):
    """Read a parameter file; any missing, extra or garbled entry raises ParamsError."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParamsError(f"cannot read parameter file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParamsError(f"parameter file {path} is not JSON: {error.msg}") from None
    if not isinstance(record, dict) or record.get("format") != FORMAT or record.get("version") != VERSION:
        raise ParamsError(f"{path} is not a version {VERSION} Hoyda model parameter file")
    names = {item.name for item in fields(Params)}
    given = set(record) - {"format", "version"}
    missing = {item.name for item in fields(Params) if item.name not in ("notes", "corrector_ready_cycles")} - given
    if missing:
        raise ParamsError(f"{path} lacks {', '.join(sorted(missing))}")
    if given - names:
        raise ParamsError(f"{path} holds unknown entries {', '.join(sorted(given - names))}")
    values = {}
    for item in fields(Params):
        if item.name not in record:
            continue
        value = record[item.name]
        if item.type in ("np.ndarray", np.ndarray):
            try:
                value = np.array(value, dtype=float)
            except (TypeError, ValueError):
                raise ParamsError(f"{item.name} in {path} is not an array of numbers") from None
        elif item.type in ("float", float):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamsError(f"{item.name} in {path} is not a number")
            value = float(value)
        elif item.type in ("int", int):
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParamsError(f"{item.name} in {path} is not an integer")
        elif item.type in ("str", str):
            if not isinstance(value, str):
                raise ParamsError(f"{item.name} in {path} is not text")
        values[item.name] = value
    return Params(**values).check()


# ------------------------------------------------------------------------------
# Hand-set values
# ------------------------------------------------------------------------------

# Corner delay factors at 25 C against tt, from the line bench's range ends (schematic, hand
# runs of the lightly starved line): band 0 at the top of the window and band 7 at its foot.
SPEED = {"tt": 1.0, "ss": 1.28, "ff": 0.81}
TEMP_COEFFICIENT = 0.0008

# Band 0 stage delay against vctrl / VDD at tt and 25 C, and the growth of the rising and
# falling stage delay per band code, from the line bench at tt (about 1.46:1 over the window,
# band 7 about 2.4 times band 0).
BASE_FRACTIONS = np.array([0.0, 0.286, 0.5, 0.714, 1.0])
BASE_DELAY = np.array([33.0, 30.7, 25.0, 21.0, 19.5]) * 1e-12
BAND_RISE = 0.2
BAND_FALL = 0.2

PUMP_CURRENT = {"tt": (12.3e-6, 19.0e-6), "ss": (13.4e-6, 20.4e-6), "ff": (11.8e-6, 18.2e-6)}
RESET = {"tt": 15.9e-12, "ss": 20.6e-12, "ff": 12.7e-12}
SETTLE_2PCT = {"tt": 2.6e-9, "ss": 3.2e-9, "ff": 2.2e-9}


def nominal_params(corner="tt"):
    """Behavioural parameters set by hand from the datasheet figures, for development."""
    if corner not in CORNERS:
        raise ParamsError(f"unknown corner {corner!r}")
    _, vdd, temp, _, cscale = CORNERS[corner]
    vctrl = np.round(np.linspace(0.0, vdd, 15), 6)
    temps = np.array([-40.0, 25.0, 125.0]) if corner == "tt" else np.array([-40.0, 42.5, 125.0])
    delay = np.empty((len(temps), BANDS, len(vctrl), 2))
    base = np.interp(vctrl / vdd, BASE_FRACTIONS, BASE_DELAY)
    for i, celsius in enumerate(temps):
        factor = SPEED[corner] * (1 + TEMP_COEFFICIENT * (celsius - 25.0))
        for band in range(BANDS):
            delay[i, band, :, 0] = factor * base * (1 + BAND_RISE * band)
            delay[i, band, :, 1] = factor * base * (1 + BAND_FALL * band)

    pump_vctrl = np.round(np.linspace(0.0, vdd, 15), 6)
    slow, fast = PUMP_CURRENT[corner]
    up = fast * 1.01 * (1 - np.exp(-(vdd - pump_vctrl) / 0.05))
    down = fast * 0.99 * (1 - np.exp(-pump_vctrl / 0.05))
    tau = SETTLE_2PCT[corner] / 4.0
    return Params(
        corner=corner, source="nominal", vdd=vdd, temp_c=temp,
        line_vctrl=vctrl, line_temps=temps, line_delay=delay, line_vdd_gain=-1.5,
        pump_vctrl=pump_vctrl, pump_up=up, pump_down=down, pump_leak=np.zeros_like(pump_vctrl),
        pump_freqs=np.array([2.4e9, 4.0e9]), pump_scale=np.array([slow / fast, 1.0]),
        pump_down_offset_s=0.0, loop_cap_f=60e-15 * cscale,
        reference_dead_s=0.3e-9, reference_tau_s=tau, reference_stop_tau_s=5e-9,
        reset_s=RESET[corner], window_early_s=10.5e-12, window_late_s=11.5e-12, sample_offset_s=23e-12,
        monitor_fractions=np.array([100, 130, 220, 250]) / 350.0,
        preset_fraction=0.5, preset_tau_s=8e-9, lost_delay_s=3e-9,
        corrector_delay_s=30e-12, corrector_duty_error=0.0,
    ).check()
