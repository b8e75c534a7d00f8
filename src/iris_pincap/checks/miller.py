"""Miller check and Miller report."""

import math
from pathlib import Path

from .. import runner
from ..cells import EDGES, parse_state
from ..decks import Point, grid, make_deck, reference, rows_of
from ..files import read_json
from ..paths import model_path
from ..provenance import command_line, commit
from .common import CheckError, cell_and_pins, compare, limits, worst_item, write_json, write_text

# The arc the specification names, besides the largest Miller part of each corner
NAMED_CELL = "mux2i_1"
NAMED_PIN = "A0"
NAMED_SIDE = {"S": 0}
FIELDS = ("free_ff", "held_ff", "miller_ff", "free_edge_ff", "held_edge_ff", "edge_miller_ff")


def read_miller(path, cell_name):
    """Read the Miller parts of one model: pin -> edge -> state -> figures in fF."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"model {path} is missing; run pincap fit {cell_name} first")
    model = read_json(path, "model", CheckError)
    miller = model.get("miller") if isinstance(model, dict) else None
    if not isinstance(miller, dict):
        raise CheckError(f"model {path} has no Miller section; fit the cell again")
    for pin, edges in miller.items():
        for edge, states in edges.items():
            for state, entry in states.items():
                for field in FIELDS:
                    value = entry.get(field) if isinstance(entry, dict) else None
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                        raise CheckError(f"model {path}: Miller {field} of {pin} {state} {edge} reads {value!r}")
    return miller


def arcs_of(models):
    """List every arc's Miller figures over the models: (cell, pin, edge, state, entry)."""
    return [(cell, pin, edge, state, entry)
            for cell, miller in models.items()
            for pin, edges in miller.items()
            for edge, states in edges.items()
            for state, entry in states.items()]


def chosen_arcs(models):
    """Choose the arcs to run directly: every arc of mux2i_1 A0 with S = 0, and the largest Miller part.

    Return (reason, cell, pin, edge, state, entry) tuples, the largest last and left
    out where it is already one of the named arcs.
    """
    if NAMED_CELL not in models:
        raise CheckError(f"the Miller check needs {NAMED_CELL}, whose {NAMED_PIN} arcs it must judge")
    arcs = arcs_of(models)
    named = [arc for arc in arcs if arc[0] == NAMED_CELL and arc[1] == NAMED_PIN
             and all(parse_state(arc[3]).as_dict().get(name) == level for name, level in NAMED_SIDE.items())]
    if not named:
        raise CheckError(f"the model of {NAMED_CELL} has no Miller part of {NAMED_PIN} with "
                         + " ".join(f"{name}={level}" for name, level in NAMED_SIDE.items()))
    largest = max(arcs, key=lambda arc: arc[4]["miller_ff"])
    chosen = [("named, largest" if arc[:4] == largest[:4] else "named", *arc) for arc in named]
    if largest[:4] not in [arc[:4] for arc in named]:
        chosen.append(("largest", *largest))
    return chosen


def direct_runs(kit, corner, chosen, build, jobs, log):
    """Run each chosen arc's state at the reference point, free and held, and return its rows by cell, pin, state,
    output and edge."""
    jobs_list = []
    by_pin = {}
    for _, cell_name, pin, _, state, _ in chosen:
        by_pin.setdefault((cell_name, pin), [])
        if state not in by_pin[(cell_name, pin)]:
            by_pin[(cell_name, pin)].append(state)
    # Read the kit summary and cells once for every pin of a cell
    cells = {}
    for (cell_name, pin), labels in by_pin.items():
        if cell_name not in cells:
            cells[cell_name] = cell_and_pins(kit, corner, cell_name, None, build)[:2]
        summary, cell = cells[cell_name]
        cell.check_pin(pin)
        slews, loads = grid(summary, cell)
        ref_slew, ref_load = reference(slews, loads)
        states = {state.label: state for state in cell.states(pin)}
        missing = [label for label in labels if label not in states]
        if missing:
            raise CheckError(f"{cell_name} {pin} has no side state {', '.join(missing)}")
        points = [Point(pin, states[label], ref_slew, ref_load) for label in labels]
        for held in (False, True):
            output = "held" if held else "free"
            label = f"miller/{cell_name}/{pin}/{corner.name}/{output}"
            deck = make_deck(kit, cell, corner, summary, "full", points, label, build, held=held)
            jobs_list.append((deck, cell, points))
    log(f"miller at {corner.name}: {len(jobs_list)} decks, {sum(len(points) for _, _, points in jobs_list)} points")
    results = runner.run_decks([deck for deck, _, _ in jobs_list], kit, jobs=jobs, build=build, log=log)
    found = {}
    for (deck, cell, points), readings in zip(jobs_list, results, strict=True):
        for row in rows_of(deck, cell, corner, "full", points, readings):
            found[(cell.name, row["pin"], row["state"], row["output"], row["edge"])] = row
    return found


def judge(chosen, direct, rel, abs_ff):
    """Compare each chosen arc's written Miller part with its direct free run less its direct held run."""
    items = []
    for reason, cell, pin, edge, state, entry in chosen:
        try:
            free = direct[(cell, pin, state, "free", edge)]
            held = direct[(cell, pin, state, "held", edge)]
        except KeyError:
            raise CheckError(f"no direct run of {cell} {pin} {state} {edge}") from None
        measured = free["energy_charge_ff"] - held["energy_charge_ff"]
        error, allowed, passed = compare(entry["miller_ff"], measured, rel, abs_ff)
        items.append({
            "reason": reason, "cell": cell, "pin": pin, "edge": edge, "state": state,
            "written_ff": entry["miller_ff"], "direct_ff": measured, "error_ff": error, "bound_ff": allowed,
            "written_free_ff": entry["free_ff"], "direct_free_ff": free["energy_charge_ff"],
            "written_held_ff": entry["held_ff"], "direct_held_ff": held["energy_charge_ff"],
            "ratio": abs(error) / allowed, "passed": passed,
        })
    return items


def item_text(item):
    return (f"Miller {item['cell']} {item['pin']} {item['state']} {item['edge']}: written {item['written_ff']:.4f} fF "
            f"vs direct {item['direct_ff']:.4f} fF (free {item['direct_free_ff']:.4f} less held "
            f"{item['direct_held_ff']:.4f}), error {item['error_ff']:+.4f} fF, bound {item['bound_ff']:.4f} fF")


def plot(models, corner_name, path):
    """Draw each pin and edge's Miller part at the reference point: mean bar, least to greatest whisker."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    groups = {}
    for cell, pin, edge, _, entry in arcs_of(models):
        groups.setdefault((cell, pin, edge), []).append(entry)
    labels = [f"{cell} {pin} {edge}" for cell, pin, edge in groups]
    energy = [[entry["miller_ff"] for entry in entries] for entries in groups.values()]
    edge_charge = [[entry["edge_miller_ff"] for entry in entries] for entries in groups.values()]
    figure, axes = plt.subplots(figsize=(8, 0.28 * len(labels) + 1.5))
    places = list(range(len(labels)))
    means = [sum(values) / len(values) for values in energy]
    spans = [[mean - min(values) for mean, values in zip(means, energy)],
             [max(values) - mean for mean, values in zip(means, energy)]]
    axes.barh(places, means, xerr=spans, color="tab:blue", alpha=0.8, label="energy charge (mean, least to greatest)")
    axes.plot([sum(values) / len(values) for values in edge_charge], places, "o", color="tab:orange",
              label="edge charge (mean)")
    axes.axvline(0.0, color="black", linewidth=0.6)
    axes.set_yticks(places, labels, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("Miller part C(arc) - C(arc, output held), fF")
    axes.set_title(f"Miller part of every arc at {corner_name}, reference point")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def write_report(path, corner_name, models, items, bound, command, revision):
    """Write the Miller table of every arc and the check's items."""
    lines = [
        f"# Miller part at {corner_name}",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        "The Miller part of an arc is its capacitance less the capacitance of the same arc with every",
        "output clamped by an ideal source at its level before the edge, at the reference point.",
        "C is the energy charge over vdd and C_e the edge charge over vdd, in fF. Both come from the",
        "models that `pincap fit` wrote.",
        "",
        "## Check",
        "",
        f"Each written Miller part against a direct free run less a direct held-output run, both rendered",
        f"by the check. Bound: {bound['rel'] * 100:g} % or {bound['abs_ff']:g} fF, whichever is larger.",
        "",
        "| arc | chosen as | written | direct | error | bound | pass |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in items:
        lines.append(f"| {item['cell']} {item['pin']} {item['state']} {item['edge']} | {item['reason']} "
                     f"| {item['written_ff']:.4f} | {item['direct_ff']:.4f} | {item['error_ff']:+.4f} "
                     f"| {item['bound_ff']:.4f} | {'yes' if item['passed'] else 'NO'} |")
    lines += [
        "",
        "## Every arc",
        "",
        f"![Miller part at {corner_name}](miller-{corner_name}.png)",
        "",
        "| cell | pin | state | edge | C free | C held | Miller | C_e free | C_e held | C_e difference |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, pin, edge, state, entry in arcs_of(models):
        lines.append(f"| {cell} | {pin} | {state} | {edge} | {entry['free_ff']:.4f} | {entry['held_ff']:.4f} "
                     f"| {entry['miller_ff']:+.4f} | {entry['free_edge_ff']:.4f} | {entry['held_edge_ff']:.4f} "
                     f"| {entry['edge_miller_ff']:+.4f} |")
    lines.append("")
    return write_text(path, "\n".join(lines))


def run(kit, corner, cells, build="build", jobs=None, log=print, reports="reports"):
    """Run the Miller check of one corner over the models of some cells and write its report and plot."""
    bounds = limits("pin_capacitance")
    rel, abs_ff = bounds["miller_rel"], bounds["miller_abs_ff"]
    models = {name: read_miller(model_path(build, corner.name, name), name) for name in cells}
    chosen = chosen_arcs(models)
    direct = direct_runs(kit, corner, chosen, build, jobs, log)
    items = judge(chosen, direct, rel, abs_ff)
    failed = [item for item in items if not item["passed"]]
    worst = worst_item(items)
    verdict = {"corner": corner.name, "cells": list(cells), "commit": commit(), "passed": not failed,
               "items": items, "failed": len(failed), "bound": {"rel": rel, "abs_ff": abs_ff}}
    write_json(Path(build) / "checks" / "miller" / f"{corner.name}.json", verdict)
    report = Path(reports) / f"miller-{corner.name}.md"
    write_report(report, corner.name, models, items, verdict["bound"], command_line(), verdict["commit"])
    plot(models, corner.name, Path(reports) / f"miller-{corner.name}.png")
    log(f"wrote {report} and its plot")
    for item in items:
        log(("MISS " if not item["passed"] else "  ") + item_text(item))
    if failed:
        raise CheckError(f"Miller check at {corner.name}: {len(failed)} of {len(items)} items missed; worst "
                         + item_text(worst))
    log(f"Miller check at {corner.name}: passed; worst {item_text(worst)}")
    return verdict
