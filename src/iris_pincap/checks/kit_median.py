"""Kit median check of pin capacitance."""

import math
import statistics
import textwrap
import time
from pathlib import Path

from .. import kit as kits
from .. import runner
from ..cells import EDGES, INTERFACE, MAPPING, cell_names, load_cells
from ..decks import DeckError, Point, evaluate, grid, make_deck, reference
from ..files import read_json, read_liberty
from ..paths import library_path, model_path
from ..provenance import command_line, commit
from .common import CheckError, limits, read_written, read_written_outputs, write_json

ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
VARIANTS = ("full", "plain")
GATES = ("written", "own")
BOUND_KEYS = {"full": "kit_median_full_pct", "plain": "kit_median_plain_pct"}
PREFIX = kits.PREFIX
TO_FF = {"ff": 1.0, "pf": 1e3}
REPORTS = Path("reports")
GATE_TITLES = {
    "written": "Written library",
    "own": "Own decks",
}
GATE_NAMES = {
    "written": "written-library gate",
    "own": "own-decks gate",
}
# Name the source of a cell's figures
WRITTEN = "written"
OWN = "own decks"


# Compare figures with the kit


def kit_scale(summary, cell_name):
    """Check the kit summary holds a cell and return the factor from its load unit to fF."""
    if cell_name not in summary.get("cells", {}):
        raise CheckError(f"the kit summary has no cell {cell_name}")
    scale, unit = summary["header"]["capacitive_load_unit"]
    if str(unit).lower() not in TO_FF:
        raise CheckError(f"kit capacitive_load_unit {unit} is not one of {', '.join(TO_FF)}")
    return float(scale) * TO_FF[str(unit).lower()]


def kit_pins(summary, cell_name):
    """Return the kit's capacitance figures of a cell's input pins, in fF."""
    to_ff = kit_scale(summary, cell_name)

    # Take every input pin
    pins = {}
    for name, pin in summary["cells"][cell_name]["pins"].items():
        if pin.get("direction") != "input":
            continue
        entry = {}
        for attribute in ATTRIBUTES:
            if attribute not in pin:
                raise CheckError(f"kit Liberty gives no {attribute} for {cell_name} {name}")
            entry[attribute] = float(pin[attribute]) * to_ff
        pins[name] = entry
    return pins


def kit_outputs(summary, cell_name):
    """Return the kit's capacitance of each three-state output of a cell, in fF."""
    to_ff = kit_scale(summary, cell_name)
    found = {}
    for name, pin in summary["cells"][cell_name]["pins"].items():
        if pin.get("direction") != "output" or "three_state" not in pin:
            continue
        if "capacitance" not in pin:
            raise CheckError(f"kit Liberty gives no capacitance for the three-state output {cell_name} {name}")
        found[name] = float(pin["capacitance"]) * to_ff
    return found


def output_items(path, summary, names, held):
    """Compare each written three-state output's own capacitance with the kit's, outside the population.

    A cell the library lacks is listed as such, as no own deck drives its output.
    """
    items = []
    for name in names:
        kit = kit_outputs(summary, name)
        if not kit:
            continue
        written = read_written_outputs(path, name, list(kit)) if name in held else {}
        for pin, kit_ff in kit.items():
            ours = written.get(pin)
            items.append({"cell": name, "pin": pin, "kit_ff": kit_ff, "written_ff": ours,
                          "error_pct": None if ours is None else 100.0 * relative_error(ours, kit_ff)})
    return items


def relative_error(ours, kit):
    """Return (ours - kit) / kit; ours above the kit is positive."""
    if not (math.isfinite(ours) and math.isfinite(kit)):
        raise CheckError(f"can't compare {ours} with {kit}")
    if kit <= 0:
        raise CheckError(f"kit figure {kit} is not positive")
    return (ours - kit) / kit


def compare(cell_name, ours, kit, source):
    """Compare every pin and attribute of one cell with the kit; return one item each, marked with its source."""
    missing = sorted(set(kit) - set(ours))
    if missing:
        raise CheckError(f"{cell_name}: no figures of ours for kit input pins {', '.join(missing)}")
    items = []
    for pin, figures in ours.items():
        if pin not in kit:
            raise CheckError(f"{cell_name}: the kit Liberty has no input pin {pin}")
        for attribute in ATTRIBUTES:
            if attribute not in figures:
                raise CheckError(f"{cell_name} {pin}: our figures lack {attribute}")
            value, reference_value = figures[attribute], kit[pin][attribute]
            items.append({
                "cell": cell_name, "pin": pin, "attribute": attribute, "source": source, "ours_ff": value,
                "kit_ff": reference_value, "error": relative_error(value, reference_value),
            })
    return items


def median_pct(items):
    """Return the median of |error| over items, in percent."""
    if not items:
        raise CheckError("no pin to take a median over")
    return 100.0 * statistics.median(abs(item["error"]) for item in items)


def cell_medians(items, sources):
    """Return each cell's source, pin count and median of |error| in percent, in the order of sources.

    A cell with no items, because every pin of it failed, has no median.
    """
    found = []
    for name, source in sources.items():
        mine = [item for item in items if item["cell"] == name]
        found.append({
            "cell": name, "source": source, "pins": len({item["pin"] for item in mine}),
            "median_pct": median_pct(mine) if mine else None,
        })
    return found


def largest(items):
    """Return the item of the largest error by magnitude, either sign."""
    return max(items, key=lambda item: abs(item["error"]))


def judge(items, bound_pct):
    """Judge one set of items against a median bound in percent; over the bound fails."""
    median = median_pct(items)
    return {
        "median_pct": median,
        "bound_pct": float(bound_pct),
        "passed": median <= bound_pct,
        "pins": len({(item["cell"], item["pin"]) for item in items}),
        "items": items,
    }


def bounds():
    """Read the median bounds of both netlist variants, in percent."""
    section = limits("pin_capacitance")
    found = {}
    for variant, key in BOUND_KEYS.items():
        if key not in section:
            raise CheckError(f"the specification gives no [pin_capacitance] {key}")
        found[variant] = float(section[key])
    return found


def pin_figures(rows):
    """Return each pin's figures from reference-point rows of one cell, in fF.

    A scalar is the mean over the edge's arc states, or over all states where
    the edge has no arc; capacitance is the mean of rise and fall.
    """
    pins = {}
    for pin in dict.fromkeys(row["pin"] for row in rows):
        figures = {}
        for edge in EDGES:
            found = [row for row in rows if row["pin"] == pin and row["edge"] == edge]
            if not found:
                raise CheckError(f"{pin} has no {edge} rows")
            arcs = [row for row in found if row["arc"]]
            basis = arcs or found
            figures[f"{edge}_capacitance"] = statistics.fmean(row["energy_charge_ff"] for row in basis)
            figures[f"{edge}_basis"] = "arcs" if arcs else "all states"
            figures[f"{edge}_states"] = len(basis)
        figures["capacitance"] = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2
        pins[pin] = figures
    return pins


# Read the written library


def written_cells(path):
    """List the short names of the cells a written Liberty file holds."""
    path = Path(path)
    library = read_liberty(path, "written Liberty", CheckError)
    names = []
    for group in library.get_groups("cell"):
        name = str(getattr(group.args[0], "value", group.args[0]))
        if not name.startswith(PREFIX):
            raise CheckError(f"{path}: cell {name} is not a {kits.LIBRARY} cell")
        names.append(name[len(PREFIX):])
    if not names:
        raise CheckError(f"{path} holds no cell")
    return names


def library_cells(path, names):
    """List the cells a merged library holds; fail on a cell that is not in names or is held twice.

    names are every cell of cells.toml, interface and mapping cells alike.
    """
    held = written_cells(path)
    unknown = [name for name in held if name not in names]
    if unknown:
        raise CheckError(f"{path} holds {', '.join(unknown)}, which cells.toml does not name; "
                         f"its cells are {', '.join(names)}")
    twice = sorted({name for name in held if held.count(name) > 1})
    if twice:
        raise CheckError(f"{path} holds {', '.join(twice)} more than once")
    return held


def written_figures(path, cell_name):
    """Read one cell's figures from a written Liberty file, in fF."""
    try:
        figures = read_written(path, cell_name)
    except (ValueError, TypeError, IndexError) as error:
        raise CheckError(f"can't read {cell_name} from written Liberty {path}: {error}") from None
    return {pin: {attribute: entry[attribute] for attribute in ATTRIBUTES} for pin, entry in figures.items()}


def plain_figures(path):
    """Read a model file's plain-netlist figures, in fF; capacitance is the mean of rise and fall."""
    path = Path(path)
    model = read_json(path, "model", CheckError)
    plain = model.get("figures", {}).get("plain")
    if not plain:
        raise CheckError(f"model {path} has no plain-netlist figures")
    pins = {}
    for pin, entry in plain.items():
        for edge in EDGES:
            value = entry.get(edge)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"model {path}: plain {pin} {edge} is {value!r}")
        pins[pin] = {
            "capacitance": (entry["rise"] + entry["fall"]) / 2,
            "rise_capacitance": entry["rise"],
            "fall_capacitance": entry["fall"],
        }
    return pins


def written_items(path, build, corner_name, cell_name, kit):
    """Compare one cell the library holds: full figures from the library, plain ones from its model file."""
    return {
        "full": compare(cell_name, written_figures(path, cell_name), kit, WRITTEN),
        "plain": compare(cell_name, plain_figures(model_path(build, corner_name, cell_name)), kit, WRITTEN),
    }


def _corner_list(corners):
    return [corner if isinstance(corner, kits.Corner) else kits.corner(corner) for corner in corners]


def population(kit, corner, build="build"):
    """Return the interface and mapping cells, the kit summary of a corner and the kit figures of every cell.

    The population of the median is fixed: every input pin of every interface
    cell of cells.toml (finding R19). The mapping cells are compared apart and
    never enter the median (finding R24). A cell the kit summary lacks fails here.
    """
    names = cell_names(role=INTERFACE)
    if not names:
        raise CheckError("cells.toml names no interface cell")
    mapping = cell_names(role=MAPPING)
    summary = kits.kit_library(kit, corner, names + mapping, build=build)
    figures = {name: kit_pins(summary, name) for name in names + mapping}
    return names, mapping, summary, figures


def gather(corner_name, sources, per_cell, found, kit_figures):
    """Compare some cells, each from its source; return the items of each variant and the failed points.

    per_cell holds the items of the cells the library gives, found the figures of the own decks.
    """
    items = {variant: [] for variant in VARIANTS}
    failures = []
    for name, source in sources.items():
        if source == WRITTEN:
            cell_items, cell_failures = per_cell[name], []
        else:
            cell_items, cell_failures = own_items(corner_name, name, found, kit_figures[name])
        for variant in VARIANTS:
            items[variant] += cell_items[variant]
        failures += cell_failures
    return items, failures


def run_written(kit, corners=None, build="build", jobs=None, log=print, command=None):
    """Run the written-library gate at each corner over every cell of cells.toml; return each corner's result.

    A cell the merged library holds is taken from the library (full netlists)
    and its model file (plain netlists). A cell it lacks is taken from the
    check's own reference-point decks, both netlists. The mapping cells follow
    the same rule and are reported apart from the population. With no corners,
    run every corner whose merged library exists. A corner named but without
    its merged library fails.
    """
    if corners is None:
        corners = [name for name in kits.corners() if library_path(build, name).is_file()]
        if not corners:
            raise CheckError(f"no merged library under {Path(build) / 'lib'}; run pincap merge first")
    corners = _corner_list(corners)
    limit = bounds()
    run = _run_record(command)
    started = time.monotonic()

    # Refuse a named corner without its library before any work
    for corner in corners:
        path = library_path(build, corner.name)
        if not path.is_file():
            raise CheckError(f"merged library {path} is missing; run pincap merge {corner.name} first")

    # Read the cells each library holds, and their figures, before any deck runs
    plans = {}
    wanted = []
    for corner in corners:
        path = library_path(build, corner.name)
        names, mapping, summary, kit_figures = population(kit, corner, build)
        held = library_cells(path, names + mapping)
        sources = {name: WRITTEN if name in held else OWN for name in names}
        mapping_sources = {name: WRITTEN if name in held else OWN for name in mapping}
        lacking = [name for name in names + mapping if name not in held]
        per_cell = {name: written_items(path, build, corner.name, name, kit_figures[name]) for name in held}
        interface_own, mapping_own = len(_of(sources, OWN)), len(_of(mapping_sources, OWN))
        log(f"kit median, written, {corner.name}: {len(names) - interface_own} interface cells from {path} "
            f"and {interface_own} from the own decks, {len(mapping) - mapping_own} mapping cells from the library "
            f"and {mapping_own} from the own decks")
        outputs = output_items(path, summary, names, held)
        plans[corner.name] = (path, kit_figures, sources, mapping_sources, per_cell, outputs)
        wanted.append((corner, summary, lacking))

    # Run the own decks of the cells the libraries lack
    decks = {}
    found = own_figures(kit, wanted, build=build, jobs=jobs, log=log, title="written, cells the libraries lack",
                        stats=decks)
    seconds = time.monotonic() - started

    # Compare every cell of each corner from its source
    results = {}
    for corner in corners:
        path, kit_figures, sources, mapping_sources, per_cell, outputs = plans[corner.name]
        population_group = gather(corner.name, sources, per_cell, found, kit_figures)
        mapping_group = gather(corner.name, mapping_sources, per_cell, found, kit_figures)
        result = _result("written", corner, run, population_group, mapping_group, limit, seconds, decks, sources,
                         mapping_sources, kit_figures)
        result["library"] = str(path)
        result["outputs"] = outputs
        for item in outputs:
            if item["written_ff"] is not None:
                log(f"kit median, written, {corner.name}: {item['cell']} {item['pin']} own capacitance "
                    f"{item['written_ff']:.4f} fF against the kit's {item['kit_ff']:.4f} fF "
                    f"({item['error_pct']:+.2f} %), not in the median")
        results[corner.name] = _finish(result, build, log)
    return results


# Run the check's own decks


def own_decks(kit, corner, summary, cells, build="build"):
    """Render one reference-point deck a cell and variant, holding every side state of every pin."""
    jobs = []
    for cell in cells:
        slews, loads = grid(summary, cell)
        slew, load = reference(slews, loads)
        points = [Point(pin, state, slew, load) for pin in cell.inputs for state in cell.states(pin)]
        for variant in VARIANTS:
            label = f"kit-median/{cell.name}/{corner.name}/{variant}"
            deck = make_deck(kit, cell, corner, summary, variant, points, label, build)
            jobs.append((cell, variant, deck, points))
    return jobs


def own_rows(cell, corner, deck, points, readings):
    """Evaluate every point of a deck; return its rows and the failures of the points that can't be used."""
    rows = []
    failures = []
    for index, (point, plan, values) in enumerate(zip(points, deck.plans, readings, strict=True)):
        where = f"{deck.label} point {index} ({point.pin} {point.state.label})"
        try:
            found = evaluate(cell, point, plan, values, corner.vdd, where)
        except DeckError as error:
            reason = str(error).removeprefix(where).lstrip(" :")
            failures.append({"cell": cell.name, "pin": point.pin, "state": point.state.label, "reason": reason,
                             "error": str(error)})
            continue
        for row in found:
            row.update(pin=point.pin, state=point.state.label)
            rows.append(row)
    return rows, failures


def own_figures(kit, wanted, build="build", jobs=None, log=print, title="own decks", stats=None):
    """Render and run the reference-point decks of some cells on one pool; return each deck's figures.

    wanted lists (corner, summary, cell names). The result maps (corner name,
    cell name, variant) to the figures of the pins whose points all passed,
    the pins with a failed point, and those points' failures. stats, where
    given, gets the runner's deck counts and wall time.
    """
    if stats is not None:
        stats.update(decks=0, ran=0, cached=0, seconds=0.0)

    # Render the decks of the named cells
    plans = []
    for corner, summary, names in wanted:
        if not names:
            continue
        cells = load_cells(summary)
        for cell, variant, deck, points in own_decks(kit, corner, summary, [cells[name] for name in names], build):
            plans.append((corner, cell, variant, deck, points))
    if not plans:
        return {}
    total = sum(len(points) for *_, points in plans)
    log(f"kit median, {title}: {len(plans)} decks, {total} points")

    # Run them on one pool; a deck that fails fails the gate
    try:
        readings = runner.run_decks([plan[3] for plan in plans], kit, jobs=jobs, build=build, log=log, stats=stats)
    except DeckError as error:
        raise CheckError(f"kit median, {title}: {error}") from None

    # Evaluate each deck, keeping the failed points
    found = {}
    for (corner, cell, variant, deck, points), deck_readings in zip(plans, readings, strict=True):
        rows, failures = own_rows(cell, corner, deck, points, deck_readings)
        for failure in failures:
            failure["variant"] = variant
        broken = {failure["pin"] for failure in failures}
        usable = [row for row in rows if row["pin"] not in broken]
        found[(corner.name, cell.name, variant)] = {
            "figures": pin_figures(usable) if usable else {},
            "broken": broken,
            "failures": failures,
        }
    return found


def own_items(corner_name, cell_name, found, kit):
    """Compare one cell's own-deck figures with the kit on both netlists; return its items and failed points.

    The pins with a failed point are left out of the items; their failures fail the gate.
    """
    items = {}
    failures = []
    for variant in VARIANTS:
        key = (corner_name, cell_name, variant)
        if key not in found:
            raise CheckError(f"no own-deck figures of {cell_name} {variant} at {corner_name}")
        entry = found[key]
        complete = {pin: figures for pin, figures in kit.items() if pin not in entry["broken"]}
        items[variant] = compare(cell_name, entry["figures"], complete, OWN)
        failures += entry["failures"]
    return items, failures


def run_own(kit, corners=None, build="build", jobs=None, log=print, command=None):
    """Run the own-decks gate at each corner on every cell of cells.toml; return each corner's result.

    A pin with a point that fails its settle or logic check gets no figures,
    and the gate fails; the other pins are still compared and reported. The
    mapping cells are reported apart from the population.
    """
    corners = _corner_list(corners or list(kits.corners()))
    limit = bounds()
    run = _run_record(command)
    started = time.monotonic()

    # Read the population of each corner
    plans = {}
    wanted = []
    for corner in corners:
        names, mapping, summary, kit_figures = population(kit, corner, build)
        plans[corner.name] = (names, mapping, kit_figures)
        wanted.append((corner, summary, names + mapping))

    # Run every deck on one pool
    decks = {}
    found = own_figures(kit, wanted, build=build, jobs=jobs, log=log,
                        title=f"own decks, {', '.join(corner.name for corner in corners)}", stats=decks)
    seconds = time.monotonic() - started

    # Compare each corner
    results = {}
    for corner in corners:
        names, mapping, kit_figures = plans[corner.name]
        sources = {name: OWN for name in names}
        mapping_sources = {name: OWN for name in mapping}
        population_group = gather(corner.name, sources, {}, found, kit_figures)
        mapping_group = gather(corner.name, mapping_sources, {}, found, kit_figures)
        result = _result("own", corner, run, population_group, mapping_group, limit, seconds, decks, sources,
                         mapping_sources, kit_figures)
        results[corner.name] = _finish(result, build, log)
    return results


# Write results, verdicts and reports


def _run_record(command):
    return {"command": command or command_line(), "commit": commit()}


def unaccounted(items, failures, sources, kit_figures):
    """List the pins of some cells that have neither figures nor a failed point, in one variant."""
    compared = {(item["cell"], item["pin"]) for item in items}
    failed = {(failure["cell"], failure["pin"]) for failure in failures}
    return [f"{name} {pin}" for name in sources for pin in kit_figures[name] if (name, pin) not in compared | failed]


def mapping_entry(items, sources):
    """Report the mapping cells of one variant apart from the population, with their median, not gated."""
    return {
        "gated": False,
        "median_pct": median_pct(items) if items else None,
        "pins": len({(item["cell"], item["pin"]) for item in items}),
        "items": items,
        "cells": cell_medians(items, sources),
    }


def _result(gate, corner, run, population_group, mapping_group, limit, seconds, decks, sources, mapping_sources,
            kit_figures):
    """Judge each variant over the population and report the mapping cells apart.

    Each group is the items of each variant and the failed points. A failed
    point of either group fails the gate, and a pin of either that is neither
    compared nor failed fails the check.
    """
    items, failures = population_group
    mapping_items, mapping_failures = mapping_group
    failures = failures + mapping_failures
    size = sum(len(kit_figures[name]) for name in sources)
    variants = {}
    mapping = {}
    for variant in VARIANTS:
        # Account for every pin of both groups
        failed = [failure for failure in failures if failure["variant"] == variant]
        lost = (unaccounted(items[variant], failed, sources, kit_figures)
                + unaccounted(mapping_items[variant], failed, mapping_sources, kit_figures))
        if lost:
            raise CheckError(f"kit median, {gate}, {corner.name} {variant}: no figures and no failed point "
                             f"for {', '.join(lost)}")
        if items[variant]:
            entry = judge(items[variant], limit[variant])
        else:
            entry = {"median_pct": None, "bound_pct": limit[variant], "passed": False, "pins": 0, "items": []}
        entry["cells"] = cell_medians(items[variant], sources)
        variants[variant] = entry
        mapping[variant] = mapping_entry(mapping_items[variant], mapping_sources)
    passed = not failures and all(entry["passed"] for entry in variants.values())
    return {
        "gate": gate, "corner": corner.name, "command": run["command"], "commit": run["commit"],
        "seconds": seconds, "decks": dict(decks), "population": size, "sources": sources, "variants": variants,
        "mapping": mapping, "failures": failures, "passed": passed,
    }


def verdict_path(build, corner_name, gate):
    return Path(build) / "checks" / "kit_median" / corner_name / f"{gate}.json"


def _finish(result, build, log):
    """Write one gate's verdict and log its medians."""
    write_json(verdict_path(build, result["corner"], result["gate"]), result)
    for variant, entry in result["variants"].items():
        median = "none" if entry["median_pct"] is None else f"{entry['median_pct']:.2f} %"
        state = "passed" if entry["passed"] else "FAILED"
        log(f"kit median, {result['gate']}, {result['corner']} {variant}: median |error| {median} "
            f"over {entry['pins']} pins, bound {entry['bound_pct']:g} %: {state}")
    for variant, entry in result["mapping"].items():
        if entry["cells"]:
            median = "none" if entry["median_pct"] is None else f"{entry['median_pct']:.2f} %"
            log(f"kit median, {result['gate']}, {result['corner']} {variant}: mapping cells median |error| "
                f"{median} over {entry['pins']} pins, not gated")
    if result["failures"]:
        log(f"kit median, {result['gate']}, {result['corner']}: {len(result['failures'])} points failed")
    return result


def _pct(value):
    return "-" if value is None else f"{value:+.2f}"


def _median_text(entry):
    return "-" if entry["median_pct"] is None else f"{entry['median_pct']:.2f}"


def _names(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _of(sources, source):
    return [name for name, found in sources.items() if found == source]


def _cells_of(result, source):
    return _of(result["sources"], source)


def mapping_sources_of(result):
    """Return the source of each mapping cell of a gate result."""
    return {cell["cell"]: cell["source"] for cell in result["mapping"]["full"]["cells"]}


def source_line(result, sources=None, kind="cell"):
    """Say which cells of a gate came from the written library and which from the own decks.

    With no sources, name the population's cells.
    """
    sources = result["sources"] if sources is None else sources
    written, own = _of(sources, WRITTEN), _of(sources, OWN)
    name = GATE_NAMES[result["gate"]]
    if not own:
        return f"The {name} took every {kind} from the written library."
    if not written:
        return f"The {name} took every {kind} from its own decks."
    return f"The {name} took {_names(written)} from the written library and {_names(own)} from its own decks."


def deck_line(decks):
    """Say how many decks a gate ran in ngspice and how many it took from the cache."""
    if decks["decks"] == 0:
        return "It ran no deck."
    count = f"{decks['decks']} deck" + ("s" if decks["decks"] != 1 else "")
    return (f"Its {count} took {decks['seconds']:.0f} s, {decks['ran']} run in ngspice "
            f"and {decks['cached']} taken from the cache.")


def report_text(corner_name, results):
    """Return the Markdown report of one corner from its gates' results."""
    lines = [
        f"# Kit median check, corner {corner_name}",
        "",
        "This report compares the pin capacitance of the interface cells with the kit's",
        f"Liberty of corner {corner_name}. For each input pin of the interface cells of",
        "`cells.toml` and each of `capacitance`, `rise_capacitance` and `fall_capacitance` the",
        "check takes error = (ours - kit) / kit, and it judges the median of abs(error) over",
        "that fixed population against the bounds of `spec/accuracy.toml`. Both gates cover the",
        "same population. The written-library gate takes a cell the merged library holds from",
        "the library (full netlists) and the cell's model file (plain netlists), and a cell the",
        "library lacks from the check's own reference-point decks. The own-decks gate runs",
        "those decks on every cell, every side state of every pin. The Source column of each",
        "table says where a figure comes from.",
        "",
        "You read the verdict first, then any failed points, then the median of each cell,",
        "then each pin in the tables. You make a gate's part again with the command it names.",
        "The mapping cells of `cells.toml` are compared the same way and reported last, apart",
        "from the population.",
        "",
        "## Verdict",
        "",
        "| Gate | Netlists | Pins | Median of abs(error) % | Bound % | Result |",
        "|---|---|---|---|---|---|",
    ]
    # Table each gate's verdict
    for gate in GATES:
        if gate not in results:
            lines.append(f"| {GATE_TITLES[gate]} | - | - | - | - | not run |")
            continue
        result = results[gate]
        for variant, entry in result["variants"].items():
            failed = [failure for failure in result["failures"] if failure["variant"] == variant]
            state = "pass" if entry["passed"] and not failed else "FAIL"
            if failed:
                state += f", {len(failed)} points failed"
            lines.append(f"| {GATE_TITLES[gate]} | {variant} | {entry['pins']} of {result['population']} | "
                         f"{_median_text(entry)} | {entry['bound_pct']:g} | {state} |")
    lines.append("")

    # Say where the written gate's cells came from
    if "written" in results:
        lines += [source_line(results["written"]), ""]
        lines += output_lines(results["written"])

    # Add each gate's failed points, cells and pins
    for gate in GATES:
        if gate not in results:
            continue
        lines += _gate_lines(results[gate])
    if "written" not in results:
        lines += ["## Written library", "",
                  f"The written-library gate has not run at {corner_name}: it needs the merged library",
                  f"`lib/{corner_name}/iris_pincap__{corner_name}.lib` in the build folder.", ""]

    # Add the mapping cells apart from the population
    lines += mapping_lines(results)
    return "\n".join(lines).rstrip() + "\n"


def output_lines(result):
    """Return the table of three-state outputs beside the median: written own capacitance against the kit's."""
    items = result.get("outputs") or []
    if not items:
        return []
    lines = [
        "## Three-state outputs, beside the median",
        "",
        "A three-state output's own capacitance is measured with its driver off, by driving the",
        "output from the ramp source. It is compared here with the kit's and stays out of the",
        "median of the 17 input pins. Capacitances are in fF.",
        "",
        "| Cell | Pin | Written | Kit | Error % |",
        "|---|---|---|---|---|",
    ]
    for item in items:
        if item["written_ff"] is None:
            lines.append(f"| {item['cell']} | {item['pin']} | not in the library | {item['kit_ff']:.4f} | - |")
        else:
            lines.append(f"| {item['cell']} | {item['pin']} | {item['written_ff']:.4f} | {item['kit_ff']:.4f} "
                         f"| {item['error_pct']:+.2f} |")
    return lines + [""]


def mapping_lines(results):
    """Return the report section of the mapping cells, each gate and variant in a table of its own."""
    names = list(dict.fromkeys(name for result in results.values() for name in mapping_sources_of(result)))
    if not names:
        return []
    lines = [
        "## Mapping cells, not in the population",
        "",
        f"`cells.toml` lists {_names(names)} as mapping cells, which every library carries so that",
        "Yosys's abc can map a design with it. Their pins are reported only and stay out of the",
        "specification's median and its verdict. Each gate takes them by the same rule as the",
        "interface cells, and a failed point of theirs still fails the gate, listed with the",
        "gate's failed points.",
        "",
    ]
    for gate in GATES:
        if gate not in results:
            continue
        result = results[gate]
        if gate == "written":
            lines += [source_line(result, mapping_sources_of(result), "mapping cell"), ""]
        for variant, entry in result["mapping"].items():
            lines += [
                f"### Mapping cells, {GATE_TITLES[gate].lower()}, {variant} netlists",
                "",
                f"Median of abs(error) {_median_text(entry)} % over {entry['pins']} pins, not gated.",
                "",
            ]
            lines += pin_table(entry["items"])
    return lines


def pin_table(items):
    """Table each pin and attribute against the kit."""
    lines = [
        "| Cell | Pin | Attribute | Source | Ours fF | Kit fF | Error % |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in items:
        lines.append(f"| {item['cell']} | {item['pin']} | {item['attribute']} | {item['source']} | "
                     f"{item['ours_ff']:.4f} | {item['kit_ff']:.4f} | {_pct(100.0 * item['error'])} |")
    return lines + [""]


def _gate_lines(result):
    title = GATE_TITLES[result["gate"]]
    lines = [
        f"## {title}",
        "",
        f"Made by `{result['command']}` at commit {result['commit']}.",
        f"The gate took {result['seconds']:.0f} s over all corners of that run, its decks included.",
        deck_line(result["decks"]),
    ]
    if result["gate"] == "written":
        lines += [
            f"Source `{WRITTEN}` is the merged library `{result['library']}`",
            "on the full netlists and the cell's model file on the plain ones.",
        ]
    lines.append("")

    # Table the failed points
    failures = result["failures"]
    if failures:
        lines += [
            f"{len(failures)} points failed their settle or logic check. Their pins have no figures",
            "and are left out of the medians, so the gate fails.",
            "",
            "| Cell | Pin | Netlists | State | Failure |",
            "|---|---|---|---|---|",
        ]
        for failure in failures:
            lines.append(f"| {failure['cell']} | {failure['pin']} | {failure['variant']} | {failure['state']} | "
                         f"{failure['reason']} |")
        lines.append("")

    # Table each variant's cells and pins
    for variant, entry in result["variants"].items():
        lines += [
            f"### {title}, {variant} netlists",
            "",
            f"Median of abs(error) {_median_text(entry)} % over {entry['pins']} of the population's "
            f"{result['population']} pins, bound {entry['bound_pct']:g} %.",
        ]
        if entry["items"]:
            worst = largest(entry["items"])
            lines.append(f"The largest error is {worst['cell']} {worst['pin']} {worst['attribute']}, "
                         f"{_pct(100.0 * worst['error'])} %.")
        lines += [
            "",
            "| Cell | Source | Pins | Median of abs(error) % |",
            "|---|---|---|---|",
        ]
        for cell in entry["cells"]:
            lines.append(f"| {cell['cell']} | {cell['source']} | {cell['pins']} | {_median_text(cell)} |")
        lines.append("")
        lines += pin_table(entry["items"])
    return lines


def _panel(axes, corner_name, result, edges, note):
    """Draw one gate's errors, full and plain, with their medians and bounds, and name the run."""
    colours = {"full": "tab:blue", "plain": "tab:orange"}
    for variant, entry in result["variants"].items():
        values = [100.0 * item["error"] for item in entry["items"]]
        if not values:
            continue
        axes.hist(values, bins=edges, histtype="stepfilled", alpha=0.45, color=colours[variant],
                  label=f"{variant} netlists ({entry['pins']} of {result['population']} pins)")
        for sign in (-1, 1):
            axes.axvline(sign * entry["median_pct"], color=colours[variant], linestyle="--",
                         label=f"{variant} median of abs(error) {entry['median_pct']:.2f} %" if sign > 0 else None)
            axes.axvline(sign * entry["bound_pct"], color=colours[variant], linestyle=":",
                         label=f"{variant} bound {entry['bound_pct']:g} %" if sign > 0 else None)
    title = [f"{GATE_TITLES[result['gate']]}, corner {corner_name}, commit {result['commit']}"]
    if result["gate"] == "written":
        for source, words in ((WRITTEN, "from the written library"), (OWN, "from the own decks")):
            cells = _cells_of(result, source)
            title.append(f"{words}: {', '.join(cells) if cells else 'no cell'}")
    if note:
        title.append(note)
    title.append(f"made by {result['command']}")
    axes.set_title("\n".join(textwrap.fill(line, 110, break_on_hyphens=False) for line in title), fontsize=9)
    axes.set_ylabel("pin attributes")
    axes.legend(fontsize=8)


def plot(corner_name, results, path):
    """Draw the histograms of kit error, one panel a gate, written library above and own decks below."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    gates = [gate for gate in GATES if gate in results]
    # Draw the population only, leaving the mapping cells out
    every = [100.0 * item["error"] for gate in gates for entry in results[gate]["variants"].values()
             for item in entry["items"]]
    if not every:
        raise CheckError(f"no errors to draw at {corner_name}")

    # Share the bins of both panels
    low, high = math.floor(min(every + [0.0])) - 1, math.ceil(max(every + [0.0])) + 1
    step = max(1, round((high - low) / 40))
    edges = list(range(low, high + step, step))

    # Draw a panel a gate; name a gate that has not run
    figure, panels = pyplot.subplots(len(gates), 1, figsize=(9, 4.8 * len(gates)), sharex=True, squeeze=False)
    missing = [gate for gate in GATES if gate not in results]
    note = " ".join(f"The {GATE_NAMES[gate]} has not run at {corner_name}." for gate in missing)
    for axes, gate in zip(panels[:, 0], gates):
        _panel(axes, corner_name, results[gate], edges, note)
    panels[-1, 0].set_xlabel("error (ours - kit) / kit, %")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def read_verdict(path):
    """Read a stored gate result; fail on one without the population's fields."""
    result = read_json(path, "kit median verdict", CheckError)
    missing = [key for key in ("population", "sources", "decks", "mapping") if key not in result]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}, so an earlier version of the check wrote it; "
                         f"run that gate again")
    return result


def write_reports(corner_names, build="build", reports=REPORTS, log=print):
    """Write each corner's Markdown table and histogram from the stored gate results."""
    written = []
    for name in corner_names:
        results = {}
        for gate in GATES:
            path = verdict_path(build, name, gate)
            if path.is_file():
                results[gate] = read_verdict(path)
        if not results:
            raise CheckError(f"no kit median result at {name} under {Path(build) / 'checks' / 'kit_median'}")
        table = Path(reports) / f"kit-median-{name}.md"
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text(report_text(name, results))
        written.append(table)
        written.append(plot(name, results, Path(reports) / f"kit-error-{name}.png"))
    for path in written:
        log(f"wrote {path}")
    return written


def fail_on(results):
    """Raise on every gate result that failed, naming its medians and failed points."""
    problems = []
    for gate_results in results:
        for name, result in gate_results.items():
            for variant, entry in result["variants"].items():
                if not entry["passed"]:
                    problems.append(f"{result['gate']} {name} {variant} median {_median_text(entry)} % "
                                    f"(bound {entry['bound_pct']:g} %)")
            if result["failures"]:
                problems.append(f"{result['gate']} {name}: {len(result['failures'])} points failed")
    if problems:
        raise CheckError("kit median check failed: " + "; ".join(problems))


def run(kit, corners, gates=GATES, build="build", jobs=None, log=print, command=None, reports=REPORTS):
    """Run the gates at the named corners, write the reports, and fail on any gate that failed."""
    for gate in gates:
        if gate not in GATES:
            raise kits.KitError(f"unknown gate '{gate}'; known: {', '.join(GATES)}")
    results = []
    named = [corner if isinstance(corner, str) else corner.name for corner in corners]
    if "written" in gates:
        results.append(run_written(kit, named or None, build=build, jobs=jobs, log=log, command=command))
    if "own" in gates:
        results.append(run_own(kit, named or None, build=build, jobs=jobs, log=log, command=command))
    reported = list(dict.fromkeys(name for gate_results in results for name in gate_results))
    write_reports(reported, build=build, reports=reports, log=log)
    fail_on(results)
