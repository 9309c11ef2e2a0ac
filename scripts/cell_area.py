#!/usr/bin/env python3
import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
SHOWN = ["bias_ref", "vddl_detector", "iso_clamp", "shifter_slice", "shifter_array"]
REFERENCE = "shifter_array"
REFERENCE_AREA = 1266.6         # um2, drawn array with its end columns (signoff run signoff/shifter_array.toml)

# LAYOUT RULES (um), as the kit's nmos, pmos, cmim, rppd and rhigh PCells apply them
GAT_C = 0.18                    # gate poly end cap past Activ (Gat.c)
GAT_D = 0.07                    # gate poly to Activ (Gat.d)
CNT_A = 0.16                    # contact size (Cnt.a)
CNT_C = 0.07                    # Activ around a contact (Cnt.c)
CNT_D = 0.07                    # poly around a contact (Cnt.d)
CNT_F = 0.11                    # contact on Activ to gate poly (Cnt.f)
SAL_E = 0.20                    # salicide block to contact (Sal.e)
MIM_C = 0.60                    # Metal5 bottom plate around MIM (MIM.c)
NARROW_MOS = 2 * CNT_C + CNT_A  # below this width the PCell moves its contacts away from the gate
RESISTOR_HEAD = SAL_E + CNT_A + CNT_D
TOLERANCE = 1e-9

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR = "cap_cmim"
RESISTORS = ("rppd", "rhigh")
LEAVES = MOS + (CAPACITOR,) + RESISTORS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?(meg|[fpnumkgt])?", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    instances: list = field(default_factory=list)


# VALUES
def number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read '{text}' as a number")
    value = float(match.group(1) + (match.group(2) or ""))
    return value * SUFFIXES.get((match.group(3) or "").lower(), 1.0)


def evaluate(node, scope, where):
    if isinstance(node, ast.Expression):
        return evaluate(node.body, scope, where)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in scope:
            raise NetlistError(f"{where}: no parameter '{node.id}'")
        return scope[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left, scope, where), evaluate(node.right, scope, where))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.operand, scope, where))
    raise NetlistError(f"{where}: cannot evaluate '{ast.unparse(node)}'")


def value(text, scope, where):
    """A parameter value: a number with an optional SPICE suffix, or an expression in braces."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text, where)
    expression = text[1:-1]
    # Suffixed numbers are turned into plain ones first, and names are left for the scope.
    expression = re.sub(r"(?<![A-Za-z_0-9.])" + NUMBER.pattern + r"(?![A-Za-z_0-9])",
                        lambda match: repr(number(match.group(0), where)), expression, flags=re.IGNORECASE)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise NetlistError(f"{where}: cannot read '{text}'") from error
    try:
        return float(evaluate(tree, scope, where))
    except (ArithmeticError, TypeError) as error:
        raise NetlistError(f"{where}: cannot evaluate '{text}': {error}") from error


# READING
def logical_lines(path):
    """(line number, text) with comments removed and continuation lines joined."""
    try:
        raw = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    lines = []
    for line_number, text in enumerate(raw, start=1):
        text = re.split(r"\s\$\s|\s\$$|;", text, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((line_number, stripped))
    return lines


def split_params(tokens):
    words, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            params[key.lower()] = text
        elif params:
            raise NetlistError(f"'{token}' follows the parameters")
        else:
            words.append(token)
    return words, params


def read_netlist(path, library=None, reading=None):
    """Every subcircuit in a file and the files it includes, by lower-case name."""
    library = {} if library is None else library
    reading = set() if reading is None else reading
    path = Path(path).resolve()
    if path in reading:
        raise NetlistError(f"{path} includes itself")
    reading.add(path)
    current = None
    for line_number, text in logical_lines(path):
        where = f"{path.name} line {line_number}"
        text = re.sub(r"\s*=\s*", "=", text)
        tokens = text.split()
        keyword = tokens[0].lower()
        try:
            if keyword == ".include":
                if len(tokens) != 2:
                    raise NetlistError("an include names one file")
                read_netlist(path.parent / tokens[1].strip("'\""), library, reading)
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {tokens[1]} inside {current.name}")
                words, params = split_params(tokens[1:])
                if not words:
                    raise NetlistError("a subcircuit without a name")
                defaults = {key: value(entry, {}, where) for key, entry in params.items()}
                current = Subcircuit(words[0].lower(), [port.lower() for port in words[1:]], defaults)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                library[current.name] = current
                current = None
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                raise NetlistError(f"{tokens[0]} is not read")
            elif current is None:
                raise NetlistError(f"{tokens[0]} outside a subcircuit")
            elif keyword.startswith("x"):
                words, params = split_params(tokens[1:])
                if not words:
                    raise NetlistError(f"{tokens[0]} has no model")
                current.instances.append(Instance(tokens[0].lower(), words[:-1], words[-1].lower(), params, where))
            elif keyword.startswith("c"):
                pass            # estimated wire loads, not drawn
            else:
                raise NetlistError(f"{tokens[0]} is not a device of the kit")
        except NetlistError as error:
            if str(error).startswith(where):
                raise
            raise NetlistError(f"{where}: {error}") from error
    if current is not None:
        raise NetlistError(f"{path.name}: subcircuit {current.name} has no .ends")
    reading.discard(path)
    return library


# AREA RULES
def mos_area(width, length):
    gap = CNT_F if width >= NARROW_MOS - TOLERANCE else CNT_C + GAT_D
    return (width + 2 * GAT_C) * (length + 2 * (CNT_C + CNT_A + gap))


def capacitor_area(width, length):
    return (width + 2 * MIM_C) * (length + 2 * MIM_C)


def resistor_area(width, length):
    return width * (length + 2 * RESISTOR_HEAD)


def leaf_area(instance, scope):
    sizes = {}
    for key in ("w", "l"):
        if key not in instance.params:
            raise NetlistError(f"{instance.where}: {instance.name} has no {key}=")
        sizes[key] = value(instance.params[key], scope, instance.where) * 1e6
        if sizes[key] <= 0:
            raise NetlistError(f"{instance.where}: {instance.name} has {key} = {sizes[key]:g} um")
    for key in ("m", "ng", "b"):
        if key in instance.params and value(instance.params[key], scope, instance.where) != (0 if key == "b" else 1):
            raise NetlistError(f"{instance.where}: {instance.name} sets {key}=, which is not counted")
    if instance.model in MOS:
        return mos_area(sizes["w"], sizes["l"])
    if instance.model == CAPACITOR:
        return capacitor_area(sizes["w"], sizes["l"])
    return resistor_area(sizes["w"], sizes["l"])


def devices(library, name, scope=None, depth=0):
    """(instance name, model, area in um2) of every kit device under a subcircuit."""
    if depth > 20:
        raise NetlistError(f"subcircuit {name} is nested too deeply")
    cell = library[name]
    scope = dict(cell.defaults) if scope is None else scope
    found = []
    for instance in cell.instances:
        if instance.model in LEAVES:
            found.append((instance.name, instance.model, leaf_area(instance, scope)))
            continue
        if instance.model not in library:
            raise NetlistError(f"{instance.where}: {instance.name} uses '{instance.model}', "
                               "neither a kit device nor a subcircuit")
        child = library[instance.model]
        if len(instance.nodes) != len(child.ports):
            raise NetlistError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                               f"{child.name} has {len(child.ports)} ports")
        inner = dict(child.defaults)
        for key, text in instance.params.items():
            if key not in child.defaults:
                raise NetlistError(f"{instance.where}: {child.name} has no parameter '{key}'")
            inner[key] = value(text, scope, instance.where)
        found += [(f"{instance.name}.{leaf}", model, area) for leaf, model, area in devices(library, child.name, inner, depth + 1)]
    return found


def cell_devices(name, folder=CELLS):
    library = read_netlist(Path(folder) / f"{name}.spice")
    if name.lower() not in library:
        raise NetlistError(f"{name}.spice holds no subcircuit {name}")
    return devices(library, name.lower())


# TABLE
def reference_factor(folder=CELLS):
    return REFERENCE_AREA / sum(area for _, _, area in cell_devices(REFERENCE, folder))


def table(names, folder=CELLS, factor=None):
    factor = reference_factor(folder) if factor is None else factor
    rows = []
    for name in names:
        found = cell_devices(name, folder)
        device_area = sum(area for _, _, area in found)
        rows.append((name, len(found), device_area, device_area * factor))
    return rows, factor


def render(rows, factor, markdown):
    if markdown:
        lines = ["| Cell | Devices | Device area (um2) | Estimate (um2) |", "|---|---|---|---|"]
        lines += [f"| {name} | {count} | {area:.1f} | {estimate:.0f} |" for name, count, area, estimate in rows]
    else:
        lines = [f"{'cell':<16}{'devices':>8}{'device um2':>13}{'estimate um2':>15}"]
        lines += [f"{name:<16}{count:>8}{area:>13.1f}{estimate:>15.0f}" for name, count, area, estimate in rows]
    lines += ["", f"Spacing factor {factor:.2f} on the device area."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device area and area estimate of the cells from their netlists.")
    parser.add_argument("cells", nargs="*", default=SHOWN, help=f"cells to list (default: {' '.join(SHOWN)})")
    parser.add_argument("--cells-dir", type=Path, default=CELLS, help="folder of NAME.spice")
    parser.add_argument("--factor", type=float,
                        help=f"spacing factor (default: what {REFERENCE} achieved, {REFERENCE_AREA} um2 drawn)")
    parser.add_argument("--markdown", action="store_true", help="write a markdown table")
    parser.add_argument("--output", type=Path, help="write the table to this file instead of stdout")
    args = parser.parse_args(argv)

    if args.factor is not None and args.factor < 1:
        print("cell_area: a spacing factor below 1 is no allowance", file=sys.stderr)
        return 2
    try:
        rows, factor = table(args.cells, args.cells_dir, args.factor)
    except NetlistError as error:
        print(f"cell_area: {error}", file=sys.stderr)
        return 2

    text = render(rows, factor, args.markdown)
    if args.output:
        args.output.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
