# -----------------------------------------------------------------------------
# test_runs.py  Readers and deck pieces of the command benches
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from eletia import runs
from eletia.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "runs"


def test_read_raw_divider():
    values = runs.read_raw(CASES / "divider_op.raw")
    assert values["v(a)"] == pytest.approx(3.3)
    assert values["v(b)"] == pytest.approx(2.2)
    assert values["i(v1)"] == pytest.approx(-1.1e-3)


def test_read_raw_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        runs.read_raw(tmp_path / "none.raw")
    text = (CASES / "divider_op.raw").read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("2.200000000000000e+00", "two"))
    with pytest.raises(MeasureError):
        runs.read_raw(garbled)
    short = tmp_path / "short.raw"
    short.write_text(text.strip().rsplit("\n", 1)[0] + "\n")
    with pytest.raises(MeasureError):
        runs.read_raw(short)


def test_warm_nodesets_leave_out_device_nodes():
    lines = runs.warm_nodesets({"v(in)": 1.25, "v(n.xm1.nsg13_hv_pmos#di)": 0.3, "i(vdd)": -1e-3})
    assert lines == [".nodeset v(in)=1.25"]
    with pytest.raises(MeasureError):
        runs.warm_nodesets({"i(vdd)": -1e-3})


def test_corner_header_sets_supply_and_temperature(tmp_path):
    (tmp_path / "header.spice").write_text("* run at ss\n.temp -40\n.param vdd=3.0\n")
    lines = runs.corner_header(tmp_path, vdd=3.3, temp=27)
    assert ".temp 27" in lines and ".param vdd=3.3" in lines
    (tmp_path / "header.spice").write_text("* no supply\n.temp -40\n")
    with pytest.raises(MeasureError):
        runs.corner_header(tmp_path, vdd=3.3)


def test_read_raw_sweep_points():
    path = CASES / "divider_sweep.raw"
    assert runs.read_raw(path, point=-1)["v(b)"] == pytest.approx(2.0)
    assert runs.read_raw(path, point=1)["v(b)"] == pytest.approx(1.0)
    assert runs.read_raw(path, point=0)["v(a)"] == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        runs.read_raw(path)
    with pytest.raises(IndexError):
        runs.read_raw(path, point=3)


def test_generated_nodesets_in_the_dark(tmp_path, monkeypatch):
    (tmp_path / "ac.inc").write_text("* generated\n.nodeset v(in)=1.25 v(outdc)={1.25 + 0.5*idc/1u}\n"
                                     "+ v(xdut.xmepr.n1)={1.25 + 0.03125*idc/1u}\n")
    monkeypatch.setattr(runs, "NODESETS", tmp_path)

    class Tia:
        top, tia_path = "tia", "xdut"

    class TiaDac:
        top, tia_path = "tia_dac", "xdut.xtia"

    assert runs.generated("ac.sp", Tia())[1] == ".nodeset v(in)=1.25 v(outdc)={1.25 + 0.5*idc/1u}"
    dark = runs.generated("ac.sp", TiaDac(), dark=True)
    assert dark[1] == ".nodeset v(in)=1.25 v(outdc)={1.25 + 0.5*0/1u}"
    assert dark[2] == "+ v(xdut.xtia.xmepr.n1)={1.25 + 0.03125*0/1u}"
    with pytest.raises(MeasureError):
        runs.generated("noise.sp", Tia())
