# -----------------------------------------------------------------------------
# test_plots.py  Datasheet plots on written and broken run folders
# -----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT  = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
CORNERS = ("tt", "slow", "slow_hot", "fast")


def write(path, columns, garble=None):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    lines = [" " + " ".join(f"{key:<16}" for key in names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def ac_run(root, quantity="zt", garble=None):
    frequency = np.logspace(1, 8, 281)
    s = 1j * frequency / 1.5e3
    zt = 1e6 * np.abs(s / (1 + s)) / np.abs(1 + 1j * frequency / 1.6e6)
    for corner in CORNERS:
        write(root / "spec" / "ac" / f"{corner}_idc_1e-06" / "ac.data",
              {"frequency": frequency, quantity: zt}, garble)
    write(root / "spec" / "ac" / "tt_idc_1e-06_sample_1" / "ac.data", {"frequency": frequency, "zt": 2 * zt})
    return root


def noise_run(root):
    frequency = np.logspace(3, 7, 81)
    for folder, floor in (("tt_idc_0.0", 270e-15), ("tt_idc_1e-06", 230e-15)):
        density = floor * (1 + 1e4 / frequency + frequency / 1e6)
        write(root / "spec" / "noise" / folder / "noise.data", {"frequency": frequency, "inoise": density})
    return root


def dac_run(root, codes=256):
    code = np.arange(codes, dtype=float)
    write(root / "dac.data", {"code": code, "iout": 3.25e-9 * code + 1e-11 * np.sin(code), "isupply": np.full(codes, 11e-6)})
    return root


def plot(name, run, png):
    return subprocess.run([sys.executable, str(SCRIPT), name, str(run), "--out", str(png)],
                          capture_output=True, text=True)


def written(png):
    return png.is_file() and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# -----------------------------------------------------------------------------
# Good runs
# -----------------------------------------------------------------------------

def test_zt_plot(tmp_path):
    result = plot("zt", ac_run(tmp_path / "ac"), tmp_path / "zt.png")
    assert result.returncode == 0, result.stderr
    assert written(tmp_path / "zt.png")


def test_noise_plot(tmp_path):
    result = plot("noise", noise_run(tmp_path / "noise"), tmp_path / "noise.png")
    assert result.returncode == 0, result.stderr
    assert written(tmp_path / "noise.png")


def test_dac_plot(tmp_path):
    result = plot("dac", dac_run(tmp_path / "tt"), tmp_path / "dac.png")
    assert result.returncode == 0, result.stderr
    assert written(tmp_path / "dac.png")


# -----------------------------------------------------------------------------
# Broken runs
# -----------------------------------------------------------------------------

def test_dac_plot_of_a_short_or_missing_run(tmp_path):
    result = plot("dac", dac_run(tmp_path / "tt", codes=200), tmp_path / "dac.png")
    assert result.returncode != 0
    assert "rows" in result.stderr
    result = plot("dac", tmp_path / "nothing", tmp_path / "dac.png")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
    assert not (tmp_path / "dac.png").exists()


def test_missing_run_folder(tmp_path):
    run = ac_run(tmp_path / "ac")
    folder = run / "spec" / "ac" / "slow_hot_idc_1e-06"
    (folder / "ac.data").unlink()
    folder.rmdir()
    result = plot("zt", run, tmp_path / "zt.png")
    assert result.returncode != 0
    assert "slow_hot" in result.stderr
    assert not (tmp_path / "zt.png").exists()


def test_missing_noise_run(tmp_path):
    result = plot("noise", tmp_path / "nothing", tmp_path / "noise.png")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
    assert not (tmp_path / "noise.png").exists()


def test_missing_column(tmp_path):
    result = plot("zt", ac_run(tmp_path / "ac", quantity="magnitude"), tmp_path / "zt.png")
    assert result.returncode != 0
    assert "no column zt" in result.stderr
    assert not (tmp_path / "zt.png").exists()


@pytest.mark.parametrize("line", [1, 140])
def test_garbled_line(tmp_path, line):
    result = plot("zt", ac_run(tmp_path / "ac", garble=line), tmp_path / "zt.png")
    assert result.returncode != 0
    assert f"line {line + 1}" in result.stderr
    assert not (tmp_path / "zt.png").exists()


def test_short_sweep(tmp_path):
    run = noise_run(tmp_path / "noise")
    path = run / "spec" / "noise" / "tt_idc_1e-06" / "noise.data"
    path.write_text("\n".join(path.read_text().splitlines()[:41]) + "\n")
    result = plot("noise", run, tmp_path / "noise.png")
    assert result.returncode != 0
    assert "covers" in result.stderr
    assert not (tmp_path / "noise.png").exists()
