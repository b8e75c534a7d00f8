"""klayout-pex netlists."""

import functools
import os
import re
import subprocess
import time
from collections import Counter
from pathlib import Path

from . import stamp
from .kit import PREFIX
from .netlist import (
    SCRIPTS,
    ExtractionError,
    NetlistError,
    _write,
    kit_subckt_text,
    netlist_file,
    parse_subckt,
    read_subckt,
)

SCRIPT = SCRIPTS / "kpex.sh"
KPEX_TIMEOUT = 600
KLAYOUT = "klayout"
# Python sources that convert kpex's netlist
SOURCES = [Path(__file__).resolve(), Path(__file__).resolve().with_name("netlist.py")]
# kpex names the substrate itself; the kit's port of the nfet bodies is VNB.
SUBSTRATE = "sky130_gnd"
BODY = "VNB"
VERSION = re.compile(r"KLayout-PEX\s+(\S+)", re.IGNORECASE)
# The kit marks the pass gates of its flops as special nfets with a layer that
# kpex's LVS deck does not read, so kpex names them plain nfets. Match them under
# kpex's name and write them under the full pass's.
MODEL_ALIASES = {"sky130_fd_pr__special_nfet_01v8": "sky130_fd_pr__nfet_01v8"}
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


class MappingError(ExtractionError):
    """A kpex net or device that has no counterpart in Magic's full pass."""


# kpex runs


def raw_folder(cell, build="build"):
    """Return the folder where extract/kpex.sh writes a cell's run."""
    return Path(build) / "kpex" / cell


def run_kpex(cell, build="build", log=print):
    """Run extract/kpex.sh on one cell and return kpex's own netlist."""
    if not SCRIPT.is_file():
        raise ExtractionError(f"cell {cell}: kpex script {SCRIPT} is missing")
    out = raw_folder(cell, build).resolve()
    started = time.monotonic()
    try:
        done = subprocess.run(
            ["bash", str(SCRIPT), cell, str(out)],
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=KPEX_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"cell {cell}: kpex ran over {KPEX_TIMEOUT} s; see {out / 'kpex.log'}") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-6:])
        raise ExtractionError(f"cell {cell}: kpex run failed with exit {done.returncode}:\n{tail}")
    netlist = out / f"{cell}.spice"
    if not netlist.is_file():
        raise ExtractionError(f"cell {cell}: kpex wrote no netlist {netlist}")
    log(f"kpex {cell}: 2.5D run in {time.monotonic() - started:.1f} s")
    return netlist


# kpex netlist reading


def read_kpex(path, cell):
    """Read kpex's netlist of a cell; return its subcircuit and kpex's version."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"cell {cell}: kpex netlist {path} is missing")
    text = path.read_text(errors="replace")
    # Drop the backslash that kpex writes before a '$' of a net name.
    text = text.replace("\\$", "$")
    try:
        subckt = parse_subckt(text, str(path))
    except NetlistError as error:
        raise ExtractionError(f"cell {cell}: kpex netlist can't be read: {error}") from None
    if subckt.name != PREFIX + cell:
        raise ExtractionError(f"cell {cell}: kpex netlist {path} holds {subckt.name}, expected {PREFIX + cell}")
    found = VERSION.search(text)
    return subckt, found.group(1) if found else "unknown"


# Net and device mapping


def _size(device):
    """Key a device by model under kpex's name, W and L."""
    model = MODEL_ALIASES.get(device.model, device.model)
    return (model, round(device.params.get("w", 0.0), 6), round(device.params.get("l", 0.0), 6))


def _listed(counter):
    return ", ".join(f"{count} x {model} w={w:g} l={l:g}" for (model, w, l), count in sorted(counter.items()))


def check_sizes(kpex, full):
    """Check that kpex found as many devices of each model, W and L as the full pass."""
    found = Counter(_size(device) for device in kpex.devices)
    expected = Counter(_size(device) for device in full.devices)
    if found != expected:
        raise MappingError(f"{kpex.name}: kpex's devices differ from the full pass's by model, W and L: "
                           f"only in kpex {_listed(found - expected) or 'none'}; "
                           f"only in the full pass {_listed(expected - found) or 'none'}")


def _signatures(subckt, colours):
    """List each net's device terminals, with the colours of the other terminals."""
    found = {net: [] for net in subckt.nets}
    for device in subckt.devices:
        drain, gate, source, bulk = (colours[net] for net in device.nodes)
        key = _size(device)
        found[device.drain].append((key, "diffusion", gate, source, bulk))
        found[device.source].append((key, "diffusion", gate, drain, bulk))
        found[device.gate].append((key, "gate", tuple(sorted((drain, source))), bulk))
        found[device.bulk].append((key, "bulk", gate, tuple(sorted((drain, source)))))
    return {net: tuple(sorted(items)) for net, items in found.items()}


def map_nets(kpex, full, ports):
    """Map every net of kpex's netlist to the name Magic's full pass gives it.

    A port keeps its name, except kpex's substrate sky130_gnd, which is the
    kit's VNB. An inner net takes the name of the full pass's inner net with
    the same device terminals: each net is coloured by the model, W, L and
    terminal of every device it meets and by the colours of the device's other
    terminals, over and over until the colours settle, and two nets match when
    their colour is unique in each netlist. A net left without a match fails by
    name.
    """
    ports = list(ports)
    renamed = {net: (BODY if net == SUBSTRATE else net) for net in kpex.ports}
    if SUBSTRATE in kpex.ports and BODY in kpex.ports:
        raise MappingError(f"{kpex.name}: kpex has both {SUBSTRATE} and {BODY} as ports")
    unknown = [net for net in kpex.ports if renamed[net] not in ports]
    if unknown:
        raise MappingError(f"{kpex.name}: kpex port {', '.join(unknown)} is not a port of the kit's subcircuit "
                           f"({' '.join(ports)})")
    missing = [port for port in ports if port not in renamed.values()]
    if missing:
        raise MappingError(f"{kpex.name}: kpex has no port {', '.join(missing)} of the kit's subcircuit")
    mismatched = [port for port in ports if port not in full.ports]
    if mismatched:
        raise MappingError(f"{full.name}: the full pass lacks the kit's port {', '.join(mismatched)}")

    # Colour ports by name and inner nets alike
    colours = {}
    for side, subckt, names in (("kpex", kpex, renamed), ("full", full, {port: port for port in full.ports})):
        colours[side] = {net: ("port", names[net]) if net in names else ("inner",) for net in subckt.nets}
    members = _members(kpex.name, colours)
    for _ in range(len(kpex.nets) + len(full.nets) + 1):
        # Refine the colours on both netlists with one shared table
        table = {}
        refined = {}
        for side, subckt in (("kpex", kpex), ("full", full)):
            signatures = _signatures(subckt, colours[side])
            refined[side] = {net: table.setdefault((colours[side][net], signatures[net]), len(table))
                             for net in subckt.nets}
        before = len(members["kpex"]) + len(members["full"])
        colours = refined
        members = _members(kpex.name, colours)
        if len(members["kpex"]) + len(members["full"]) == before:
            break

    # Pair the nets whose colour is unique on both sides
    mapping = {}
    alike = []
    for colour, nets in members["kpex"].items():
        if len(nets) == 1:
            mapping[nets[0]] = members["full"][colour][0]
        else:
            alike.append(f"{', '.join(sorted(nets))} (as {', '.join(sorted(members['full'][colour]))})")
    if alike:
        raise MappingError(f"{kpex.name}: kpex nets {'; '.join(alike)} meet alike device terminals, "
                           f"so the rule can't tell which is which")
    return mapping


def _members(name, colours):
    """Group each side's nets by colour; fail on a colour whose count differs between the sides.

    A colour that differs appears in the first round where a net meets other
    device terminals, so the failure names the nets where the netlists part.
    """
    members = {side: {} for side in colours}
    for side, found in colours.items():
        for net, colour in found.items():
            members[side].setdefault(colour, []).append(net)
    differ = [colour for colour in members["kpex"].keys() | members["full"].keys()
              if len(members["kpex"].get(colour, [])) != len(members["full"].get(colour, []))]
    if differ:
        kpex_nets = sorted(net for colour in differ for net in members["kpex"].get(colour, []))
        full_nets = sorted(net for colour in differ for net in members["full"].get(colour, []))
        raise MappingError(f"{name}: kpex net {', '.join(kpex_nets) or 'none'} has no counterpart that meets the same "
                           f"device terminals in the full pass (full pass nets left there: {', '.join(full_nets) or 'none'})")
    return members


def _device_key(device, nodes):
    drain, gate, source, bulk = nodes
    return (_size(device), gate, tuple(sorted((drain, source))), bulk)


def match_devices(kpex, full, mapping):
    """Pair each kpex device with a full-pass device on the same nets; return the full pass's model of each."""
    models = {}
    for device in full.devices:
        models.setdefault(_device_key(device, device.nodes), []).append(device.model)
    found = []
    for device in kpex.devices:
        key = _device_key(device, tuple(mapping[net] for net in device.nodes))
        choices = models.get(key)
        if not choices:
            raise MappingError(f"{kpex.name}: kpex device {device.name} ({device.model} on "
                               f"{' '.join(mapping[net] for net in device.nodes)}) has no counterpart in the full pass")
        if len(set(choices)) > 1:
            raise MappingError(f"{kpex.name}: kpex device {device.name} matches full-pass devices of the models "
                               f"{', '.join(sorted(set(choices)))}")
        found.append(choices.pop())
    left = [model for choices in models.values() for model in choices]
    if left:
        raise MappingError(f"{kpex.name}: {len(left)} full-pass devices have no counterpart in kpex's netlist")
    return found


# Netlist writing


def _number(value):
    return f"{value:.9g}"


def write_text(kpex, mapping, models, ports, version, source):
    """Write kpex's devices and capacitors with mapped nets, as a subcircuit in the kit's port order."""
    lines = [
        f"* klayout-pex {version} 2.5D extraction of {kpex.name}, from {source}",
        "* Written by pincap kpex: ports in the kit's order, the substrate sky130_gnd named VNB,",
        "* inner nets named as Magic's full pass names them, devices and capacitors numbered anew.",
        "",
        f".subckt {kpex.name} {' '.join(ports)}",
    ]
    for number, (device, model) in enumerate(zip(kpex.devices, models, strict=True)):
        nodes = " ".join(mapping[net] for net in device.nodes)
        params = " ".join(f"{key}={_number(device.params[key])}" for key in GEOMETRY if key in device.params)
        others = " ".join(f"{key}={_number(value)}" for key, value in device.params.items() if key not in GEOMETRY)
        lines.append(" ".join(word for word in (f"X{number}", nodes, model, params, others) if word))
    capacitors = sorted((mapping[item.node1], mapping[item.node2], item.farads) for item in kpex.capacitors)
    for number, (first, second, farads) in enumerate(capacitors):
        lines.append(f"C{number} {first} {second} {_number(farads * 1e15)}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def version_of(path):
    """Read the kpex version that a converted netlist names."""
    path = Path(path)
    found = VERSION.search(path.read_text(errors="replace")) if path.is_file() else None
    return found.group(1) if found else "unknown"


def convert(kit, cell, raw, build="build"):
    """Turn kpex's netlist of a cell into build/netlists/kpex/CELL.spice."""
    plain = parse_subckt(kit_subckt_text(kit, cell), f"{kit.spice} ({cell})")
    full_path = netlist_file("full", cell, build)
    if not full_path.is_file():
        raise ExtractionError(f"cell {cell}: full netlist {full_path} is missing; run pincap extract {cell}")
    full = read_subckt(full_path)
    kpex, version = read_kpex(raw, cell)
    check_sizes(kpex, full)
    mapping = map_nets(kpex, full, plain.ports)
    models = match_devices(kpex, full, mapping)
    text = write_text(kpex, mapping, models, plain.ports, version, Path(raw).name)
    # Read the result back before it is written
    parse_subckt(text, f"kpex netlist of {cell}")
    path = netlist_file("kpex", cell, build)
    _write(path, text)
    return path, kpex, mapping


# kpex stamps


def kpex_command():
    """Return the kpex command that extract/kpex.sh runs."""
    return Path(os.environ.get("KPEX") or SCRIPTS.parent / ".venv-kpex" / "bin" / "kpex")


@functools.cache
def tool_versions(command):
    """Return the version lines of kpex and of the klayout it runs, or None where either can't be read."""
    lines = []
    for words in ([command, "--version"], [KLAYOUT, "-v"]):
        try:
            done = subprocess.run(words, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired):
            return None
        found = (done.stdout + done.stderr).strip().splitlines()
        if done.returncode != 0 or not found:
            return None
        lines.append(found[0].strip())
    return lines


def stamp_file(cell, build="build"):
    """Return the stamp of a cell's kpex run."""
    return Path(build) / "netlists" / "stamps" / "kpex" / f"{cell}.json"


def kpex_inputs(kit, cell, full_path, plain_text):
    """Name and hash every input of a cell's kpex run; return None where they can't all be named.

    The key holds the kit's GDS library, the script, the versions of kpex
    and klayout, the full netlist and the kit's subcircuit that the
    conversion reads, and the text of the Python sources that convert.
    A missing input gives None, so that the run itself reports it.
    """
    versions = tool_versions(str(kpex_command()))
    if versions is None:
        return None
    inputs = {"cell": cell, "kpex": versions[0], "klayout": versions[1], "kit subcircuit": stamp.text_hash(plain_text)}
    files = {"gds": kit.gds, "extract/kpex.sh": SCRIPT, "full netlist": full_path}
    files |= {f"source {path.name}": path for path in SOURCES}
    return stamp.with_files(inputs, files)


def extract(kit, cell, build="build", log=print):
    """Run kpex on one cell and write its netlist; fail naming the cell.

    Keep the netlists of an earlier run whose stamp holds the same inputs
    and the same netlists.
    """
    # Check the cell and the full netlist before the run
    plain_text = kit_subckt_text(kit, cell)
    full_path = netlist_file("full", cell, build)
    if not full_path.is_file():
        raise ExtractionError(f"cell {cell}: full netlist {full_path} is missing; run pincap extract {cell}")

    # Keep the netlists of an earlier run on the same inputs
    inputs = kpex_inputs(kit, cell, full_path, plain_text)
    outputs = (netlist_file("kpex", cell, build), raw_folder(cell, build) / f"{cell}.spice")
    stamped = stamp_file(cell, build)
    if inputs is not None and stamp.kept(stamped, inputs, outputs, build):
        log(f"kpex extraction of {cell} unchanged, kept {outputs[0]}, {outputs[1]}")
        return outputs[0]

    # Run kpex and stamp the result
    stamp.clear(stamped)
    raw = run_kpex(cell, build, log)
    path, kpex, mapping = convert(kit, cell, raw, build)
    if inputs is not None:
        stamp.write(stamped, inputs, (path, raw), build)
    inner = sum(1 for net, name in mapping.items() if net != name and net != SUBSTRATE)
    log(f"kpex {cell}: {len(kpex.devices)} devices, {len(kpex.capacitors)} capacitors, "
        f"{inner} inner nets renamed; wrote {path}")
    return path
