"""Short committed reports."""

import re
from pathlib import Path

from .cells import EDGES
from .checks.common import limits
from .decks import DeckError
from .files import read_json
from .paths import model_path
from .provenance import command_line, commit, made_by
from .table import Table

REPORTS = Path("reports")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} is missing; build it before the report")
    return read_json(path, None, DeckError)


def _write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def held_lines(held):
    """Name the cells that are measured and checked but held out of the written library."""
    if not held:
        return []
    return ["", f"Cells marked *held* are measured and checked but not in the written library: {', '.join(held)}."]


def _label(cell, held):
    return f"{cell} *held*" if cell in held else cell


def unseen_report(corner, cells, build="build", out=REPORTS, held=()):
    """Tabulate the unseen-point verdicts of a corner."""
    lines = [
        f"# Unseen points at {corner}",
        "",
        "Each pin's model (energy charge, edge charge and the receiver windows C1 and C2, every",
        "state and edge) and its written figures against direct ngspice runs at the unseen",
        "points of cells.toml and at the reference point. The written receiver tables are read",
        "linear in slew, as a Liberty reader does, at every unseen slew and the reference slew,",
        "against direct runs at the reference load. The bound is the larger of the relative and",
        "absolute limits of spec/accuracy.toml. The worst item of each pin is shown, as a share",
        "of its bound.",
        "",
        "| cell | pin | verdict | worst item | ours (fF) | direct (fF) | error | of bound |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        verdict = _read(Path(build) / "checks" / "unseen" / corner / f"{cell}.json")
        for pin, item in verdict["worst_by_pin"].items():
            where = f"{item['kind']}, {item['edge']}, {item['state']}, {item['slew_ns']:g} ns, {item['load_pf']:g} pF"
            lines.append(
                f"| {_label(cell, held)} | {pin} | {'pass' if verdict['passed'] else 'MISS'} | {where} | "
                f"{item['value_ff']:.4f} | {item['direct_ff']:.4f} | {item['error_pct']:+.2f} % | {item['ratio']:.2f} |"
            )
    bound = verdict["bound"]
    lines += held_lines(held)
    lines += ["", f"Bound: {bound['rel'] * 100:g} % or {bound['abs_ff']:g} fF, whichever is larger.", "",
              made_by()]
    _write(Path(out) / f"unseen-{corner}.md", lines)


def pins_report(corner, cells, build="build", out=REPORTS, held=()):
    """Tabulate the written figures, the edge charge over slew and the other netlists' figures."""
    lines = [
        f"# Pin capacitance at {corner}",
        "",
        "## Written figures",
        "",
        "Energy charge over vdd at the reference point, in fF. The scalar of an edge is the",
        "mean over its arc states, or over all states where it has none. The range runs over",
        "all side states.",
        "",
        "| cell | pin | capacitance | rise | fall | rise range | fall range | plain rise / fall | device rise / fall |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    models = {cell: _read(model_path(build, corner, cell)) for cell in cells}
    for cell, model in models.items():
        for pin, figures in model["figures"]["full"].items():
            plain = model["figures"].get("plain", {}).get(pin)
            device = model["figures"].get("device", {}).get(pin)

            def pair(entry):
                return f"{entry['rise']:.3f} / {entry['fall']:.3f}" if entry else "not run"

            lines.append(
                f"| {_label(cell, held)} | {pin} | {(figures['rise'] + figures['fall']) / 2:.3f} | {figures['rise']:.3f} | "
                f"{figures['fall']:.3f} | {figures['rise_range'][0]:.3f} to {figures['rise_range'][1]:.3f} | "
                f"{figures['fall_range'][0]:.3f} to {figures['fall_range'][1]:.3f} | {pair(plain)} | {pair(device)} |"
            )
    lines += held_lines(held)
    lines += driver_lines(models)
    lines += rise_fall_lines(models)
    lines += receiver_lines(models)
    lines += [
        "",
        "## Edge charge over slew",
        "",
        "Charge drawn while the input ramp moves, over vdd, in fF, mean over the edge's arc",
        "states at the reference load, beside the energy charge C. C_e is not written in the",
        "Liberty; C minus C_e is the charge that arrives after the ramp.",
        "",
    ]
    for cell, model in models.items():
        slews = model["slews"]
        load = model["reference"]["load"]
        lines += [f"### {cell}", "", "| pin | edge | figure | " + " | ".join(f"{slew:g} ns" for slew in slews) + " |",
                  "|---|---|---|" + "---|" * len(slews)]
        for pin, entry in model["pins"].items():
            for edge in EDGES:
                states = [data for data in entry["states"].values() if data["arc"][edge]] or list(entry["states"].values())
                for window, name in (("energy", "C"), ("edge", "C_e")):
                    tables = [Table.from_dict(data["tables"][edge][window]) for data in states]
                    values = []
                    for slew in slews:
                        readings = [table(slew, load) for table in tables]
                        values.append(sum(readings) / len(readings))
                    lines.append(f"| {pin} | {edge} | {name} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
        lines.append("")
    lines.append(made_by())
    _write(Path(out) / f"pins-{corner}.md", lines)


def receiver_lines(models):
    """Tabulate the written receiver tables of every input pin over slew."""
    lines = [
        "",
        "## Receiver capacitance",
        "",
        "The CCS receiver capacitance as written, in fF, at the reference load. C1 is the charge",
        "from the ramp's first slew threshold to its delay threshold over that step, and C2 the",
        "charge from the delay threshold to the second slew threshold. A rise runs 20 % to 50 % to",
        "80 %, a fall 80 % to 50 % to 20 %. Each table is the mean over the edge's arc states, or",
        "over all states where the edge has none.",
        "",
    ]
    for cell, model in models.items():
        receivers = model.get("receiver") or {}
        if not receivers:
            continue
        slews = model["slews"]
        lines += [f"### {cell}", "", "| pin | table | " + " | ".join(f"{slew:g} ns" for slew in slews) + " |",
                  "|---|---|" + "---|" * len(slews)]
        for pin, entry in receivers.items():
            if entry["slews"] != slews:
                raise DeckError(f"{cell} {pin} receiver tables are not on the model's slews")
            for name, values in entry["tables"].items():
                lines.append(f"| {pin} | {name} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
        lines.append("")
    return lines


def driver_text(levels, output):
    """Name a three-state driver's state over one edge from the output levels before and after it."""
    before, after = (("off" if side[output] == "z" else "on") for side in levels)
    return before if before == after else f"{before}, then {after}"


def driver_lines(models):
    """Tabulate every figure of the pins of cells with a three-state output, with the driver on and off."""
    lines = []
    for cell, model in models.items():
        outputs = model.get("outputs") or {}
        if not outputs:
            continue
        output = next(iter(outputs))
        slew, load = model["reference"]["slew"], model["reference"]["load"]
        lines += [
            "",
            f"## {cell} with the driver on and off",
            "",
            f"Every side state of every pin at the reference point, in fF. The driver of {output} is on or",
            "off as the state and the edge leave it. C is the energy charge and C_e the edge charge over",
            f"vdd. Held is C with {output} clamped at its level before the edge, and the Miller part is C",
            f"less held. {', '.join(outputs)} is driven from the ramp source with the driver off, at no load.",
            "",
            "| pin | state | edge | driver | output event | C | C_e | held | Miller |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        miller = model.get("miller", {})
        for pin, entry in model["pins"].items():
            for state, data in entry["states"].items():
                for edge in EDGES:
                    energy = Table.from_dict(data["tables"][edge]["energy"])(slew, load)
                    edge_charge = Table.from_dict(data["tables"][edge]["edge"])(slew, load)
                    before, after = data["levels"][edge]
                    event = "none" if before[output] == after[output] else f"{before[output]} to {after[output]}"
                    held = miller.get(pin, {}).get(edge, {}).get(state)
                    held_text = (f"{held['held_ff']:.3f} | {held['miller_ff']:+.3f}" if held else "not an arc | -")
                    lines.append(f"| {pin} | {state} | {edge} | {driver_text(data['levels'][edge], output)} | {event} "
                                 f"| {energy:.3f} | {edge_charge:.3f} | {held_text} |")
        for name, entry in outputs.items():
            for state, data in entry["states"].items():
                for edge in EDGES:
                    energy = Table.from_dict(data["tables"][edge]["energy"])(slew, 0.0)
                    edge_charge = Table.from_dict(data["tables"][edge]["edge"])(slew, 0.0)
                    lines.append(f"| {name} | {state} | {edge} | off | driven | {energy:.3f} | {edge_charge:.3f} "
                                 f"| - | - |")
            lines += ["", f"The written capacitance of {name} is {entry['capacitance']:.3f} fF, the mean of its rise "
                          f"({entry['figures']['rise']:.3f} fF) and fall ({entry['figures']['fall']:.3f} fF) over "
                          f"the driver-off states."]
    return lines


def rise_fall_differences(models, rel, abs_ff):
    """List each written figure's rise minus fall, largest share of the bound first.

    The bound is the unseen-point bound at the smaller of the two. A swap of rise
    and fall puts each edge's value against the other's direct run, so it is
    caught only where the share exceeds 1.
    """
    found = []
    for cell, model in models.items():
        for pin, figures in model["figures"]["full"].items():
            pairs = {
                "capacitance": (figures["rise"], figures["fall"]),
                "range min": (figures["rise_range"][0], figures["fall_range"][0]),
                "range max": (figures["rise_range"][1], figures["fall_range"][1]),
            }
            receiver = model.get("receiver", {}).get(pin)
            if receiver:
                for number in (1, 2):
                    tables = [receiver["tables"][f"receiver_capacitance{number}_{edge}"] for edge in EDGES]
                    for slew, rise, fall in zip(receiver["slews"], *tables):
                        pairs[f"receiver_capacitance{number} at {slew:g} ns"] = (rise, fall)
            for figure, (rise, fall) in pairs.items():
                difference = rise - fall
                allowed = max(rel * min(abs(rise), abs(fall)), abs_ff)
                found.append({"cell": cell, "pin": pin, "figure": figure, "rise_ff": rise, "fall_ff": fall,
                              "difference_ff": difference, "share": abs(difference) / allowed})
    if not found:
        raise DeckError("no written figure to compare by edge")
    return sorted(found, key=lambda item: item["share"], reverse=True)


def rise_fall_lines(models):
    """Write the largest rise and fall difference of each pin's written figures."""
    bounds = limits("pin_capacitance")
    differences = rise_fall_differences(models, bounds["unseen_rel"], bounds["unseen_abs_ff"])
    largest = differences[0]
    caught = "exceeds" if largest["share"] > 1.0 else "is under"
    lines = [
        "",
        "## Rise and fall of the written figures",
        "",
        "Each pin's written figure whose rise and fall differ most, as a share of the unseen-point",
        "bound, over the NLDM figures and every slew of the receiver tables. The energy charge is",
        "equal for both edges on a closed cycle, so its difference comes from a node that still",
        "creeps when the window ends, from a floating node that the cycle leaves away from the",
        "level the DC operating point gave it, or from rounding. The receiver windows lie inside",
        "the ramp and differ by edge. A swap of rise and fall in the writer shows in the",
        "unseen-point check only where the share exceeds 1.",
        "",
        "| cell | pin | figure | rise | fall | rise - fall | of bound |",
        "|---|---|---|---|---|---|---|",
    ]
    seen = set()
    for item in differences:
        if (item["cell"], item["pin"]) in seen:
            continue
        seen.add((item["cell"], item["pin"]))
        lines.append(f"| {item['cell']} | {item['pin']} | {item['figure']} | {item['rise_ff']:.4f} | "
                     f"{item['fall_ff']:.4f} | {item['difference_ff']:+.4f} | {item['share']:.2f} |")
    lines += ["", f"The largest is {largest['cell']} {largest['pin']} {largest['figure']}, "
                  f"{largest['difference_ff']:+.4f} fF, {largest['share']:.2f} of the bound, which {caught} the bound."]
    return lines


def _cached(verdict, path):
    """Read a split verdict's count of readings by variant and how many came from the run cache."""
    counts = verdict.get("cached")
    if not isinstance(counts, dict) or set(counts) != {"device", "full"}:
        raise DeckError(f"split verdict {path} has no count of cached readings; run pincap check split again")
    for variant, entry in counts.items():
        if not (isinstance(entry, dict) and all(isinstance(entry.get(key), int) for key in ("readings", "cached"))
                and 0 <= entry["cached"] <= entry["readings"]):
            raise DeckError(f"split verdict {path}: the {variant} count of cached readings reads {entry!r}")
    return counts


def _split_rows(corner, cells, build):
    """Join each pin and edge of the models' split sections with its items in the split verdicts."""
    rows = []
    for cell in cells:
        model_file = model_path(build, corner, cell)
        model = _read(model_file)
        if "split" not in model:
            raise DeckError(f"model {model_file} has no split section; fit the cell again")
        verdict_path = Path(build) / "checks" / "split" / corner / f"{cell}.json"
        verdict = _read(verdict_path)
        for pin, edges in model["split"].items():
            for edge in EDGES:
                parts = edges[edge]
                items = {item["part"]: item for item in verdict["items"] if item["pin"] == pin and item["edge"] == edge}
                if set(items) != {"device", "interconnect"}:
                    raise DeckError(f"split verdict {verdict_path} does not judge {cell} {pin} {edge}; "
                                    f"run pincap check split {cell} {corner}")
                # Refuse a verdict on another fit of the model.
                for part, item in items.items():
                    if item["written_ff"] != parts[part]:
                        raise DeckError(f"split verdict {verdict_path} judged a {part} part of {item['written_ff']} fF "
                                        f"for {pin} {edge}, the model holds {parts[part]} fF; run the check again")
                rows.append({"cell": cell, "pin": pin, "edge": edge, "parts": parts, "items": items,
                             "bound": verdict["bound"], "cached": _cached(verdict, verdict_path)})
    if not rows:
        raise DeckError(f"no split to report at {corner}")
    return rows


def split_plot(corner, rows, path, command, made_at):
    """Draw a stacked bar of each pin and edge, device part below and interconnect above."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(max(6.0, 0.8 * len(rows) + 2.0), 5))
    places = range(len(rows))
    device = [row["parts"]["device"] for row in rows]
    interconnect = [row["parts"]["interconnect"] for row in rows]
    axes.bar(places, device, color="tab:blue", label="device part (device netlist)")
    axes.bar(places, interconnect, bottom=device, color="tab:orange", label="interconnect part (full minus device)")

    # Mark each cell's pins and edges
    axes.set_xticks(list(places))
    axes.set_xticklabels([f"{row['cell']}\n{row['pin']} {row['edge']}" for row in rows], fontsize=7)
    axes.set_ylabel("energy charge over vdd at the reference point, fF")
    # Leave room for the legend
    ends = device + [low + high for low, high in zip(device, interconnect, strict=True)]
    axes.set_ylim(min(0.0, min(ends)), 1.3 * max(ends))
    axes.set_title(f"Device / interconnect split of pin capacitance, corner {corner}\ncommit {made_at}")
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Made by: {command}", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    print(f"wrote {path}")
    return path


def split_report(corner, cells, build="build", out=REPORTS, held=()):
    """Tabulate and draw the device / interconnect split of a corner, with the split check's verdicts."""
    rows = _split_rows(corner, cells, build)
    bound = rows[-1]["bound"]
    lines = [
        f"# Device / interconnect split at {corner}",
        "",
        "The device part of a pin is its energy charge over vdd on the device netlist, which",
        "Magic extracts with every wiring capacitance removed, and the interconnect part is the",
        "full figure minus the device part (*On the Design of Ultra-High Density 14nm FinFET",
        "based Transistor-Level Monolithic 3D ICs*, section III). You read each at the reference",
        "point, as the mean over the edge's arc states, or over all states where it has none.",
        "",
        "`pincap check split CELL CORNER` reads both netlists at the reference point and compares",
        "each part with the same mean of those readings. \"of bound\" and \"verdict\" show the worse part.",
        "Its decks are `measure`'s own, so its device readings are `measure`'s reference-point",
        "readings taken from the run cache, as the table of cached readings below counts. It checks",
        "how `fit` splits and labels the parts, not the device netlist. The device netlist itself is",
        "checked by the hand check of one li wire (`tests/test_extract.py::test_li_wire_hand_check`)",
        "and by the extraction gate-area check (`pincap check extraction`, `extraction.md`).",
        "",
        "| cell | pin | edge | full fF | device fF | interconnect fF | interconnect share | "
        "direct device fF | device error | of bound | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        parts, items = row["parts"], row["items"]
        device_item = items["device"]
        share = 100.0 * parts["interconnect"] / parts["full"]
        error = "n/a" if device_item["error_pct"] is None else f"{device_item['error_pct']:+.2f} %"
        ratio = max(item["ratio"] for item in items.values())
        passed = all(item["passed"] for item in items.values())
        lines.append(
            f"| {_label(row['cell'], held)} | {row['pin']} | {row['edge']} | {parts['full']:.4f} | {parts['device']:.4f} | "
            f"{parts['interconnect']:.4f} | {share:.1f} % | {device_item['direct_ff']:.4f} | {error} | "
            f"{ratio:.2f} | {'pass' if passed else 'MISS'} |"
        )
    command, made_at = command_line(), commit()
    plot = split_plot(corner, rows, Path(out) / f"split-{corner}.png", command, made_at)
    lines += held_lines(held)

    # Count the readings the run cache held
    lines += ["", "| cell | device readings | from the cache | full readings | from the cache |", "|---|---|---|---|---|"]
    counted = {}
    for row in rows:
        counted.setdefault(row["cell"], row["cached"])
    for cell, counts in counted.items():
        lines.append(f"| {_label(cell, held)} | {counts['device']['readings']} | {counts['device']['cached']} "
                     f"| {counts['full']['readings']} | {counts['full']['cached']} |")
    lines += ["", f"Bound: {bound['rel'] * 100:g} % or {bound['abs_ff']:g} fF, whichever is larger.", "",
              f"![Device and interconnect parts at {corner}]({plot.name})", "",
              made_by(command)]
    _write(Path(out) / f"split-{corner}.md", lines)


CHECK_LINE = re.compile(r"^(PASS|FAIL|ERROR|OPEN|N/A|PARTIAL)\s+(\S+)\s+(.*)$")
SIGNOFF_COMMAND = "signoff run signoff/pincap.toml"


def signoff_lines(text, source):
    """Split a signoff log into its check lines, their detail lines and the verdict line."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise DeckError(f"{source} ends without a SIGNOFF verdict line; the sign-off did not finish")
    checks = []
    for line in lines[:-1]:
        found = CHECK_LINE.match(line)
        if found:
            checks.append({"state": found.group(1), "check": found.group(2), "summary": found.group(3), "details": []})
        elif line.startswith(" ") and checks:
            checks[-1]["details"].append(line.strip())
    if not checks:
        raise DeckError(f"{source} holds no check line")
    return checks, lines[-1]


def signoff_report(log, status, out=REPORTS):
    """Record the verdict of the whole library's sign-off, with its checks, command and commit."""
    log = Path(log)
    if not log.is_file():
        raise DeckError(f"sign-off log {log} is missing")
    checks, verdict = signoff_lines(log.read_text(), log)
    lines = [
        "# Sign-off of the whole library",
        "",
        "`make signoff` runs the machine's sign-off command on every cell that `make` writes, at",
        "tt, ss and ff, and this report records what it printed. Only SIGNOFF PASS is signed off.",
        "SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.",
        "",
        f"Verdict: **{verdict}** (exit status {status})",
        "",
        "| check | state | summary |",
        "|---|---|---|",
    ]
    for check in checks:
        summary = check["summary"].replace("|", "\\|")
        lines.append(f"| {check['check']} | {check['state']} | {summary} |")
    details = [(check["check"], line) for check in checks for line in check["details"]]
    if details:
        lines += ["", "## Details", "", "Each line as the command printed it under its check.", ""]
        lines += [f"- {name}: {line}" for name, line in details]
    lines += ["", f"Made by `{SIGNOFF_COMMAND}` through `make signoff` at commit {commit()}."]
    _write(Path(out) / "signoff-full.md", lines)
    if not verdict.startswith(("SIGNOFF PASS", "SIGNOFF OPEN")):
        raise DeckError(f"sign-off of the whole library: {verdict}")


def run(corner, cells, build="build", out=REPORTS, held=()):
    unknown = sorted(set(held) - set(cells))
    if unknown:
        raise DeckError(f"held cells {', '.join(unknown)} are not among the cells of the report")
    unseen_report(corner, cells, build, out, held)
    pins_report(corner, cells, build, out, held)
    split_report(corner, cells, build, out, held)


def _kpex_verdicts(corners, cells, build):
    """Read the kpex verdicts of each corner and cell; fail on a missing one or on net totals that differ by corner."""
    verdicts = {}
    for corner in corners:
        for cell in cells:
            path = Path(build) / "checks" / "kpex" / corner / f"{cell}.json"
            if not path.is_file():
                raise DeckError(f"{path} is missing; run pincap check kpex {cell} {corner}")
            verdicts[corner, cell] = _read(path)
    # Refuse verdicts of different netlists
    for cell in cells:
        first = verdicts[corners[0], cell]["nets"]
        for corner in corners[1:]:
            if verdicts[corner, cell]["nets"] != first:
                raise DeckError(f"kpex verdicts of {cell} at {corners[0]} and {corner} hold different net totals; "
                                f"run pincap check kpex on the same netlists")
    return verdicts


def _kpex_value(value, digits=4):
    return "not extracted" if value is None else f"{value:.{digits}f}"


def _kpex_share(item):
    return "n/a" if item["difference_pct"] is None else f"{item['difference_pct']:+.1f} %"


def _kpex_sentence(item, what):
    place = f"{item['cell']} {item['net']}" if "net" in item else f"{item['cell']} {item['pin']} {item['edge']}"
    return (f"{what} is {place}, {item['full_ff']:.4f} fF in Magic's full pass against {item['kpex_ff']:.4f} fF "
            f"from kpex, {item['difference_ff']:+.4f} fF ({_kpex_share(item)}).")


def kpex_report(corners, cells, build="build", out=REPORTS):
    """Tabulate the kpex verdicts: total capacitance per net, and pin capacitance per corner."""
    from .checks.kpex import largest

    verdicts = _kpex_verdicts(corners, cells, build)
    versions = sorted({verdict["kpex_version"] for verdict in verdicts.values()})
    lines = [
        "# klayout-pex against Magic's full pass",
        "",
        "Each interface cell is extracted twice. Magic's full pass extracts the kit's .mag layout",
        f"(`pincap extract`), and klayout-pex {', '.join(versions)} extracts the cell in the kit's GDS library",
        "with its 2.5D engine in coupling-capacitance mode (`pincap kpex`, which runs `extract/kpex.sh`).",
        "kpex's inner nets carry the full pass's names by the mapping rule of `pincap kpex`, and its",
        "substrate sky130_gnd is the kit's VNB. `pincap check kpex CELL CORNER` compares the two.",
        "The comparison is reported and not gated, because the specification gives it no bound.",
        "A difference is kpex minus Magic, and its share is of Magic's figure.",
        "",
        "## Total capacitance per net",
        "",
        "The sum of the capacitors on each net, in fF. The supplies VGND, VNB, VPB and VPWR are marked",
        "with (s), because the decks hold them at fixed levels. The totals do not depend on the corner.",
        "",
        "| cell | net | Magic full fF | kpex fF | difference fF | difference |",
        "|---|---|---|---|---|---|",
    ]
    nets = []
    for cell in cells:
        for item in verdicts[corners[0], cell]["nets"]:
            nets.append(item)
            name = item["net"] + (" (s)" if item["supply"] else "")
            difference = "n/a" if item["difference_ff"] is None else f"{item['difference_ff']:+.4f}"
            lines.append(f"| {cell} | {name} | {_kpex_value(item['full_ff'])} | {_kpex_value(item['kpex_ff'])} | "
                         f"{difference} | {_kpex_share(item)} |")
    alone = [f"{item['cell']} {item['net']} (only in the {item['only_in']} netlist)" for item in nets if item["only_in"]]
    lines += ["", _kpex_sentence(largest(nets), "The largest difference of a net"),
              _kpex_sentence(largest([item for item in nets if not item["supply"]]),
                             "The largest difference of a signal net"),
              "Every net is in both netlists." if not alone else f"Nets in one netlist alone: {', '.join(alone)}."]
    lines += [
        "",
        "## Pin capacitance at the reference point",
        "",
        "Energy charge over vdd at the reference point, in fF, run on each netlist in every side state.",
        "The reference point is the middle slew of the cell's kit grid at that corner and the geometric",
        "mean of its first two loads. The figure of an edge is the mean over its arc states, or over",
        "all states where it has none, as the Liberty scalar is formed.",
        "",
        "| cell | pin | edge | corner | reference point | states | Magic full fF | kpex fF | difference fF | difference |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    by_corner = {corner: [] for corner in corners}
    for cell in cells:
        for corner in corners:
            reference = verdicts[corner, cell]["reference"]
            point = f"{reference['slew_ns']:g} ns, {reference['load_pf'] * 1e3:.4g} fF"
            for item in verdicts[corner, cell]["pin_items"]:
                by_corner[corner].append(item)
                lines.append(f"| {cell} | {item['pin']} | {item['edge']} | {corner} | {point} | {item['basis']} | "
                             f"{item['full_ff']:.4f} | {item['kpex_ff']:.4f} | {item['difference_ff']:+.4f} | "
                             f"{_kpex_share(item)} |")
    lines.append("")
    for corner in corners:
        lines.append(_kpex_sentence(largest(by_corner[corner]), f"At {corner} the largest difference"))
    lines += ["", made_by()]
    _write(Path(out) / "kpex.md", lines)
