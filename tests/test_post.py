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


# a 0 to 1 uA step: vint at its upper clamp until 2.1 ms, the loop back at 3.528 ms
RISING = {"step": 100e-6, "side": 1, "in_limit": 1e-3, "vint_limit": 50e-3, "overload_limit": 0.5, "supply": 3.3,
          "out_final": 1.4475, "out_late_error": 7.5e-6, "in_at_check": 35e-6, "vint_at_check": 23.4e-3,
          "in_final": 20e-6, "vint_final": 20e-3, "in_peak": 0.56, "vint_peak": 1.25, "overload_peak": 1.25,
          "in_exit": 2.9e-3, "vint_exit": 3.528e-3, "overload_exit": 2.1e-3, "swing_high": 0.5, "swing_low": -12e-3,
          "vint_late_pp": 0.8e-3, "outdc_low": 1.245, "outdc_high": 1.75, "outdc_floor": -2e-3}

# the 1 to 0 uA step: vint below vmid, swinging 15 mV above it afterwards
FALLING = RISING | {"side": -1, "in_at_check": -44e-6, "vint_at_check": -3.2e-3, "vint_exit": 1.8e-3,
                    "overload_exit": 0.9e-3, "swing_high": 15e-3, "swing_low": -0.5, "outdc_low": 1.24,
                    "outdc_high": 1.76}

FLASH = FALLING | {"step": 2.1e-3, "flash_high": 1.25, "flash_low": -30e-3, "in_exit": 3.0e-3, "vint_exit": 4.6e-3,
                   "overload_exit": 3.1e-3}


def write_measures(folder, values, failed=()):
    lines = ["* measures"] + [f"{name} = {value:.10e}" for name, value in values.items() if name not in failed]
    lines += [f"{name} failed" for name in failed]
    Path(folder, "measures.data").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, ring", [(RISING, 12.0), (FALLING, 15.0)])
def test_settle_figures_of_a_clean_recovery(tmp_path, case, ring):
    write_measures(tmp_path, case)
    figures = post.settle(tmp_path)
    recovery = 1e3 * (max(case["in_exit"], case["vint_exit"]) - case["step"])
    slew = 1e3 * (case["overload_exit"] - case["step"])
    assert figures["recovery"] == pytest.approx(recovery)
    assert figures["slew"] == pytest.approx(slew)
    assert figures["tail"] == pytest.approx(recovery - slew)
    assert figures["ring_mv"] == pytest.approx(ring)
    assert figures["error_5ms"] == pytest.approx(7.5e-3)
    assert figures["in_5ms_mv"] == pytest.approx(1e3 * case["in_at_check"])
    assert figures["vint_5ms_mv"] == pytest.approx(1e3 * case["vint_at_check"])
    assert figures["settle_pp_mv"] == pytest.approx(0.8)
    assert (figures["outdc_min"], figures["outdc_max"]) == pytest.approx((case["outdc_low"], case["outdc_high"]))


def test_settle_recovery_waits_for_the_slower_node(tmp_path):
    for in_exit, vint_exit in ((4.1e-3, 2.6e-3), (2.6e-3, 4.1e-3)):
        write_measures(tmp_path, RISING | {"in_exit": in_exit, "vint_exit": vint_exit})
        assert post.settle(tmp_path)["recovery"] == pytest.approx(4.0)


def test_settle_without_an_overload_has_no_slew(tmp_path):
    write_measures(tmp_path, FALLING | {"overload_exit": FALLING["step"]})
    figures = post.settle(tmp_path)
    assert figures["slew"] == 0
    assert figures["tail"] == pytest.approx(figures["recovery"])


def test_settle_voids_a_loop_not_back_at_5ms(tmp_path):
    for late in ({"vint_at_check": 78e-3}, {"in_at_check": -1.5e-3}, {"vint_at_check": -60e-3}):
        write_measures(tmp_path, RISING | late)
        with pytest.raises(MeasureError, match="not recovered at 5 ms.*slew 2"):
            post.settle(tmp_path)


def test_settle_voids_a_loop_that_leaves_its_band_before_the_end(tmp_path):
    write_measures(tmp_path, RISING | {"vint_final": 70e-3})
    with pytest.raises(MeasureError, match="end of the run") as error:
        post.settle(tmp_path)
    assert "recovery" not in str(error.value)


def test_settle_fails_on_a_failed_or_missing_measure(tmp_path):
    write_measures(tmp_path, RISING, failed=["vint_exit"])
    with pytest.raises(MeasureError, match="failed in the deck: vint_exit"):
        post.settle(tmp_path)
    write_measures(tmp_path, {name: value for name, value in RISING.items() if name != "swing_low"})
    with pytest.raises(MeasureError, match="no measure swing_low"):
        post.settle(tmp_path)
    (tmp_path / "measures.data").write_text("step = 1e-4\nin_exit =\n")
    with pytest.raises(MeasureError, match="line 2"):
        post.settle(tmp_path)
    (tmp_path / "measures.data").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.settle(tmp_path)


def test_settle_fails_on_measures_taken_at_other_levels(tmp_path):
    write_measures(tmp_path, RISING | {"vint_limit": 0.1})
    with pytest.raises(MeasureError, match="vint_limit"):
        post.settle(tmp_path)


@pytest.mark.parametrize("case", [RISING, FALLING])
def test_settle_fails_when_outdc_leaves_its_window(tmp_path, case):
    write_measures(tmp_path, case | {"outdc_floor": -0.12})
    with pytest.raises(MeasureError, match="below vin"):
        post.settle(tmp_path)
    write_measures(tmp_path, case | {"outdc_high": 3.05})
    with pytest.raises(MeasureError, match="below vdd"):
        post.settle(tmp_path)
    write_measures(tmp_path, case | {"outdc_floor": -0.09, "outdc_high": 2.95})
    post.settle(tmp_path)


def test_settle_fails_when_vint_enters_the_opposite_overload(tmp_path):
    write_measures(tmp_path, RISING | {"swing_low": -0.55})
    with pytest.raises(MeasureError, match="opposite overload"):
        post.settle(tmp_path)
    write_measures(tmp_path, FALLING | {"swing_high": 0.55})
    with pytest.raises(MeasureError, match="opposite overload"):
        post.settle(tmp_path)
    # a swing on the overload's own side is not a ring
    write_measures(tmp_path, FALLING | {"swing_low": -0.5, "swing_high": 0.45})
    assert post.settle(tmp_path)["ring_mv"] == pytest.approx(450)


def test_flash_figures_from_the_falling_edge(tmp_path):
    write_measures(tmp_path, FLASH)
    figures = post.flash(tmp_path)
    assert figures["recovery"] == pytest.approx(2.5)
    assert figures["slew"] == pytest.approx(1.0)
    assert figures["tail"] == pytest.approx(1.5)
    assert figures["ring_mv"] == pytest.approx(15)
    assert figures["flash_low_mv"] == pytest.approx(30)
    assert "error_5ms" not in figures


def test_flash_fails_when_vint_enters_the_low_overload_during_the_flash(tmp_path):
    write_measures(tmp_path, FLASH | {"flash_low": -0.6})
    with pytest.raises(MeasureError, match="during the flash"):
        post.flash(tmp_path)
    write_measures(tmp_path, {name: value for name, value in FLASH.items() if name != "flash_low"})
    with pytest.raises(MeasureError, match="no measure flash_low"):
        post.flash(tmp_path)


def test_settle_deck_run_at_slow_hot_is_void():
    with pytest.raises(MeasureError, match="not recovered at 5 ms.*vint 78.0 mV.*recovery 5.751"):
        post.settle(CASES / "settle_slow_hot")


def test_flash_deck_run_at_tt():
    figures = post.flash(CASES / "flash_tt")
    assert figures["recovery"] == pytest.approx(2.786, abs=5e-4)
    assert figures["slew"] == pytest.approx(1.945, abs=5e-4)
    assert figures["ring_mv"] == pytest.approx(98.71, abs=5e-3)
    assert figures["flash_low_mv"] == pytest.approx(-18.68, abs=5e-3)
    assert figures["outdc_max"] == pytest.approx(2.3175, abs=5e-5)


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


# -----------------------------------------------------------------------------
# Tuning DAC
# -----------------------------------------------------------------------------

DAC_LSB = 3.25e-9


def dac_folder(folder, errors=None, supply=None, codes=256):
    levels = DAC_LSB * np.arange(codes, dtype=float)
    for code, error in (errors or {}).items():
        levels[code] += error * DAC_LSB
    supply = np.full(codes, 11e-6) if supply is None else supply
    write(folder, "dac.data", {"code": np.arange(codes, dtype=float), "iout": levels, "isupply": supply})
    return folder


def test_dac_figures_in_their_units(tmp_path):
    supply = np.full(256, 11e-6)
    supply[200] = 12.5e-6
    figures = post.dac(dac_folder(tmp_path, {128: 0.3}, supply))
    assert figures["lsb"] == pytest.approx(3.25, rel=1e-6)
    assert figures["dnl"] == pytest.approx(0.3, abs=1e-6)
    assert figures["inl"] == pytest.approx(0.3, abs=1e-6)
    assert figures["min_step"] == pytest.approx(0.7, abs=1e-6)
    assert figures["supply_ua"] == pytest.approx(12.5, rel=1e-6)
    assert figures["nominal_ua"] == pytest.approx(77 * 3.25e-3, rel=1e-6)
    assert figures["range"] == pytest.approx(255 / 77, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.2, -0.45), (-0.45, 0.2)])
def test_dac_takes_the_largest_nonlinearity_of_either_sign(tmp_path, first, second):
    figures = post.dac(dac_folder(tmp_path, {60: first, 190: second}))
    assert figures["dnl"] == pytest.approx(0.45, abs=1e-6)
    assert figures["inl"] == pytest.approx(0.45, abs=1e-6)
    assert figures["min_step"] == pytest.approx(0.55, abs=1e-6)


def test_dac_min_step_goes_negative_where_the_output_falls(tmp_path):
    figures = post.dac(dac_folder(tmp_path, {128: -1.4}))
    assert figures["min_step"] == pytest.approx(-0.4, abs=1e-6)


def test_dac_case_run_at_tt():
    # the figures that the run printed
    figures = post.dac(CASES / "dac_tt")
    printed = {"lsb": 3.3126, "dnl": 0.002282, "inl": 0.0014109, "min_step": 0.99772,
               "supply_ua": 11.044, "nominal_ua": 0.25507, "range": 3.3117}
    for name, value in printed.items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


def test_dac_fails_on_a_missing_code_row_or_a_garbled_line(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.dac(tmp_path)
    dac_folder(tmp_path, codes=255)
    with pytest.raises(MeasureError, match="rows"):
        post.dac(tmp_path)
    write(tmp_path, "dac.data", {"code": np.r_[np.arange(100.0), np.arange(101.0, 257.0)],
                                 "iout": DAC_LSB * np.arange(256.0), "isupply": np.full(256, 11e-6)})
    with pytest.raises(MeasureError, match="codes"):
        post.dac(tmp_path)
    dac_folder(tmp_path)
    lines = (tmp_path / "dac.data").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "dac.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 101"):
        post.dac(tmp_path)


def test_dac_fails_on_a_falling_output(tmp_path):
    write(tmp_path, "dac.data", {"code": np.arange(256.0), "iout": -DAC_LSB * np.arange(256.0), "isupply": np.full(256, 11e-6)})
    with pytest.raises(MeasureError):
        post.dac(tmp_path)
