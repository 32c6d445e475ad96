# -----------------------------------------------------------------------------
# runs.py  Run decks of command benches, and working points
# -----------------------------------------------------------------------------
"""Decks that a command bench composes from the bench decks, and the runs.

A command bench works in its signoff folder, which holds the corner's
header.spice and cells.spice. Each deck it composes includes both, so every
run of one corner and sample holds the same netlist and draws the same
mismatch. A working point that the generated nodesets alone do not reach
is found by a sweep of the photocurrent from the dark, and the sweep's last
point then sets every node of the deck that follows.
"""

import math
import re
from pathlib import Path

from eletia import characterise
from eletia.measure import MeasureError

ROOT     = Path.cwd()
BENCHES  = ROOT / "benches"
NETLISTS = ROOT / "build/xschem"
NODESETS = ROOT / "build/nodesets"
SWEEP_POINTS = 20
SWEEP_ONLY   = ("v(v-sweep)", "i(i-sweep)", "v(level)")     # not in the deck that follows


# -----------------------------------------------------------------------------
# Simulator files
# -----------------------------------------------------------------------------

def read_raw(path, point=None):
    """{name: value} of an ASCII rawfile, as ngspice's write leaves it.

    An operating point has one point. A sweep needs point, its index (-1 for
    the last).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII rawfile") from None
    if point is None and points != 1:
        raise MeasureError(f"{path}: {points} points, one expected")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise MeasureError(f"{path}: bad variable line: {line.strip()}")
        names.append(words[1].lower())
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    index = 0 if point is None else range(points)[point]
    row = words[index * (count + 1):(index + 1) * (count + 1)]
    try:
        if int(row[0]) != index:
            raise ValueError
        numbers = [float(word) for word in row[1:]]
    except ValueError:
        raise MeasureError(f"{path}: bad values of point {index}") from None
    return dict(zip(names, numbers))


def warm_nodesets(values):
    """.nodeset lines for every circuit node of a working point; device-internal nodes are left out."""
    lines = [f".nodeset {name}={value:.9g}" for name, value in values.items() if name.startswith("v(") and "#" not in name]
    if not lines:
        raise MeasureError("working point without node voltages")
    return lines


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def subcircuit_names(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt ")]


def instance_of(lines, cell):
    """Name of the instance of cell in a subcircuit's lines."""
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1] == cell:
            return words[0].lower()
    raise MeasureError(f"no instance of {cell}")


class Chain:
    """The device under test as the decks include it, and the paths of its parts.

    The decks take the listed cells from the corner's cells.spice, and every
    other subcircuit of the top level from its netlist. For tia_dac the TIA
    and the DAC are instances inside it.
    """

    def __init__(self, folder, top="tia"):
        netlist = NETLISTS / f"{top}.spice"
        if not netlist.is_file():
            raise MeasureError(f"{netlist}: no such file")
        cells_path = Path(folder, "cells.spice")
        if not cells_path.is_file():
            raise MeasureError(f"{cells_path}: no such file")
        text, cells = netlist.read_text(), cells_path.read_text()
        listed = set(subcircuit_names(cells))
        self.top = top
        self.subcircuits = [characterise.subcircuit(text, name) for name in subcircuit_names(text) if name not in listed]
        self.tia_path, self.dac_path = "xdut", None
        if top == "tia_dac":
            tia_dac = characterise.subcircuit(text, "tia_dac")
            self.tia_path = f"xdut.{instance_of(tia_dac, 'tia')}"
            self.dac_path = f"xdut.{instance_of(tia_dac, 'tune_dac')}"

    def lines(self):
        return [line for lines in self.subcircuits for line in lines]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def corner_header(folder, vdd=None, temp=None):
    """The corner's header, with its supply or temperature set where given."""
    text = Path(folder, "header.spice").read_text()
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise MeasureError("header.spice: no single .param vdd line")
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise MeasureError("header.spice: no single .temp line")
    return text.splitlines()


def moved(deck, chain):
    """True where a deck written for the TIA alone runs on tia_dac."""
    return chain.top == "tia_dac" and ".include ../build/xschem/tia_dac.spice" not in (BENCHES / deck).read_text()


def compose(deck, chain, header, nodesets, params, drivers=None):
    """A run deck from a bench deck: the chain inline, and these nodesets and parameters.

    A deck written for the TIA alone, run on tia_dac, has its probes moved
    into the TIA inside tia_dac and its fixture swapped for that of the DAC,
    with the code held by code_static.inc or by the drivers given. The
    parameters come last, so they override the deck's own.
    """
    source = (BENCHES / deck).read_text().splitlines()
    inside = moved(deck, chain)
    lines = [f"* eletia {deck} on {chain.top}", *header, ".include cells.spice", *chain.lines()]
    for line in source[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = words[1]
            if target.startswith("../build/xschem/"):
                continue
            if target.startswith("../build/nodesets/"):
                lines += nodesets
                continue
            if target == "fixture.inc" and inside:
                target = "fixture_dac.inc"
            lines.append(f".include {(BENCHES / target).resolve()}")
            if target == "fixture_dac.inc" and inside:
                lines += drivers if drivers is not None else [f".include {(BENCHES / 'code_static.inc').resolve()}"]
            continue
        if words[:1] == [".end"] and params:
            lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()))
        if inside:
            line = re.sub(r"\bxdut\.", chain.tia_path + ".", line)
        lines.append(line)
    return lines


def generated(deck, chain, dark=False):
    """Generated nodesets of a deck, moved into tia_dac where it runs there; dark sets them for 0 A."""
    path = NODESETS / f"{Path(deck).stem}.inc"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if moved(deck, chain):
        lines = [re.sub(r"\bxdut\.", chain.tia_path + ".", line) for line in lines]
    if dark:
        lines = [re.sub(r"\bidc\b", "0", line) if line.startswith((".nodeset", "+")) else line for line in lines]
    return lines


def simulate(folder, name, lines, here=False):
    """Runs one deck in its own folder beside the corner's cells, or in the run folder itself; returns it."""
    run = Path(folder) if here else Path(folder, name)
    run.mkdir(exist_ok=True)
    target = run / "cells.spice"
    if not target.exists():
        target.symlink_to(Path(folder, "cells.spice").resolve())
    Path(run, f"{name}.sp").write_text("\n".join(lines) + "\n")
    characterise.ngspice(run, f"{name}.sp")
    return run


# -----------------------------------------------------------------------------
# Working points
# -----------------------------------------------------------------------------

def swept(folder, chain, name, current, header, params=None):
    """Every node at the end of a sweep of the photocurrent from 0 A to this current.

    The deck's parameters are set for the current (the tuning current of the
    2 uA range follows idc), while its nodesets are those of the dark, where
    the sweep starts.
    """
    deck = "sweep.sp"
    values = {"idc": current, "sweep_end": current, "sweep_step": current / SWEEP_POINTS, **(params or {})}
    deck_lines = compose(deck, chain, header, generated(deck, chain, dark=True), values)
    point = read_raw(simulate(folder, name, deck_lines) / "sweep.raw", point=-1)
    end = point.get("i(i-sweep)", point.get("v(v-sweep)"))
    if end is None or not math.isclose(end, current, rel_tol=1e-6):
        raise MeasureError(f"{name}: the sweep ended at {end} A, not {current:g} A")
    return {name: value for name, value in point.items() if name not in SWEEP_ONLY}
