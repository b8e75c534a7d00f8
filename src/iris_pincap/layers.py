"""Layer data from the kit's Magic tech."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError
from .netlist import _Layers, _section, _tech_lines
from .provenance import made_by

# Extraction variant of each corner. The slow corner takes the high resistance and high capacitance
# variant and the fast corner the low resistance and low capacitance one, so that a slow corner's nets
# are slow too.
CORNER_VARIANTS = {"tt": "", "ss": "hrhc", "ff": "lrlc"}
WIRES = ("li1", "met1", "met2", "met3", "met4", "met5")
VIAS = ("mcon", "via1", "via2", "via3", "via4")

# Quantity, tech unit, unit and divisor of each rule keyword read
KEYWORDS = {
    "resist": ("sheet", "mohm/sq", "ohm/sq", 1000.0),
    "defaultareacap": ("area", "aF/um^2", "aF/um^2", 1.0),
    "defaultperimeter": ("perimeter", "aF/um", "aF/um", 1.0),
    "contact": ("via", "mohm", "ohm", 1000.0),
}
WIRE_KEYWORDS = ("resist", "defaultareacap", "defaultperimeter")
# Word count of each form read. A defaultareacap or defaultperimeter of another length names a second
# plane, so it is a capacitance to that plane and not to substrate.
FORMS = {"resist": (3, 4), "contact": (3,), "defaultareacap": (4,), "defaultperimeter": (4,)}
VALUE_AT = {"resist": 2, "contact": 2, "defaultareacap": 3, "defaultperimeter": 3}
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
ALIAS_DEPTH = 20


@dataclass(frozen=True)
class Source:
    file: str
    variant: str
    line: int


@dataclass(frozen=True)
class Value:
    layer: str
    quantity: str
    keyword: str
    text: str
    tech_unit: str
    value: float
    unit: str
    source: Source


@dataclass(frozen=True)
class Wire:
    name: str
    sheet: Value
    area: Value
    perimeter: Value

    @property
    def ohm_per_square(self):
        return self.sheet.value

    @property
    def area_af_per_um2(self):
        return self.area.value

    @property
    def perimeter_af_per_um(self):
        return self.perimeter.value


@dataclass(frozen=True)
class Via:
    name: str
    resistance: Value

    @property
    def ohm(self):
        return self.resistance.value


@dataclass(frozen=True)
class Layers:
    corner: str
    variant: str
    style: str
    tech: str
    wires: dict
    vias: dict

    def values(self):
        """List every value, the wires first in WIRES order, then the vias."""
        found = []
        for name in WIRES:
            wire = self.wires[name]
            found += [wire.sheet, wire.area, wire.perimeter]
        return found + [self.vias[name].resistance for name in VIAS]


class _Names(_Layers):
    """Type and alias names of a tech file, resolved to the types they name."""

    def types_named(self, word, depth=0):
        """Return the types that one word of a rule names, each by its first name."""
        if depth > ALIAS_DEPTH:
            raise KitError(f"tech alias loop at '{word}'")
        named = set()
        for part in re.split(r"[,()]", word):
            # Take a '*type' as its own type. The contacts that '*' adds have rules of their own.
            name = part.strip().lstrip("*").partition("/")[0]
            if not name or name == "space":
                continue
            if name.startswith("~"):
                raise KitError(f"'{word}' names types by exclusion, which this reader does not resolve")
            if name in self.aliases:
                named |= self.types_named(self.aliases[name], depth + 1)
            elif name in self.types:
                named.add(self.types[name][0])
            else:
                raise KitError(f"unknown layer '{name}' in '{word}'")
        return named


def shown_path(path):
    """Give a tech file relative to PDK_ROOT, or as given when it lies outside."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return Path(os.path.abspath(path)).relative_to(os.path.abspath(root)).as_posix()
        except ValueError:
            pass
    return str(path)


def _statements(lines, first, last):
    """Yield each statement of a section as its first line number and words, less comments."""
    start, held = None, ""
    for number, line in enumerate(lines[first + 1 : last], first + 2):
        text = line.rstrip()
        if start is None:
            start, held = number, text
        else:
            held = f"{held} {text.strip()}"
        # Hold a line that ends in a backslash for the next
        if held.endswith("\\"):
            held = held[:-1]
            if number < last:
                continue
        words = held.split("#", 1)[0].split()
        if words:
            yield start, words
        start, held = None, ""


def _variant_names(text):
    return [name.strip().strip("()") for name in text.split(",")]


def _shown_variants(names):
    return ",".join(f"({name})" for name in names)


def _number(text, where):
    """Read a tech value, a finite number of zero or more."""
    if not NUMBER.fullmatch(text):
        raise KitError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise KitError(f"{where}: '{text}' is not a finite number")
    if value < 0:
        raise KitError(f"{where}: '{text}' is negative")
    return value


def _find_style(statements, style, path):
    """Return the style's line, its variants and its statements."""
    starts = [index for index, (_, words) in enumerate(statements) if words[0] == "style"]
    chosen = [index for index in starts if statements[index][1][1:2] == [style]]
    if not chosen:
        raise KitError(f"{path}: the extract section has no style {style}")
    first = chosen[0]
    line, words = statements[first]
    later = [index for index in starts if index > first]
    end = later[0] if later else len(statements)
    listed = _variant_names("".join(words[3:])) if words[2:3] == ["variants"] else [""]
    return line, listed, statements[first + 1 : end]


def read_layers(tech, variant, corner="", style="ngspice"):
    """Read the wire and via values of one extract style and variant of a tech file."""
    path = Path(tech)
    lines = [line.decode("latin-1") for line in _tech_lines(path)]
    shown = shown_path(path)
    try:
        names = _Names(lines)
        types_line = _section(lines, "types")[0] + 1
        first, last = _section(lines, "extract")
    except KitError as error:
        raise KitError(f"{path}: {error}") from None

    # Resolve the project's names to the tech's types
    targets = {}
    for group, members in (("wire", WIRES), ("via", VIAS)):
        for name in members:
            if name not in names.types:
                raise KitError(f"{path}:{types_line}: the types section names no {group} {name}")
            targets.setdefault(group, {}).setdefault(names.types[name][0], []).append(name)

    # Find the style and its variant
    style_line, listed, statements = _find_style(list(_statements(lines, first, last)), style, path)
    if variant not in listed:
        raise KitError(f"{path}:{style_line}: style {style} lists no variant ({variant}), "
                       f"only {_shown_variants(listed)}")

    # Collect the rules of the variant
    active = True
    units = None
    found = {}
    for line, words in statements:
        keyword = words[0]
        if keyword == "variants":
            spec = "".join(words[1:])
            active = spec == "*" or variant in _variant_names(spec)
            continue
        if not active:
            continue
        if keyword == "units":
            units = words[1:]
            continue
        if keyword not in KEYWORDS or len(words) < 2:
            continue
        where = f"{path}:{line}"
        try:
            named = names.types_named(words[1])
        except KitError as error:
            raise KitError(f"{where}: {error}") from None
        group = "wire" if keyword in WIRE_KEYWORDS else "via"
        matched = [name for type_name in sorted(named) for name in targets[group].get(type_name, [])]
        if not matched or (keyword.startswith("default") and len(words) not in FORMS[keyword]):
            continue
        if len(words) not in FORMS[keyword]:
            raise KitError(f"{where}: '{' '.join(words)}' is not a {keyword} rule of a known form")
        quantity, tech_unit, unit, divisor = KEYWORDS[keyword]
        text = words[VALUE_AT[keyword]]
        # Take zero as the tech writes it. A value the tech lacks is an error, never zero.
        value = _number(text, where)
        for name in matched:
            if (name, quantity) in found:
                raise KitError(f"{where}: a second {keyword} for {name} in variant ({variant}), "
                               f"after line {found[name, quantity].source.line}")
            found[name, quantity] = Value(name, quantity, keyword, text, tech_unit, value / divisor, unit,
                                          Source(shown, variant, line))

    # Refuse capacitance in other units than aF/um^2 and aF/um
    if units != ["microns"]:
        raise KitError(f"{path}:{style_line}: style {style} variant ({variant}) has no 'units microns', "
                       f"so its capacitance would not be in aF/um^2 and aF/um")

    # Require every value
    needed = [(name, keyword) for name in WIRES for keyword in WIRE_KEYWORDS]
    needed += [(name, "contact") for name in VIAS]
    for name, keyword in needed:
        if (name, KEYWORDS[keyword][0]) not in found:
            raise KitError(f"{path}:{style_line}: style {style} variant ({variant}) has no {keyword} for {name}")
    wires = {name: Wire(name, found[name, "sheet"], found[name, "area"], found[name, "perimeter"])
             for name in WIRES}
    vias = {name: Via(name, found[name, "via"]) for name in VIAS}
    return Layers(corner, variant, style, shown, wires, vias)


def corner_layers(kit, corner_name):
    """Read the kit's layer data at a corner's variant."""
    if corner_name not in CORNER_VARIANTS:
        raise KitError(f"unknown corner '{corner_name}' for layer data; known: {', '.join(CORNER_VARIANTS)}")
    return read_layers(kit.tech, CORNER_VARIANTS[corner_name], corner=corner_name)


# Report


def _variant_text(variant):
    return "the nominal variant ()" if variant == "" else f"variant ({variant})"


def _tech_text(tech):
    root = os.environ.get("PDK_ROOT")
    if root and not Path(tech).is_absolute() and (Path(root) / tech).is_file():
        return f"`{tech}` under `$PDK_ROOT`"
    return f"`{tech}`"


def write_report(layers, path):
    """Write the table of a corner's layer values."""
    path = Path(path)
    where = layers.corner or f"variant ({layers.variant})"
    lines = [
        f"# Layer data at {where}",
        "",
        made_by(),
        "",
        "This report is generated by `pincap layers`. Run the command again rather than edit it.",
        "",
        f"It lists the wire and via values of {_tech_text(layers.tech)}, extract style "
        f"`{layers.style}`, {_variant_text(layers.variant)}. Corner tt reads the nominal variant. Corner ss "
        "reads (hrhc), the tech's high resistance and high capacitance variant, and corner ff reads (lrlc), "
        "its low resistance and low capacitance one, because a slow corner's nets are slow too and a fast "
        "corner's nets fast.",
        "",
        "The values model each wire over the substrate, by its area and perimeter capacitance. Coupling "
        "to other nets is left out. The tech gives resistance in milliohm, per square for a wire and per "
        "cut for a via, and the value column gives it in ohm. Capacitance stays as the tech writes it.",
        "",
        "| layer | quantity | keyword | in the tech | tech unit | value | unit | line |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for value in layers.values():
        lines.append(f"| {value.layer} | {value.quantity} | {value.keyword} | {value.text} | {value.tech_unit} | "
                     f"{value.value:.6g} | {value.unit} | {value.source.line} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
