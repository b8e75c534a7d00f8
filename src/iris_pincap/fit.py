"""Pin models and Liberty figures from measured rows."""

import json
import math
import os
import statistics
from collections import Counter
from pathlib import Path

from .cells import EDGES, RECEIVER_TABLES
from .decks import DeckError, grid, reference
from .files import read_json
from .measure import VARIANTS, held_loads
from .paths import model_path
from .table import Table

WINDOWS = {"energy": "energy_charge_ff", "edge": "edge_charge_ff", "receiver1": "receiver1_ff",
           "receiver2": "receiver2_ff"}
# Allow a slew of the rows to differ from the grid's by rounding only.
SLEW_SLACK = 1e-9


def _tables(rows, slews, loads):
    """Build the energy and edge tables of one pin, edge and state on the loads it must cover."""
    slew_column = rows["slew_ns"].tolist()
    load_column = rows["load_pf"].tolist()
    used_loads = sorted(set(load_column))
    used_slews = sorted(set(slew_column))
    # Match the slews within rounding, as the rows hold ten digits and the refined grid's midpoints more.
    if len(used_slews) != len(slews) or any(abs(used - slew) > SLEW_SLACK * slew
                                            for used, slew in zip(used_slews, sorted(slews))):
        raise DeckError(f"rows cover slews {used_slews}, not the grid {slews}")
    if used_loads != sorted(loads):
        raise DeckError(f"rows cover loads {used_loads}, not {sorted(loads)}")
    # Fail on a grid point met more than once
    points = list(zip(slew_column, load_column))
    for (slew, load), count in sorted(Counter(points).items()):
        if count != 1:
            raise DeckError(f"{count} rows at slew {slew} ns, load {load} pF")
    # Lay each column out on the grid with plain lists, which is far quicker than a pandas pivot
    places = {point: index for index, point in enumerate(points)}
    tables = {}
    for window, column in WINDOWS.items():
        found = rows[column].tolist()
        values = []
        for slew in used_slews:
            row = []
            for load in used_loads:
                index = places.get((slew, load))
                if index is None or math.isnan(found[index]):
                    raise DeckError(f"0 rows at slew {slew} ns, load {load} pF")
                row.append(float(found[index]))
            values.append(row)
        tables[window] = Table(used_slews, used_loads, values)
    return tables


def figures_of(values, arcs):
    """Return Liberty figures of one pin from per-state values at the reference point.

    values[edge][state] is the energy-charge capacitance in fF; arcs[edge] names the
    arc states. Scalars are the mean over arcs (over all states where the edge has
    none); ranges are the least and greatest over all states.
    """
    figures = {}
    for edge in EDGES:
        by_state = values[edge]
        if not by_state:
            raise DeckError(f"no state measured on the {edge} edge")
        basis = [state for state in by_state if state in arcs[edge]] or list(by_state)
        least = min(by_state, key=by_state.get)
        greatest = max(by_state, key=by_state.get)
        figures[edge] = statistics.fmean(by_state[state] for state in basis)
        figures[f"{edge}_basis"] = "arcs" if arcs[edge] else "all states"
        figures[f"{edge}_range"] = [by_state[least], by_state[greatest]]
        figures[f"{edge}_range_states"] = [least, greatest]
    return figures


def receiver_of(states, arcs, slews, load):
    """Return the receiver tables of one pin over the grid slews at one load, in fF.

    Each table is the mean over the edge's arc states, or over all its states
    where the edge has none, as the scalars are made. states holds the fitted
    tables of each state, arcs[edge] the labels of the arc states.
    """
    if not states:
        raise DeckError("no state to make the receiver tables from")
    basis = {edge: sorted(arcs[edge]) or sorted(states) for edge in EDGES}
    tables = {}
    for name, (window, edge) in RECEIVER_TABLES.items():
        readings = [Table.from_dict(states[label]["tables"][edge][window]) for label in basis[edge]]
        tables[name] = [statistics.fmean(table(slew, load) for table in readings) for slew in slews]
        for slew, value in zip(slews, tables[name]):
            if not (math.isfinite(value) and value > 0):
                raise DeckError(f"{name} at {slew} ns reads {value:.4g} fF, not a finite positive capacitance")
    return {"slews": list(slews), "load": load, "tables": tables, "states": basis,
            "basis": {edge: "arcs" if arcs[edge] else "all states" for edge in EDGES}}


def split_of(full_figures, device_figures, device_values):
    """Split each pin's written figure into its device and interconnect parts, in fF.

    full_figures and device_figures hold figures_of results by pin, device_values
    the device netlist's energy charge by pin, edge and state at the reference
    point. Both parts of an edge take the basis of its full scalar.
    """
    split = {}
    for pin, full in full_figures.items():
        if pin not in device_figures:
            raise DeckError(f"{pin} has no device-netlist figures to split its capacitance")
        split[pin] = {}
        for edge in EDGES:
            device = device_figures[pin][edge]
            # Take the device netlist's figure as the device part, the rest as interconnect.
            device_part, interconnect_part = device, full[edge] - device
            split[pin][edge] = {
                "full": full[edge],
                "device": device_part,
                "interconnect": interconnect_part,
                "basis": full[f"{edge}_basis"],
                "device_states": dict(device_values[pin][edge]),
            }
    return split


# Columns fit reads from a measurement file
COLUMNS = ("corner", "cell", "variant", "output", "pin", "state", "slew_ns", "load_pf", "edge",
           "energy_charge_ff", "edge_charge_ff", "receiver1_ff", "receiver2_ff")
# Outputs of a run: free, or clamped at their level before each edge
OUTPUTS = ("free", "held")


def read_rows(csv_path, cell, corner):
    """Read a cell's measurement rows; fail on rows of another cell or corner, or an unknown variant."""
    import pandas

    csv_path = Path(csv_path)
    try:
        rows = pandas.read_csv(csv_path, dtype={"state": str, "cell": str, "corner": str, "variant": str})
    except (OSError, pandas.errors.ParserError, pandas.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise DeckError(f"measurement {csv_path} can't be read: {error}") from None
    missing = [name for name in COLUMNS if name not in rows.columns]
    if missing:
        raise DeckError(f"measurement {csv_path} lacks the column{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    if rows.empty:
        raise DeckError(f"measurement {csv_path} holds no rows")

    # Refuse rows measured for another cell or corner
    for column, wanted in (("cell", cell.name), ("corner", corner.name)):
        others = sorted(set(rows[column].astype(str)) - {wanted})
        if others:
            raise DeckError(f"measurement {csv_path} holds rows of {column} {', '.join(others)}, not only {wanted}")
    unknown = sorted(set(rows["variant"].astype(str)) - set(VARIANTS))
    if unknown:
        raise DeckError(f"measurement {csv_path} holds the unknown variant{'s' if len(unknown) > 1 else ''} "
                        f"{', '.join(unknown)}; known: {', '.join(VARIANTS)}")
    unknown = sorted(set(rows["output"].astype(str)) - set(OUTPUTS))
    if unknown:
        raise DeckError(f"measurement {csv_path} holds the unknown output kind{'s' if len(unknown) > 1 else ''} "
                        f"{', '.join(unknown)}; known: {', '.join(OUTPUTS)}")

    # Refuse a number that is missing or not finite
    for column in ("slew_ns", "load_pf", "energy_charge_ff", "edge_charge_ff", "receiver1_ff", "receiver2_ff"):
        values = pandas.to_numeric(rows[column], errors="coerce")
        bad = rows[~values.map(lambda value: math.isfinite(value))]
        if not bad.empty:
            first = bad.iloc[0]
            raise DeckError(f"measurement {csv_path}: {column} reads '{first[column]}' on the {first['variant']} row of "
                            f"{first['pin']} {first['state']} {first['edge']} at {first['slew_ns']} ns, {first['load_pf']} pF")
        rows[column] = values
    return rows


def fit_cell(cell, corner, summary, csv_path, build="build"):
    """Build the model of one cell at one corner and write it as JSON."""
    rows = read_rows(csv_path, cell, corner)
    slews, loads = grid(summary, cell)
    ref_slew, ref_load = reference(slews, loads)
    model = {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "slews": slews,
        "loads": loads,
        "reference": {"slew": ref_slew, "load": ref_load},
        "pins": {},
        "states": {},
        "figures": {},
        "receiver": {},
    }
    free = rows[rows["output"] == "free"]
    held = rows[(rows["output"] == "held") & (rows["variant"] == "full")]
    for variant in sorted(set(free["variant"])):
        part = free[free["variant"] == variant]
        variant_values = {}
        variant_figures = {}
        for pin in cell.inputs:
            pin_rows = part[part["pin"] == pin]
            if pin_rows.empty:
                raise DeckError(f"{cell.name} {pin} has no {variant} rows at {corner.name}")
            values = {edge: {} for edge in EDGES}
            arcs = {edge: set() for edge in EDGES}
            states = {}
            for state in cell.states(pin):
                state_rows = pin_rows[pin_rows["state"] == state.label]
                if state_rows.empty:
                    raise DeckError(f"{cell.name} {pin} state {state.label} has no {variant} rows")
                entry = {"arc": {}, "tables": {}, "levels": {}}
                for edge in EDGES:
                    edge_rows = state_rows[state_rows["edge"] == edge]
                    arc = bool(cell.is_arc(state, pin, edge))
                    entry["arc"][edge] = arc
                    entry["levels"][edge] = list(cell.window(state, pin, edge))
                    if arc:
                        arcs[edge].add(state.label)
                    if variant == "full":
                        tables = _tables(edge_rows, slews, loads)
                        entry["tables"][edge] = {window: table.as_dict() for window, table in tables.items()}
                        values[edge][state.label] = tables["energy"](ref_slew, ref_load)
                    else:
                        at_reference = edge_rows[
                            (abs(edge_rows["slew_ns"] / ref_slew - 1) <= 1e-6)
                            & (abs(edge_rows["load_pf"] / ref_load - 1) <= 1e-6)
                        ]
                        if len(at_reference) != 1:
                            raise DeckError(f"{cell.name} {pin} {state.label} {edge}: no {variant} row at the reference point")
                        values[edge][state.label] = float(at_reference["energy_charge_ff"].iloc[0])
                states[state.label] = entry
            if variant == "full":
                model["pins"][pin] = {"states": states}
                model["receiver"][pin] = receiver_of(states, arcs, slews, ref_load)
            variant_values[pin] = values
            variant_figures[pin] = figures_of(values, arcs)
        check_finite(variant_figures, f"{cell.name} {variant}")
        model["states"][variant] = variant_values
        model["figures"][variant] = variant_figures
    if "full" not in model["figures"]:
        raise DeckError(f"{cell.name} at {corner.name} has no full-netlist rows")
    if "device" not in model["figures"]:
        raise DeckError(f"{cell.name} at {corner.name} has no device-netlist rows; the device / interconnect "
                        f"split needs them (run pincap measure with the device variant)")

    # Split each figure at the reference point
    model["split"] = split_of(model["figures"]["full"], model["figures"]["device"], model["states"]["device"])

    # Take the Miller part of every arc, and the own capacitance of each three-state output
    model["miller"] = miller_of(cell, model, held, slews, held_loads(loads), ref_slew, ref_load)
    model["outputs"] = {output: output_model(cell, output, free, slews, ref_slew) for output in cell.driven_outputs()}
    out = model_path(build, corner.name, cell.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(model, indent=1))
    temporary.replace(out)
    return out


def miller_of(cell, model, held, slews, loads, ref_slew, ref_load):
    """Fit the held-output tables of every arc state and return the Miller part of each arc.

    The Miller part is C(arc) - C(arc, output held) at the reference point, in the
    energy charge and, beside it, in the edge charge. The held tables go into the
    model beside the free ones.
    """
    miller = {}
    for pin in cell.inputs:
        pin_rows = held[held["pin"] == pin]
        for state in cell.states(pin):
            edges = [edge for edge in EDGES if cell.is_arc(state, pin, edge)]
            if not edges:
                continue
            state_rows = pin_rows[pin_rows["state"] == state.label]
            if state_rows.empty:
                raise DeckError(f"{cell.name} {pin} arc state {state.label} has no held-output rows; "
                                f"run pincap measure with the full variant")
            entry = model["pins"][pin]["states"][state.label]
            entry["held"] = {}
            for edge in EDGES:
                tables = _tables(state_rows[state_rows["edge"] == edge], slews, loads)
                entry["held"][edge] = {window: table.as_dict() for window, table in tables.items()}
                if edge not in edges:
                    continue
                readings = {}
                for window in WINDOWS:
                    readings[window] = (Table.from_dict(entry["tables"][edge][window])(ref_slew, ref_load),
                                        tables[window](ref_slew, ref_load))
                (free_energy, held_energy), (free_edge, held_edge) = readings["energy"], readings["edge"]
                miller.setdefault(pin, {}).setdefault(edge, {})[state.label] = {
                    "free_ff": free_energy, "held_ff": held_energy, "miller_ff": free_energy - held_energy,
                    "free_edge_ff": free_edge, "held_edge_ff": held_edge, "edge_miller_ff": free_edge - held_edge,
                }
    return miller


def output_model(cell, output, free, slews, ref_slew):
    """Fit a three-state output driven as a pin with its driver off: tables over slew, and its figures.

    Its capacitance is the mean of its rise and fall figures, each the mean over the
    driver-off states, as for an input edge without an arc.
    """
    view = cell.output_view(output)
    rows = free[(free["pin"] == output) & (free["variant"] == "full")]
    if rows.empty:
        raise DeckError(f"{cell.name} {output} has no rows driven with its driver off; run pincap measure "
                        f"with the full variant")
    loads = sorted(set(rows["load_pf"]))
    states = {}
    values = {edge: {} for edge in EDGES}
    for state in view.states(output):
        state_rows = rows[rows["state"] == state.label]
        if state_rows.empty:
            raise DeckError(f"{cell.name} {output} state {state.label} has no rows")
        states[state.label] = {"tables": {}}
        for edge in EDGES:
            tables = _tables(state_rows[state_rows["edge"] == edge], slews, loads)
            states[state.label]["tables"][edge] = {window: table.as_dict() for window, table in tables.items()}
            values[edge][state.label] = tables["energy"](ref_slew, loads[0])
    figures = figures_of(values, {edge: set() for edge in EDGES})
    check_finite({output: figures}, f"{cell.name} {output}")
    return {"states": states, "values": values, "figures": figures,
            "capacitance": (figures["rise"] + figures["fall"]) / 2}


def read_model(path):
    """Read a model file."""
    return read_json(path, "model", DeckError)


def check_finite(figures, where="figures"):
    """Fail on a scalar or range end that is not a finite number."""
    for pin, entry in figures.items():
        for edge in EDGES:
            least, greatest = entry[f"{edge}_range"]
            for name, value in ((edge, entry[edge]), (f"{edge}_range min", least), (f"{edge}_range max", greatest)):
                if not math.isfinite(value):
                    raise DeckError(f"{where} {pin} {name} figure is not finite")
