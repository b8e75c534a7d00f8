"""Cell netlists."""

import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import stamp
from .kit import PREFIX, KitError

VARIANTS = ("full", "device", "plain")
SCRIPTS = Path(__file__).resolve().parents[2] / "extract"
MAGIC = "magic"
MAGIC_TIMEOUT = 300
# Magic scripts of both passes, and the Python sources that write the netlists
MAGIC_SCRIPTS = ("magic_common.tcl", "magic_full.tcl", "magic_device.tcl")
SOURCES = [Path(__file__).resolve()]

# Planes of local interconnect and metal. Every type on them is wiring.
WIRING_PLANES = ("locali", "metal1", "metal2", "metal3", "metal4", "metal5", "metali")

# Capacitance rules of a Magic extract section, in default and explicit forms
CAPACITANCE_KEYWORDS = (
    "defaultareacap",
    "defaultperimeter",
    "defaultoverlap",
    "defaultsideoverlap",
    "defaultsidewall",
    "areacap",
    "perimc",
    "overlap",
    "sideoverlap",
    "sidewall",
)

SCALE = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "mil": 25.4e-6,
    "g": 1e9,
    "t": 1e12,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that can't be read."""


class ExtractionError(RuntimeError):
    """A Magic run or its result that can't be used."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict = field(hash=False)

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def bulk(self):
        return self.nodes[3]


@dataclass(frozen=True)
class Capacitor:
    name: str
    node1: str
    node2: str
    farads: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    capacitors: list
    nets: list

    def gates(self, net):
        """List the devices whose gate is a net."""
        return [device for device in self.devices if device.gate == net]

    def capacitance(self, net):
        """Add up the capacitors with one end on a net, in farads."""
        total = 0.0
        for capacitor in self.capacitors:
            if (capacitor.node1 == net) != (capacitor.node2 == net):
                total += capacitor.farads
        return total


@dataclass(frozen=True)
class TechRule:
    line: int
    count: int
    keyword: str
    text: str
    wiring: tuple


# SPICE numbers


def spice_number(text):
    """Read a SPICE number such as 0.42, 420000u, 1e+06u or 0.74245f."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


# Netlist reading


def _logical_lines(text, source):
    """Join continuation lines and drop comments, keeping line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _device(words, where):
    """Read one transistor line: name, d g s b, model and parameters."""
    names = [word for word in words if "=" not in word]
    params = [word for word in words if "=" in word]
    if len(names) != 6 or words[: len(names)] != names:
        raise NetlistError(f"{where}: expected 'NAME D G S B MODEL key=value...', got '{' '.join(words)}'")
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: bad parameter '{word}'")
        try:
            values[key.lower()] = spice_number(value)
        except NetlistError as error:
            raise NetlistError(f"{where}: parameter {key}: {error}") from None
    return Device(names[0], names[5], tuple(names[1:5]), values)


def _capacitor(words, where):
    """Read one capacitor line: name, two nodes and farads."""
    if len(words) < 4 or any("=" in word for word in words[:4]):
        raise NetlistError(f"{where}: expected 'NAME NODE NODE VALUE', got '{' '.join(words)}'")
    try:
        farads = spice_number(words[3])
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}") from None
    return Capacitor(words[0], words[1], words[2], farads)


def parse_subckt(text, source="netlist"):
    """Read the one subcircuit of a SPICE text."""
    subckt = None
    closed = False
    for number, line in _logical_lines(text, source):
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: a second .subckt, but a netlist holds one subcircuit")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is listed twice in '{line}'")
            subckt = Subckt(words[1], ports, [], [], [])
        elif keyword == ".ends":
            if subckt is None or closed:
                raise NetlistError(f"{where}: .ends without .subckt")
            closed = True
        elif keyword in (".end", ".option", ".options", ".param"):
            continue
        elif subckt is None or closed:
            raise NetlistError(f"{where}: '{line}' is outside a subcircuit")
        elif keyword[0] in "xm":
            subckt.devices.append(_device(words, where))
        elif keyword[0] == "c":
            subckt.capacitors.append(_capacitor(words, where))
        else:
            raise NetlistError(f"{where}: unexpected element '{words[0]}'")
    if subckt is None:
        raise NetlistError(f"{source}: no .subckt found")
    if not closed:
        raise NetlistError(f"{source}: subcircuit {subckt.name} has no .ends, so the file is cut short")
    nets = set(subckt.ports)
    for device in subckt.devices:
        nets.update(device.nodes)
    for capacitor in subckt.capacitors:
        nets.update((capacitor.node1, capacitor.node2))
    subckt.nets = sorted(nets)
    return subckt


def read_subckt(path):
    """Read the one subcircuit of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    return parse_subckt(path.read_text(), str(path))


def order_ports(text, ports, source="netlist"):
    """Rewrite a netlist's .subckt line to list its ports in a given order."""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.lstrip().lower().startswith(".subckt"):
            break
    else:
        raise NetlistError(f"{source}: no .subckt found")
    # Take in the header's continuation lines too
    end = index + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    words = " ".join(line.strip().lstrip("+") for line in lines[index:end]).split()
    found = [word for word in words[2:] if "=" not in word]
    settings = [word for word in words[2:] if "=" in word]
    if sorted(found) != sorted(ports) or len(set(found)) != len(found):
        raise ExtractionError(
            f"{source}: ports {' '.join(found)} don't match the kit's {' '.join(ports)}"
        )
    header = " ".join([words[0], words[1], *ports, *settings]) + "\n"
    return "".join(lines[:index] + [header] + lines[end:])


# Kit netlist


def kit_subckt_text(kit, cell):
    """Return a cell's subcircuit from the kit's SPICE library, as written."""
    name = PREFIX + cell
    if not kit.spice.is_file():
        raise KitError(f"kit SPICE library {kit.spice} is missing")
    found = []
    with open(kit.spice, newline="") as handle:
        for line in handle:
            words = line.split()
            if not found:
                if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                    found.append(line)
                continue
            found.append(line)
            if words and words[0].lower() == ".ends":
                return "".join(found)
    if found:
        raise KitError(f"cell '{cell}': subcircuit {name} in {kit.spice} has no .ends")
    raise KitError(f"cell '{cell}' is not in kit {kit.name}: no subcircuit {name} in {kit.spice}")


def kit_layout(kit, cell):
    """Return a cell's .mag file in the kit."""
    if not cell or "/" in cell or cell != cell.strip():
        raise KitError(f"cell '{cell}' is not a cell name")
    path = kit.mag_dir / f"{PREFIX}{cell}.mag"
    if not path.is_file():
        raise KitError(f"cell '{cell}' is not in kit {kit.name}: {path} is missing")
    return path


# Technology copy without wiring capacitance


def _section(lines, name):
    """Find the first and last line index of a tech section."""
    start = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if start is None and stripped == name:
            start = index
        elif start is not None and stripped == "end":
            return start, index
    raise KitError(f"tech file has no complete '{name}' section")


def _entries(lines, name):
    """List the lines of a section as words, less comments."""
    first, last = _section(lines, name)
    entries = []
    for line in lines[first + 1 : last]:
        words = line.split("#", 1)[0].split()
        if words:
            entries.append(words)
    return entries


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


class _Layers:
    """Plane, type and alias names of a tech file, and which are wiring."""

    def __init__(self, lines):
        # Read plane names and their aliases
        self.planes = {}
        for words in _entries(lines, "planes"):
            names = words[0].split(",")
            for name in names:
                self.planes[name] = names[0]
        missing = set(WIRING_PLANES) - set(self.planes.values())
        if missing:
            raise KitError(f"tech file lacks the wiring planes {', '.join(sorted(missing))}")

        # Read type names with their home plane
        self.types = {}
        for words in _entries(lines, "types"):
            plane = self.planes.get(words[0].lstrip("-"))
            if plane is None or len(words) != 2:
                raise KitError(f"tech types line '{' '.join(words)}' is not 'plane names'")
            names = words[1].split(",")
            for name in names:
                self.types[name] = (names[0], plane)

        # Read contact types and aliases
        self.contacts = set()
        for words in _entries(lines, "contact"):
            if words[0] in self.types:
                self.contacts.add(self.types[words[0]][0])
        self.aliases = {words[0]: words[1] for words in _entries(lines, "aliases") if len(words) >= 2}

    def is_wiring_type(self, name):
        """Tell whether a type lies on a wiring plane or is a contact or via."""
        canonical, plane = self.types[name]
        return plane in WIRING_PLANES or canonical in self.contacts

    def wiring(self, word, depth=0):
        """List the wiring layers and planes that one word of a rule names."""
        if depth > 20:
            raise KitError(f"tech alias loop at '{word}'")
        found = []
        for token in re.split(r"[,()]", word):
            # Judge a '*type' by its base type, because the contacts that '*' adds share that layer.
            token = token.strip().lstrip("~*")
            if not token:
                continue
            name, _, plane = token.partition("/")
            if plane:
                if plane not in self.planes:
                    raise KitError(f"tech rule names unknown plane '{plane}' in '{word}'")
                if self.planes[plane] in WIRING_PLANES:
                    found.append(token)
            if name == "space":
                continue
            if name in self.aliases:
                if self.wiring(self.aliases[name], depth + 1):
                    found.append(name)
            elif name in self.types:
                if self.is_wiring_type(name):
                    found.append(name)
            elif name in self.planes:
                if self.planes[name] in WIRING_PLANES:
                    found.append(name)
            else:
                raise KitError(f"tech rule names unknown layer '{name}' in '{word}'")
        return found


def _tech_lines(tech):
    path = Path(tech)
    if not path.is_file():
        raise KitError(f"tech file {path} is missing")
    return path.read_bytes().splitlines(keepends=True)


def _split_rules(raw):
    """Split the capacitance rules of an extract section by the layers they name."""
    lines = [line.decode("latin-1") for line in raw]
    layers = _Layers(lines)
    first, last = _section(lines, "extract")
    removed, kept = [], []
    index = first + 1
    while index < last:
        # Join a rule continued with a backslash
        start = index
        text = lines[index].rstrip("\r\n")
        while text.rstrip().endswith("\\") and index + 1 < last:
            index += 1
            text = text.rstrip()[:-1] + " " + lines[index].strip()
        index += 1
        words = text.split("#", 1)[0].split()
        if not words or words[0] not in CAPACITANCE_KEYWORDS:
            continue
        names = []
        for word in words[1:]:
            if not _is_number(word):
                names.extend(layers.wiring(word))
        rule = TechRule(start + 1, index - start, words[0], " ".join(words), tuple(names))
        (removed if names else kept).append(rule)
    return removed, kept


def capacitance_rules(tech):
    """List a tech file's capacitance rules as (removed, kept).

    A rule is removed when any layer, alias or plane it names is wiring,
    which is any type on the local interconnect or a metal plane and any
    contact or via. Each rule carries its first line number, counted from
    1, and its number of lines.
    """
    return _split_rules(_tech_lines(tech))


def device_tech(kit, build="build"):
    """Write the kit's tech file less its wiring capacitance rules."""
    raw = _tech_lines(kit.tech)
    removed, kept = _split_rules(raw)
    if not removed:
        raise KitError(f"{kit.tech} has no wiring capacitance rule to remove")
    dropped = {rule.line - 1 + offset for rule in removed for offset in range(rule.count)}
    content = b"".join(line for index, line in enumerate(raw) if index not in dropped)
    path = Path(build) / "tech" / f"{kit.name}-device.tech"
    if path.is_file() and path.read_bytes() == content:
        return path
    _write(path, content)
    return path


# Magic runs


def _write(path, content):
    """Write a file under a temporary name, then rename it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    if isinstance(content, bytes):
        temporary.write_bytes(content)
    else:
        with open(temporary, "w", newline="") as handle:
            handle.write(content)
    temporary.replace(path)


def extract_layout(kit, layout, variant, build="build", name=None):
    """Extract one .mag file with Magic, as the full or the device pass.

    The netlist and Magic's log stay in build/extract/NAME/VARIANT/, a
    folder emptied first; NAME is the layout's name unless given.
    """
    if variant not in ("full", "device"):
        raise ValueError(f"Magic pass '{variant}' is not 'full' or 'device'")
    layout = Path(layout).resolve()
    if not layout.is_file():
        raise ExtractionError(f"layout {layout} is missing")
    header = layout.read_text(errors="replace").splitlines()[:2]
    if header != ["magic", f"tech {kit.name}"]:
        raise ExtractionError(f"layout {layout} is not a Magic layout for {kit.name}")
    if shutil.which(MAGIC) is None:
        raise ExtractionError(f"'{MAGIC}' is not on PATH; install Magic 8.3 to extract")
    script = SCRIPTS / f"magic_{variant}.tcl"
    if not script.is_file():
        raise ExtractionError(f"Magic script {script} is missing")
    tech = kit.tech if variant == "full" else device_tech(kit, build)
    tech = Path(tech).resolve()

    # Empty the scratch folder
    scratch = Path(build).resolve() / "extract" / (name or layout.stem) / variant
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    netlist = scratch / f"{layout.stem}.spice"
    log = scratch / "magic.log"

    # Run Magic on the kit's startup file with the chosen tech file
    environment = dict(
        os.environ,
        PDK_ROOT=str(kit.root.parent),
        IRIS_LAYOUT=str(layout),
        IRIS_TECH=str(tech),
        IRIS_KIT_TECH=str(Path(kit.tech).resolve()),
        IRIS_NETLIST=str(netlist),
    )
    command = [MAGIC, "-dnull", "-noconsole", "-T", str(tech), "-rcfile", str(kit.magicrc), str(script)]
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                command,
                cwd=scratch,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=handle,
                stderr=subprocess.STDOUT,
                timeout=MAGIC_TIMEOUT,
            )
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"Magic {variant} pass on {layout.stem} ran over {MAGIC_TIMEOUT} s; see {log}") from None
    if result.returncode != 0 or not netlist.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-8:])
        raise ExtractionError(
            f"Magic {variant} pass on {layout.stem} failed with exit {result.returncode}; see {log}:\n{tail}"
        )
    return netlist


def _device_key(device):
    return (device.name, device.model, device.nodes, tuple(sorted(device.params.items())))


# Extraction stamps


@functools.cache
def magic_version():
    """Return the line that magic --version prints."""
    if shutil.which(MAGIC) is None:
        raise ExtractionError(f"'{MAGIC}' is not on PATH; install Magic 8.3 to extract")
    try:
        done = subprocess.run([MAGIC, "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=60)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"'{MAGIC} --version' ran over 60 s") from None
    lines = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode != 0 or not lines:
        raise ExtractionError(f"'{MAGIC} --version' failed with exit {done.returncode}")
    return lines[0].strip()


def stamp_file(cell, build="build"):
    """Return the stamp of a cell's extraction."""
    return Path(build) / "netlists" / "stamps" / "magic" / f"{cell}.json"


def extraction_inputs(kit, cell, layout, plain_text, variants):
    """Name and hash every input of a cell's extraction; return None where they can't all be named.

    The key holds the layout, the kit's subcircuit, the tech and startup
    files, the Magic scripts, Magic's version and the text of the Python
    sources that write the netlists. A missing input gives None, so that
    the run itself reports it.
    """
    inputs = {"cell": cell, "variants": list(variants), "kit subcircuit": stamp.text_hash(plain_text)}
    files = {}
    if "full" in variants or "device" in variants:
        # Run every time a layout that places subcells, whose files the key does not follow
        if re.search(rb"^use ", Path(layout).read_bytes(), re.MULTILINE):
            return None
        kit_tcl = kit.magicrc.with_name(f"{kit.name}.tcl")
        files |= {"layout": layout, "tech": kit.tech, "magicrc": kit.magicrc}
        if kit_tcl.is_file():
            files["kit tcl"] = kit_tcl
        files |= {f"extract/{name}": SCRIPTS / name for name in MAGIC_SCRIPTS}
        inputs["magic"] = magic_version()
    files |= {f"source {path.name}": path for path in SOURCES}
    return stamp.with_files(inputs, files)


def extract(kit, cell, variants=VARIANTS, build="build", log=print):
    """Write a cell's full, device and plain netlists under build/netlists/.

    Return the written file of each variant. Every netlist is checked
    before any is written: ports in the kit's order, device counts equal
    to the kit's, and the same devices and nets in the full and device
    passes. Keep the netlists of an earlier run whose stamp holds the same
    inputs and the same netlists.
    """
    variants = tuple(variants)
    unknown = [variant for variant in variants if variant not in VARIANTS]
    if unknown or not variants:
        raise ValueError(f"netlist variants {list(variants)}: choose from {', '.join(VARIANTS)}")
    layout = kit_layout(kit, cell)
    plain_text = kit_subckt_text(kit, cell)

    # Keep the netlists of an earlier run on the same inputs
    inputs = extraction_inputs(kit, cell, layout, plain_text, variants)
    outputs = {variant: netlist_file(variant, cell, build) for variant in variants}
    stamped = stamp_file(cell, build)
    if inputs is not None and stamp.kept(stamped, inputs, outputs.values(), build):
        log(f"extraction of {cell} unchanged, kept " + ", ".join(str(path) for path in outputs.values()))
        return outputs

    # Run Magic and stamp the result
    stamp.clear(stamped)
    written = _extract(kit, cell, layout, plain_text, variants, build)
    if inputs is not None:
        stamp.write(stamped, inputs, written.values(), build)
    log(f"extracted {cell}: " + ", ".join(f"{variant} {path}" for variant, path in written.items()))
    return written


def _extract(kit, cell, layout, plain_text, variants, build):
    """Run the Magic passes of a cell, check them against each other and write its netlists."""
    plain = parse_subckt(plain_text, f"{kit.spice} ({cell})")

    # Extract and check each Magic pass
    texts = {}
    subckts = {"plain": plain}
    for variant in ("full", "device"):
        if variant not in variants:
            continue
        netlist = extract_layout(kit, layout, variant, build, name=cell)
        text = order_ports(netlist.read_text(), plain.ports, str(netlist))
        subckt = parse_subckt(text, str(netlist))
        if subckt.name != plain.name:
            raise ExtractionError(f"{netlist}: subcircuit {subckt.name}, expected {plain.name}")
        texts[variant] = text
        subckts[variant] = subckt
    if "plain" in variants:
        texts["plain"] = plain_text

    # Compare the passes
    counts = {variant: len(subckt.devices) for variant, subckt in subckts.items()}
    if len(set(counts.values())) != 1:
        listed = ", ".join(f"{variant} {count}" for variant, count in counts.items())
        raise ExtractionError(f"cell {cell}: device counts differ between passes: {listed}")
    if "full" in subckts and "device" in subckts:
        full, device = subckts["full"], subckts["device"]
        if sorted(map(_device_key, full.devices)) != sorted(map(_device_key, device.devices)):
            raise ExtractionError(f"cell {cell}: the full and device passes found different devices")
        if full.nets != device.nets:
            raise ExtractionError(f"cell {cell}: the full and device passes found different nets")

    # Write the netlists
    written = {}
    for variant in variants:
        path = netlist_file(variant, cell, build)
        text = texts[variant] if variant == "plain" else sort_capacitors(texts[variant])
        _write(path, text)
        written[variant] = path
    return written


def netlist_file(variant, cell, build="build"):
    """Return where a cell's netlist of one variant is written, named by the kit's cell name."""
    return Path(build) / "netlists" / variant / f"{PREFIX}{cell}.spice"


def sort_capacitors(text):
    """Sort and renumber capacitor lines.

    Magic writes them in a different order from run to run; sort them so that
    the same layout gives the same bytes and the run cache holds.
    """
    lines = text.splitlines()
    places = [number for number, line in enumerate(lines) if line[:1] in ("C", "c")]
    capacitors = sorted(tuple(lines[number].split()[1:]) for number in places)
    for order, (number, fields) in enumerate(zip(places, capacitors, strict=True)):
        lines[number] = " ".join((f"C{order}",) + fields)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
