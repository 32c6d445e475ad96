# -----------------------------------------------------------------------------
# datasheet.py  Datasheet tables from a sign-off run
# -----------------------------------------------------------------------------
"""Writes the datasheet's generated tables as reStructuredText.

Usage: python3 -m eletia.datasheet VALUES_CSV MODEL_RUN RUN_NAME OUT

Writes OUT_characteristics.rst, OUT_noise.rst and OUT_parameters.rst, and
the characteristics as a Markdown table in build/datasheet_summary.md for the
README. VALUES_CSV is spec/values.csv of a signoff run of signoff/eletia.toml, and
MODEL_RUN the folder that holds its model runs (model/CORNER/model.json).
RUN_NAME names the run in the tables' captions. A row of the configuration
that the run left without a value is printed as such, never dropped.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from eletia import characterise
from eletia.measure import MeasureError

CORNERS = ["tt", "slow", "slow_hot", "fast"]
SOURCE  = "schematic, MEPR extracted"
SOURCES = {"dac": "schematic, MEPR tuning input as 16 diodes"}     # by bench
TERMS   = [
    ("mepr_shot",    "MEPR shot noise, 2qI/N"),
    ("mepr_thermal", "MEPR thermal noise, 4kT G"),
    ("ota",          "Integrator OTA and vin, on Cp + Ci"),
    ("rd",           "Rd with Cf"),
    ("diff",         "Differentiator opamp and vmid"),
    ("servo",        "Servo output through the MEPR"),
    ("rs",           "Rs in series with Cd"),
]


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def rows(config="signoff/eletia.toml"):
    """Every [[spec]] row of the configuration and its includes, in file order."""
    found = []
    path = Path(config)
    data = tomllib.loads(path.read_text())
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += rows(include)
    for row in data.get("spec", []):
        found.append(row)
    return found


def values(path):
    """{row: [(where, value)]} of a values.csv."""
    table = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        for record in reader:
            try:
                table[record["row"]].append((record["where"], float(record["value"])))
            except ValueError:
                raise MeasureError(f"{path}: row {record['row']} at {record['where']}: {record['value']!r} is not a number") from None
    if not table:
        raise MeasureError(f"{path}: no values")
    return table


def from_runs(spec_folder, row):
    """[(where, value)] of a row's figure from the post output of its runs.

    signoff leaves a row out of values.csv when one of its runs gave no
    value, so the figures of the other runs are read from their post.log.
    Rows with conditions (at) are not read this way.
    """
    if row.get("at") or "." not in row.get("figure", ""):
        return []
    bench, figure = row["figure"].split(".", 1)
    found = []
    for folder in sorted(Path(spec_folder, bench).glob("*")):
        log = folder / "post.log" if (folder / "post.log").is_file() else folder / "command.log"
        corner = next((name for name in sorted(CORNERS, key=len, reverse=True) if folder.name.startswith(name)), None)
        if corner is None or not log.is_file():
            continue
        rest = folder.name[len(corner):]
        if rest and not rest.startswith("_sample_"):
            continue
        if corner not in row.get("corners", CORNERS) or bool(rest) != bool(row.get("samples")):
            continue
        for line in log.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == figure and words[1] == "=":
                where = corner + (f" sample {rest[len('_sample_'):]}" if rest else "")
                found.append((where, float(words[2])))
    return found


def pending(path="signoff/pending"):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def _number(value):
    """Three significant digits, kept as such (1.00, not 1), whole numbers from 1000."""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def _limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def _within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def _table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


def _markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return out + ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]


def characteristics(spec_rows, table, open_keys, markdown=False, spec_folder=None):
    """Min, typical and max over the corners of every row, with its limit and state."""
    lines = []
    for row in spec_rows:
        name = row["name"]
        found = table.get(name, [])
        read = False
        if not found and spec_folder is not None:
            found = from_runs(spec_folder, row)
            read = bool(found)
        samples = [value for where, value in found if "sample" in where]
        nominal = [(where, value) for where, value in found if "sample" not in where]
        typical = [value for where, value in nominal if where.split()[0] == "tt"]
        if row.get("samples"):
            conditions = f"{row['samples']} samples at {', '.join(row.get('corners', ['tt']))}"
            spread = samples
        else:
            conditions = ", ".join(row.get("corners", CORNERS))
            spread = [value for _, value in nominal]
        expected = row["samples"] if row.get("samples") else len(row.get("corners", CORNERS))
        reached = len(samples) if row.get("samples") else len({where.split()[0] for where, _ in nominal})
        if not found:
            state = "no value"
        elif any(not _within(row, value) for value in spread):
            state = "missed"
        elif reached < expected:
            state = "no value in a run" if row.get("samples") else "no value at a corner"
        else:
            state = "met"
        if row.get("stretch"):
            state += ", stretch"
        if f"eletia:spec:{name}" in open_keys:
            state += ", pending"
        if not found:
            lines.append([name, conditions, "", "", "", _limit(row), row.get("unit", ""), state])
            continue
        source = SOURCES.get(row.get("figure", "").split(".")[0], SOURCE)
        source = "model against " + source if name.startswith("model") else source
        if read:
            source += ", from the runs' post output"
        lines.append([
            name, conditions, _number(min(spread)),
            " / ".join(_number(value) for value in typical) if typical and not samples else "",
            _number(max(spread)), _limit(row), row.get("unit", ""), f"{state} ({source})",
        ])
    header = ["Row", "Corners", "Min", "Typ (tt)", "Max", "Limit", "Unit", "State (source)"]
    return _markdown(header, lines) if markdown else _table(header, lines)


def noise_breakdown(model_folder):
    """Input noise at 100 kHz with 1 uA by source at each corner, from the model runs."""
    runs = {corner: characterise.load(Path(model_folder, corner, "model.json")) for corner in CORNERS}
    lines = []
    for term, label in TERMS:
        lines.append([label, *(f"{record['figures'][f'term_{term}_fa']:.0f}" for _, record in runs.values())])
    lines.append(["Model total", *(f"{record['figures']['noise_model']:.0f}" for _, record in runs.values())])
    lines.append(["Transistors, .noise", *(f"{record['figures']['noise_tia']:.0f}" for _, record in runs.values())])
    lines.append(["Model error (%)", *(f"{record['figures']['noise_error']:.1f}" for _, record in runs.values())])
    return _table(["Source (fA/rtHz)", *CORNERS], lines)


def model_parameters(model_folder):
    """The block figures that set the model, at each corner."""
    names = [
        ("ci_pf",        "Ci (pF)"),
        ("cp_pf",        "Cp at 100 kHz (pF)"),
        ("c_ota_pf",     "OTA input capacitance (pF)"),
        ("g_mepr_us",    "MEPR conductance at 1 uA (uS)"),
        ("g_mepr_0_us",  "MEPR conductance at 0 uA (uS)"),
        ("e_ota_vin_nv", "OTA with vin (nV/rtHz)"),
        ("e_diff_nv",    "Differentiator opamp with vmid (nV/rtHz)"),
        ("e_servo_nv",   "Servo output (nV/rtHz)"),
        ("swing_v",      "Integrator swing about vmid (V)"),
        ("zt_100k_model", "Zt at 100 kHz (MOhm)"),
        ("f_low_model",  "Lower cutoff (kHz)"),
        ("f_high_model", "Upper cutoff (MHz)"),
        ("dr_100k_db",   "Dynamic range at 100 kHz (dB)"),
    ]
    runs = {corner: characterise.load(Path(model_folder, corner, "model.json"))[1] for corner in CORNERS}
    lines = [[label, *(f"{runs[corner]['figures'][name]:.3g}" for corner in CORNERS)] for name, label in names]
    return _table(["Figure", *CORNERS], lines)


def main(argv):
    if len(argv) != 5:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    values_path, model_folder, run_name, out = argv[1:]
    try:
        table = values(values_path)
        sections = {
            "characteristics": characteristics(rows(), table, pending(), spec_folder=Path(values_path).parent),
            "noise": noise_breakdown(model_folder),
            "parameters": model_parameters(model_folder),
        }
        for name, lines in sections.items():
            Path(f"{out}_{name}.rst").write_text(
                f".. Generated by eletia/datasheet.py from {run_name}; do not edit.\n\n" + "\n".join(lines) + "\n")
        summary = Path("build", "datasheet_summary.md")
        summary.parent.mkdir(exist_ok=True)
        summary.write_text("\n".join(characteristics(rows(), table, pending(), markdown=True, spec_folder=Path(values_path).parent)) + "\n")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
