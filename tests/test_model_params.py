# ------------------------------------------------------------------------------
# test_model_params.py   parameter files and their checks
# ------------------------------------------------------------------------------

import dataclasses
import json

import numpy as np
import pytest

import model
from model import ParamsError, nominal_params


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_round_trip(tmp_path, corner):
    params = nominal_params(corner)
    path = model.save(params, tmp_path / "params.json")
    again = model.load(path)
    assert np.array_equal(again.line_delay, params.line_delay)
    assert again.loop_cap_f == params.loop_cap_f
    assert again.corner == corner


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        model.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"format": "hoyda-model-params", "version": 1, "corner": ')
    with pytest.raises(ParamsError, match="not JSON"):
        model.load(path)


@pytest.mark.parametrize("change", [
    lambda record: record.pop("loop_cap_f"),
    lambda record: record.update(loop_cap_f="150f"),
    lambda record: record.update(line_delay=[[1.0, 2.0]]),
    lambda record: record.update(reset_s=float("nan")),
    lambda record: record.update(format="other"),
    lambda record: record.update(extra=1),
    lambda record: record.update(pump_up=[-1.0] * len(record["pump_up"])),
    lambda record: record.update(line_vctrl=record["line_vctrl"][::-1]),
])
def test_damaged_entry_fails(tmp_path, change):
    path = model.save(nominal_params("tt"), tmp_path / "params.json")
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(ParamsError):
        model.load(path)


def test_negative_delay_fails():
    params = nominal_params("tt")
    with pytest.raises(ParamsError):
        dataclasses.replace(params, line_delay=-params.line_delay).check()


def test_unknown_corner_fails():
    with pytest.raises(ParamsError):
        nominal_params("nokit")
