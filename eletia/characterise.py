# -----------------------------------------------------------------------------
# characterise.py  Model parameters from block runs, model against TIA
# -----------------------------------------------------------------------------
"""Command bench of the model.

Usage: python3 -m eletia.characterise [FOLDER]

Run from the project root by signoff, once for each corner. FOLDER defaults
to $SIGNOFF_DIR, which holds the corner's header.spice and cells.spice. The
block runs of benches/model_amplifiers.sp, model_servo.sp and model_mepr.sp
set the model's parameters, the TIA's own noise deck runs at 1 uA, and the
script prints the model's noise against it. Everything is also written to model.json in FOLDER for the records.
A failed simulation or a missing figure ends with exit status 1.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from eletia import measure, model, nodesets, post
from eletia.data import column, read_columns
from eletia.measure import MeasureError

TEST_CURRENT  = 1e-6
REFERENCE_HZ  = 100e3
SWING_GAIN    = 0.9          # fraction of the mid-swing gain that still counts as linear
VIN_GUESS     = nodesets.constant("VIN")
GATE_GUESS    = nodesets.constant("GATE")
ROOT          = Path.cwd()
BLOCK_DECKS   = ("model_amplifiers.sp", "model_servo.sp", "model_mepr.sp", "model_chord.sp", "model_swing.sp")


# -----------------------------------------------------------------------------
# Netlist pieces
# -----------------------------------------------------------------------------

def subcircuit(text, name):
    """Lines of one .subckt, from its header to .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return lines
    raise MeasureError(f"no subcircuit {name}")


def _nodes_and_model(line):
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1], words[-1]


def top_level_passives(tia_lines):
    """The top level's own devices among vint, in, out, outdc and vss, as subcircuit tia_passives."""
    body = []
    for line in tia_lines[1:-1]:
        if not line.strip() or line.startswith(("*", "+")):
            continue
        nodes, _ = _nodes_and_model(line)
        if nodes and set(nodes) <= {"vint", "in", "out", "outdc", "vss"}:
            body.append(line)
    if not any("vint" in _nodes_and_model(line)[0] and "in" in _nodes_and_model(line)[0] for line in body):
        raise MeasureError("top level: no device between vint and in")
    return [".subckt tia_passives vint in out outdc vss", *body, ".ends"]


def photodiode(fixture_text):
    """The fixture's devices on node in, other than the TIA, and its models."""
    lines = []
    for line in fixture_text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower() == ".model":
            lines.append(line)
        elif not words[0].startswith((".", "X", "x")) and "in" in words[1:3]:
            lines.append(line)
    if not any(line.split()[0].lower() == ".model" for line in lines) or len(lines) < 2:
        raise MeasureError("fixture: no photodiode on node in")
    return lines


def element_count(mepr_lines):
    """MEPR elements, xe1 to xeN, as instances or as flat net names."""
    numbers = {int(match) for match in re.findall(r"\bxe(\d+)(?=[._\s])", "\n".join(mepr_lines))}
    if not numbers or numbers != set(range(1, max(numbers) + 1)):
        raise MeasureError(f"MEPR: elements {sorted(numbers)} are not numbered 1 to N")
    return max(numbers)


def mepr_nodesets(mepr_lines, count):
    """Starting point of the chord sweep, 1 V across the chain, for flat or hierarchical names."""
    flat = any(re.search(r"\bxe1_g\b", line) for line in mepr_lines)
    settings = [f"v(c)={VIN_GUESS + 1.0:.4f}"]
    for k in range(1, count + 1):
        node = VIN_GUESS + k / count
        inner = (lambda net: f"xmc.xe{k}_{net}") if flat else (lambda net: f"xmc.xe{k}.{net}")
        if k < count:
            settings.append(f"v(xmc.n{k})={node:.4f}")
        settings += [f"v({inner('g')})={node - GATE_GUESS:.4f}", f"v({inner('d')})={node:.4f}", f"v({inner('e')})=0"]
    return [".nodeset " + settings[0], *("+ " + setting for setting in settings[1:])]


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def ngspice(folder, deck):
    """Runs one deck in the folder; a non-zero exit, an error line, a fallen-back operating point or a bad nodeset fails."""
    log = Path(folder, Path(deck).with_suffix(".log").name)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*(Error|ERROR)\b", line) or "aborted" in line]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{deck}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3]))
    post.simulator_log(log)


def _complex(table, name, path):
    return column(table, name + "_re", path) + 1j * column(table, name + "_im", path)


def _on_grid(grid, frequency, values):
    """Complex response moved onto the noise grid, linear in log frequency."""
    x = np.log(frequency)
    return np.interp(np.log(grid), x, values.real) + 1j * np.interp(np.log(grid), x, values.imag)


def _capacitance(frequency, admittance, at=REFERENCE_HZ):
    value = _on_grid(np.array([at]), frequency, admittance)[0].imag / (2 * np.pi * at)
    if value <= 0:
        raise MeasureError(f"capacitance of {value:g} F at {at:g} Hz")
    return float(value)


def integrator_swing(folder, vmid):
    """Amplitude about vmid over which the gain-of-10 stage keeps 90% of its mid-swing gain."""
    path = Path(folder, "swing.data")
    table = read_columns(path)
    step, vout = column(table, "step", path), column(table, "vout", path)
    gain = -np.gradient(vout, step)
    middle = np.argmin(np.abs(vout - vmid))
    nominal = gain[middle]
    if nominal < 5:
        raise MeasureError(f"swing: mid-swing gain {nominal:.3g} against a designed 10")
    linear = gain >= SWING_GAIN * nominal
    low, high = middle, middle
    while low > 0 and linear[low - 1]:
        low -= 1
    while high < gain.size - 1 and linear[high + 1]:
        high += 1
    if low == 0 or high == gain.size - 1:
        raise MeasureError("swing: the sweep ends before the output clips")
    top, bottom = float(vout[low:high + 1].max()), float(vout[low:high + 1].min())
    return min(top - vmid, vmid - bottom), top, bottom


def block_runs(folder, temperature):
    """Writes the block deck's inputs, runs it and returns model.Blocks and the raw figures."""
    netlist = Path(folder, "cells.spice").read_text()
    tia = subcircuit((ROOT / "build/xschem/tia.spice").read_text(), "tia")
    mepr = subcircuit(netlist, "mepr")
    count = element_count(mepr)
    Path(folder, "tia_passives.spice").write_text("\n".join(top_level_passives(tia)) + "\n")
    Path(folder, "photodiode.spice").write_text("\n".join(photodiode((ROOT / "benches/fixture.inc").read_text())) + "\n")
    Path(folder, "mepr_nodeset.spice").write_text("\n".join(mepr_nodesets(mepr, count)) + "\n")
    for deck in BLOCK_DECKS:
        Path(folder, deck).write_text((ROOT / "benches" / deck).read_text())
        ngspice(folder, deck)

    op, op_path = read_columns(Path(folder, "op.data"), rows=1), Path(folder, "op.data")
    vmid = float(column(op, "vmid_v", op_path)[0])
    op_mepr, op_mepr_path = read_columns(Path(folder, "op_mepr.data"), rows=1), Path(folder, "op_mepr.data")
    current = float(column(op_mepr, "mepr_i", op_mepr_path)[0])
    if abs(current - TEST_CURRENT) > 0.01 * TEST_CURRENT:
        raise MeasureError(f"MEPR carries {current:g} A against {TEST_CURRENT:g} A")

    gains_path = Path(folder, "gains.data")
    gains = read_columns(gains_path)
    y_path = Path(folder, "admittances.data")
    y = read_columns(y_path)
    f_ac = column(y, "frequency", y_path)
    servo_path = Path(folder, "admittances_servo.data")
    servo = read_columns(servo_path)
    if column(servo, "frequency", servo_path).size != f_ac.size or not np.allclose(servo["frequency"], f_ac):
        raise MeasureError(f"{servo_path}: frequency grid differs from {y_path}")
    y |= {name: values for name, values in servo.items() if name != "frequency"}
    spectra = {}
    for name, vector in (("ota_vin", "e_ota_vin"), ("ota", "e_ota"), ("diff", "e_diff"), ("servo", "e_servo"), ("mepr", "i_mepr")):
        path = Path(folder, f"noise_{name}.data")
        table = read_columns(path)
        spectra[name] = (column(table, "frequency", path), column(table, vector, path))
    grid = spectra["ota_vin"][0]
    for name, (frequency, _) in spectra.items():
        if frequency.size != grid.size or not np.allclose(frequency, grid):
            raise MeasureError(f"noise_{name}.data: frequency grid differs")

    drop_path = Path(folder, "drop.data")
    drop = read_columns(drop_path)
    swing, top, bottom = integrator_swing(folder, vmid)

    c_integrator = _capacitance(f_ac, _complex(y, "y_ci", y_path))
    c_wire = _capacitance(f_ac, _complex(y, "y_cw", y_path)) - c_integrator
    c_photodiode = _capacitance(f_ac, _complex(y, "y_pd", y_path))
    c_ota = _capacitance(f_ac, _complex(y, "y_ota", y_path))
    blocks = model.Blocks(
        temperature   = temperature + 273.15,
        elements      = count,
        current       = current,
        frequency     = grid,
        ota_gain      = _on_grid(grid, column(gains, "frequency", gains_path), _complex(gains, "a_ota", gains_path)),
        diff_gain     = _on_grid(grid, column(gains, "frequency", gains_path), _complex(gains, "a_diff", gains_path)),
        y_input       = _on_grid(grid, f_ac, _complex(y, "y_in", y_path)),
        y_feedback    = _on_grid(grid, f_ac, _complex(y, "y_fb", y_path)),
        y_mepr        = _on_grid(grid, f_ac, _complex(y, "y_mepr", y_path)),
        servo         = _on_grid(grid, f_ac, _complex(y, "h_servo", y_path)),
        c_integrator  = c_integrator,
        c_source      = c_photodiode + c_wire + c_ota,
        e_ota         = spectra["ota_vin"][1],
        e_diff        = spectra["diff"][1],
        e_servo       = spectra["servo"][1],
        chord_current = column(drop, "current", drop_path),
        chord_drop    = column(drop, "drop", drop_path),
        swing         = swing,
    )
    at = lambda values: measure.log_interpolate(grid, values, REFERENCE_HZ)
    figures = {
        "elements":        count,
        "ci_pf":           c_integrator * 1e12,
        "c_photodiode_pf": c_photodiode * 1e12,
        "c_wire_pf":       c_wire * 1e12,
        "c_ota_pf":        c_ota * 1e12,
        "cp_pf":           model.input_capacitance(blocks) * 1e12,
        "g_mepr_us":       blocks.conductance(current) * 1e6,
        "g_mepr_0_us":     blocks.conductance(0.0) * 1e6,
        "e_ota_nv":        at(spectra["ota"][1]) * 1e9,
        "e_ota_vin_nv":    at(spectra["ota_vin"][1]) * 1e9,
        "e_diff_nv":       at(spectra["diff"][1]) * 1e9,
        "e_servo_nv":      at(spectra["servo"][1]) * 1e9,
        "mepr_block_fa":   at(spectra["mepr"][1]) * 1e15,
        "swing_v":         swing,
        "vint_top":        top,
        "vint_bottom":     bottom,
    }
    return blocks, figures


def tia_noise(folder, current):
    """The TIA's noise deck at one DC current; input-referred density at 100 kHz in A/rtHz."""
    tia = (ROOT / "build/xschem/tia.spice").read_text()
    lines = [f"* eletia TIA noise at {current:g} A", ".include header.spice", ".include cells.spice",
             *subcircuit(tia, "tia")]
    for line in (ROOT / "benches/noise.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if words[1].endswith("tia.spice"):
                continue
            line = f".include {(ROOT / 'benches' / words[1]).resolve()}"
        if words[:1] == [".end"]:
            lines.append(f".param idc={current:g}")
        lines.append(line)
    deck = f"tia_noise_{current:g}.sp"
    run = Path(folder, f"tia_noise_{current:g}")
    run.mkdir(exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        target = run / name
        if not target.exists():
            target.symlink_to(Path(folder, name).resolve())
    Path(run, deck).write_text("\n".join(lines) + "\n")
    ngspice(run, deck)
    post.operating_point(run)
    path = run / "noise.data"
    table = read_columns(path)
    return measure.spot_noise(column(table, "frequency", path), column(table, "inoise", path), REFERENCE_HZ)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def characterise(folder, temperature, currents=(TEST_CURRENT,)):
    blocks, figures = block_runs(folder, temperature)
    terms = model.noise_terms(blocks)
    for name, values in terms.items():
        figures[f"term_{name}_fa"] = model.at(blocks, values, REFERENCE_HZ) * 1e15
    modelled = model.at(blocks, model.input_noise(blocks), REFERENCE_HZ)
    low, high = model.band(blocks)
    range_db = model.dynamic_range(blocks)
    figures |= {
        "zt_100k_model": model.at(blocks, np.abs(model.transimpedance(blocks)), REFERENCE_HZ) / 1e6,
        "f_low_model":   low / 1e3,
        "f_high_model":  high / 1e6,
        "noise_model":   modelled * 1e15,
        "dr_10k_db":     float(np.interp(np.log(10e3), np.log(blocks.frequency), range_db)),
        "dr_100k_db":    float(np.interp(np.log(100e3), np.log(blocks.frequency), range_db)),
        "dr_1m_db":      float(np.interp(np.log(1e6), np.log(blocks.frequency), range_db)),
    }
    transistors = {}
    for current in currents:
        transistors[current] = tia_noise(folder, current)
    figures["noise_tia"] = transistors[TEST_CURRENT] * 1e15
    figures["noise_error"] = 100 * abs(modelled - transistors[TEST_CURRENT]) / transistors[TEST_CURRENT]

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature": temperature,
        "figures": figures,
        "transistor_noise": {f"{current:g}": value for current, value in transistors.items()},
        "blocks": {name: _jsonable(getattr(blocks, name)) for name in blocks.__dataclass_fields__},
    }
    Path(folder, "model.json").write_text(json.dumps(record, indent=1))
    return figures


def _jsonable(value):
    if isinstance(value, np.ndarray):
        if np.iscomplexobj(value):
            return {"re": value.real.tolist(), "im": value.imag.tolist()}
        return value.tolist()
    return value


def load(path):
    """model.Blocks and the record written by a run."""
    record = json.loads(Path(path).read_text())
    fields = {}
    for name, value in record["blocks"].items():
        if isinstance(value, dict):
            value = np.array(value["re"]) + 1j * np.array(value["im"])
        elif isinstance(value, list):
            value = np.array(value)
        fields[name] = value
    return model.Blocks(**fields), record


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m eletia.characterise [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        if not folder or temperature is None:
            raise MeasureError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
        figures = characterise(folder, float(temperature))
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
