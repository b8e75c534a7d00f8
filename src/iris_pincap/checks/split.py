"""Device / interconnect split check."""

import json
import math
import statistics
from pathlib import Path

from ..cells import EDGES
from ..decks import grid, netlist_path, reference
from ..paths import model_path
from .common import CheckError, cell_and_pins, compare, limits, reference_runs, worst_item, write_json

VARIANTS = ("device", "full")
PARTS = ("device", "interconnect")


def read_split(path):
    """Read the split section of a model file; fail on a missing, garbled or incomplete one."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"model {path} is missing")
    try:
        model = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"model {path} can't be read: {error}") from None
    if not isinstance(model, dict) or not isinstance(model.get("split"), dict):
        raise CheckError(f"model {path} has no split section; fit the cell again")
    return model["split"]


def written_parts(split, pin, edge, where):
    """Return the written device and interconnect parts of one pin and edge, in fF."""
    try:
        entry = split[pin][edge]
        parts = {part: entry[part] for part in PARTS}
    except (KeyError, TypeError):
        raise CheckError(f"{where}: the split section has no device and interconnect parts for {pin} {edge}") from None
    for part, value in parts.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{where}: the {part} part of {pin} {edge} reads {value!r}")
    return parts


def direct_values(rows, states, variants=VARIANTS):
    """Gather direct energy charges by variant, pin, edge and state; fail on a missing or repeated one.

    states[pin] lists the side states that each pin's direct runs must cover.
    """
    values = {variant: {pin: {edge: {} for edge in EDGES} for pin in states} for variant in variants}
    for row in rows:
        variant, pin, edge, state = row["variant"], row["pin"], row["edge"], row["state"]
        if variant not in values or pin not in states:
            raise CheckError(f"direct row of {variant} {pin} was not asked for")
        found = values[variant][pin][edge]
        if state in found:
            raise CheckError(f"two direct {variant} rows for {pin} {state} {edge}")
        found[state] = row["energy_charge_ff"]
    for variant in variants:
        for pin, labels in states.items():
            for edge in EDGES:
                missing = [label for label in labels if label not in values[variant][pin][edge]]
                if missing:
                    raise CheckError(f"no direct {variant} run of {pin} {edge} in state {', '.join(missing)}")
    return values


def scalar(runs, arc_states):
    """Return the scalar of an edge and its states: the mean over the arc states, or over all states where there is none."""
    basis = [state for state in runs if state in arc_states] or list(runs)
    return statistics.fmean(runs[state] for state in basis), basis


def judge(cell_name, split, direct, arcs, rel, abs_ff, where="model"):
    """Compare the written parts of each pin and edge with the means of the direct runs.

    direct comes from direct_values; arcs[pin][edge] lists the arc states. Each part
    stands for the mean over the arc states, or over all states where the edge has
    none, as the full scalar is made. Return one item a pin, edge and part.
    """
    items = []
    for pin in direct["device"]:
        for edge in EDGES:
            device_runs = direct["device"][pin][edge]
            full_runs = direct["full"][pin][edge]
            device, basis = scalar(device_runs, arcs[pin][edge])
            full = statistics.fmean(full_runs[state] for state in basis)
            reading = {"device": device, "interconnect": full - device}
            written = written_parts(split, pin, edge, where)
            for part in PARTS:
                error, allowed, passed = compare(written[part], reading[part], rel, abs_ff)
                items.append({
                    "part": part, "cell": cell_name, "pin": pin, "edge": edge,
                    "basis": "arcs" if arcs[pin][edge] else "all states", "states": basis,
                    "written_ff": written[part], "direct_ff": reading[part],
                    "direct_full_ff": full, "direct_device_ff": device,
                    "error_ff": error, "error_pct": 100.0 * error / reading[part] if reading[part] else None,
                    "bound_ff": allowed, "ratio": abs(error) / allowed, "passed": passed,
                })
    return items


def item_text(item):
    """Name one item with its written value, direct value and bound."""
    share = "no share of a zero direct value" if item["error_pct"] is None else f"{item['error_pct']:+.2f} %"
    return (f"{item['part']} part {item['cell']} {item['pin']} {item['edge']}: {item['written_ff']:.4f} fF "
            f"vs direct {item['direct_ff']:.4f} fF, {share}, bound {item['bound_ff']:.4f} fF")


def run(kit, corner, cell_name, build="build", jobs=None, log=print, pin=None):
    """Run the split check of one cell at one corner and write its verdict.

    The direct readings are taken at the reference point through the same decks as
    measure's, so the device readings are measure's own, from the run cache. The check
    judges how fit splits and labels the parts, not the device netlist (review finding R26).
    The verdict counts the readings the cache held.

    With a pin, judge that pin alone and write its verdict beside the cell's, as
    CELL-PIN.json, which the report does not read.
    """
    bounds = limits("pin_capacitance")
    for key in ("split_rel", "split_abs_ff"):
        if key not in bounds:
            raise CheckError(f"the specification gives no [pin_capacitance] {key}")
    rel, abs_ff = bounds["split_rel"], bounds["split_abs_ff"]
    summary, cell, pins = cell_and_pins(kit, corner, cell_name, pin, build)
    model_file = model_path(build, corner.name, cell.name)
    split = read_split(model_file)
    for variant in VARIANTS:
        path = netlist_path(variant, cell, build)
        if not path.is_file():
            raise CheckError(f"{variant} netlist {path} is missing; run pincap extract {cell.name}")
    slews, loads = grid(summary, cell)
    ref_slew, ref_load = reference(slews, loads)

    # Run the reference point on both netlists and compare the written parts with the direct means
    cached = {}
    rows, states, arcs = reference_runs(kit, corner, summary, cell, pins, VARIANTS, "split", build, jobs, log,
                                        cached=cached)
    log(f"split {cell.name} at {corner.name}: " + ", ".join(
        f"{counts['cached']} of {counts['readings']} {variant} readings from the run cache"
        for variant, counts in cached.items()))
    items = judge(cell.name, split, direct_values(rows, states), arcs, rel, abs_ff, where=str(model_file))
    for name in pins:
        mine = [item for item in items if item["pin"] == name]
        parts = {(item["part"], item["edge"]): item["written_ff"] for item in mine}
        log(f"split {cell.name} {name} at {corner.name}: device rise {parts['device', 'rise']:.4f} fF, "
            f"fall {parts['device', 'fall']:.4f} fF, interconnect rise {parts['interconnect', 'rise']:.4f} fF, "
            f"fall {parts['interconnect', 'fall']:.4f} fF, worst {worst_item(mine)['ratio']:.2f} of the bound")

    # Write the verdict
    worst = worst_item(items)
    failed = [item for item in items if not item["passed"]]
    verdict = {
        "cell": cell.name, "corner": corner.name, "passed": not failed, "pins": pins,
        "reference": {"slew_ns": ref_slew, "load_pf": ref_load}, "bound": {"rel": rel, "abs_ff": abs_ff},
        "cached": cached, "failed": len(failed), "worst": worst, "worst_text": item_text(worst), "items": items,
    }
    stem = cell.name if pin is None else f"{cell.name}-{pin}"
    out = Path(build) / "checks" / "split" / corner.name / f"{stem}.json"
    write_json(out, verdict)
    for item in failed:
        log(f"MISS {item_text(item)}")
    state = "passed" if not failed else f"MISSED ({len(failed)} of {len(items)} items)"
    log(f"split {cell.name}{'' if pin is None else ' ' + pin} at {corner.name}: {state}; "
        f"worst {item_text(worst)} ({worst['ratio']:.2f} of the bound); wrote {out}")
    if failed:
        raise CheckError(f"split {cell.name} at {corner.name}: {len(failed)} of {len(items)} items past the bound")
    return verdict
