"""Limits, written figures and bounds shared by the checks."""

import json
import math
import os
from pathlib import Path

from .. import runner
from ..cells import EDGES, RECEIVER_TABLES, cell_names, load_cells
from ..decks import DeckError, Point, grid, make_deck, reference, rows_of
from ..files import read_liberty, read_toml
from ..kit import KitError, kit_library

ACCURACY = Path("spec/accuracy.toml")
FARADS = {"ff": 1e-15, "pf": 1e-12}
# Written Liberty files parsed in this process, by path and text
_PARSED = {}


class CheckError(DeckError):
    """A check that can't run or whose input is wrong."""


def limits(section, path=ACCURACY):
    """Read one section of the specification's accuracy limits."""
    path = Path(path)
    data = read_toml(path, None, CheckError)
    if section not in data:
        raise CheckError(f"{path} has no [{section}]")
    return data[section]


def bound(direct, rel, abs_ff):
    """Return the allowed error at a direct value: rel of it or abs_ff, whichever is larger."""
    return max(rel * abs(direct), abs_ff)


def compare(value, direct, rel, abs_ff):
    """Return the error, the bound and whether the value is within it."""
    if not (math.isfinite(value) and math.isfinite(direct)):
        raise CheckError(f"can't compare {value} with {direct}")
    error = value - direct
    allowed = bound(direct, rel, abs_ff)
    return error, allowed, abs(error) <= allowed


def worst_item(items):
    """Return the item furthest past, or nearest to, its bound."""
    if not items:
        raise CheckError("no item to judge")
    return max(items, key=lambda item: item["ratio"])


def cell_and_pins(kit, corner, cell_name, pin=None, build="build"):
    """Return a corner's kit summary, one cell of cells.toml and the pins to judge: one, or every input."""
    summary = kit_library(kit, corner, cell_names(), build=build)
    cells = load_cells(summary)
    if cell_name not in cells:
        raise KitError(f"cell '{cell_name}' is not a cell of cells.toml; known: {', '.join(cells)}")
    cell = cells[cell_name]
    if pin is not None:
        cell.check_pin(pin)
    return summary, cell, [pin] if pin is not None else list(cell.inputs)


def _plain(value):
    return str(getattr(value, "value", value))


def written_library(path):
    """Parse a written Liberty file, once a process while its text stays the same."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError):
        # Let the parse report a file that can't be read
        return read_liberty(path, "written Liberty", CheckError)
    key = (str(path.resolve()), text)
    if key not in _PARSED:
        _PARSED[key] = read_liberty(path, "written Liberty", CheckError)
    return _PARSED[key]


def written_cell(path, cell_name, prefix="sky130_fd_sc_hd__"):
    """Read one cell group of a written Liberty file and the factor from its capacitance unit to fF."""
    path = Path(path)
    library = written_library(path)
    unit = library["capacitive_load_unit"]
    if unit is None:
        raise CheckError(f"{path} has no capacitive_load_unit")
    name = _plain(unit[1]).lower()
    if name not in FARADS:
        raise CheckError(f"{path}: unknown capacitance unit {name}")
    to_ff = float(unit[0]) * FARADS[name] / FARADS["ff"]
    group = library.get_group("cell", prefix + cell_name)
    if group is None:
        raise CheckError(f"{path} holds no cell {prefix + cell_name}")
    return group, to_ff


def read_written_outputs(path, cell_name, outputs):
    """Read the own capacitance of some three-state outputs of one cell from a written Liberty file, in fF."""
    group, to_ff = written_cell(path, cell_name)
    found = {}
    for pin in group.get_groups("pin"):
        name = _plain(pin.args[0])
        if name not in outputs:
            continue
        if _plain(pin["direction"]) != "output" or pin["three_state"] is None:
            raise CheckError(f"{path}: {cell_name} {name} is not written as a three-state output")
        if pin["capacitance"] is None:
            raise CheckError(f"{path}: {cell_name} {name} has no capacitance")
        found[name] = float(pin["capacitance"]) * to_ff
    missing = [name for name in outputs if name not in found]
    if missing:
        raise CheckError(f"{path}: {cell_name} has no output pin {', '.join(missing)}")
    return found


def read_written(path, cell_name, prefix="sky130_fd_sc_hd__"):
    """Read the capacitance figures of one cell's input pins from a written Liberty file, in fF."""
    path = Path(path)
    group, to_ff = written_cell(path, cell_name, prefix)
    figures = {}
    for pin in group.get_groups("pin"):
        if _plain(pin["direction"]) != "input":
            continue
        entry = {}
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pin[attribute] is None:
                raise CheckError(f"{path}: {cell_name} {pin.args[0]} has no {attribute}")
            entry[attribute] = float(pin[attribute]) * to_ff
        for attribute in ("rise_capacitance_range", "fall_capacitance_range"):
            value = pin[attribute]
            if value is None or len(value) != 2:
                raise CheckError(f"{path}: {cell_name} {pin.args[0]} has no {attribute}")
            entry[attribute] = [float(value[0]) * to_ff, float(value[1]) * to_ff]
        figures[str(getattr(pin.args[0], "value", pin.args[0]))] = entry
    return figures


def read_written_receivers(path, cell_name, prefix="sky130_fd_sc_hd__"):
    """Read the receiver tables of one cell's input pins from a written Liberty file, slews in ns and values in fF.

    Return {pin: {"slews": [...], "receiver_capacitance1_rise": [...], ...}} with
    the four tables of each pin on the slews of its first table.
    """
    path = Path(path)
    names = list(RECEIVER_TABLES)

    def numbers(where, value):
        # Read the list's own text, because liberty-parser keeps a quoted list as one string.
        if value is None:
            raise CheckError(f"{path}: {where} is missing")
        parts = value if isinstance(value, (list, tuple)) else [value]
        found = []
        for item in ",".join(_plain(part) for part in parts).split(","):
            try:
                parsed = float(item.strip())
            except ValueError:
                parsed = None
            if parsed is None or not math.isfinite(parsed):
                raise CheckError(f"{path}: {where} reads {item.strip()!r}, not a finite number")
            found.append(parsed)
        return found

    group, to_ff = written_cell(path, cell_name, prefix)
    receivers = {}
    for pin in group.get_groups("pin"):
        if _plain(pin["direction"]) != "input":
            continue
        name = _plain(pin.args[0])
        holders = pin.get_groups("receiver_capacitance")
        if len(holders) != 1:
            raise CheckError(f"{path}: {cell_name} {name} has {len(holders)} receiver_capacitance groups, not one")

        # Read each table on its own index
        entry = {}
        for table_name in names:
            tables = holders[0].get_groups(table_name)
            if len(tables) != 1:
                raise CheckError(f"{path}: {cell_name} {name} has {len(tables)} {table_name} tables, not one")
            where = f"{cell_name} {name} {table_name}"
            slews = numbers(f"{where} index_1", tables[0]["index_1"])
            values = numbers(f"{where} values", tables[0]["values"])
            if len(slews) != len(values):
                raise CheckError(f"{path}: {where} holds {len(values)} values on {len(slews)} slews")
            if "slews" not in entry:
                entry["slews"] = slews
            elif slews != entry["slews"]:
                raise CheckError(f"{path}: {where} index_1 differs from the pin's {names[0]} index_1")
            entry[table_name] = [value * to_ff for value in values]
        receivers[name] = entry
    return receivers


def write_text(path, text):
    """Write a result or report atomically."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def write_json(path, payload):
    """Write a JSON result atomically."""
    return write_text(path, json.dumps(payload, indent=1))


def reference_runs(kit, corner, summary, cell, pins, variants, prefix, build="build", jobs=None, log=print,
                   cached=None):
    """Run every side state of each pin at the reference point on each netlist variant.

    Return the rows, the state labels of each pin and its arc states by edge. cached, where
    given, is filled with the count of readings of each variant and how many of them came
    from the run cache.
    """
    slews, loads = grid(summary, cell)
    ref_slew, ref_load = reference(slews, loads)

    # Render one deck a pin and netlist
    jobs_list = []
    for name in pins:
        points = [Point(name, state, ref_slew, ref_load) for state in cell.states(name)]
        for variant in variants:
            label = f"{prefix}/{cell.name}/{name}/{corner.name}/{variant}"
            deck = make_deck(kit, cell, corner, summary, variant, points, label, build)
            jobs_list.append((deck, variant, points))
    log(f"{prefix} {cell.name} at {corner.name}: {len(jobs_list)} decks, {sum(len(p) for _, _, p in jobs_list)} points")
    stats = {}
    results = runner.run_decks([deck for deck, _, _ in jobs_list], kit, jobs=jobs, build=build, log=log, stats=stats)
    rows = []
    for (deck, variant, points), readings, hit in zip(jobs_list, results, stats["from_cache"], strict=True):
        found = rows_of(deck, cell, corner, variant, points, readings)
        rows += found
        if cached is not None:
            counts = cached.setdefault(variant, {"readings": 0, "cached": 0})
            counts["readings"] += len(found)
            counts["cached"] += len(found) if hit else 0

    # Name the states and arcs of each pin
    states = {name: [state.label for state in cell.states(name)] for name in pins}
    arcs = {name: {edge: [state.label for state in cell.states(name) if cell.is_arc(state, name, edge)]
                   for edge in EDGES} for name in pins}
    return rows, states, arcs
