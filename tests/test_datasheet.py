# -----------------------------------------------------------------------------
# test_datasheet.py  Datasheet tables from a values table
# -----------------------------------------------------------------------------
import pytest

from eletia import datasheet
from eletia.measure import MeasureError

ROWS = [
    {"name": "zt_100k", "min": 0.8, "max": 1.2, "unit": "MOhm"},
    {"name": "noise_100k", "max": 300, "unit": "fA/rtHz"},
    {"name": "power", "max": 5, "unit": "mW", "corners": ["tt"]},
    {"name": "offset", "min": -1, "max": 1, "unit": "mV", "samples": 3, "corners": ["fast"]},
    {"name": "dc_range", "min": 0.8, "max": 1.2, "stretch": True},
]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_min_typical_max_and_state(tmp_path):
    path = write(tmp_path, "\n".join([
        "zt_100k,tt idc=0.0,1.02,MOhm,schematic", "zt_100k,tt idc=1e-06,1.01,MOhm,schematic",
        "zt_100k,slow,1.11,MOhm,schematic", "zt_100k,slow_hot,1.12,MOhm,schematic", "zt_100k,fast,0.91,MOhm,schematic",
        "noise_100k,tt,233,fA/rtHz,schematic", "noise_100k,fast,312,fA/rtHz,schematic",
        "power,tt,2.1,mW,schematic",
        "offset,fast sample 1,0.6,mV,schematic", "offset,fast sample 2,-0.1,mV,schematic", "offset,fast sample 3,0.2,mV,schematic",
    ]) + "\n")
    table = {line.split()[0]: line for line in datasheet.characteristics(ROWS, datasheet.values(path), set())[3:-1]}
    assert table["zt_100k"].split()[5:10] == ["0.910", "1.02", "/", "1.01", "1.12"]
    assert "met" in table["zt_100k"]
    assert "missed" in table["noise_100k"] and "no value at a corner" not in table["noise_100k"]
    assert "met" in table["power"]
    assert "3 samples at fast" in table["offset"] and "-0.1" in table["offset"] and "0.6" in table["offset"]
    assert "no value, stretch" in table["dc_range"]


def test_a_corner_without_value_is_said(tmp_path):
    path = write(tmp_path, "zt_100k,tt,1.0,MOhm,schematic\nzt_100k,fast,0.9,MOhm,schematic\n")
    lines = datasheet.characteristics(ROWS[:1], datasheet.values(path), {"eletia:spec:zt_100k"})
    assert "no value at a corner, pending" in lines[3]


def test_garbled_or_empty_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.values(write(tmp_path, "zt_100k,tt,one,MOhm,schematic\n"))
    with pytest.raises(MeasureError):
        datasheet.values(write(tmp_path, ""))
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(MeasureError):
        datasheet.values(bad)


def test_runs_fill_a_row_that_the_values_table_left_out(tmp_path):
    row = {"name": "settling", "figure": "settle.error_5ms", "max": 10, "unit": "mV"}
    mismatch = {"name": "recovery_mismatch", "figure": "settle.recovery", "max": 5, "samples": 2, "corners": ["slow_hot"]}
    for folder, text in [("tt", "error_5ms = 0.0075\nrecovery = 3.4\n"), ("slow_hot", "settle: loop not recovered\n"),
                         ("fast", "error_5ms = 0.017\n"), ("slow_hot_sample_1", "recovery = 4.9\n"), ("slow_hot_sample_2", "no figure\n")]:
        (tmp_path / "settle" / folder).mkdir(parents=True)
        (tmp_path / "settle" / folder / "post.log").write_text(text)
    assert datasheet.from_runs(tmp_path, row) == [("fast", 0.017), ("tt", 0.0075)]
    assert datasheet.from_runs(tmp_path, mismatch) == [("slow_hot sample 1", 4.9)]
    line = datasheet.characteristics([row], {}, {"eletia:spec:settling"}, spec_folder=tmp_path)[3]
    assert "0.0075" in line and "0.017" in line and "no value at a corner, pending" in line
    line = datasheet.characteristics([mismatch], {}, set(), spec_folder=tmp_path)[3]
    assert "2 samples at slow_hot" in line and "no value in a run" in line
