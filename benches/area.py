#!/usr/bin/env python3
#------------------------------------------------------------------------------
# area.py  Area estimate of the analog blocks
#------------------------------------------------------------------------------
"""Usage:
    area.py [--spice DIR] [--top criquad]

Nothing analog is drawn on ASAP7, so the area is an estimate. Fin devices
count fin sites, resistors and capacitors take the assumed densities below,
and the wire loads (cwire) are routing, so they count zero.
"""

import argparse
import ast
import math
import operator
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

#------------------------------------------------------------------------------
# Kit pitches and assumed densities
#------------------------------------------------------------------------------
# ASAP7 PDK Design Rule Manual: FIN.S.1 in table 3.3.1, GATE.S.1 and GATE.W.1
# in table 3.4.1.
FIN_PITCH   = 27e-9
GATE_PITCH  = 54e-9
GATE_LENGTH = 20e-9

# The kit draws one gate length only, so a longer device is counted as
# ceil(l / 20 nm) gates in series. The layout factor covers dummy gates,
# diffusion breaks, wells, guard rings and local routing.
LAYOUT_FACTOR = 3.0

# The kit has no resistor or capacitor device. Resistors are taken as a
# 1 kohm per square sheet, 0.1 um wide on a 0.2 um pitch, and capacitors as
# MOM fingers at 2 fF per um2.
SHEET_OHMS     = 1000.0
RESISTOR_WIDTH = 0.1e-6
RESISTOR_PITCH = 0.2e-6
CAP_DENSITY    = 2e-15 / 1e-12

GLOBALS = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.0}

UM2 = 1e-12


class NetlistError(Exception):
    pass


#------------------------------------------------------------------------------
# Values
#------------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?(?![\w.])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(found):
    scale = SUFFIX[found[3].lower()] if found[3] else 1.0
    return repr(float(found[1] + (found[2] or "")) * scale)


def evaluate(text, scope):
    """A SPICE value or {expression} with the names in scope."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = NUMBER.sub(number, expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read value '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise NetlistError(f"unknown name '{node.id}' in '{text}'")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"cannot read value '{text}'")

    return walk(tree)


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------
def split_parameters(words):
    """(positional words, {name: text}) with spaces inside braces kept together."""
    joined, depth, current = [], 0, ""
    for word in words:
        current = f"{current} {word}" if current else word
        depth += word.count("{") - word.count("}")
        if depth == 0:
            joined.append(current)
            current = ""
    if current:
        raise NetlistError(f"unbalanced braces in '{' '.join(words)}'")
    positional = [word for word in joined if "=" not in word]
    named = dict(word.split("=", 1) for word in joined if "=" in word)
    if any(word.lower() == "params:" for word in positional):
        positional = [word for word in positional if word.lower() != "params:"]
    return positional, {name.lower(): text for name, text in named.items()}


def cards(text, source):
    """(line number, words) of each card, continuations joined and comments dropped."""
    result = []
    for number_, raw in enumerate(text.split("\n"), 1):
        line = re.sub(r"(^|\s)[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise NetlistError(f"{source}:{number_}: continuation with no card before it")
            result[-1][1].extend(line[1:].split())
            continue
        result.append((f"{source}:{number_}", line.split()))
    return result


def parse(text, source="netlist"):
    """{name: subcircuit} of every .subckt in text."""
    subcircuits, current = {}, None
    for where, words in cards(text, source):
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt inside {current['name']}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports, defaults = split_parameters(words[2:])
            current = {"name": words[1].lower(), "ports": ports, "defaults": defaults,
                       "elements": [], "where": where}
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current["name"] in subcircuits:
                raise NetlistError(f"{where}: {current['name']} defined twice")
            subcircuits[current["name"]] = current
            current = None
        elif head.startswith("."):
            raise NetlistError(f"{where}: unexpected control card {words[0]}")
        elif current is None:
            raise NetlistError(f"{where}: element outside a subcircuit")
        else:
            current["elements"].append(element(words, where))
    if current:
        raise NetlistError(f"{current['where']}: {current['name']} has no .ends")
    return subcircuits


def element(words, where):
    kind = words[0][0].upper()
    positional, named = split_parameters(words[1:])
    if kind in "RC":
        if len(positional) != 3 or named:
            raise NetlistError(f"{where}: {words[0]} needs two nodes and a value")
        return {"kind": kind, "name": words[0], "value": positional[2], "where": where}
    if kind == "N":
        if len(positional) != 5 or "nfin" not in named or "l" not in named:
            raise NetlistError(f"{where}: {words[0]} needs four nodes, a model, l and nfin")
        return {"kind": kind, "name": words[0], "model": positional[4],
                "nfin": named["nfin"], "l": named["l"], "where": where}
    if kind == "X":
        if len(positional) < 2:
            raise NetlistError(f"{where}: {words[0]} names no subcircuit")
        if "m" in named:
            raise NetlistError(f"{where}: {words[0]} carries m=")
        return {"kind": kind, "name": words[0], "cell": positional[-1].lower(),
                "parameters": named, "where": where}
    raise NetlistError(f"{where}: {words[0]} is not a fin device, R, C or instance")


def load(directory):
    subcircuits = {}
    files = sorted(pathlib.Path(directory).glob("*.sp"))
    if not files:
        raise NetlistError(f"no .sp files in {directory}")
    for path in files:
        for name, subcircuit in parse(path.read_text(), path.name).items():
            if name in subcircuits:
                raise NetlistError(f"{path.name}: {name} defined twice")
            subcircuits[name] = subcircuit
    return subcircuits


#------------------------------------------------------------------------------
# Totals
#------------------------------------------------------------------------------
def empty():
    return {"fins": 0.0, "sites": 0.0, "ohms": 0.0, "farads": 0.0}


def add(total, other):
    for key in total:
        total[key] += other[key]


def totals(subcircuits, name, scope, path=()):
    """Fins, gate sites, ohms and farads of one subcircuit and everything below it."""
    if name not in subcircuits:
        raise NetlistError(f"{' > '.join(path) or 'top'}: subcircuit {name} not found")
    if name in path:
        raise NetlistError(f"{' > '.join(path)}: {name} instantiates itself")
    subcircuit = subcircuits[name]
    unknown = sorted(set(scope) - set(subcircuit["defaults"]))
    if unknown:
        raise NetlistError(f"{name} has no parameter {', '.join(unknown)}")
    local = dict(GLOBALS)
    for key, text in subcircuit["defaults"].items():
        local[key] = evaluate(text, {**local, **scope})
    local.update(scope)

    total = empty()
    for item in subcircuit["elements"]:
        try:
            if item["kind"] == "N":
                fins = evaluate(item["nfin"], local)
                length = evaluate(item["l"], local)
                if fins <= 0 or fins != round(fins) or length < GATE_LENGTH * (1 - 1e-6):
                    raise NetlistError(f"{item['name']} has nfin {fins:g} and l {length:g}")
                total["fins"] += fins
                total["sites"] += fins * math.ceil(length / GATE_LENGTH - 1e-6)
            elif item["kind"] == "R":
                total["ohms"] += evaluate(item["value"], local)
            elif item["kind"] == "C":
                total["farads"] += evaluate(item["value"], local)
            else:
                child_scope = {key: evaluate(text, local) for key, text in item["parameters"].items()}
                add(total, totals(subcircuits, item["cell"], child_scope, path + (name,)))
        except NetlistError as error:
            raise NetlistError(f"{item['where']}: {error}") from None
    return total


def areas(total):
    """Device, resistor and capacitor area in um2."""
    device = total["sites"] * FIN_PITCH * GATE_PITCH * LAYOUT_FACTOR / UM2
    resistor = total["ohms"] / SHEET_OHMS * RESISTOR_WIDTH * RESISTOR_PITCH / UM2
    capacitor = total["farads"] / CAP_DENSITY / UM2
    return device, resistor, capacitor


def blocks(subcircuits, top):
    """[(instance, cell, totals)] for each instance of top in netlist order, then top's own elements."""
    if top not in subcircuits:
        raise NetlistError(f"top {top} not found")
    top_scope = dict(GLOBALS)
    for key, text in subcircuits[top]["defaults"].items():
        top_scope[key] = evaluate(text, top_scope)

    rows = []
    own = {**subcircuits[top], "elements": []}
    for item in subcircuits[top]["elements"]:
        if item["kind"] == "X":
            scope = {key: evaluate(text, top_scope) for key, text in item["parameters"].items()}
            rows.append((item["name"], item["cell"], totals(subcircuits, item["cell"], scope, (top,))))
        else:
            own["elements"].append(item)
    local = totals({top: own}, top, {})
    if any(local.values()):
        rows.append((top, "(own elements)", local))
    return rows


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------
HEADINGS = ("Instance", "Cell", "Fins", "Gate sites", "Devices (um2)", "R (Mohm)",
            "R (um2)", "C (pF)", "C (um2)", "Total (um2)")


def table(rows):
    lines = []
    grand = empty()
    for instance, cell, total in rows:
        add(grand, total)
        lines.append(row_text(instance, cell, total))
    lines.append(row_text("Total", "", grand))
    widths = [max(len(line[column]) for line in lines + [HEADINGS]) for column in range(len(HEADINGS))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(words):
        cells = [word.ljust(width) if column < 2 else word.rjust(width)
                 for column, (word, width) in enumerate(zip(words, widths))]
        return "  ".join(cells).rstrip()

    text = [rule, format_line(HEADINGS), rule]
    text += [format_line(line) for line in lines]
    text += [rule]
    return "\n".join(text), grand


def row_text(instance, cell, total):
    device, resistor, capacitor = areas(total)
    return (instance, cell, f"{total['fins']:.0f}", f"{total['sites']:.0f}", f"{device:.1f}",
            f"{total['ohms'] / 1e6:.3f}", f"{resistor:.1f}", f"{total['farads'] / 1e-12:.3f}",
            f"{capacitor:.1f}", f"{device + resistor + capacitor:.1f}")


def assumptions():
    site = FIN_PITCH * GATE_PITCH / UM2
    return "\n".join([
        f"fin pitch {FIN_PITCH * 1e9:g} nm, gate pitch {GATE_PITCH * 1e9:g} nm, gate length "
        f"{GATE_LENGTH * 1e9:g} nm (ASAP7 PDK Design Rule Manual, tables 3.3.1 and 3.4.1)",
        f"gate site {site:.6f} um2, longer devices as ceil(l / {GATE_LENGTH * 1e9:g} nm) gates, "
        f"layout factor {LAYOUT_FACTOR:g} (assumed)",
        f"resistor {SHEET_OHMS:g} ohm per square, {RESISTOR_WIDTH * 1e6:g} um wide on "
        f"{RESISTOR_PITCH * 1e6:g} um, {RESISTOR_WIDTH * RESISTOR_PITCH / SHEET_OHMS * 1e15:g} um2 "
        f"per kohm (assumed)",
        f"capacitor {CAP_DENSITY * UM2 / 1e-15:g} fF per um2, MOM (assumed)",
        "rscale = cscale = 1, wire loads (cwire) counted as zero",
    ])


def main():
    parser = argparse.ArgumentParser(description="analog area estimate from spice/")
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    parser.add_argument("--top", default="criquad")
    args = parser.parse_args()
    try:
        rows = blocks(load(args.spice), args.top.lower())
    except NetlistError as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    text, grand = table(rows)
    print(text)
    print()
    print(assumptions())
    total = sum(areas(grand))
    print(f"estimated area {total:.0f} um2 ({total / 1e6:.4f} mm2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
