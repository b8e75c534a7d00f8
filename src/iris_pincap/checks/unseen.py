"""Unseen-point check of pin models."""

import bisect
import csv
import statistics
from pathlib import Path

from .. import runner
from ..cells import EDGES, RECEIVER_TABLES
from ..decks import Point, grid, make_deck, reference, rows_of
from ..files import read_json
from ..kit import sha256
from ..paths import cell_library_path, model_path
from ..provenance import commit
from ..table import Table
from .common import (CheckError, cell_and_pins, compare, limits, read_written, read_written_outputs,
                     read_written_receivers, worst_item, write_json)

WINDOWS = {"energy": "energy_charge_ff", "edge": "edge_charge_ff", "receiver1": "receiver1_ff",
           "receiver2": "receiver2_ff"}
# Tables built from model entries, by the entry's id, each with the entry it was built from
_TABLES = {}


def check_points(cell, corner_name, slews, loads):
    """Return a corner's unseen points; fail on one on the grid in either axis or outside it."""
    points = cell.unseen.get(corner_name)
    if not points:
        raise CheckError(f"{cell.name} lists no unseen points for corner {corner_name} in cells.toml")
    for slew, load in points:
        if any(abs(slew - value) <= 1e-9 * value for value in slews):
            raise CheckError(f"{cell.name} unseen slew {slew} ns is on the {corner_name} grid")
        if any(abs(load - value) <= 1e-9 * value for value in loads):
            raise CheckError(f"{cell.name} unseen load {load} pF is on the {corner_name} grid")
        if not (slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]):
            raise CheckError(f"{cell.name} unseen point ({slew} ns, {load} pF) is outside the {corner_name} grid")
    if not any(slews[-2] < slew for slew, _ in points):
        raise CheckError(f"{cell.name} has no unseen point in the last slew interval at {corner_name}")
    if not any(loads[-2] < load for _, load in points):
        raise CheckError(f"{cell.name} has no unseen point in the last load interval at {corner_name}")
    return list(points)


def _table(data):
    """Build the table of a model entry once, as the check reads each entry at many points."""
    # Keep the entry beside its table, so that its id can't pass to another entry while cached.
    found = _TABLES.get(id(data))
    if found is None or found[0] is not data:
        found = (data, Table.from_dict(data))
        _TABLES[id(data)] = found
    return found[1]


def model_value(model, pin, state, edge, window, slew, load):
    """Read the model of one pin, state and edge at a point."""
    try:
        data = model["pins"][pin]["states"][state]["tables"][edge][window]
    except KeyError:
        raise CheckError(f"model has no {window} table for {pin} {state} {edge}") from None
    return _table(data)(slew, load)


def output_value(model, output, state, edge, window, slew):
    """Read the model of a three-state output driven as a pin at a slew, with no load."""
    try:
        data = model["outputs"][output]["states"][state]["tables"][edge][window]
    except KeyError:
        raise CheckError(f"model has no {window} table for the output {output} {state} {edge}") from None
    return _table(data)(slew, 0.0)


def output_mean(direct):
    """Return the capacitance of a driven output from its direct runs: the mean of the rise and fall means.

    direct[edge][state] is the energy charge in fF of each driver-off state at the reference slew.
    """
    means = []
    for edge in EDGES:
        if not direct.get(edge):
            raise CheckError(f"no direct run of the output on the {edge} edge")
        means.append(statistics.fmean(direct[edge].values()))
    return statistics.fmean(means)


def written_against_direct(written, edge, direct, arcs):
    """Pair each written figure of one pin and edge with the direct runs it stands for.

    written holds the pin's figures in fF, direct the energy charge of each side
    state at the reference point. The scalar stands for the mean over the arc
    states (over all states where the edge has none); each range end for the least
    or greatest direct run over every state. Return (kind, state, written, direct).
    """
    basis = [state for state in arcs if state in direct] or list(direct)
    if not basis:
        raise CheckError(f"no direct run on the {edge} edge")
    mean = statistics.fmean(direct[state] for state in basis)
    least = min(direct, key=direct.get)
    greatest = max(direct, key=direct.get)
    low, high = written[f"{edge}_capacitance_range"]
    return [
        (f"written {edge}_capacitance", "mean", written[f"{edge}_capacitance"], mean),
        (f"written {edge}_capacitance_range min", least, low, direct[least]),
        (f"written {edge}_capacitance_range max", greatest, high, direct[greatest]),
    ]


def written_value(slews, values, slew):
    """Read a written one-axis table at a slew, linear in the slew between index points as a Liberty reader does."""
    if len(slews) != len(values) or len(slews) < 2:
        raise CheckError(f"a written table of {len(values)} values on {len(slews)} index points can't be read")
    if not slews[0] <= slew <= slews[-1]:
        raise CheckError(f"slew {slew:g} ns is outside the written table ({slews[0]:g} to {slews[-1]:g} ns)")
    upper = min(max(bisect.bisect_right(slews, slew), 1), len(slews) - 1)
    low, high = slews[upper - 1], slews[upper]
    return values[upper - 1] + (values[upper] - values[upper - 1]) * (slew - low) / (high - low)


def receiver_against_direct(written, rows, arcs, slews):
    """Pair each written receiver table of one pin with the mean of the direct runs it stands for, at each slew.

    written holds the pin's tables in fF as read_written_receivers gives them,
    rows the direct rows of every state at the reference load, arcs[edge] the
    labels of the arc states. Each table stands for the mean over the edge's arc
    states (over all states where the edge has none). Return (kind, slew, written, direct).
    """
    found = []
    for name, (window, edge) in RECEIVER_TABLES.items():
        for slew in slews:
            direct = {row["state"]: row[WINDOWS[window]] for row in rows
                      if row["edge"] == edge and row["slew_ns"] == slew}
            if not direct:
                raise CheckError(f"no direct run of {name} at {slew:g} ns")
            basis = [state for state in arcs[edge] if state in direct] or list(direct)
            value = written_value(written["slews"], written[name], slew)
            found.append((f"written {name}", slew, value, statistics.fmean(direct[state] for state in basis)))
    return found


def miss_text(cell_name, item):
    """Name one item past its bound, with its value, direct run and bound."""
    return (f"{item['kind']} {cell_name} {item['pin']} {item['edge']} {item['state']} at ({item['slew_ns']:g} ns, "
            f"{item['load_pf']:g} pF): {item['value_ff']:.4f} fF vs direct {item['direct_ff']:.4f} fF, "
            f"{item['error_pct']:+.2f} %, bound {item['bound_ff']:.4f} fF")


def verdict_file(build, corner_name, cell_name):
    return Path(build) / "checks" / "unseen" / corner_name / f"{cell_name}.json"


def judged_files(build, corner_name, cell_name):
    """Hash the model and cell library of a cell at a corner."""
    paths = {"model": model_path(build, corner_name, cell_name),
             "library": cell_library_path(build, corner_name, cell_name)}
    return {part: {"path": str(path), "sha256": sha256(path)} for part, path in paths.items()}


def binding(build, corner_name, cell_name):
    """Name the commit and hash the model and cell library a verdict judges."""
    return {"commit": commit(), **judged_files(build, corner_name, cell_name)}


def merge_verdict(build, corner_name, cell_name):
    """Read a cell's verdict and check that it judged the model and library that merge takes.

    Return whether the cell passed and its worst item. Fail on a missing or
    garbled verdict, one of another cell or corner, and one whose model or
    library has changed since, as after a re-fit without a new check.
    """
    path = verdict_file(build, corner_name, cell_name)
    if not path.is_file():
        raise CheckError(f"{cell_name} at {corner_name} has no unseen-point verdict ({path}); run the check first")
    verdict = read_json(path, "unseen-point verdict", CheckError)
    if not isinstance(verdict, dict):
        raise CheckError(f"unseen-point verdict {path} is not a verdict")

    # Check whose verdict it is
    for key, wanted in (("cell", cell_name), ("corner", corner_name)):
        if verdict.get(key) != wanted:
            raise CheckError(f"unseen-point verdict {path} names {key} {verdict.get(key)!r}, not {wanted}")
    passed, items, failed = verdict.get("passed"), verdict.get("items"), verdict.get("failed")
    if not isinstance(passed, bool) or not isinstance(items, int) or not isinstance(failed, int):
        raise CheckError(f"unseen-point verdict {path} lacks passed, items or failed")
    if items < 1 or not 0 <= failed <= items or passed != (failed == 0):
        raise CheckError(f"unseen-point verdict {path} says passed {passed} with {failed} of {items} items failed")

    # Check it judged the files merge takes
    current = judged_files(build, corner_name, cell_name)
    for part in ("model", "library"):
        recorded = verdict.get(part)
        if not isinstance(recorded, dict) or "sha256" not in recorded:
            raise CheckError(f"unseen-point verdict {path} records no sha256 of the {part} it judged")
        if recorded["sha256"] != current[part]["sha256"]:
            raise CheckError(f"{cell_name} at {corner_name}: {current[part]['path']} has changed since its "
                             f"unseen-point check (sha256 {current[part]['sha256'][:12]}, judged "
                             f"{str(recorded['sha256'])[:12]}); run pincap check unseen {cell_name} {corner_name}")
    return passed, verdict.get("worst", "")


def pins_and_outputs(kit, corner, cell_name, pin, build):
    """Return the kit summary, the cell, the input pins to judge and the driven three-state outputs to judge.

    A pin may name an input or a three-state output. Without one, all are judged.
    """
    summary, cell, pins = cell_and_pins(kit, corner, cell_name, None, build)
    if pin is None:
        return summary, cell, pins, cell.driven_outputs()
    if pin in cell.driven_outputs():
        return summary, cell, [], [pin]
    cell.check_pin(pin)
    return summary, cell, [pin], []


def run(kit, corner, cell_name, build="build", jobs=None, log=print, pin=None):
    """Run the unseen-point check of one cell at one corner and write its verdict.

    With a pin, judge that pin alone and write its verdict beside the cell's,
    as CELL-PIN.json, which merge does not read.
    """
    bounds = limits("pin_capacitance")
    rel, abs_ff = bounds["unseen_rel"], bounds["unseen_abs_ff"]
    summary, cell, pins, outputs = pins_and_outputs(kit, corner, cell_name, pin, build)
    model_file = model_path(build, corner.name, cell.name)
    library_file = cell_library_path(build, corner.name, cell.name)
    for what, path in (("model", model_file), ("written Liberty", library_file)):
        if not path.is_file():
            raise CheckError(f"{what} {path} is missing")
    judged = binding(build, corner.name, cell.name)
    model = read_json(model_file, "model", CheckError)
    written = read_written(library_file, cell.name)
    slews, loads = grid(summary, cell)
    ref_slew, ref_load = reference(slews, loads)
    targets = check_points(cell, corner.name, slews, loads) + [(ref_slew, ref_load)]

    # Render direct runs, one deck a pin, and one for each driven three-state output at no load
    jobs_list = []
    for name in pins:
        points = [Point(name, state, slew, load) for state in cell.states(name) for slew, load in targets]
        label = f"unseen/{cell.name}/{name}/{corner.name}"
        deck = make_deck(kit, cell, corner, summary, "full", points, label, build)
        jobs_list.append((deck, points, cell))
    # Render the receiver tables' own runs at the reference load, one deck a pin at the unseen slews
    receiver_slews = sorted({slew for slew, _ in targets} - {ref_slew})
    for name in pins:
        points = [Point(name, state, slew, ref_load) for state in cell.states(name) for slew in receiver_slews]
        deck = make_deck(kit, cell, corner, summary, "full", points, f"unseen/{cell.name}/{name}/{corner.name}/receiver",
                         build)
        jobs_list.append((deck, points, cell))
    output_slews = sorted({slew for slew, _ in targets})
    for name in outputs:
        view = cell.output_view(name)
        points = [Point(name, state, slew, 0.0) for state in view.states(name) for slew in output_slews]
        deck = make_deck(kit, view, corner, summary, "full", points, f"unseen/{cell.name}/{name}/{corner.name}", build)
        jobs_list.append((deck, points, view))
    log(f"unseen {cell.name} at {corner.name}: {len(jobs_list)} decks, {sum(len(p) for _, p, _ in jobs_list)} points")
    results = runner.run_decks([deck for deck, _, _ in jobs_list], kit, jobs=jobs, build=build, log=log)
    rows = []
    for (deck, points, view), readings in zip(jobs_list, results, strict=True):
        rows += rows_of(deck, view, corner, "full", points, readings)

    # Compare the model at every point
    items = []

    def judge(kind, pin, edge, state, slew, load, value, direct):
        error, allowed, passed = compare(value, direct, rel, abs_ff)
        items.append({
            "kind": kind, "pin": pin, "edge": edge, "state": state, "slew_ns": slew, "load_pf": load,
            "value_ff": value, "direct_ff": direct, "error_ff": error, "bound_ff": allowed,
            "error_pct": 100.0 * error / direct, "ratio": abs(error) / allowed, "passed": passed,
        })

    for row in rows:
        for window, column in WINDOWS.items():
            if row["pin"] in outputs:
                value = output_value(model, row["pin"], row["state"], row["edge"], window, row["slew_ns"])
            else:
                value = model_value(model, row["pin"], row["state"], row["edge"], window, row["slew_ns"],
                                    row["load_pf"])
            judge(f"model {window}", row["pin"], row["edge"], row["state"], row["slew_ns"], row["load_pf"],
                  value, row[column])

    # Compare each driven output's written capacitance with the mean of its direct runs at the reference slew
    written_outputs = read_written_outputs(library_file, cell.name, outputs) if outputs else {}
    for name in outputs:
        direct = {edge: {row["state"]: row["energy_charge_ff"] for row in rows
                         if row["pin"] == name and row["edge"] == edge and row["slew_ns"] == ref_slew}
                  for edge in EDGES}
        judge("written capacitance", name, "both", "mean", ref_slew, 0.0, written_outputs[name], output_mean(direct))

    # Compare the written receiver tables by edge at the reference load, at the unseen slews and the reference slew
    written_receivers = read_written_receivers(library_file, cell.name) if pins else {}
    for name in pins:
        if name not in written_receivers:
            raise CheckError(f"written Liberty has no receiver tables for {cell.name} {name}")
        at_load = [row for row in rows if row["pin"] == name and row["load_pf"] == ref_load]
        arcs = {edge: [state.label for state in cell.states(name) if cell.is_arc(state, name, edge)] for edge in EDGES}
        for kind, slew, value, direct in receiver_against_direct(written_receivers[name], at_load, arcs,
                                                                 receiver_slews + [ref_slew]):
            edge = kind.rsplit("_", 1)[1]
            judge(kind, name, edge, "mean", slew, ref_load, value, direct)

    # Compare the written figures at the reference point
    for name in pins:
        if name not in written:
            raise CheckError(f"written Liberty has no figures for {cell.name} {name}")
        at_reference = [row for row in rows if row["pin"] == name and row["slew_ns"] == ref_slew
                        and row["load_pf"] == ref_load]
        for edge in EDGES:
            direct = {row["state"]: row["energy_charge_ff"] for row in at_reference if row["edge"] == edge}
            arcs = [state.label for state in cell.states(name) if cell.is_arc(state, name, edge)]
            for kind, state, value, reading in written_against_direct(written[name], edge, direct, arcs):
                judge(kind, name, edge, state, ref_slew, ref_load, value, reading)

    # Write the verdict
    worst = worst_item(items)
    failed = [item for item in items if not item["passed"]]
    text = (f"{worst['kind']} {worst['pin']} {worst['edge']} {worst['state']} at ({worst['slew_ns']:g} ns, "
            f"{worst['load_pf']:g} pF): {worst['value_ff']:.4f} fF vs direct {worst['direct_ff']:.4f} fF, "
            f"{worst['error_pct']:+.2f} % ({worst['ratio']:.2f} of the bound)")
    verdict = {
        "cell": cell.name, "corner": corner.name, **judged, "passed": not failed, "items": len(items),
        "failed": len(failed), "worst": text, "bound": {"rel": rel, "abs_ff": abs_ff},
        "pins": pins + outputs,
        "worst_by_pin": {
            name: worst_item([item for item in items if item["pin"] == name]) for name in pins + outputs
        },
    }
    out = Path(build) / "checks" / "unseen" / corner.name
    stem = cell.name if pin is None else f"{cell.name}-{pin}"
    write_json(out / f"{stem}.json", verdict)
    with open(out / f"{stem}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(items[0]))
        writer.writeheader()
        writer.writerows(items)
    for item in failed:
        log(f"MISS {miss_text(cell.name, item)}")
    state = "passed" if not failed else f"MISSED ({len(failed)} of {len(items)} items)"
    log(f"unseen {cell.name}{'' if pin is None else ' ' + pin} at {corner.name}: {state}; worst {text}")
    # Fail a one-pin run on a miss: no merge reads its verdict to leave the cell out.
    if pin is not None and failed:
        raise CheckError(f"unseen {cell.name} {pin} at {corner.name}: {len(failed)} of {len(items)} items missed")
    return verdict
