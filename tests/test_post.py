# -----------------------------------------------------------------------------
# test_post.py  Bench post-processing on written and garbled run folders
# -----------------------------------------------------------------------------
from pathlib import Path

import shutil

import numpy as np
import pytest

from eletia import post
from eletia.measure import MeasureError

CASES = Path(__file__).parent / "cases"
LOGS  = CASES / "logs"


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[key]) for key in names])
    lines = [" " + " ".join(f"{key:<16}" for key in names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(folder, name).write_text("\n".join(lines) + "\n")


def good_op(folder, in_error=20e-6, vint_error=20e-3):
    write(folder, "op.data", {"vdd": 3.3, "in": 1.32 + in_error, "vin": 1.32, "vint": 1.65 + vint_error, "vmid": 1.65})


def band_pass(frequency, low, high, gain=1e6):
    s = 1j * frequency / low
    return gain * np.abs(s / (1 + s)) / np.abs(1 + 1j * frequency / high)


def test_ac_figures_in_their_units(tmp_path):
    good_op(tmp_path)
    frequency = np.logspace(1, 8, 561)
    write(tmp_path, "ac.data", {"frequency": frequency, "zt": band_pass(frequency, 1.5e3, 1.6e6)})
    figures = post.ac(tmp_path)
    assert figures["zt_100k"] == pytest.approx(1.0, abs=0.01)
    assert figures["f_low"] == pytest.approx(1.5, rel=0.01)
    assert figures["f_high"] == pytest.approx(1.6, rel=0.01)
    assert abs(figures["peak"]) < 0.01
    assert figures["op_in_mv"] == pytest.approx(0.02)


def test_failed_operating_point_gives_no_figure():
    with pytest.raises(MeasureError, match="operating point"):
        post.ac(CASES / "ac_op_failed")


def test_vint_off_centre_fails(tmp_path):
    good_op(tmp_path, vint_error=60e-3)
    with pytest.raises(MeasureError, match="vint"):
        post.operating_point(tmp_path)


def test_garbled_response_fails():
    with pytest.raises(MeasureError):
        post.ac(CASES / "ac_garbled")


def test_missing_file_fails(tmp_path):
    good_op(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        post.noise(tmp_path)


def test_short_row_fails(tmp_path):
    (tmp_path / "op.data").write_text(" vdd in vin vint vmid\n 3.3 1.32 1.32 1.65\n")
    with pytest.raises(MeasureError, match="fields"):
        post.operating_point(tmp_path)


def test_noise_in_femtoamperes(tmp_path):
    good_op(tmp_path)
    frequency = np.logspace(3, 7, 81)
    write(tmp_path, "noise.data", {"frequency": frequency, "inoise": 227e-15 * np.ones_like(frequency)})
    assert post.noise(tmp_path)["in_100k"] == pytest.approx(227, rel=1e-6)


def test_stability_takes_the_smallest_margin_in_both_orders(tmp_path):
    frequency = np.logspace(3, 9, 601)
    for first, second in (("a", "b"), ("b", "a")):
        folder = tmp_path / first
        folder.mkdir()
        good_op(folder)
        wide = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 100e6))
        narrow = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 10e6))
        write(folder, f"loop_{first}.data", {"frequency": frequency, "re": wide.real, "im": wide.imag})
        write(folder, f"loop_{second}.data", {"frequency": frequency, "re": narrow.real, "im": narrow.imag})
        figures = post.stability(folder)
        assert figures["pm"] == pytest.approx(figures[f"pm_{second}"])
        assert figures[f"pm_{second}"] < figures[f"pm_{first}"]


def test_stability_without_loop_file_fails(tmp_path):
    good_op(tmp_path)
    with pytest.raises(MeasureError, match="loop"):
        post.stability(tmp_path)


def test_stability_checks_the_operating_point():
    with pytest.raises(MeasureError, match="operating point"):
        post.stability(CASES / "ac_op_failed")


def ripple(frequency):
    return {"frequency": frequency, "out": 1e-3 * frequency / 1e5, "vin": 1e-4 + 0 * frequency,
            "vmid": 2e-4 + 0 * frequency, "vint": 1e-3 + 0 * frequency, "outdc": 3e-3 + 0 * frequency}


def test_psrr_figures_in_db(tmp_path):
    good_op(tmp_path)
    write(tmp_path, "psrr.data", ripple(np.logspace(3, 7, 161)))
    figures = post.psrr(tmp_path)
    assert figures["out_10k"] == pytest.approx(-80, abs=1e-6)
    assert figures["out_100k"] == pytest.approx(-60, abs=1e-6)
    assert figures["out_1m"] == pytest.approx(-40, abs=1e-6)
    assert figures["vmid_100k"] == pytest.approx(20 * np.log10(2e-4), abs=1e-6)
    assert figures["outdc_100k"] == pytest.approx(20 * np.log10(3e-3), abs=1e-6)


def test_psrr_checks_the_operating_point(tmp_path):
    good_op(tmp_path, in_error=2e-3)
    write(tmp_path, "psrr.data", ripple(np.logspace(3, 7, 161)))
    with pytest.raises(MeasureError, match="operating point"):
        post.psrr(tmp_path)


def test_psrr_fails_on_a_short_sweep_or_a_missing_node(tmp_path):
    good_op(tmp_path)
    write(tmp_path, "psrr.data", ripple(np.logspace(3, 5.5, 101)))
    with pytest.raises(MeasureError, match="outside"):
        post.psrr(tmp_path)
    columns = ripple(np.logspace(3, 7, 161))
    del columns["outdc"]
    write(tmp_path, "psrr.data", columns)
    with pytest.raises(MeasureError, match="no column outdc"):
        post.psrr(tmp_path)


def test_settle_voids_an_unrecovered_loop(tmp_path):
    time = np.linspace(0, 7e-3, 701)
    write(tmp_path, "params.data", {"step": 100e-6})
    columns = {"time": time, "out": 1.65 + 0 * time, "in": 1.32 - 0.2 + 0 * time, "vin": 1.32 + 0 * time,
               "vint": 3.2 + 0 * time, "vmid": 1.65 + 0 * time}
    write(tmp_path, "tran.data", columns)
    with pytest.raises(MeasureError, match="not recovered"):
        post.settle(tmp_path)


def test_settle_error_in_millivolts(tmp_path):
    time = np.linspace(0, 7e-3, 7001)
    write(tmp_path, "params.data", {"step": 100e-6})
    out = 1.65 + 0.2 * np.exp(-time / 1e-3)
    columns = {"time": time, "out": out, "in": 1.32 + 0 * time, "vin": 1.32 + 0 * time,
               "vint": 1.66 + 0 * time, "vmid": 1.65 + 0 * time}
    write(tmp_path, "tran.data", columns)
    expected = 1e3 * (out[np.searchsorted(time, 5.1e-3)] - out[-1])
    assert post.settle(tmp_path)["error_5ms"] == pytest.approx(expected, rel=0.01)


def test_settle_recovery_time_from_the_step(tmp_path):
    time = np.linspace(0, 7e-3, 7001)
    write(tmp_path, "params.data", {"step": 100e-6})
    pinned = (time > 110e-6) & (time < 1.6e-3)
    late = (time >= 1.6e-3) & (time < 2.3e-3)
    vint = 1.65 + np.where(pinned, 1.5, 0.0) + np.where(late, 0.2, 0.0)
    in_node = 1.32 - np.where(pinned, 0.4, 0.0)
    columns = {"time": time, "out": 1.65 + 0 * time, "in": in_node, "vin": 1.32 + 0 * time,
               "vint": vint, "vmid": 1.65 + 0 * time}
    write(tmp_path, "tran.data", columns)
    figures = post.settle(tmp_path)
    assert figures["recovery"] == pytest.approx(2.2, abs=0.002)


def test_settle_recovery_waits_for_the_slower_node(tmp_path):
    time = np.linspace(0, 7e-3, 7001)
    write(tmp_path, "params.data", {"step": 100e-6})
    for slow in ("in", "vint"):
        in_late = 3.1e-3 if slow == "in" else 1.1e-3
        vint_late = 1.1e-3 if slow == "in" else 3.1e-3
        in_node = 1.32 - np.where((time > 110e-6) & (time < in_late), 2e-3, 0.0)
        vint = 1.65 + np.where((time > 110e-6) & (time < vint_late), 0.1, 0.0)
        columns = {"time": time, "out": 1.65 + 0 * time, "in": in_node, "vin": 1.32 + 0 * time,
                   "vint": vint, "vmid": 1.65 + 0 * time}
        write(tmp_path, "tran.data", columns)
        assert post.settle(tmp_path)["recovery"] == pytest.approx(3.0, abs=0.002)


def test_startup_of_a_dead_reference_fails(tmp_path):
    time = np.linspace(0, 300e-6, 301)
    write(tmp_path, "params.data", {"tolerance": 0.05, "line_tolerance": 0.005, "ramp_end": 10e-6})
    write(tmp_path, "op.data", {"nbias_ota": 0.99, "vin": 1.32, "vmid": 1.65})
    write(tmp_path, "tran.data", {"time": time, "nbias_ota": 1e-3 + 0 * time, "vin": 1.32 + 0 * time, "vmid": 1.65 + 0 * time})
    with pytest.raises(MeasureError, match="nbias_ota"):
        post.startup(tmp_path)


def test_main_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    good_op(tmp_path)
    frequency = np.logspace(1, 8, 561)
    write(tmp_path, "ac.data", {"frequency": frequency, "zt": band_pass(frequency, 1.5e3, 1.6e6)})
    shutil.copy(LOGS / "clean.log", tmp_path / "run.log")
    assert post.main(["post", "ac", str(tmp_path)]) == 0
    assert "zt_100k = 0.99" in capsys.readouterr().out
    assert post.main(["post", "ac", str(CASES / "ac_op_failed")]) == 1
    assert post.main(["post", "nobench", str(tmp_path)]) == 2


# -----------------------------------------------------------------------------
# Simulator log
# -----------------------------------------------------------------------------

def test_clean_log_passes_with_gmin_and_source_stepping():
    post.simulator_log(LOGS / "clean.log")


@pytest.mark.parametrize("name, message", [
    ("transient_op", "fell back to a transient run"),
    ("op_failed", "no operating point"),
    ("nodeset_missing", "names a node that the netlist lacks"),
    ("nodeset_syntax", "nodeset could not be read"),
])
def test_each_bad_log_line_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        post.simulator_log(LOGS / f"{name}.log")


def test_main_fails_on_a_bad_log_or_none(tmp_path, capsys):
    good_op(tmp_path)
    frequency = np.logspace(1, 8, 561)
    write(tmp_path, "ac.data", {"frequency": frequency, "zt": band_pass(frequency, 1.5e3, 1.6e6)})
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    assert "run.log: no such file" in capsys.readouterr().err
    shutil.copy(LOGS / "transient_op.log", tmp_path / "run.log")
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    error = capsys.readouterr()
    assert "transient run" in error.err and "zt_100k" not in error.out
