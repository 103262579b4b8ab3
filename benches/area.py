"""Planq area."""

import argparse
import ast
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from bench import print_cpu

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "planq.toml"
DESIGN = pathlib.Path("sky130hd") / "planq_logic" / "base"
TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR_LAYER = (89, 44)  # capm
ACTIVE_LAYERS = ((65, 20), (66, 20))  # diff and poly
FUNCTIONS = {"sqrt": math.sqrt, "min": min, "max": max, "abs": abs}
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

# Block area from device area
# A block's area is estimated as device_factor times its transistor and resistor area plus
# capacitor_factor times its MIM area. Both factors come from the drawn cells. The box of the
# MIM layer over the schematic's MIM area gives capacitor_factor, and the rest of the drawn
# box over the schematic's transistor and resistor area gives device_factor. The rest holds
# the routing, ties and spacing, so the estimate assumes the same density as the drawn cell.
# The loop filter gives about 50 and 1.8. Its rows leave wide routing channels around mostly
# small devices, so a block of large devices (the ring's bias and filter devices) reads high.


class AreaError(Exception):
    pass


def log(message):
    print(f"[area] {message}", file=sys.stderr, flush=True)


# SPICE reading

def logical_lines(text):
    """(line number, text) of each card, with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"line {number}: a continuation with no card before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def tokens(line):
    """Words of a card, with key = value joined and braced expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, word, depth = [], "", 0
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
            continue
        word += char
    if depth != 0:
        raise AreaError(f"unbalanced braces in: {line}")
    if word:
        words.append(word)
    return words


def parameters(words, where):
    """{key: expression text} of key=value words."""
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise AreaError(f"{where}: cannot read '{word}'")
        found[key.lower()] = value
    return found


def parse(text, source="netlist"):
    """Subcircuits of a SPICE text, as {name: (defaults, elements)}."""
    subcircuits, current = {}, None
    for number, line in logical_lines(text):
        where = f"{source} line {number}"
        words = tokens(line)
        card = words[0].lower()

        # Open and close subcircuits
        if card == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current}")
            if len(words) < 2:
                raise AreaError(f"{where}: .subckt with no name")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            defaults = parameters(words[2 + len(ports):], where)
            subcircuits[current] = (defaults, [])
            continue
        if card == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends with no open subcircuit")
            current = None
            continue
        if card == ".end":
            break
        if card.startswith("."):
            raise AreaError(f"{where}: {words[0]} is not read here")
        if current is None:
            raise AreaError(f"{where}: {words[0]} stands outside a subcircuit")

        # Keep wire loads as devices with no area
        if card[0] == "c":
            subcircuits[current][1].append((where, "wire", words[0], {}))
            continue
        if card[0] != "x":
            raise AreaError(f"{where}: {words[0]} is neither an instance nor a wire load")
        positional = [word for word in words if "=" not in word]
        if words[:len(positional)] != positional or len(positional) < 2:
            raise AreaError(f"{where}: cannot read {words[0]}")
        model = positional[-1].lower()
        subcircuits[current][1].append((where, model, words[0], parameters(words[len(positional):], where)))
    if current is not None:
        raise AreaError(f"{source}: subcircuit {current} has no .ends")
    return subcircuits


def evaluate(expression, scope, where):
    """Value of a number or of a braced or quoted expression over the parameters in scope."""
    text = expression.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise AreaError(f"{where}: cannot read '{expression}'") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise AreaError(f"{where}: '{node.id}' is not a parameter here")
            return scope[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) if isinstance(node.op, ast.UAdd) else -value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: left.__add__, ast.Sub: left.__sub__, ast.Mult: left.__mul__,
                          ast.Div: left.__truediv__, ast.Pow: left.__pow__}
            return operations[type(node.op)](right)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id.lower()](*(value(argument) for argument in node.args)))
        raise AreaError(f"{where}: cannot evaluate '{expression}'")

    try:
        result = value(tree)
    except (ZeroDivisionError, OverflowError, TypeError):
        raise AreaError(f"{where}: cannot evaluate '{expression}'") from None
    if not math.isfinite(result):
        raise AreaError(f"{where}: '{expression}' is not finite")
    return result


# Device area

def device_area(model, values, where):
    """(class, drawn area in um2 for one copy) of a kit device from its evaluated parameters."""
    needed = ("w", "l", "ad", "as") if model in TRANSISTORS else ("w", "l")
    missing = [key for key in needed if key not in values]
    if missing:
        raise AreaError(f"{where}: {model} has no {', '.join(missing)}")
    if any(values[key] < 0 for key in needed) or values["w"] == 0 or values["l"] == 0:
        raise AreaError(f"{where}: {model} has a size that is not positive")

    # Count gate and both diffusions, and take w as the width of every finger together
    if model in TRANSISTORS:
        return "transistor", values["w"] * values["l"] + values["ad"] + values["as"]
    if model == CAPACITOR:
        return "capacitor", values["w"] * values["l"]
    return "resistor", values["w"] * values["l"]


def copies(values, where):
    """Instance multiplier m, which must agree with the kit's mismatch multipliers."""
    count = values.get("m", 1.0)
    if count < 1 or count != round(count):
        raise AreaError(f"{where}: m = {count} is not a whole count")

    # Fail on mult or mf without an equal m, since ngspice then simulates a single device
    for key in ("mult", "mf"):
        if key in values and values[key] != count:
            raise AreaError(f"{where}: {key} = {values[key]:g} differs from m = {count:g}")
    return int(count)


def flatten(subcircuits, top, scope=None, multiplier=1, depth=0):
    """Totals of a subcircuit's devices over its hierarchy, as {class: [count, area in um2]}."""
    if top not in subcircuits:
        raise AreaError(f"no subcircuit {top}")
    if depth > 32:
        raise AreaError(f"subcircuit {top} nests over 32 levels")
    defaults, elements = subcircuits[top]

    # Set defaults, then the instance's values
    own = {}
    for key, expression in defaults.items():
        own[key] = evaluate(expression, own, f"subcircuit {top}")
    for key, number in (scope or {}).items():
        if key not in own:
            raise AreaError(f"subcircuit {top} has no parameter {key}")
        own[key] = number

    totals = {"transistor": [0, 0.0], "resistor": [0, 0.0], "capacitor": [0, 0.0], "wire": [0, 0.0]}
    for where, model, _, given in elements:
        if model == "wire":
            totals["wire"][0] += multiplier
            continue
        values = {key: evaluate(expression, own, where) for key, expression in given.items()}
        count = multiplier * copies(values, where)

        # Add a kit device
        if model in TRANSISTORS or model in (CAPACITOR, RESISTOR):
            kind, area = device_area(model, values, where)
            totals[kind][0] += count
            totals[kind][1] += count * area
            continue
        if model.startswith("sky130_"):
            raise AreaError(f"{where}: {model} is not a device of this design")

        # Descend into a subcircuit
        passed = {key: number for key, number in values.items() if key != "m"}
        for kind, (number, area) in flatten(subcircuits, model, passed, count, depth + 1).items():
            totals[kind][0] += number
            totals[kind][1] += area
    return totals


def schematic_totals(paths, block):
    """Flattened device totals of one block from its schematic files."""
    subcircuits = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise AreaError(f"{path} is missing")
        subcircuits.update(parse(path.read_text(), path.name))
    return flatten(subcircuits, block.lower())


# Drawn layout

def drawn_area(gds):
    """(whole box, box of the MIM layer) of a GDS file's top cell, in um2."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds} is missing (run `make layout` first)")
    try:
        import klayout.db as db
    except ImportError:
        raise AreaError("the klayout Python module is not installed") from None
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{gds} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds} has {len(tops)} top cells, expected 1")
    top = tops[0]
    whole = top.dbbox()
    if whole.empty() or whole.area() <= 0:
        raise AreaError(f"{gds} has an empty top cell {top.name}")

    # Find the capacitor block apart from the devices
    index = layout.find_layer(*CAPACITOR_LAYER)
    capacitors = top.dbbox(index) if index is not None else db.DBox()
    if capacitors.empty():
        return whole.area(), 0.0
    for layer in ACTIVE_LAYERS:
        active = layout.find_layer(*layer)
        if active is not None and top.dbbox(active).overlaps(capacitors):
            raise AreaError(f"{gds}: the capacitors overlap the devices, so the two factors cannot be told apart")
    return whole.area(), capacitors.area()


def factors(drawn_whole, drawn_capacitors, devices, capacitors):
    """(device_factor, capacitor_factor) from drawn areas and the same cells' schematic areas."""
    if devices <= 0 or drawn_whole <= drawn_capacitors:
        raise AreaError("the drawn cells give no transistor and resistor area to calibrate on")
    if (capacitors > 0) != (drawn_capacitors > 0):
        raise AreaError("the drawn cells and their schematics disagree on having capacitors")
    if capacitors <= 0:
        raise AreaError("the drawn cells have no capacitors to calibrate on")
    return (drawn_whole - drawn_capacitors) / devices, drawn_capacitors / capacitors


def estimate(totals, device_factor, capacitor_factor):
    """Block area in um2 from its device totals."""
    devices = totals["transistor"][1] + totals["resistor"][1]
    return device_factor * devices + capacitor_factor * totals["capacitor"][1]


# Logic floorplan

def read_floorplan(text):
    """(die area, core area) in um2 from the floorplan's log."""
    boxes = re.findall(rf"IFP-0100\] Die BBox:\s*\(\s*{NUMBER}\s+{NUMBER}\s*\)\s*\(\s*{NUMBER}\s+{NUMBER}\s*\)\s*um",
                       text)
    cores = re.findall(rf"IFP-0102\] Core area:\s*{NUMBER}\s*um\^2", text)
    if len(boxes) != 1:
        raise AreaError(f"floorplan log: {len(boxes)} die box lines, expected 1")
    if len(cores) != 1:
        raise AreaError(f"floorplan log: {len(cores)} core area lines, expected 1")
    x1, y1, x2, y2 = (float(number) for number in boxes[0])
    die, core = (x2 - x1) * (y2 - y1), float(cores[0])
    if x2 <= x1 or y2 <= y1 or core <= 0 or core > die:
        raise AreaError(f"floorplan log: die {die:g} um2 and core {core:g} um2 do not fit")
    return die, core


def floorplan(work):
    """Run the stock flow up to its floorplan in work, and return (die, core) in um2."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise AreaError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log(f"running the flow to its floorplan in {work}")

    # Use one core, since sign-off runs this bench at every corner at once
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"PLANQ_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1", "floorplan"]

    # Keep TMPDIR short, because abc hangs under a long one
    environment = dict(os.environ, TMPDIR="/tmp")
    output = work / "floorplan.log"
    with output.open("w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        tail = "\n".join(output.read_text(errors="replace").splitlines()[-20:])
        raise AreaError(f"the floorplan failed, exit {done.returncode}:\n{tail}")
    report = work / "logs" / DESIGN / "2_1_floorplan.log"
    if not report.is_file():
        raise AreaError(f"{report} is missing")
    return read_floorplan(report.read_text(errors="replace"))


# Whole IP

def cells(config):
    """(name, schematic files, layout or None) of every cell in the configuration."""
    config = pathlib.Path(config)
    if not config.is_file():
        raise AreaError(f"{config} is missing")
    listed = tomllib.loads(config.read_text()).get("cell", [])
    if not listed:
        raise AreaError(f"{config} lists no cells")
    found = []
    for cell in listed:
        schematic = cell.get("schematic")
        if not schematic:
            raise AreaError(f"cell {cell.get('name')} has no schematic")
        files = [schematic] if isinstance(schematic, str) else schematic
        layout = cell.get("layout")
        found.append((cell["name"], [ROOT / path for path in files], ROOT / layout if layout else None))
    return found


def describe(block, totals):
    """Progress line of one block's device totals."""
    parts = [f"{kind}s {totals[kind][0]} ({totals[kind][1]:.1f} um2)" for kind in ("transistor", "resistor", "capacitor")]
    return f"{block}: {', '.join(parts)}, wire loads left out {totals['wire'][0]}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the floorplan run (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.work:
        raise AreaError("no working folder: set SIGNOFF_DIR or give --work")

    # Read every block's devices
    blocks = cells(arguments.config)
    totals = {}
    for name, files, _ in blocks:
        totals[name] = schematic_totals(files, name)
        log(describe(name, totals[name]))

    # Calibrate on the drawn cells
    drawn = {}
    whole = capacitor_region = devices = capacitors = 0.0
    for name, _, layout in blocks:
        if layout is None:
            continue
        area, region = drawn_area(layout)
        drawn[name] = area
        log(f"{name}: drawn box {area:.1f} um2, of which {region:.1f} um2 is the MIM block")
        whole += area
        capacitor_region += region
        devices += totals[name]["transistor"][1] + totals[name]["resistor"][1]
        capacitors += totals[name]["capacitor"][1]
    if not drawn:
        raise AreaError("no drawn cell to calibrate on")
    device_factor, capacitor_factor = factors(whole, capacitor_region, devices, capacitors)
    log(f"device_factor {device_factor:.3f} is the drawn box outside the MIM block over the "
        f"transistor and resistor area of {', '.join(drawn)}")
    log(f"capacitor_factor {capacitor_factor:.3f} is the box of the MIM block over the MIM area of {', '.join(drawn)}")

    # Floorplan the logic
    die, core = floorplan(pathlib.Path(arguments.work).resolve() / "floorplan")
    log(f"logic: die {die:.1f} um2, core {core:.1f} um2")

    # Sum the parts
    figures = {}
    for name, _, _ in blocks:
        if name in drawn:
            figures[name] = drawn[name] / 1e6
            log(f"{name}: {figures[name]:.5f} mm2 from the drawn layout")
        else:
            figures[name] = estimate(totals[name], device_factor, capacitor_factor) / 1e6
            log(f"{name}: {figures[name]:.5f} mm2 estimated from its devices")
    figures["logic"] = die / 1e6
    log(f"logic: {figures['logic']:.5f} mm2 from the flow's floorplan")
    total = sum(figures.values())

    for name, value in figures.items():
        print(f"{name}_mm2 = {value:.6g}")
    print(f"total_mm2 = {total:.6g}")
    print(f"device_factor = {device_factor:.4g}")
    print(f"capacitor_factor = {capacitor_factor:.4g}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
