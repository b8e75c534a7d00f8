"""Boundary nets of the example macro."""

import math
from dataclasses import dataclass
from pathlib import Path

from .files import read_toml
from .kit import PREFIX, KitError
from .rc import Capacitor, RcError, Resistor, build_tree

NETS = Path("nets")
# Keys of a net file and of its items
NET_KEYS = {"name", "description", "root", "sections", "ramp_ns", "drivers", "segments", "vias", "loads"}
SEGMENT_KEYS = {"from", "to", "layer", "width_um", "length_um"}
VIA_KEYS = {"from", "to", "layers", "cuts"}
LOAD_KEYS = {"node", "instance", "cell", "pin"}
# Drivers each net names, strongest first
DRIVERS = ("strong", "typical", "weak")
# Separator of an instance and its pin, as SPEF writes it
PIN_DELIMITER = ":"


class NetError(KitError):
    """A net file that can't be used."""


@dataclass(frozen=True)
class Segment:
    start: str
    end: str
    layer: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class ViaStack:
    start: str
    end: str
    layers: tuple
    cuts: int


@dataclass(frozen=True)
class Load:
    node: str
    instance: str
    cell: str
    pin: str

    @property
    def sink(self):
        return f"{self.instance}{PIN_DELIMITER}{self.pin}"


@dataclass(frozen=True)
class Net:
    name: str
    description: str
    root: str
    sections: int
    ramp_ns: float
    drivers: dict
    segments: tuple
    vias: tuple
    loads: tuple
    path: Path

    @property
    def cells(self):
        return sorted({load.cell for load in self.loads})


# Read net files


def _fail(where, message):
    raise NetError(f"{where}: {message}")


def _keys(where, table, allowed, required):
    if not isinstance(table, dict):
        _fail(where, "is not a table")
    unknown = sorted(set(table) - allowed)
    if unknown:
        _fail(where, f"unknown key {', '.join(unknown)}; known: {', '.join(sorted(allowed))}")
    missing = [key for key in sorted(required) if key not in table]
    if missing:
        _fail(where, f"lacks {', '.join(missing)}")


def _name(where, value, key):
    if not isinstance(value, str) or not value or not value.replace("_", "").isalnum():
        _fail(where, f"{key} {value!r} is not a name of letters, digits and underscores")
    return value


def _positive(where, value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        _fail(where, f"{key} {value!r} is not a positive number")
    return float(value)


def _count(where, value, key):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        _fail(where, f"{key} {value!r} is not a whole number of 1 or more")
    return value


def _items(where, data, key, label, allowed, required):
    items = data.get(key, [])
    if not isinstance(items, list):
        _fail(where, f"{key} is not a list of tables")
    for number, item in enumerate(items, start=1):
        _keys(f"{where} {label} {number}", item, allowed, required)
    return items


def read_net(path):
    """Read one net file; fail naming the file and the item at fault."""
    path = Path(path)
    data = read_toml(path, "net file", NetError)
    where = f"net file {path}"
    _keys(where, data, NET_KEYS, NET_KEYS - {"description", "vias"})
    name = _name(where, data["name"], "name")
    where = f"net {name} ({path})"
    root = _name(where, data["root"], "root")
    sections = _count(where, data["sections"], "sections")
    ramp_ns = _positive(where, data["ramp_ns"], "ramp_ns")

    # Read the drivers by name
    drivers = data["drivers"]
    _keys(f"{where} drivers", drivers, set(DRIVERS), set(DRIVERS))
    drivers = {driver: _positive(f"{where} driver {driver}", drivers[driver], "ohms") for driver in DRIVERS}

    segments = []
    for number, item in enumerate(_items(where, data, "segments", "segment", SEGMENT_KEYS, SEGMENT_KEYS), start=1):
        at = f"{where} segment {number}"
        segments.append(Segment(_name(at, item["from"], "from"), _name(at, item["to"], "to"),
                                _name(at, item["layer"], "layer"), _positive(at, item["width_um"], "width_um"),
                                _positive(at, item["length_um"], "length_um")))
    vias = []
    for number, item in enumerate(_items(where, data, "vias", "via stack", VIA_KEYS, VIA_KEYS), start=1):
        at = f"{where} via stack {number}"
        layers = item["layers"]
        if not isinstance(layers, list) or not layers:
            _fail(at, f"layers {layers!r} is not a list of via names")
        vias.append(ViaStack(_name(at, item["from"], "from"), _name(at, item["to"], "to"),
                             tuple(_name(at, layer, "layer") for layer in layers), _count(at, item["cuts"], "cuts")))
    loads = []
    for number, item in enumerate(_items(where, data, "loads", "load", LOAD_KEYS, LOAD_KEYS), start=1):
        at = f"{where} load {number}"
        loads.append(Load(_name(at, item["node"], "node"), _name(at, item["instance"], "instance"),
                          _name(at, item["cell"], "cell"), _name(at, item["pin"], "pin")))
    if not segments:
        _fail(where, "has no segment")
    if not loads:
        _fail(where, "has no load")
    sinks = [load.sink for load in loads]
    repeated = sorted({sink for sink in sinks if sinks.count(sink) > 1})
    if repeated:
        _fail(where, f"names the load {repeated[0]} twice")
    description = data.get("description", "")
    if not isinstance(description, str):
        _fail(where, "description is not text")
    return Net(name, description, root, sections, ramp_ns, drivers, tuple(segments), tuple(vias), tuple(loads), path)


def net_files(folder=NETS):
    """List the net files of a folder by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NetError(f"net folder {folder} is missing")
    return sorted(folder.glob("*.toml"))


def read_nets(names=None, folder=NETS):
    """Read every net of a folder, or the named ones; fail on a name no file holds or a name given twice."""
    nets = {}
    for path in net_files(folder):
        net = read_net(path)
        if net.name in nets:
            raise NetError(f"net {net.name} is named by both {nets[net.name].path} and {path}")
        nets[net.name] = net
    if not names:
        return list(nets.values())
    unknown = [name for name in names if name not in nets]
    if unknown:
        raise NetError(f"no net file under {folder} holds net {unknown[0]}; known: {', '.join(nets)}")
    if len(set(names)) != len(names):
        raise NetError(f"net list {' '.join(names)} names a net twice")
    return [nets[name] for name in names]


# Split nets by the cells of a library


def net_set(nets, cells):
    """Return the nets whose every load cell is in cells, and the others with the cells they lack (R32)."""
    kept, left_out = [], []
    for net in nets:
        missing = [cell for cell in net.cells if cell not in cells]
        if missing:
            left_out.append((net, missing))
        else:
            kept.append(net)
    return kept, left_out


# Build RC trees


def segment_parts(segment, wire):
    """Return a segment's resistance in ohm and its capacitance to substrate in F.

    The area capacitance covers width times length and the perimeter capacitance
    both long sides. The ends are left out, because they join another segment or
    a via.
    """
    ohms = wire.ohm_per_square * segment.length_um / segment.width_um
    attofarads = (wire.area_af_per_um2 * segment.width_um * segment.length_um
                  + wire.perimeter_af_per_um * 2 * segment.length_um)
    return ohms, attofarads * 1e-18


def via_ohms(stack, layers, where):
    """Return a via stack's resistance: each via's cut resistance over the cut count, in series."""
    total = 0.0
    for name in stack.layers:
        if name not in layers.vias:
            _fail(where, f"unknown via {name}; known: {', '.join(layers.vias)}")
        total += layers.vias[name].ohm / stack.cuts
    return total


def build_net_tree(net, layers, pins):
    """Build the RC tree of a net at a corner: wires cut into sections, via stacks, and each load's pin capacitance.

    pins maps (cell, pin) to the written capacitance in fF. A segment of N sections
    has N resistors and puts half a section's capacitance at each end of each.
    """
    where = f"net {net.name}"
    resistors, capacitors = [], []
    for number, segment in enumerate(net.segments, start=1):
        at = f"{where} segment {number}"
        if segment.layer not in layers.wires:
            _fail(at, f"unknown layer {segment.layer}; known: {', '.join(layers.wires)}")
        ohms, farads = segment_parts(segment, layers.wires[segment.layer])
        nodes = [segment.start] + [f"{net.name}_s{number}_{index}" for index in range(1, net.sections)] + [segment.end]
        for index in range(net.sections):
            label = f"segment {number} section {index + 1}"
            resistors.append(Resistor(nodes[index], nodes[index + 1], ohms / net.sections, label))
            capacitors.append(Capacitor(nodes[index], farads / net.sections / 2, label))
            capacitors.append(Capacitor(nodes[index + 1], farads / net.sections / 2, label))
    for number, stack in enumerate(net.vias, start=1):
        at = f"{where} via stack {number}"
        resistors.append(Resistor(stack.start, stack.end, via_ohms(stack, layers, at), f"via stack {number}"))

    # Load each sink with its pin's written capacitance
    sinks = {}
    for number, load in enumerate(net.loads, start=1):
        key = (load.cell, load.pin)
        if key not in pins:
            _fail(f"{where} load {number}", f"the library has no input pin {load.pin} on {PREFIX}{load.cell}")
        capacitors.append(Capacitor(load.node, pins[key] * 1e-15, f"load {load.sink}"))
        sinks[load.sink] = load.node
    try:
        return build_tree(net.name, net.root, resistors, capacitors, sinks)
    except RcError as error:
        raise NetError(str(error)) from None

