"""Estimated area of the schematic blocks: device area from spice/ times a layout factor."""

import argparse
import ast
import operator
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "miyarc.toml"
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# placement, wiring, guard rings and spacing over bare device area, assumed rather than measured
LAYOUT_FACTOR = 2.0

# drawn blocks get their area from the layout, not from this estimate
DRAWN = ("vco_tune",)

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
PLATE = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|res_high_po|res_xhigh_po|res_generic_\w+)")
FIXED_WIDTH = re.compile(r"_(\d+)p(\d+)$")
PARASITIC = re.compile(r"^sky130_fd_pr__model__parasitic__")
CELL = re.compile(r"^sky130_fd_sc_hd__\w+$")
MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(ValueError):
    pass


def logical_lines(text, source="netlist"):
    """(line number, words) of each element or dot line, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("%s:%d: continuation with nothing before it" % (source, number))
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def number(text, where, names=None):
    """A plain number, or a braced expression of + - * / over the subckt's parameters."""
    names = names or {}
    text = text.strip()
    try:
        if text.startswith("{") and text.endswith("}"):
            value = _evaluate(ast.parse(text[1:-1], mode="eval").body, names)
        else:
            value = float(text)
    except (ValueError, SyntaxError, KeyError, ZeroDivisionError) as error:
        raise AreaError("%s: %r is not a number (%s)" % (where, text, error)) from None
    if not value >= 0 or value == float("inf"):
        raise AreaError("%s: %r is not a size" % (where, text))
    return value


def _evaluate(node, names):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in names:
            raise KeyError("unknown parameter %s" % node.id)
        return names[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, names), _evaluate(node.right, names))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.operand, names))
    raise ValueError("unsupported expression")


def parse(text, source="netlist"):
    """{subckt: (default parameters, [(model, parameters, where)])} of every .subckt."""
    cells = {}
    current = None
    for line_number, words in logical_lines(text, source):
        where = "%s:%d" % (source, line_number)
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise AreaError("%s: .subckt inside %s" % (where, current))
            if len(words) < 2:
                raise AreaError("%s: .subckt without a name" % where)
            current = words[1].lower()
            defaults, _ = split_words(words[2:], where)
            cells[current] = (defaults, [])
            continue
        if head == ".ends":
            if current is None:
                raise AreaError("%s: .ends outside a .subckt" % where)
            current = None
            continue
        if head.startswith("."):
            continue
        if current is None:
            raise AreaError("%s: element %s outside a .subckt" % (where, words[0]))
        if head[0] not in "xrcl":
            raise AreaError("%s: element %s of unknown kind" % (where, words[0]))

        params, positional = split_words(words[1:], where)
        if head[0] == "x":
            if len(positional) < 2:
                raise AreaError("%s: instance %s has no model" % (where, words[0]))
            model = positional[-1]
        else:
            kit = [word for word in positional if word.startswith("sky130_")]
            model = kit[0] if kit else None
        cells[current][1].append((model, params, where))
    if current is not None:
        raise AreaError("%s: .subckt %s has no .ends" % (source, current))
    return cells


def split_words(words, where):
    """Parameters and positional words of an element line."""
    params = {}
    positional = []
    for word in words:
        if word.lower() == "params:":
            continue
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise AreaError("%s: garbled parameter %r" % (where, word))
            params[key.lower()] = value
        else:
            positional.append(word.lower())
    return params, positional


def read_netlists(paths):
    cells = {}
    for path in paths:
        path = pathlib.Path(path)
        for name, elements in parse(path.read_text(), path.name).items():
            if name in cells:
                raise AreaError("%s: .subckt %s is defined twice" % (path.name, name))
            cells[name] = elements
    return cells


def cell_areas(path=None):
    """{cell: area in um2} of the standard cells, from the PDK's LEF."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise AreaError("PDK_ROOT is not set, so the standard cells' LEF can't be found")
        path = pathlib.Path(root) / LEF
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise AreaError("cannot read %s (%s)" % (path, error)) from None
    found = {}
    for name, body in MACRO.findall(text):
        size = SIZE.search(body)
        if size:
            found[name.lower()] = float(size.group(1)) * float(size.group(2))
    if not found:
        raise AreaError("%s holds no MACRO with a SIZE" % path)
    return found


def device_area(model, params, where, standard, names):
    """Area in um2 of one kit device or standard cell, and its device count."""
    def value(key, default=None):
        if key in params:
            return number(params[key], "%s %s" % (where, key), names)
        if default is None:
            raise AreaError("%s: %s has no %s" % (where, model, key))
        return default

    if model is None or PARASITIC.match(model):
        return 0.0, 0
    count = value("m", 1.0)
    if MOS.match(model):
        # w is the total width over every finger in the kit's models
        return count * (value("w") * value("l") + value("ad", 0.0) + value("as", 0.0)), count
    if PLATE.match(model):
        fixed = FIXED_WIDTH.search(model)
        width = float("%s.%s" % fixed.groups()) if fixed and "w" not in params else value("w")
        return count * width * value("l"), count
    if CELL.match(model):
        if model not in standard:
            raise AreaError("%s: no LEF size for %s" % (where, model))
        return count * standard[model], count
    raise AreaError("%s: no area known for %s" % (where, model))


def block_area(name, cells, standard, values=None, _path=()):
    """Device area in um2 of a subckt with everything below it, and its device count."""
    if name in _path:
        raise AreaError("subckt %s instantiates itself" % name)
    if name not in cells:
        raise AreaError("no .subckt %s" % name)
    defaults, elements = cells[name]
    names = {key: number(text, "%s parameter %s" % (name, key)) for key, text in defaults.items()}
    names.update(values or {})

    total = devices = 0.0
    for model, params, where in elements:
        if model in cells:
            given = {key: number(text, "%s %s" % (where, key), names)
                     for key, text in params.items()}
            count = given.pop("m", 1.0)
            area, inside = block_area(model, cells, standard, given, _path + (name,))
            total += count * area
            devices += count * inside
        else:
            area, count = device_area(model, params, where, standard, names)
            total += area
            devices += count
    return total, int(round(devices))


def library_cells(config=CONFIG):
    with open(config, "rb") as handle:
        return [name.lower() for name in tomllib.load(handle)["library"]["cells"]]


def note(name, cells):
    """Why a block with no device area has none."""
    models = [model for model, _, _ in cells[name][1]]
    if models and all(model is None for model in models):
        return "ideal elements only (no footprint given), not counted"
    if models and all(model and PARASITIC.match(model) for model in models):
        return "junctions of a drawn block, counted there"
    return ""


def estimate(names, cells, standard, factor=LAYOUT_FACTOR, drawn=DRAWN):
    """Rows of (block, devices, device area, estimate) for the blocks not drawn, and the total."""
    rows = []
    for name in names:
        if name in drawn:
            continue
        area, devices = block_area(name, cells, standard)
        rows.append((name, devices, area, area * factor))
    return rows, sum(row[3] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--factor", type=float, default=LAYOUT_FACTOR)
    args = parser.parse_args(argv)

    cells = read_netlists(sorted((ROOT / "spice").glob("*.spice")))
    standard = cell_areas()
    names = library_cells()
    rows, total = estimate(names, cells, standard, args.factor)

    print("estimate: device area from spice/*.spice times a layout factor of %g" % args.factor)
    print("%-12s %8s %14s %14s" % ("block", "devices", "device um2", "estimate um2"))
    for name, devices, area, scaled in rows:
        line = "%-12s %8d %14.0f %14.0f  %s" % (name, devices, area, scaled, note(name, cells))
        print(line.rstrip())
    print("%-12s %8s %14.0f %14.0f" % ("total", "", sum(row[2] for row in rows), total))
    for name in DRAWN:
        if name in names:
            area, devices = block_area(name, cells, standard)
            print("%s is drawn and not in the total: %d devices, %.0f um2 of device area"
                  % (name, devices, area))


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        print("area estimate failed: %s" % error, file=sys.stderr)
        sys.exit(1)
