# -----------------------------------------------------------------------------
# nodesets.py  Nodesets of a bench deck from its netlists
# -----------------------------------------------------------------------------
"""Writes the .nodeset lines of one bench deck.

Usage: python3 -m eletia.nodesets DECK OUTPUT --netlists DIR [--drawn CELL.mag ...]

The deck's instances are expanded through the subcircuits of every netlist in
DIR, each net takes its value from the tables below, and only nets that both
the schematic and the drawn layout of a cell name alike are written. A net
that the deck sets itself keeps the deck's value and is not written again,
even where the value is an expression in names that the tables lack. A
table entry for a net or cell that the netlists lack, or a value that can't
be worked out, ends the script with exit status 1 and writes nothing.
"""

import argparse
import ast
import re
import sys
from pathlib import Path

# -----------------------------------------------------------------------------
# Working point
# -----------------------------------------------------------------------------
# Values are expressions in the names below, the deck parameters vdd and idc,
# numbers and the cell's own nets. A net takes the value of the highest
# instance that sets it. Every entry must name a net of its cell, so that a
# renamed net stops the build instead of leaving a stale value.
REFERENCE = {
    "VIN":   "1.25",              # 1.34 at slow, 1.27 at slow_hot, 1.15 at fast
    "VMID":  "VIN + 0.2",
    "CHORD": "0.5e6 * idc",       # MEPR chord, 0.46 to 0.58 V at 1 uA
    "NBIAS": "0.92",              # 0.85 to 0.99
    "GATE":  "0.65",              # pseudo-resistor gate below its upper node, 0.5 to 0.76
}

BLOCKS = {
    "bias":         {"vin": "VIN", "vmid": "VMID", "nbias_ota": "NBIAS", "nbias_diff": "NBIAS",
                     "nbias_servo": "NBIAS", "pgate": "vdd - 1.1"},
    "ota_int":      {"inn": "inp"},
    "diff_amp":     {"in": "VMID", "ref": "VMID"},
    "mepr":         {"a": "VIN", "b": "a + CHORD"},
    "mepr_element": {"g": "hi - GATE", "d": "hi", "e": "0"},
    "tune_dac":     {"nbias": "0.8", "pg": "vdd - 0.95", "ref": "vdd - 0.95", "itune": "0.5",
                     "ns1": "0.095", "ns2": "0.053", "ns3": "0.023"},
}

# chain nodes spread evenly from one end to the other: ends, element cell, its ends
CHAINS = {
    "mepr": ("a", "b", "mepr_element", "lo", "hi"),
}

# -----------------------------------------------------------------------------
# Servo filter
# -----------------------------------------------------------------------------
SERVO = {
    "servo_filter":     {"in": "VMID", "ref": "VMID", "out": "VIN + CHORD"},
    "servo_network":    dict({"n1": "VMID", "u": "VMID", "x": "VMID"},
                             **{f"t{k}": "VMID" for k in range(1, 9)},
                             **{f"s{k}": "VMID" for k in range(1, 8)},
                             **{f"a{k}": "VMID" for k in range(1, 8)}),
    "servo_ra_element": {"g": "tap - GATE"},
    "servo_ota":        {"tail": "VMID + 0.9", "mirror": "0.7", "o1": "VIN + CHORD - 0.75", "pb": "vdd - 1.0"},
    "servo_slew":       {"tail": "vin + 0.75", "nref": "vdd - 0.8", "nk": "0.6", "da": "0.05", "db": "0.05",
                         "pf": "vdd"},
    "servo_clamp":      {"cs": "vdd - 0.4", "cg": "vdd - 1.2"},
}

RULES      = BLOCKS | SERVO
PARAMETERS = ("vdd", "idc")
PER_LINE   = 4


class NodesetError(ValueError):
    """The tables and the netlists do not agree."""


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------
# A value is linear in the deck parameters: {"": constant, "vdd": factor, "idc": factor}.

def _add(first, second, sign=1.0):
    total = dict(first)
    for key, factor in second.items():
        total[key] = total.get(key, 0.0) + sign * factor
    return total


def _scale(value, factor):
    return {key: factor * part for key, part in value.items()}


def _constant(value):
    if any(factor for key, factor in value.items() if key):
        return None
    return value.get("", 0.0)


def evaluate(text, names):
    """Linear value of an expression; names maps a name to its value or to None while unknown."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return {"": float(node.value)}
        if isinstance(node, ast.Name):
            if node.id in PARAMETERS:
                return {node.id: 1.0}
            if node.id not in names:
                raise NodesetError(f"'{text}': unknown name {node.id}")
            if names[node.id] is None:
                raise LookupError(node.id)
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return _scale(walk(node.operand), -1.0 if isinstance(node.op, ast.USub) else 1.0)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
            return _add(walk(node.left), walk(node.right), 1.0 if isinstance(node.op, ast.Add) else -1.0)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Div):
                if _constant(right) in (None, 0.0):
                    raise NodesetError(f"'{text}': divides by a parameter or by zero")
                return _scale(left, 1.0 / _constant(right))
            if _constant(left) is not None:
                return _scale(right, _constant(left))
            if _constant(right) is not None:
                return _scale(left, _constant(right))
            raise NodesetError(f"'{text}': product of two parameters")
        raise NodesetError(f"'{text}': not a sum of scaled names and numbers")

    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise NodesetError(f"'{text}': not an expression") from None
    return walk(tree)


def reference():
    values = {}
    for name, text in REFERENCE.items():
        values[name] = evaluate(text, values)
    return values


def _number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") or "0"


def constant(name):
    """One entry of the working point table as a number."""
    value = _constant(reference()[name])
    if value is None:
        raise NodesetError(f"{name} depends on a deck parameter")
    return value


def spice_value(value):
    """Plain number where the value is constant, else a brace expression in vdd and idc."""
    constant = _constant(value)
    if constant is not None:
        return _number(constant)
    terms = []
    if value.get("vdd"):
        terms.append("vdd" if value["vdd"] == 1.0 else f"{value['vdd']:.6g}*vdd")
    if value.get(""):
        terms.append(_number(value[""]))
    if value.get("idc"):
        terms.append(f"{value['idc'] * 1e-6:.6g}*idc/1u")
    return "{" + " + ".join(terms).replace("+ -", "- ") + "}"


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []      # (name, nodes, cell)
        self.nets = set(ports)

    @property
    def inner(self):
        return self.nets - set(self.ports)


NODE_COUNT = {kind: count for kinds, count in (("rclvibdfh", 2), ("jqz", 3), ("egmt", 4)) for kind in kinds}


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _words(line):
    """Words of an element line, without name=value settings and their pieces."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}", "", line)
    return [word for word in line.split() if "=" not in word]


def element_nodes(line):
    """Nodes and the subcircuit (or None) of one element line."""
    words = _words(line)
    kind = words[0][0]
    if kind == "x":
        return words[1:-1], words[-1]
    return words[1:1 + NODE_COUNT.get(kind, 0)], None


def read_cells(text, cells=None):
    """Subcircuits of a netlist by name, added to cells; the first definition of a name is kept."""
    cells = {} if cells is None else cells
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = Cell(words[1], [word for word in words[2:] if "=" not in word])
        elif words[0] == ".ends":
            if current is not None and current.name not in cells:
                cells[current.name] = current
            current = None
        elif current is not None and not words[0].startswith("."):
            nodes, cell = element_nodes(line)
            current.nets.update(nodes)
            if cell is not None:
                current.instances.append((words[0], nodes, cell))
    return cells


def layout_nets(path):
    """Net names of the flat extraction of a Magic cell: its own labels, and each subcell's as ID_label."""
    def labels(mag):
        if not mag.is_file():
            raise NodesetError(f"{mag}: no such layout")
        names, uses, section = set(), [], ""
        for line in mag.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "<<":
                section = words[1]
            elif words[0] == "use" and len(words) >= 3:
                uses.append((words[1], words[2]))
            elif section == "labels" and words[0] in ("rlabel", "flabel", "label"):
                names.add(words[-1].lower())
        return names, uses

    path = Path(path)
    own, uses = labels(path)
    inner = set()
    for cell, identifier in uses:
        subcell = path.with_name(cell + ".mag")
        if subcell.is_file():
            inner |= {f"{identifier.lower()}_{name}" for name in labels(subcell)[0]}
    return own, inner


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

class Deck:
    def __init__(self, path, skip=()):
        self.instances = []      # (name, nodes, cell)
        self.parameters = set()
        self.own = {}            # net: value text of the deck's own nodesets
        self._read(Path(path), {Path(item).resolve() for item in skip})

    def _read(self, path, skip):
        if not path.is_file():
            raise NodesetError(f"{path}: no such file")
        inside = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0] in (".control", ".subckt"):
                inside = words[0]
            elif words[0] in (".endc", ".ends"):
                inside = None
            elif inside:
                continue
            elif words[0] == ".include":
                target = (path.parent / words[1].strip("\"'")).resolve()
                if target not in skip:
                    self._read(target, skip)
            elif words[0] in (".param", ".csparam"):
                self.parameters |= {name for name in re.findall(r"(\w+)\s*=", line[len(words[0]):])}
            elif words[0] == ".nodeset":
                for net, value in re.findall(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\{[^}]*\}|\S+)", line):
                    self.own[net] = value
            elif words[0][0] == "x":
                nodes, cell = element_nodes(line)
                self.instances.append((words[0], nodes, cell))


class Scope:
    """One placed instance: its path, cell, nets by local name, and its depth below the deck."""

    def __init__(self, path, cell, nets, depth):
        self.path, self.cell, self.nets, self.depth = path, cell, nets, depth


def expand(deck, cells):
    """Scopes of every instance below the deck, parents first, and the owning scope of each inner net."""
    scopes, owners, queue = [], {}, []
    for name, nodes, cell in deck.instances:
        if cell in cells:
            queue.append((name, nodes, cell, None))
    while queue:
        name, nodes, cell, parent = queue.pop(0)
        definition = cells[cell]
        if len(nodes) != len(definition.ports):
            raise NodesetError(f"{name}: {len(nodes)} nodes for the {len(definition.ports)} ports of {cell}")
        path = name if parent is None else f"{parent.path}.{name}"
        outer = (lambda node: node) if parent is None else parent.nets.__getitem__
        nets = {port: outer(node) for port, node in zip(definition.ports, nodes)}
        nets |= {net: f"{path}.{net}" for net in definition.inner}
        scope = Scope(path, cell, nets, 0 if parent is None else parent.depth + 1)
        scopes.append(scope)
        owners |= {f"{path}.{net}": scope for net in definition.inner}
        for child, child_nodes, child_cell in definition.instances:
            if child_cell in cells:
                queue.append((child, child_nodes, child_cell, scope))
    return scopes, owners


# -----------------------------------------------------------------------------
# Nodesets
# -----------------------------------------------------------------------------

def check_tables(cells):
    """Every table entry names a cell and a net that the netlists hold."""
    for cell, rules in RULES.items():
        if cell not in cells:
            raise NodesetError(f"table entry for cell {cell}, which no netlist defines")
        missing = sorted(set(rules) - cells[cell].nets)
        if missing:
            raise NodesetError(f"table entry for {cell} net {', '.join(missing)}, which {cell} lacks")
    for cell, (low, high, element, lower, upper) in CHAINS.items():
        if cell in cells and not {low, high} <= set(cells[cell].ports):
            raise NodesetError(f"chain of {cell}: {low} and {high} are not both ports")


def chain(scope, cells):
    """Inner nets of a chain cell with their fraction of the way from its low end to its high end."""
    low, high, element, lower, upper = CHAINS[scope.cell]
    definition = cells[scope.cell]
    steps = {}
    for name, nodes, cell in definition.instances:
        if cell == element:
            ports = dict(zip(cells[element].ports, nodes))
            steps[ports[lower]] = ports[upper]
    path, net = [], low
    while net != high:
        if net not in steps or len(path) > len(steps):
            raise NodesetError(f"{scope.path}: no chain of {element} from {low} to {high}")
        net = steps[net]
        path.append(net)
    return {net: (index + 1) / len(path) for index, net in enumerate(path[:-1])}


def working_point(deck, cells):
    """Value of every net that a table, a chain or the deck itself sets; scopes and owners for the filter."""
    scopes, owners = expand(deck, cells)
    constants = reference()
    values = {}
    for net, text in deck.own.items():
        try:
            values[net] = evaluate(text.strip("{}"), {})
        except NodesetError:
            values[net] = None      # the deck's own expression, in names this script does not know

    def local(scope):
        names = dict(constants)
        for net, flat in scope.nets.items():
            if net not in constants:
                names[net] = values.get(flat)
        return names

    pending = []
    for scope in scopes:
        pending += [(scope, net, text) for net, text in RULES.get(scope.cell, {}).items()]
        if scope.cell in CHAINS:
            pending.append((scope, None, None))
    for depth in sorted({scope.depth for scope in scopes}):
        level = [item for item in pending if item[0].depth == depth]
        while level:
            waiting = []
            for scope, net, text in level:
                try:
                    if net is None:
                        low, high = CHAINS[scope.cell][:2]
                        ends = [evaluate(end, local(scope)) for end in (low, high)]
                        for inner, fraction in chain(scope, cells).items():
                            values.setdefault(scope.nets[inner], _add(ends[0], _scale(_add(ends[1], ends[0], -1.0), fraction)))
                    elif scope.nets[net] not in values and scope.nets[net] != "0":
                        values[scope.nets[net]] = evaluate(text, local(scope))
                except LookupError:
                    waiting.append((scope, net, text))
            if len(waiting) == len(level):
                scope, net, text = waiting[0]
                raise NodesetError(f"{scope.path}: {net or 'chain'} = {text or CHAINS[scope.cell][:2]} needs a net with no value")
            level = waiting
    values = {net: value for net, value in values.items() if net not in deck.own and net != "0"}
    return values, scopes, owners


def shared(values, scopes, owners, layouts):
    """The nets whose names hold in the schematic and in the drawn layouts alike.

    A drawn cell keeps its labelled nets. Nets inside its subcells are kept
    only where the deck places the drawn cell itself, because signoff maps the
    schematic names onto the flat extraction (x1.n onto x1_n) only there.
    """
    drawn = {scope.path: scope for scope in scopes if scope.cell in layouts}
    kept = {}
    for net, value in values.items():
        owner = owners.get(net)
        cell = None
        for path, scope in drawn.items():
            if owner is not None and (owner.path == path or owner.path.startswith(path + ".")):
                cell = scope
                break
        if cell is None:
            kept[net] = value
            continue
        own, inner = layouts[cell.cell]
        relative = net[len(cell.path) + 1:]
        if "." not in relative:
            if relative in own:
                kept[net] = value
        elif cell.depth == 0 and relative.replace(".", "_") in inner:
            kept[net] = value
    return kept


def nodeset_lines(values, order):
    """.nodeset lines, one group for each scope in order, with continuation lines."""
    groups = {}
    for net in values:
        prefix = net.rsplit(".", 1)[0] if "." in net else ""
        groups.setdefault(prefix, []).append(net)
    lines = []
    for prefix in sorted(groups, key=lambda name: (order.get(name, -1), name)):
        settings = [f"v({net})={spice_value(values[net])}" for net in groups[prefix]]
        chunks = [settings[index:index + PER_LINE] for index in range(0, len(settings), PER_LINE)]
        lines.append(".nodeset " + " ".join(chunks[0]))
        lines += ["+ " + " ".join(chunk) for chunk in chunks[1:]]
    return lines


def generate(deck_path, output, netlists, drawn):
    cells = {}
    for path in sorted(Path(netlists).glob("*.spice")):
        read_cells(path.read_text(), cells)
    if not cells:
        raise NodesetError(f"{netlists}: no netlist")
    check_tables(cells)
    layouts = {}
    for path in drawn:
        layouts[Path(path).stem] = layout_nets(path)
    deck = Deck(deck_path, skip=[output])
    values, scopes, owners = working_point(deck, cells)
    if any(value.get("idc") for value in values.values()) and "idc" not in deck.parameters:
        raise NodesetError(f"{deck_path}: values depend on idc, which the deck does not define")
    kept = shared(values, scopes, owners, layouts)
    order = {scope.path: index for index, scope in enumerate(scopes)}
    name = Path(output).name
    sources = ", ".join([str(netlists)] + [str(path) for path in drawn])
    rule = "* " + "-" * 77
    header = [rule, f"* {name}  Nodesets of {deck_path}", rule,
              f"* Generated by eletia/nodesets.py from {sources}.",
              "* Nets that the schematic and the drawn layout name differently are left out."]
    return header + nodeset_lines(kept, order)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m eletia.nodesets", description="Nodesets of a bench deck")
    parser.add_argument("deck")
    parser.add_argument("output")
    parser.add_argument("--netlists", required=True, help="folder of the schematic netlists")
    parser.add_argument("--drawn", action="append", default=[], help="Magic layout of a cell simulated as extracted")
    arguments = parser.parse_args(argv[1:])
    try:
        lines = generate(arguments.deck, arguments.output, arguments.netlists, arguments.drawn)
    except (NodesetError, OSError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
