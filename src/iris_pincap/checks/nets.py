"""Boundary-net checks and report."""

import os
from pathlib import Path

from .. import runner
from ..decks import Deck, render
from ..kit import PREFIX
from ..layers import corner_layers
from ..nets import DRIVERS, build_net_tree, net_set, read_nets
from ..paths import library_path
from ..provenance import made_by
from ..rc import pi_model, ramp_ceff
from .common import CheckError, compare, limits, read_written, worst_item, write_json, write_text, written_library

# Step deck length in tree time constants, which leaves e^-30 of the area
STOP_CONSTANTS = 30
# Effective capacitance deck length past the ramp, in driver and tree time constants
CEFF_CONSTANTS = 10
# Time steps of every deck
STEPS = 2000
# Rise of the ideal step as a share of a time step
RISE_SHARE = 0.01
# Units of the report
PS = 1e12
FF = 1e15


def out_folder(build):
    return Path(build) / "checks" / "nets"


def _number(value):
    return f"{value:.9g}"


def spice_node(node):
    """Name a tree node in SPICE apart from the decks' own nodes."""
    return f"t_{node}"


def write_netlist(net, tree, corner, path):
    """Write a tree's resistors and capacitors as SPICE elements; fail on two nodes that differ only by case."""
    nodes = list(tree.order)
    folded = {}
    for node in nodes:
        other = folded.setdefault(node.lower(), node)
        if other != node:
            raise CheckError(f"net {net.name}: nodes {other} and {node} differ only by case, which SPICE merges")
    lines = [f"* iris-pincap boundary net {net.name} at {corner.name}, written by pincap check nets"]
    for number, node in enumerate(nodes[1:], start=1):
        parent, ohms = tree.parent[node]
        if ohms <= 0:
            raise CheckError(f"net {net.name}: the resistor from {parent} to {node} has {ohms} ohm; "
                             f"the decks need a resistance above zero")
        lines.append(f"R{number} {spice_node(parent)} {spice_node(node)} {_number(ohms)}")
    for number, node in enumerate(nodes, start=1):
        if tree.capacitance[node] > 0:
            lines.append(f"C{number} {spice_node(node)} 0 {_number(tree.capacitance[node])}")
    return write_text(path, "\n".join(lines) + "\n")


def _included(path, build):
    # Name the netlist from the worker folders, so that the cache holds in any clone.
    return os.path.relpath(path, Path(build) / "run" / "w0")


def step_deck(net, tree, corner, netlist, build):
    """Render the step deck of one net: the area between the source and each sink."""
    stop = STOP_CONSTANTS * tree.time_constant()
    if stop <= 0:
        raise CheckError(f"net {net.name} has no resistance, so its step deck has no time scale")
    step = stop / STEPS
    sinks = list(tree.sinks)
    integrators, initial, measures, fields = [], [], [], []
    for number, sink in enumerate(sinks):
        node = f"narea{number}"
        integrators += [f"* area of {sink}",
                        f"Garea{number} 0 {node} {spice_node(tree.root)} {spice_node(tree.sinks[sink])} 1",
                        f"Carea{number} {node} 0 1p"]
        initial.append(f"v({node})=0")
        # Read a step before the stop, because a find at the very stop time fails.
        measures.append(f"meas tran area{number} find v({node}) at={_number(stop - step)}")
        fields.append(f"area{number}=$&area{number}")
    text = render("net_step.sp", net=net.name, corner=corner.name, netlist=_included(netlist, build), root=spice_node(tree.root),
                  rise=_number(step * RISE_SHARE), vdd=_number(corner.vdd), integrators="\n".join(integrators),
                  initial=" ".join(initial), step=_number(step), stop=_number(stop), measures="\n".join(measures),
                  fields=" ".join(fields))
    expected = [[f"area{number}" for number in range(len(sinks))]]
    return Deck(label=f"nets/{net.name}/{corner.name}/step", text=text, expected=expected, netlist=Path(netlist),
                section=corner.process)


def ceff_deck(net, tree, corner, driver, netlist, build):
    """Render the effective capacitance deck of one net and driver."""
    ohms = net.drivers[driver]
    ramp = net.ramp_ns * 1e-9
    y1 = tree.total_capacitance()
    stop = ramp + CEFF_CONSTANTS * (ohms * y1 + tree.time_constant())
    text = render("net_ceff.sp", net=net.name, corner=corner.name, driver=driver, netlist=_included(netlist, build),
                  ramp=_number(ramp), vdd=_number(corner.vdd), ohms=_number(ohms), root=spice_node(tree.root),
                  step=_number(stop / STEPS), stop=_number(stop), half=_number(corner.vdd / 2))
    return Deck(label=f"nets/{net.name}/{corner.name}/ceff_{driver}", text=text, expected=[["t_half", "q_half"]],
                netlist=Path(netlist), section=corner.process)


# Read the library's pins


def library_pins(path, nets):
    """Return the cells a written library holds and the capacitance in fF of the load pins of those cells."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"library {path} is missing; run pincap merge first")
    library = written_library(path)
    present = set()
    for group in library.get_groups("cell"):
        name = str(getattr(group.args[0], "value", group.args[0]))
        if name.startswith(PREFIX):
            present.add(name.removeprefix(PREFIX))
    pins = {}
    for cell in sorted({cell for net in nets for cell in net.cells} & present):
        for pin, entry in read_written(path, cell).items():
            pins[(cell, pin)] = entry["capacitance"]
    return present, pins


# Judge one net


def own_figures(net, tree, vdd):
    """Return the moments, pi model, Elmore delays and pi-model effective capacitance of a net."""
    moments = tree.moments()
    pi = pi_model(moments)
    ceff = {driver: ramp_ceff(pi, net.drivers[driver], net.ramp_ns * 1e-9, vdd) for driver in DRIVERS}
    return {"moments": moments, "pi": pi, "elmore": tree.elmore(), "ceff": ceff}


def _ratio(error, allowed):
    """Return how far an error goes toward its bound."""
    if allowed > 0:
        return abs(error) / allowed
    return 0.0 if error == 0 else float("inf")


def judge_net(net, corner_name, own, simulated, bounds):
    """Compare the Elmore delays and the pi model's effective capacitance with the full tree in ngspice.

    simulated holds "elmore" (sink -> s) and "ceff" (driver -> F). Return one item
    a sink and one a driver.
    """
    items = []
    for sink, delay in own["elmore"].items():
        value, direct = delay * PS, simulated["elmore"][sink] * PS
        error, allowed, passed = compare(value, direct, bounds["elmore_rel"], 0.0)
        items.append({"kind": "elmore", "net": net.name, "corner": corner_name, "sink": sink, "value_ps": value,
                      "direct_ps": direct, "error_ps": error, "bound_ps": allowed, "passed": passed,
                      "ratio": _ratio(error, allowed)})
    for driver in DRIVERS:
        value, direct = own["ceff"][driver] * FF, simulated["ceff"][driver] * FF
        error, allowed, passed = compare(value, direct, bounds["ceff_rel"], bounds["ceff_abs_ff"])
        items.append({"kind": "ceff", "net": net.name, "corner": corner_name, "driver": driver,
                      "ohms": net.drivers[driver], "value_ff": value, "direct_ff": direct, "error_ff": error,
                      "bound_ff": allowed, "passed": passed, "ratio": _ratio(error, allowed)})
    return items


def simulated_figures(tree, corner, step_readings, ceff_readings):
    """Turn the decks' readings into Elmore delays in s and effective capacitances in F."""
    sinks = list(tree.sinks)
    elmore = {sink: step_readings[0][f"area{number}"] * 1e-12 / corner.vdd for number, sink in enumerate(sinks)}
    ceff = {driver: readings[0]["q_half"] * 1e-15 / (corner.vdd / 2) for driver, readings in ceff_readings.items()}
    return {"elmore": elmore, "ceff": ceff}


# Run the check


def run(kit, corner, names=None, build="build", jobs=None, reports="reports", log=print, folder="nets"):
    """Check the boundary nets of one corner and write nets-CORNER.md and its plot; fail on any miss."""
    bounds = limits("boundary_nets")
    layers = corner_layers(kit, corner.name)
    nets = read_nets(names, folder)
    library = library_path(build, corner.name)
    present, pins = library_pins(library, nets)
    kept, left_out = net_set(nets, present)
    for net, missing in left_out:
        log(f"left out net {net.name} at {corner.name}: {library} lacks {', '.join(missing)}")
    if not kept:
        raise CheckError(f"no net of {', '.join(net.name for net in nets)} has every load cell in {library}")

    # Build each tree and render its decks
    entries, decks = [], []
    for net in kept:
        tree = build_net_tree(net, layers, pins)
        netlist = write_netlist(net, tree, corner, out_folder(build) / corner.name / f"{net.name}.spice")
        own = own_figures(net, tree, corner.vdd)
        net_decks = [step_deck(net, tree, corner, netlist, build)]
        net_decks += [ceff_deck(net, tree, corner, driver, netlist, build) for driver in DRIVERS]
        entries.append((net, tree, own, len(decks)))
        decks += net_decks
        log(f"net {net.name} at {corner.name}: {len(tree.order)} nodes, {tree.total_resistance():.4g} ohm, "
            f"{tree.total_capacitance() * FF:.4g} fF")
    results = runner.run_decks(decks, kit, jobs=jobs, build=build, log=log)

    # Judge each net
    items, records = [], []
    for net, tree, own, first in entries:
        ceff_readings = {driver: results[first + 1 + number] for number, driver in enumerate(DRIVERS)}
        simulated = simulated_figures(tree, corner, results[first], ceff_readings)
        found = judge_net(net, corner.name, own, simulated, bounds)
        items += found
        records.append(net_record(net, tree, own, pins, found))
    result = {"corner": corner.name, "library": str(library), "bounds": bounds, "nets": records,
              "left_out": [{"net": net.name, "missing": missing} for net, missing in left_out],
              "layers": {"tech": layers.tech, "variant": layers.variant}}
    write_json(out_folder(build) / f"{corner.name}.json", result)
    report = write_report(result, items, Path(reports) / f"nets-{corner.name}.md")
    plot(result, Path(reports) / f"nets-{corner.name}.png")
    log(f"wrote {report}")

    # Fail on any miss, naming the net, corner and driver or sink
    misses = [item for item in items if not item["passed"]]
    for item in items:
        log(f"  {'pass' if item['passed'] else 'MISS'} {describe(item)}")
    if misses:
        raise CheckError(f"{len(misses)} boundary-net figures at {corner.name} miss their bounds; first: "
                         f"{describe(misses[0])}")
    worst = worst_item(items)
    log(f"boundary nets at {corner.name}: {len(items)} figures within their bounds; nearest: {describe(worst)}")
    return result


def describe(item):
    """Say one item in a line."""
    if item["kind"] == "elmore":
        return (f"net {item['net']} at {item['corner']}, sink {item['sink']}: Elmore {item['value_ps']:.4f} ps from the "
                f"moments against {item['direct_ps']:.4f} ps in ngspice, error {item['error_ps']:+.4f} ps, "
                f"bound {item['bound_ps']:.4f} ps")
    return (f"net {item['net']} at {item['corner']}, driver {item['driver']} ({item['ohms']:g} ohm): Ceff "
            f"{item['value_ff']:.4f} fF from the pi model against {item['direct_ff']:.4f} fF on the full tree, error "
            f"{item['error_ff']:+.4f} fF, bound {item['bound_ff']:.4f} fF")


def net_record(net, tree, own, pins, items):
    """Gather one net's figures for the result file and report."""
    y1, y2, y3 = own["moments"]
    pin_ff = sum(pins[(load.cell, load.pin)] for load in net.loads)
    pi = own["pi"]
    return {
        "net": net.name, "description": net.description, "root": net.root, "sections": net.sections,
        "segments": len(net.segments), "vias": len(net.vias), "nodes": len(tree.order),
        "loads": [{"sink": load.sink, "cell": load.cell, "pin": load.pin, "pin_ff": pins[(load.cell, load.pin)]}
                  for load in net.loads],
        "resistance_ohm": tree.total_resistance(), "capacitance_ff": y1 * FF, "pin_ff": pin_ff,
        "wire_ff": y1 * FF - pin_ff, "y1_ff": y1 * FF, "y2_ff_ps": y2 * FF * PS, "y3_ff_ps2": y3 * FF * PS * PS,
        "pi": {"near_ff": pi.near * FF, "resistance_ohm": pi.resistance, "far_ff": pi.far * FF, "lumped": pi.lumped},
        "ramp_ns": net.ramp_ns, "drivers": dict(net.drivers), "items": items,
    }


# Write the report and plot


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def write_report(result, items, path):
    """Write nets-CORNER.md."""
    corner = result["corner"]
    bounds = result["bounds"]
    records = result["nets"]
    elmore = [item for item in items if item["kind"] == "elmore"]
    ceff = [item for item in items if item["kind"] == "ceff"]
    lines = [
        f"# Boundary nets at {corner}",
        "",
        made_by() + " Generated by `pincap check nets`.",
        "",
        "A boundary net runs from a pin of the macro (the root) to the interface-cell input pins that it feeds. "
        "Each net of `nets/` is a tree of wire segments and via stacks, each segment cut into the net's count "
        f"of sections, with the layer data of `layers-{corner}.md` (`{result['layers']['tech']}`, variant "
        f"{result['layers']['variant'] or 'nominal'}). Wires are modelled over substrate, and coupling to other nets "
        f"is left out. Each sink carries the written `capacitance` of its pin in `{result['library']}`.",
        "",
        "You read the moments y1 to y3 of the driving-point admittance at the root, the O'Brien and Savarino pi model "
        "(C_near on the driver side, R, C_far), and two checks of the full tree in ngspice. The Elmore delay of each "
        "sink, from the moments, is compared with the area between an ideal step at the root and the sink's response, "
        f"within {bounds['elmore_rel'] * 100:g} %. The effective capacitance of the pi model, computed by the project's "
        "own code, is compared with ngspice on the full tree, both driven by the net's ramp through each driver "
        "resistance: the charge up to the driver output's 50 % crossing over half the swing, within "
        f"{bounds['ceff_rel'] * 100:g} % or {bounds['ceff_abs_ff']:g} fF, whichever is larger.",
        "",
    ]
    if elmore and ceff:
        worst_elmore, worst_ceff = worst_item(elmore), worst_item(ceff)
        lines += [
            "| figure | worst | net | where | error | bound |",
            "|---|---|---|---|---|---|",
            _row(["Elmore", f"{worst_elmore['value_ps']:.4f} ps against {worst_elmore['direct_ps']:.4f} ps",
                  worst_elmore["net"], worst_elmore["sink"],
                  f"{100 * worst_elmore['error_ps'] / worst_elmore['direct_ps']:+.4f} %",
                  f"{bounds['elmore_rel'] * 100:g} %"]),
            _row(["Ceff", f"{worst_ceff['value_ff']:.4f} fF against {worst_ceff['direct_ff']:.4f} fF",
                  worst_ceff["net"], worst_ceff["driver"], f"{worst_ceff['error_ff']:+.4f} fF",
                  f"{worst_ceff['bound_ff']:.4f} fF"]),
            "",
        ]
    lines += ["## Nets", "",
              "| net | description | sinks | nodes | total R (ohm) | wire C (fF) | pin C (fF) | total C (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for record in records:
        sinks = ", ".join(f"{load['sink']} ({load['cell']} {load['pin']}, {load['pin_ff']:.4f} fF)"
                          for load in record["loads"])
        lines.append(_row([record["net"], record["description"], sinks, str(record["nodes"]),
                           f"{record['resistance_ohm']:.3f}", f"{record['wire_ff']:.4f}", f"{record['pin_ff']:.4f}",
                           f"{record['capacitance_ff']:.4f}"]))
    lines += ["", "## Moments and pi model", "",
              "y1 is in fF, y2 in fF ps and y3 in fF ps^2. C_near is the driver-side capacitor.", "",
              "| net | y1 | y2 | y3 | C_near (fF) | R (ohm) | C_far (fF) |", "|---|---|---|---|---|---|---|"]
    for record in records:
        pi = record["pi"]
        lines.append(_row([record["net"], f"{record['y1_ff']:.4f}", f"{record['y2_ff_ps']:.6g}",
                           f"{record['y3_ff_ps2']:.6g}", f"{pi['near_ff']:.4f}", f"{pi['resistance_ohm']:.3f}",
                           f"{pi['far_ff']:.4f}"]))
    lines += ["", "## Elmore delay", "", "| net | sink | moments (ps) | ngspice (ps) | error | bound | pass |",
              "|---|---|---|---|---|---|---|"]
    for item in elmore:
        lines.append(_row([item["net"], item["sink"], f"{item['value_ps']:.4f}", f"{item['direct_ps']:.4f}",
                           f"{100 * item['error_ps'] / item['direct_ps']:+.4f} %", f"{bounds['elmore_rel'] * 100:g} %",
                           "yes" if item["passed"] else "**no**"]))
    lines += ["", "## Effective capacitance", "",
              "Each net's file gives its ramp. The figures are in fF.", "",
              "| net | driver | R (ohm) | ramp (ns) | pi model | full tree | error | bound | pass |",
              "|---|---|---|---|---|---|---|---|---|"]
    ramps = {record["net"]: record["ramp_ns"] for record in records}
    for item in ceff:
        lines.append(_row([item["net"], item["driver"], f"{item['ohms']:g}", f"{ramps[item['net']]:g}",
                           f"{item['value_ff']:.4f}", f"{item['direct_ff']:.4f}", f"{item['error_ff']:+.4f}",
                           f"{item['bound_ff']:.4f}", "yes" if item["passed"] else "**no**"]))
    lines += ["", "## Left out", ""]
    if result["left_out"]:
        lines += ["These nets feed a cell that this corner's library lacks, so they are left out of the corner's "
                  "net set (design review finding R32).", "", "| net | cells the library lacks |", "|---|---|"]
        lines += [_row([entry["net"], ", ".join(entry["missing"])]) for entry in result["left_out"]]
    else:
        lines.append("None. Every net's load cells are in the library.")
    lines += ["", f"The plot `nets-{corner}.png` shows each net's effective capacitance against the driver "
              "resistance, pi model and full tree side by side.", ""]
    return write_text(path, "\n".join(lines))


def plot(result, path):
    """Plot each net's effective capacitance against the driver resistance, pi model and full tree."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    records = result["nets"]
    figure, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.4), squeeze=False)
    for axis, record in zip(axes[0], records, strict=True):
        items = [item for item in record["items"] if item["kind"] == "ceff"]
        places = list(range(len(items)))
        # Draw the pi model and the full tree side by side at each driver
        axis.bar([place - 0.2 for place in places], [item["value_ff"] for item in items], 0.4, label="pi model")
        axis.bar([place + 0.2 for place in places], [item["direct_ff"] for item in items], 0.4,
                 label="full tree (ngspice)")
        axis.axhline(record["capacitance_ff"], color="grey", linestyle="--", linewidth=0.8, label="total C (y1)")
        axis.set_xticks(places, [f"{item['driver']}\n{item['ohms']:g} ohm" for item in items], fontsize=7)
        axis.set_title(record["net"], fontsize=9)
        axis.set_ylabel("Ceff (fF)")
        axis.grid(True, axis="y", alpha=0.3)
    axes[0][0].legend(fontsize=7)
    figure.suptitle(f"Effective capacitance at {result['corner']}", fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
