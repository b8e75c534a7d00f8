"""Method checks against hand values."""

import ast
import math
import os
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from scipy.constants import epsilon_0

from .. import kit as kits
from .. import runner
from ..cells import EDGES, Cell, Function, cell_names, load_cells
from ..decks import Point, Thresholds, grid, make_deck, netlist_path, reference, rows_of
from ..netlist import NetlistError, kit_subckt_text, parse_subckt, read_subckt
from ..provenance import command_line, commit
from .common import ACCURACY, CheckError, compare, limits, write_json, write_text

# Size the method circuits
CAPACITANCE_FF = 10.0
MILLER_FF = 1.0
RESISTANCE_KOHM = 10.0
TIE_KOHM = 1.0
# Give the method cells 2 ns to settle, 20 time constants of the RC, so that its charge is complete.
SETTLE_NS = 2.0
# Borrow the kit index and the ports of this one-input cell.
INDEX_CELL = "clkbuf_8"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]

# Pick the gate capacitance pin
GATE_CELL = "clkbuf_8"
GATE_PIN = "A"
GATE_VARIANT = "device"

WINDOWS = {"energy": "energy_charge_ff", "edge": "edge_charge_ff", "receiver1": "receiver1_ff",
           "receiver2": "receiver2_ff"}
# Hold these receiver windows' fall to their rise
SYMMETRY = {"C1": "receiver1", "C2": "receiver2"}
CARD_VALUES = ("toxe", "epsrox", "cgso", "cgdo")
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")
# Compare bin limits with this relative margin, so that 0.15 x 1e-6 still falls in a bin starting at 1.5e-7.
BIN_MARGIN = 1e-9
REPORTS = Path("reports")


# Work out hand values


def edge_charge_ff(capacitance_ff, tau_ns, ramp_ns):
    """Return the charge a linear ramp of full length ramp_ns puts into C behind R within the ramp, over vdd."""
    return capacitance_ff * (1.0 - (tau_ns / ramp_ns) * (1.0 - math.exp(-ramp_ns / tau_ns)))


def receiver_ff(capacitance_ff, tau_ns, ramp_ns, start, stop):
    """Return the capacitance C behind R shows between two shares of a linear ramp of full length ramp_ns.

    This is the charge between the two shares over the voltage step between them.
    """
    span = (stop - start) * ramp_ns
    if span <= 0:
        raise CheckError(f"a receiver window from share {start:g} to {stop:g} of the ramp is empty")
    decay = math.exp(-start * ramp_ns / tau_ns) - math.exp(-stop * ramp_ns / tau_ns)
    return capacitance_ff * (1.0 - (tau_ns / span) * decay)


def rc_hands(thresholds, tau_ns, ramp_ns, edge):
    """Return the hand value of each window of the RC on one edge."""
    first, middle, last = thresholds.crossings(edge)
    return {
        "energy": CAPACITANCE_FF,
        "edge": edge_charge_ff(CAPACITANCE_FF, tau_ns, ramp_ns),
        "receiver1": receiver_ff(CAPACITANCE_FF, tau_ns, ramp_ns, first, middle),
        "receiver2": receiver_ff(CAPACITANCE_FF, tau_ns, ramp_ns, middle, last),
    }


def time_constant_ns():
    """Return the RC time constant of the method circuit."""
    return RESISTANCE_KOHM * 1e3 * CAPACITANCE_FF * 1e-15 * 1e9


# Compare with hand values


def bounds(path=ACCURACY):
    """Read the method and gate bounds of the specification."""
    section = limits("pin_capacitance", path)
    found = {}
    for name in ("method_rel", "gate_factor"):
        if name not in section:
            raise CheckError(f"{path} gives no {name} in [pin_capacitance]")
        value = section[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{path}: {name} = {value!r} is not a number")
        found[name] = float(value)
    if found["method_rel"] <= 0:
        raise CheckError(f"{path}: method_rel {found['method_rel']:g} is not above 0")
    if found["gate_factor"] <= 1:
        raise CheckError(f"{path}: gate_factor {found['gate_factor']:g} is not above 1")
    return found


def relative(measured, hand, rel):
    """Return the error, the share of the bound it uses and whether it holds, for a relative bound."""
    error, allowed, passed = compare(measured, hand, rel, 0.0)
    if allowed <= 0:
        raise CheckError(f"can't bound {measured} against a hand value of {hand}")
    return error, abs(error) / allowed, passed


def within_factor(measured, hand, factor):
    """Return the ratio, the share of the bound it uses and whether it holds, for a factor either way."""
    if not (math.isfinite(measured) and math.isfinite(hand)) or measured <= 0 or hand <= 0:
        raise CheckError(f"can't take the ratio of {measured} to {hand}")
    if factor <= 1:
        raise CheckError(f"a factor bound of {factor} is not above 1")
    ratio = measured / hand
    share = abs(math.log(ratio)) / math.log(factor)
    return ratio, share, share <= 1.0


def worst(items):
    """Return the item that uses most of its bound."""
    if not items:
        raise CheckError("no figure to judge")
    return max(items, key=lambda item: item["share"])


def relative_item(check, figure, measured, hand, rel, **extra):
    """Judge one figure against a relative bound."""
    error, share, passed = relative(measured, hand, rel)
    return {
        "check": check, "figure": figure, "hand_ff": hand, "measured_ff": measured, "error_ff": error,
        "error": f"{100.0 * error / hand:+.3f} %", "bound": f"{100.0 * rel:g} %", "share": share, "passed": passed,
        **extra,
    }


def reading(check, row, column):
    """Return one column of a row, failing where the row lacks it."""
    if column not in row:
        raise CheckError(f"the {check} {row.get('edge', '?')} row at slew {row.get('slew_ns', '?')} ns "
                         f"has no {column}")
    return row[column]


def factor_item(check, figure, measured, hand, factor, **extra):
    """Judge one figure against a factor either way."""
    ratio, share, passed = within_factor(measured, hand, factor)
    return {
        "check": check, "figure": figure, "hand_ff": hand, "measured_ff": measured, "error_ff": measured - hand,
        "error": f"x{ratio:.3f}", "bound": f"x{factor:g} either way", "share": share, "passed": passed,
        **extra,
    }


# Read the model card


def shown(path):
    """Name a kit file from $PDK_ROOT, so that no machine path is written."""
    text = os.path.normpath(str(path))
    root = os.environ.get("PDK_ROOT")
    if root:
        root = os.path.normpath(root)
        if text.startswith(root + os.sep):
            return "$PDK_ROOT" + text[len(root):]
    return text


@dataclass
class Line:
    """One logical SPICE line with its continuations joined."""

    path: str
    text: str
    starts: list = field(default_factory=list)

    def where(self, position=0):
        """Name the file and physical line of a position in the joined text."""
        number = self.starts[0][1]
        for offset, line in self.starts:
            if offset <= position:
                number = line
        return f"{shown(self.path)}:{number}"


@dataclass
class Source:
    """A value and where it came from."""

    name: str
    value: float
    text: str
    where: str


def _logical_lines(path):
    """Join continuation lines and drop comments, keeping physical line numbers."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"model file {shown(path)} is missing")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        # Cut inline comments, which the kit writes after a semicolon or a dollar sign.
        text = re.split(r";|\s\$\s|\s\$$", raw, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"{shown(path)}:{number}: continuation line with nothing to continue")
            line = lines[-1]
            line.starts.append((len(line.text) + 1, number))
            line.text += " " + stripped[1:].strip()
            continue
        lines.append(Line(str(path), stripped, [(0, number)]))
    return lines


def assignments(line, start=0):
    """Split 'name = value name = value ...' from a position of a line, outside braces and parentheses."""
    text = line.text
    masked = []
    depth = 0
    for character in text:
        if character in "{(":
            depth += 1
        masked.append(character if depth == 0 else " ")
        if character in "})":
            depth -= 1
            if depth < 0:
                raise CheckError(f"{line.where()}: unbalanced bracket in '{text}'")
    if depth != 0:
        raise CheckError(f"{line.where()}: unbalanced bracket in '{text}'")
    masked = "".join(masked)
    marks = [match for match in re.finditer(r"([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)", masked) if match.start() >= start]
    found = {}
    for index, match in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise CheckError(f"{line.where(match.start())}: {match.group(1)} has no value")
        found[match.group(1).lower()] = (value, line.where(match.start()))
    return found


_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?(?![\w.])")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "mil": 25.4e-6,
          "g": 1e9, "t": 1e12}


def _nominal(value, *rest):
    return value


_FUNCTIONS = {
    "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log, "abs": abs, "min": min, "max": max,
    "pow": math.pow,
    # Take the nominal value of the Monte Carlo functions, because the corner sections switch their spread off.
    "agauss": _nominal, "gauss": _nominal, "aunif": _nominal, "unif": _nominal,
}
_OPERATORS = {
    ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b,
}


class Scope:
    """Parameters of a model section, with a device's own parameters in front."""

    def __init__(self, shared, own=None):
        self.shared = shared
        self.own = own or {}
        self.used = {}

    def value(self, name, stack=()):
        name = name.lower()
        if name in stack:
            raise CheckError(f"parameter {name} is defined through itself: {' -> '.join(stack + (name,))}")
        if name in self.own:
            text, where = self.own[name]
        elif name in self.shared:
            text, where = self.shared[name]
        else:
            raise CheckError(f"parameter {name} is not defined in the model section")
        value = self.evaluate(text, where, stack + (name,))
        self.used[name] = Source(name, value, text, where)
        return value

    def evaluate(self, text, where, stack=()):
        """Evaluate a SPICE value or expression."""
        python = text.strip().lower().replace("{", "(").replace("}", ")").replace("^", "**")
        python = _NUMBER.sub(lambda match: repr(float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)), python)
        try:
            tree = ast.parse(python, mode="eval")
        except SyntaxError:
            raise CheckError(f"{where}: can't read the expression '{text}'") from None

        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.Name):
                return self.value(node.id, stack)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
                operand = walk(node.operand)
                return -operand if isinstance(node.op, ast.USub) else operand
            if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
                return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _FUNCTIONS
                    and not node.keywords):
                return _FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args])
            raise CheckError(f"{where}: can't evaluate '{text}'")

        try:
            value = walk(tree)
        except (ArithmeticError, ValueError, TypeError) as error:
            raise CheckError(f"{where}: can't evaluate '{text}': {error}") from None
        if not math.isfinite(value):
            raise CheckError(f"{where}: '{text}' is not finite")
        return value


@dataclass
class Bin:
    name: str
    line: Line
    head: int

    def values(self):
        return assignments(self.line, self.head)


class ModelCard:
    """The parameters, subcircuits and model bins of one section of the kit's model library."""

    def __init__(self, models, section):
        self.models = Path(models)
        self.section = section
        self.params = {}
        self.subckts = {}
        self.bins = {}
        self.scale = None
        if not self.models.is_file():
            raise CheckError(f"model library {shown(self.models)} is missing")
        self._read(self.models, section, set())

    def _read(self, path, section, reading):
        """Read a file, or one section of it, following its includes."""
        key = (os.path.normpath(str(path)), section)
        if key in reading:
            raise CheckError(f"{shown(path)} includes itself")
        reading = reading | {key}
        inside = section is None
        found = section is None
        subckt = None
        for line in _logical_lines(path):
            words = line.text.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2:
                inside = words[1].lower() == (section or "").lower()
                found = found or inside
                continue
            if keyword == ".endl":
                inside = section is None
                continue
            if not inside:
                continue
            if keyword == ".include" and len(words) >= 2:
                self._read(os.path.join(os.path.dirname(path), words[1].strip("\"'")), None, reading)
            elif keyword == ".lib" and len(words) >= 3:
                self._read(os.path.join(os.path.dirname(path), words[1].strip("\"'")), words[2], reading)
            elif keyword == ".subckt":
                subckt = words[1].lower()
                self.subckts[subckt] = [line]
            elif keyword == ".ends":
                subckt = None
            elif subckt is not None:
                self.subckts[subckt].append(line)
                if keyword == ".model":
                    self._add_bin(line, subckt)
            elif keyword == ".param":
                self.params.update(assignments(line, len(words[0])))
            elif keyword in (".option", ".options"):
                scale = assignments(line, len(words[0])).get("scale")
                if scale:
                    self.scale = scale
            elif keyword == ".model":
                self._add_bin(line, None)
        if section is not None and not found:
            raise CheckError(f"model section '{section}' is not in {shown(path)}")

    def _add_bin(self, line, subckt):
        words = line.text.split()
        if len(words) < 3:
            raise CheckError(f"{line.where()}: .model without a name and type")
        # Drop the brackets some cards put round the parameters.
        if "(" in line.text and line.text.rstrip().endswith(")"):
            opening = line.text.index("(")
            line = Line(line.path, line.text[:opening] + " " + line.text[opening + 1:-1], line.starts)
        head = line.text.lower().index(words[2].lower(), len(words[0]) + len(words[1]) + 1) + len(words[2])
        name = words[1].lower()
        base = name.rsplit(".", 1)[0] if re.search(r"\.\d+$", name) else name
        self.bins.setdefault((subckt, base), []).append(Bin(name, line, head))

    def scale_value(self):
        """Return the length scale that the model library applies to instance W and L."""
        if self.scale is None:
            raise CheckError(f"model section '{self.section}' of {shown(self.models)} sets no scale option")
        text, where = self.scale
        return Source("scale", Scope(self.params).evaluate(text, where), text, where)

    def device(self, model, params):
        """Find the model bin of a device and evaluate the gate capacitance values of the card.

        params are the device's instance parameters in netlist units.
        """
        scale = self.scale_value()
        subckt = self.subckts.get(model.lower())
        own = {}
        if subckt is None:
            base, owner = model.lower(), None
        else:
            owner = model.lower()
            base = None
            for line in subckt[1:]:
                words = line.text.split()
                if words[0].lower() == ".param":
                    own.update(assignments(line, len(words[0])))
                elif words[0][0].lower() == "m" and len(words) >= 6:
                    base = words[5].lower()
                    break
            if base is None:
                raise CheckError(f"subcircuit {model} at {subckt[0].where()} holds no transistor")
        bins = self.bins.get((owner, base)) or self.bins.get((None, base))
        if not bins:
            raise CheckError(f"no .model {base} for {model} in model section '{self.section}'")

        # Place the device in its bin
        for name, value in params.items():
            own[name] = (repr(value), "netlist")
        if "w" not in params or "l" not in params:
            raise CheckError(f"device of {model} lacks w or l")
        # Refuse fingered devices rather than guess how the simulator bins them.
        if params.get("nf", 1.0) != 1.0:
            raise CheckError(f"device of {model} has nf {params['nf']:g}; the hand calculation takes one finger")
        width = params["w"] * scale.value
        length = params["l"] * scale.value
        scope = Scope(self.params, own)
        chosen = []
        for candidate in bins:
            values = candidate.values()
            if len(bins) == 1 and not any(limit in values for limit in BIN_LIMITS):
                chosen.append((candidate, values))
                continue
            missing = [limit for limit in BIN_LIMITS if limit not in values]
            if missing:
                raise CheckError(f"{candidate.line.where()}: bin {candidate.name} lacks {', '.join(missing)}")
            limits = {limit: scope.evaluate(*values[limit]) for limit in BIN_LIMITS}
            if (limits["lmin"] * (1 - BIN_MARGIN) <= length < limits["lmax"] * (1 - BIN_MARGIN)
                    and limits["wmin"] * (1 - BIN_MARGIN) <= width < limits["wmax"] * (1 - BIN_MARGIN)):
                chosen.append((candidate, values))
        if len(chosen) != 1:
            held = f"no bin of {base} holds" if not chosen else (
                f"{len(chosen)} bins of {base} ({', '.join(bin_.name for bin_, _ in chosen)}) hold")
            raise CheckError(f"{held} L {length:.4g} m, W {width:.4g} m "
                             f"in model section '{self.section}'")
        chosen, values = chosen[0]

        # Evaluate the card values
        card = {}
        for name in CARD_VALUES:
            if name not in values:
                raise CheckError(f"{chosen.line.where()}: bin {chosen.name} gives no {name}")
            text, where = values[name]
            scope.used = {}
            value = scope.evaluate(text, where)
            card[name] = {"value": value, "text": text, "where": where,
                          "parameters": [vars(source) for source in scope.used.values()]}
        return {"model": model, "bin": chosen.name, "bin_where": chosen.line.where(), "w_m": width,
                "l_m": length, "scale": vars(scale), "card": card}


def read_netlist(path):
    """Read a netlist file for the hand check."""
    try:
        return read_subckt(path), str(path)
    except NetlistError as error:
        raise CheckError(str(error)) from None


def kit_netlist(kit, cell):
    """Read a cell's subcircuit from the kit's SPICE library, the source of the hand check's W and L."""
    source = f"{shown(kit.spice)} ({cell})"
    try:
        return parse_subckt(kit_subckt_text(kit, cell), source), source
    except (NetlistError, kits.KitError) as error:
        raise CheckError(str(error)) from None


def gate_hand(models, section, netlist, pin, log=print):
    """Return the hand gate capacitance of a pin from one section of a model library, with each value's source.

    netlist is a subcircuit and the name of its source, as read_netlist and kit_netlist give them.
    """
    subckt, source = netlist
    devices = subckt.gates(pin)
    if not devices:
        raise CheckError(f"{source}: no transistor has its gate on {pin}")
    card = ModelCard(models, section)
    log(f"hand gate capacitance of {pin} from model section '{section}' of {shown(models)}")
    total = 0.0
    found = []
    shown_bins = set()
    for device in devices:
        entry = card.device(device.model, device.params)
        values = {name: entry["card"][name]["value"] for name in CARD_VALUES}
        if values["toxe"] <= 0 or values["epsrox"] <= 0:
            raise CheckError(f"{entry['bin']}: toxe {values['toxe']} and epsrox {values['epsrox']} must be positive")
        oxide = values["epsrox"] * epsilon_0 / values["toxe"]
        # Take m alone, because the kit's fet subcircuits pass mult to no model.
        multiplier = device.params.get("m", 1.0)
        channel = oxide * entry["w_m"] * entry["l_m"] * multiplier
        overlap = (values["cgso"] + values["cgdo"]) * entry["w_m"] * multiplier
        entry.update(name=device.name, cox_f_per_m2=oxide, channel_ff=channel * 1e15, overlap_ff=overlap * 1e15,
                     gate_ff=(channel + overlap) * 1e15, multiplier=multiplier)
        total += channel + overlap
        found.append(entry)

        # Print each bin's values and their sources once
        if entry["bin"] not in shown_bins:
            shown_bins.add(entry["bin"])
            log(f"  {device.model} bin {entry['bin']} at {entry['bin_where']}")
            log(f"    scale {entry['scale']['value']:g} from {entry['scale']['where']}")
            for name in CARD_VALUES:
                value = entry["card"][name]
                log(f"    {name} {value['value']:.6g} = {value['text']} from {value['where']}")
                for parameter in value["parameters"]:
                    log(f"      {parameter['name']} {parameter['value']:.6g} = {parameter['text']} "
                        f"from {parameter['where']}")
        log(f"  {device.name} W {entry['w_m'] * 1e6:g} um L {entry['l_m'] * 1e6:g} um, bin {entry['bin']}: "
            f"Cox {oxide * 1e3:.4f} fF/um2, channel {channel * 1e15:.4f} fF, overlap {overlap * 1e15:.4f} fF")
    log(f"  hand gate capacitance of {pin}: {total * 1e15:.4f} fF over {len(found)} transistors")
    return {"pin": pin, "netlist": source, "hand_ff": total * 1e15, "devices": found}


# Render the method decks


def method_cell(name, function="0"):
    """Build the cell of a method netlist: input A, output X, by default held at 0 V."""
    return Cell(name=name, inputs=["A"], outputs=["X"], settle_ns=SETTLE_NS, settle_kohm=TIE_KOHM, unseen={},
                functions={"X": Function(function)})


def write_method_netlist(path, cell, title, elements, tie=True):
    """Write a method subcircuit with the ports of a one-input cell; with tie, X sits at 0 V."""
    ports = sorted(cell.inputs + cell.outputs + SUPPLIES)
    # Tie X to VGND through a resistor so that it sits at 0 V.
    ties = [f"Rtie X VGND {TIE_KOHM:g}k"] if tie else []
    text = "\n".join([
        f"* iris-pincap method netlist: {title}",
        f".subckt {cell.full_name} {' '.join(ports)}",
        *elements,
        *ties,
        ".ends",
        "",
    ])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path


@dataclass
class Check:
    """One method check: its deck, its points and how to judge its rows."""

    name: str
    title: str
    deck: object
    cell: Cell
    variant: str
    points: list
    judge: object
    hand: dict = field(default_factory=dict)
    # Hold the outputs in a second deck of the same points, whose rows judge also takes
    held: object = None


def out_folder(build, corner=None):
    """Return the folder of the method netlists, or of one corner's results."""
    folder = Path(build) / "checks" / "hand"
    return folder / corner.name if corner else folder


def _index(summary):
    """Return the slew and load index that the method cells borrow."""
    cells = load_cells(summary)
    if INDEX_CELL not in cells:
        raise CheckError(f"{INDEX_CELL} is not in cells.toml; the method checks borrow its index")
    return grid(summary, cells[INDEX_CELL])


def capacitor_items(rows, rel):
    """Judge every window of the ideal capacitor's rows against its capacitance."""
    items = []
    for row in rows:
        for window, column in WINDOWS.items():
            figure = f"{window} {row['edge']}, slew {row['slew_ns']:g} ns"
            items.append(relative_item("capacitor", figure, reading("capacitor", row, column), CAPACITANCE_FF, rel,
                                       edge=row["edge"], window=window, slew_ns=row["slew_ns"]))
    return items


def capacitor_check(kit, corner, summary, rel, build="build"):
    """Render the ideal capacitor deck: 10 fF from A to VGND at the fastest, reference and slowest slew."""
    cell = method_cell("method_capacitor")
    path = write_method_netlist(out_folder(build) / "netlists" / "method_capacitor.spice", cell,
                                f"{CAPACITANCE_FF:g} fF from A to VGND", [f"Cpin A VGND {CAPACITANCE_FF:g}f"])
    slews, loads = _index(summary)
    ref_slew, ref_load = reference(slews, loads)
    state = cell.states("A")[0]
    points = [Point("A", state, slew, ref_load) for slew in sorted({min(slews), ref_slew, max(slews)})]
    deck = make_deck(kit, cell, corner, summary, "method", points, f"hand/capacitor/{corner.name}", build=build,
                     netlist=path)

    def judge(rows):
        return capacitor_items(rows, rel)

    return Check("capacitor", f"{CAPACITANCE_FF:g} fF capacitor", deck, cell, "method", points, judge,
               {"capacitance_ff": CAPACITANCE_FF})


def rc_items(rows, thresholds, tau_ns, rel):
    """Judge every window of the RC's rows against the hand values, then each receiver window's fall against its rise.

    A receiver window read out of time order on the fall gives the other window's value, which breaks
    its symmetry figure.
    """
    items = []
    for row in rows:
        ramp = thresholds.ramp(row["slew_ns"])
        hands = rc_hands(thresholds, tau_ns, ramp, row["edge"])
        for window, column in WINDOWS.items():
            figure = f"{window} {row['edge']}, ramp {ramp:.4f} ns"
            items.append(relative_item("rc", figure, reading("rc", row, column), hands[window], rel, edge=row["edge"],
                                       window=window, slew_ns=row["slew_ns"], ramp_ns=ramp))

    # Hold each receiver window's fall to its rise
    for slew in sorted({row["slew_ns"] for row in rows}):
        found = {edge: [row for row in rows if row["slew_ns"] == slew and row["edge"] == edge] for edge in EDGES}
        if any(len(edge_rows) != 1 for edge_rows in found.values()):
            raise CheckError(f"the RC method deck gave {len(found['rise'])} rise and {len(found['fall'])} fall rows "
                             f"at slew {slew:g} ns, not one each")
        rise, fall = found["rise"][0], found["fall"][0]
        ramp = thresholds.ramp(slew)
        for name, window in SYMMETRY.items():
            column = WINDOWS[window]
            figure = f"{name} fall equals {name} rise, ramp {ramp:.4f} ns"
            items.append(relative_item("rc", figure, reading("rc", fall, column), reading("rc", rise, column), rel,
                                       edge="fall", window=window, slew_ns=slew, ramp_ns=ramp, against="rise"))
    return items


def rc_check(kit, corner, summary, rel, build="build"):
    """Render the RC deck: 10 fF behind 10 kOhm at the reference slew."""
    cell = method_cell("method_rc")
    path = write_method_netlist(
        out_folder(build) / "netlists" / "method_rc.spice", cell,
        f"{CAPACITANCE_FF:g} fF behind {RESISTANCE_KOHM:g} kOhm from A to VGND",
        [f"Rseries A nseries {RESISTANCE_KOHM:g}k", f"Cpin nseries VGND {CAPACITANCE_FF:g}f"],
    )
    slews, loads = _index(summary)
    ref_slew, ref_load = reference(slews, loads)
    points = [Point("A", cell.states("A")[0], ref_slew, ref_load)]
    deck = make_deck(kit, cell, corner, summary, "method", points, f"hand/rc/{corner.name}", build=build,
                     netlist=path)
    thresholds = Thresholds.from_header(summary["header"])
    time_constant = time_constant_ns()
    ramp = thresholds.ramp(ref_slew)

    def judge(rows):
        return rc_items(rows, thresholds, time_constant, rel)

    return Check("rc", f"{CAPACITANCE_FF:g} fF behind {RESISTANCE_KOHM:g} kOhm", deck, cell, "method", points, judge,
                 {"capacitance_ff": CAPACITANCE_FF, "resistance_kohm": RESISTANCE_KOHM, "tau_ns": time_constant,
                  "ramp_ns": ramp, "windows_ff": rc_hands(thresholds, time_constant, ramp, "rise")})


def miller_items(free_rows, held_rows, rel):
    """Judge the ideal inverting stage: free 2 C, held C and their difference C, on both edges."""
    items = []
    hands = {"free": 2 * MILLER_FF, "held": MILLER_FF, "Miller part": MILLER_FF}
    for edge in ("rise", "fall"):
        free = [row for row in free_rows if row["edge"] == edge]
        held = [row for row in held_rows if row["edge"] == edge]
        if len(free) != 1 or len(held) != 1:
            raise CheckError(f"the Miller method deck gave {len(free)} free and {len(held)} held {edge} rows, not one each")
        free, held = free[0]["energy_charge_ff"], held[0]["energy_charge_ff"]
        for figure, measured in (("free", free), ("held", held), ("Miller part", free - held)):
            items.append(relative_item("miller", f"energy {edge}, {figure}", measured, hands[figure], rel, edge=edge,
                                       window="energy", slew_ns=free_rows[0]["slew_ns"]))
    return items


def miller_check(kit, corner, summary, rel, build="build"):
    """Render the ideal inverting stage with 1 fF from input to output, free and with X held, at the reference point.

    X follows vdd - A through 1 kOhm, so a free edge moves the capacitor by twice the swing.
    """
    cell = method_cell("method_miller", "!A")
    path = write_method_netlist(
        out_folder(build) / "netlists" / "method_miller.spice", cell,
        f"ideal inverting stage, {MILLER_FF:g} fF from A to X",
        [f"Cmiller A X {MILLER_FF:g}f", "Einv ninv VGND VPWR A 1", f"Rout ninv X {TIE_KOHM:g}k"], tie=False,
    )
    slews, loads = _index(summary)
    ref_slew, ref_load = reference(slews, loads)
    points = [Point("A", cell.states("A")[0], ref_slew, ref_load)]
    decks = {held: make_deck(kit, cell, corner, summary, "method", points,
                             f"hand/miller/{corner.name}/{'held' if held else 'free'}", build=build, netlist=path,
                             held=held)
             for held in (False, True)}

    def judge(rows, held_rows):
        return miller_items(rows, held_rows, rel)

    return Check("miller", f"{MILLER_FF:g} fF across an ideal inverting stage", decks[False], cell, "method", points,
                 judge, {"capacitance_ff": MILLER_FF, "free_ff": 2 * MILLER_FF, "held_ff": MILLER_FF},
                 held=decks[True])


def gate_items(rows, hand_ff, pin, slew, load, factor):
    """Judge the mean energy charge of each edge's arc states against the hand gate capacitance.

    The figure's label names the states of the mean.
    """
    items = []
    for edge in ("rise", "fall"):
        arcs = [row for row in rows if row["edge"] == edge and row["arc"]]
        if not arcs:
            raise CheckError(f"{pin} has no arc on a {edge} edge")
        states = ", ".join(row["state"] for row in arcs)
        figure = (f"energy {edge}, mean of {len(arcs)} arc state{'s' if len(arcs) > 1 else ''} ({states}), "
                  f"device netlist")
        measured = statistics.fmean(row["energy_charge_ff"] for row in arcs)
        items.append(factor_item("gate", figure, measured, hand_ff, factor, edge=edge, window="energy",
                                 slew_ns=slew, load_pf=load))
    return items


def gate_check(kit, corner, summary, factor, build="build", log=print):
    """Work out the hand gate capacitance from the kit's W and L, then render the device-pass deck at the reference point."""
    cells = load_cells(summary)
    if GATE_CELL not in cells:
        raise CheckError(f"{GATE_CELL} is not in cells.toml")
    cell = cells[GATE_CELL]
    path = netlist_path(GATE_VARIANT, cell, build)
    if not path.is_file():
        raise CheckError(f"device-pass netlist {path} is missing; run pincap --build {build} extract {cell.name}")
    hand = gate_hand(kit.models, corner.process, kit_netlist(kit, cell.name), GATE_PIN, log=log)
    slews, loads = grid(summary, cell)
    ref_slew, ref_load = reference(slews, loads)
    points = [Point(GATE_PIN, state, ref_slew, ref_load) for state in cell.states(GATE_PIN)]
    deck = make_deck(kit, cell, corner, summary, GATE_VARIANT, points, f"hand/gate/{corner.name}", build=build,
                     netlist=path)

    def judge(rows):
        return gate_items(rows, hand["hand_ff"], f"{cell.name} {GATE_PIN}", ref_slew, ref_load, factor)

    return Check("gate", f"{cell.name} {GATE_PIN} gate", deck, cell, GATE_VARIANT, points, judge, hand)


def measure(checks, kit, corner, jobs=None, build="build", use_cache=True, log=print):
    """Run the decks of some checks on a pool of jobs workers and judge each; return each check's rows and items."""
    decks = [check.deck for check in checks] + [check.held for check in checks if check.held]
    results = runner.run_decks(decks, kit, jobs=jobs, build=build, use_cache=use_cache, log=log)
    held_results = iter(results[len(checks):])
    judged = []
    for check, readings in zip(checks, results[:len(checks)], strict=True):
        rows = rows_of(check.deck, check.cell, corner, check.variant, check.points, readings)
        if check.held:
            held_rows = rows_of(check.held, check.cell, corner, check.variant, check.points, next(held_results))
            judged.append((rows + held_rows, check.judge(rows, held_rows)))
        else:
            judged.append((rows, check.judge(rows)))
    return judged


# Write the results


def write_report(path, corner, results, command, revision):
    """Write the markdown table of the method figures."""
    lines = [
        f"# Method checks at {corner.name}",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        "Each figure compares the charge the project's own decks measure with a hand value. Capacitances are in fF.",
        "The receiver1 and receiver2 figures are the CCS receiver capacitances C1 and C2, the charge between the",
        "ramp's slew and delay threshold crossings over the voltage step between them, in time order along the edge.",
        "The RC check's figures of the form \"C1 fall equals C1 rise\" take the rise reading as the hand value.",
        "The gate check compares the device-pass netlist with Cox W L + (cgso + cgdo) W from the model card,",
        "with W and L read from the kit's SPICE netlist. The bounds are `method_rel` and `gate_factor` of",
        "`spec/accuracy.toml`.",
        "",
        "| Check | Figure | Hand | Measured | Error | Bound | Pass |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for result in results.values():
        for item in result["items"]:
            lines.append(f"| {result['title']} | {item['figure']} | {item['hand_ff']:.3f} | {item['measured_ff']:.3f} "
                         f"| {item['error']} | {item['bound']} | {'yes' if item['passed'] else 'NO'} |")
    gate = results.get("gate")
    if gate:
        lines += [
            "",
            f"Model-card values of the gate check, section `{corner.process}`:",
            "",
            "| Transistor | Model bin | W um | L um | toxe m | epsrox | cgso F/m | cgdo F/m | Gate fF |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        ]
        for device in gate["hand"]["devices"]:
            card = device["card"]
            lines.append(
                f"| {device['name']} | {device['bin']} | {device['w_m'] * 1e6:g} | {device['l_m'] * 1e6:g} "
                f"| {card['toxe']['value']:.4g} | {card['epsrox']['value']:.4g} | {card['cgso']['value']:.4g} "
                f"| {card['cgdo']['value']:.4g} | {device['gate_ff']:.3f} |"
            )
        sources = {device["bin"]: device for device in gate["hand"]["devices"]}
        lines += ["", "The values come from these lines of the kit:", ""]
        for name, device in sources.items():
            wheres = ", ".join(f"{value} on line {device['card'][value]['where'].rsplit(':', 1)[1]}"
                               for value in CARD_VALUES)
            lines.append(f"- `{name}` in `{device['bin_where'].rsplit(':', 1)[0]}`, {wheres}")
    missed = [f"{result['title']}" for result in results.values() if not result["passed"]]
    lines += ["", "All figures pass." if not missed else f"Missed: {', '.join(missed)}.", ""]
    return write_text(path, "\n".join(lines))


def run(kit, corner, build="build", jobs=None, log=print, report=None, command=None):
    """Run the four method checks at a corner, write their results and fail on any figure that misses."""
    summary = kits.kit_library(kit, corner, cell_names(), build=build)
    revision = commit()

    # Work out the hand values and render the decks
    limit = bounds()
    checks = [capacitor_check(kit, corner, summary, limit["method_rel"], build),
              rc_check(kit, corner, summary, limit["method_rel"], build),
              miller_check(kit, corner, summary, limit["method_rel"], build),
              gate_check(kit, corner, summary, limit["gate_factor"], build, log=log)]
    log(f"method checks at {corner.name}: {len(checks)} decks, {sum(len(check.points) for check in checks)} points")
    judged = measure(checks, kit, corner, jobs, build, log=log)

    # Write each check's result
    results = {}
    folder = out_folder(build, corner)
    for check, (rows, items) in zip(checks, judged, strict=True):
        failed = [item for item in items if not item["passed"]]
        top = worst(items)
        result = {
            "check": check.name, "title": check.title, "corner": corner.name, "passed": not failed,
            "items": items, "failed": len(failed), "worst": top, "rows": rows, "hand": check.hand,
        }
        write_json(folder / f"{check.name}.json", result)
        results[check.name] = result
        state = "passed" if not failed else f"MISSED ({len(failed)} of {len(items)} figures)"
        log(f"{check.title} at {corner.name}: {state}; worst {top['figure']}: hand {top['hand_ff']:.4f} fF, "
            f"measured {top['measured_ff']:.4f} fF, {top['error']} against {top['bound']}")
    report = Path(report) if report else REPORTS / f"method-{corner.name}.md"
    write_report(report, corner, results, command or command_line(), revision)
    log(f"wrote {report} and {folder}")
    missed = [name for name, result in results.items() if not result["passed"]]
    if missed:
        raise CheckError(f"method checks at {corner.name} missed: "
                         + "; ".join(f"{name} {results[name]['worst']['figure']} {results[name]['worst']['error']}"
                                     for name in missed))
    return results
