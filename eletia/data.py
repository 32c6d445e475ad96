# -----------------------------------------------------------------------------
# data.py  Reader for ngspice wrdata files
# -----------------------------------------------------------------------------
"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from eletia.measure import MeasureError


def read_columns(path, rows=2):
    """{column name: array} of a wrdata file with at least this many rows. Names are lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise MeasureError(f"{path}: fewer than {rows} rows of data")
    names = [name.lower() for name in lines[0]]
    table = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, the header {len(names)}")
        try:
            table.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}: line {number}: {error}") from None
    table = np.array(table)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name, path=""):
    if name not in table:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]
