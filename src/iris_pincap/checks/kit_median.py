"""Kit median check of pin capacitance."""

import json
import math
import statistics
import time
from pathlib import Path

from .. import kit as kits
from .. import runner
from ..cells import EDGES, cell_names, load_cells
from ..decks import DeckError, Point, evaluate, grid, make_deck, reference
from ..provenance import command_line, commit
from .common import CheckError, limits, read_written, write_json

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


# Figures and errors


def kit_pins(summary, cell_name):
    """Return the kit's capacitance figures of a cell's input pins, in fF."""
    if cell_name not in summary.get("cells", {}):
        raise CheckError(f"the kit summary has no cell {cell_name}")
    # Convert from the kit's load unit
    scale, unit = summary["header"]["capacitive_load_unit"]
    if str(unit).lower() not in TO_FF:
        raise CheckError(f"kit capacitive_load_unit {unit} is not one of {', '.join(TO_FF)}")
    to_ff = float(scale) * TO_FF[str(unit).lower()]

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


def relative_error(ours, kit):
    """Return (ours - kit) / kit; ours above the kit is positive."""
    if not (math.isfinite(ours) and math.isfinite(kit)):
        raise CheckError(f"can't compare {ours} with {kit}")
    if kit <= 0:
        raise CheckError(f"kit figure {kit} is not positive")
    return (ours - kit) / kit


def compare(cell_name, ours, kit):
    """Compare every pin and attribute of one cell with the kit; return one item each."""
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
                "cell": cell_name, "pin": pin, "attribute": attribute, "ours_ff": value,
                "kit_ff": reference_value, "error": relative_error(value, reference_value),
            })
    return items


def median_pct(items):
    """Return the median of |error| over items, in percent."""
    if not items:
        raise CheckError("no pin to take a median over")
    return 100.0 * statistics.median(abs(item["error"]) for item in items)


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


# Written library


def merged_path(build, corner_name):
    return Path(build) / "lib" / corner_name / f"iris_pincap__{corner_name}.lib"


def model_path(build, corner_name, cell_name):
    return Path(build) / "model" / corner_name / f"{cell_name}.json"


def written_cells(path):
    """List the short names of the cells a written Liberty file holds."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"written Liberty {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(f"can't read written Liberty {path}: {first}") from None
    names = []
    for group in library.get_groups("cell"):
        name = str(getattr(group.args[0], "value", group.args[0]))
        if not name.startswith(PREFIX):
            raise CheckError(f"{path}: cell {name} is not a {kits.LIBRARY} cell")
        names.append(name[len(PREFIX):])
    if not names:
        raise CheckError(f"{path} holds no cell")
    return names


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
    if not path.is_file():
        raise CheckError(f"model {path} is missing")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"can't read model {path}: {error}") from None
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


def _corner_list(corners):
    return [corner if isinstance(corner, kits.Corner) else kits.corner(corner) for corner in corners]


def run_written(kit, corners=None, build="build", log=print, command=None):
    """Run the written-library gate at each corner; return each corner's result.

    With no corners, run every corner whose merged library exists. A corner
    named but without its merged library fails.
    """
    if corners is None:
        corners = [name for name in kits.corners() if merged_path(build, name).is_file()]
        if not corners:
            raise CheckError(f"no merged library under {Path(build) / 'lib'}; run pincap merge first")
    corners = _corner_list(corners)
    limit = bounds()
    run = _run_record(command)

    # Refuse a named corner without its library before any work
    for corner in corners:
        path = merged_path(build, corner.name)
        if not path.is_file():
            raise CheckError(f"merged library {path} is missing; run pincap merge {corner.name} first")

    # Compare the full figures of the library and the plain ones of the models
    results = {}
    for corner in corners:
        started = time.monotonic()
        path = merged_path(build, corner.name)
        summary = kits.kit_library(kit, corner, cell_names(), build=build)
        names = written_cells(path)
        log(f"kit median, written, {corner.name}: {len(names)} cells in {path}")
        items = {variant: [] for variant in VARIANTS}
        for name in names:
            kit_figures = kit_pins(summary, name)
            items["full"] += compare(name, written_figures(path, name), kit_figures)
            items["plain"] += compare(name, plain_figures(model_path(build, corner.name, name)), kit_figures)
        result = _result("written", corner, run, items, limit, [], time.monotonic() - started)
        result["library"] = str(path)
        results[corner.name] = _finish(result, build, log)
    return results


# Own decks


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
    for index, (point, plan, values) in enumerate(zip(points, deck.plans, readings)):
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


def run_own(kit, corners=None, build="build", jobs=None, log=print, command=None):
    """Run the own-decks gate at each corner on every cell of cells.toml; return each corner's result.

    A pin with a point that fails its settle or logic check gets no figures,
    and the gate fails; the other pins are still compared and reported.
    """
    corners = _corner_list(corners or list(kits.corners()))
    limit = bounds()
    run = _run_record(command)
    started = time.monotonic()

    # Render every deck
    plans = []
    for corner in corners:
        summary = kits.kit_library(kit, corner, cell_names(), build=build)
        cells = list(load_cells(summary).values())
        for cell, variant, deck, points in own_decks(kit, corner, summary, cells, build):
            plans.append((corner, summary, cell, variant, deck, points))
    total = sum(len(points) for *_, points in plans)
    log(f"kit median, own decks, {', '.join(c.name for c in corners)}: {len(plans)} decks, {total} points")

    # Run them on one pool
    readings = runner.run_decks([plan[4] for plan in plans], kit, jobs=jobs, build=build, log=log)
    seconds = time.monotonic() - started

    # Compare each corner
    results = {}
    for corner in corners:
        items = {variant: [] for variant in VARIANTS}
        failures = []
        for (deck_corner, summary, cell, variant, deck, points), found in zip(plans, readings):
            if deck_corner.name != corner.name:
                continue
            rows, failed = own_rows(cell, corner, deck, points, found)
            for failure in failed:
                failure["variant"] = variant
            failures += failed
            broken = {failure["pin"] for failure in failed}
            usable = [row for row in rows if row["pin"] not in broken]
            if usable:
                items[variant] += compare_partial(cell.name, pin_figures(usable), kit_pins(summary, cell.name), broken)
        result = _result("own", corner, run, items, limit, failures, seconds)
        results[corner.name] = _finish(result, build, log)
    return results


def compare_partial(cell_name, ours, kit, broken):
    """Compare the pins that ran, leaving out the pins whose points failed."""
    complete = {pin: figures for pin, figures in kit.items() if pin not in broken}
    return compare(cell_name, ours, complete)


# Results, verdicts and reports


def _run_record(command):
    return {"command": command or command_line(), "commit": commit()}


def _result(gate, corner, run, items, limit, failures, seconds):
    variants = {}
    for variant in VARIANTS:
        if items[variant]:
            variants[variant] = judge(items[variant], limit[variant])
        else:
            variants[variant] = {"median_pct": None, "bound_pct": limit[variant], "passed": False, "pins": 0,
                                 "items": []}
    passed = not failures and all(entry["passed"] for entry in variants.values())
    return {
        "gate": gate, "corner": corner.name, "command": run["command"], "commit": run["commit"],
        "seconds": seconds, "variants": variants, "failures": failures, "passed": passed,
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
    if result["failures"]:
        log(f"kit median, {result['gate']}, {result['corner']}: {len(result['failures'])} points failed")
    return result


def _pct(value):
    return "-" if value is None else f"{value:+.2f}"


def _median_text(entry):
    return "-" if entry["median_pct"] is None else f"{entry['median_pct']:.2f}"


def report_text(corner_name, results):
    """Return the Markdown report of one corner from its gates' results."""
    lines = [
        f"# Kit median check, corner {corner_name}",
        "",
        "This report compares the pin capacitance of the interface cells with the kit's",
        f"Liberty of corner {corner_name}. For each input pin and each of `capacitance`,",
        "`rise_capacitance` and `fall_capacitance` the check takes error = (ours - kit) / kit,",
        "and it judges the median of abs(error) over all pins and attributes against the",
        "bounds of `spec/accuracy.toml`. The written-library gate reads the merged library",
        "and the model files. The own-decks gate runs its own reference-point decks on",
        "every cell of `cells.toml`, every side state of every pin.",
        "",
        "You read the verdict first, then any failed points, then each pin in the tables.",
        "You make a gate's part again with the command it names.",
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
        for variant, entry in results[gate]["variants"].items():
            failed = [failure for failure in results[gate]["failures"] if failure["variant"] == variant]
            state = "pass" if entry["passed"] and not failed else "FAIL"
            if failed:
                state += f", {len(failed)} points failed"
            lines.append(f"| {GATE_TITLES[gate]} | {variant} | {entry['pins']} | {_median_text(entry)} | "
                         f"{entry['bound_pct']:g} | {state} |")
    lines.append("")

    # Add each gate's failed points and pins
    for gate in GATES:
        if gate not in results:
            continue
        lines += _gate_lines(results[gate])
    if "written" not in results:
        lines += ["## Written library", "",
                  f"The written-library gate has not run at {corner_name}: it needs the merged library",
                  f"`lib/{corner_name}/iris_pincap__{corner_name}.lib` in the build folder.", ""]
    return "\n".join(lines).rstrip() + "\n"


def _gate_lines(result):
    title = GATE_TITLES[result["gate"]]
    lines = [
        f"## {title}",
        "",
        f"Made by `{result['command']}` at commit {result['commit']}.",
    ]
    if result["gate"] == "own":
        lines.append(f"The decks of all corners of that run took {result['seconds']:.0f} s.")
    lines.append("")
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
    for variant, entry in result["variants"].items():
        lines += [
            f"### {title}, {variant} netlists",
            "",
            f"Median of abs(error) {_median_text(entry)} % over {entry['pins']} pins, bound {entry['bound_pct']:g} %.",
        ]
        if entry["items"]:
            worst = largest(entry["items"])
            lines.append(f"The largest error is {worst['cell']} {worst['pin']} {worst['attribute']}, "
                         f"{_pct(100.0 * worst['error'])} %.")
        lines += [
            "",
            "| Cell | Pin | Attribute | Ours fF | Kit fF | Error % |",
            "|---|---|---|---|---|---|",
        ]
        for item in entry["items"]:
            lines.append(f"| {item['cell']} | {item['pin']} | {item['attribute']} | {item['ours_ff']:.4f} | "
                         f"{item['kit_ff']:.4f} | {_pct(100.0 * item['error'])} |")
        lines.append("")
    return lines


def plot(corner_name, result, path):
    """Draw the histogram of the own decks' errors, full and plain, with the medians marked."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5))
    colours = {"full": "tab:blue", "plain": "tab:orange"}
    errors = {variant: [100.0 * item["error"] for item in entry["items"]]
              for variant, entry in result["variants"].items()}
    every = [value for values in errors.values() for value in values]
    if not every:
        raise CheckError(f"no errors to draw at {corner_name}")
    low, high = math.floor(min(every + [0.0])) - 1, math.ceil(max(every + [0.0])) + 1
    step = max(1, round((high - low) / 40))
    edges = list(range(low, high + step, step))
    # Draw each variant with its median and bound
    for variant, values in errors.items():
        entry = result["variants"][variant]
        if not values:
            continue
        axes.hist(values, bins=edges, histtype="stepfilled", alpha=0.45, color=colours[variant],
                  label=f"{variant} netlists ({entry['pins']} pins)")
        for sign in (-1, 1):
            axes.axvline(sign * entry["median_pct"], color=colours[variant], linestyle="--",
                         label=f"{variant} median of abs(error) {entry['median_pct']:.2f} %" if sign > 0 else None)
            axes.axvline(sign * entry["bound_pct"], color=colours[variant], linestyle=":",
                         label=f"{variant} bound {entry['bound_pct']:g} %" if sign > 0 else None)

    # Name the run in the title and a caption
    axes.set_xlabel("error (ours - kit) / kit, %")
    axes.set_ylabel("pin attributes")
    axes.set_title(f"Pin capacitance against the kit Liberty, corner {corner_name}, own decks\n"
                   f"commit {result['commit']}")
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Made by: {result['command']}", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def write_reports(corner_names, build="build", reports=REPORTS, log=print):
    """Write each corner's Markdown table and histogram from the stored gate results."""
    written = []
    for name in corner_names:
        results = {}
        for gate in GATES:
            path = verdict_path(build, name, gate)
            if path.is_file():
                results[gate] = json.loads(path.read_text())
        if not results:
            raise CheckError(f"no kit median result at {name} under {Path(build) / 'checks' / 'kit_median'}")
        table = Path(reports) / f"kit-median-{name}.md"
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text(report_text(name, results))
        written.append(table)
        if "own" in results:
            written.append(plot(name, results["own"], Path(reports) / f"kit-error-{name}.png"))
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
        results.append(run_written(kit, named or None, build=build, log=log, command=command))
    if "own" in gates:
        results.append(run_own(kit, named or None, build=build, jobs=jobs, log=log, command=command))
    reported = list(dict.fromkeys(name for gate_results in results for name in gate_results))
    write_reports(reported, build=build, reports=reports, log=log)
    fail_on(results)
