"""Short committed reports."""

import json
from pathlib import Path

from .cells import EDGES
from .decks import DeckError
from .provenance import made_by
from .table import Table

REPORTS = Path("reports")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} is missing; build it before the report")
    return json.loads(path.read_text())


def _write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def unseen_report(corner, cells, build="build", out=REPORTS):
    """Tabulate the unseen-point verdicts of a corner."""
    lines = [
        f"# Unseen points at {corner}",
        "",
        "Each pin's model (energy and edge charge, every state and edge) and its written",
        "figures against direct ngspice runs at the unseen points of cells.toml and at the",
        "reference point. The bound is the larger of the relative and absolute limits of",
        "spec/accuracy.toml. The worst item of each pin is shown, as a share of its bound.",
        "",
        "| cell | pin | verdict | worst item | ours (fF) | direct (fF) | error | of bound |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        verdict = _read(Path(build) / "checks" / "unseen" / corner / f"{cell}.json")
        for pin, item in verdict["worst_by_pin"].items():
            where = f"{item['kind']}, {item['edge']}, {item['state']}, {item['slew_ns']:g} ns, {item['load_pf']:g} pF"
            lines.append(
                f"| {cell} | {pin} | {'pass' if verdict['passed'] else 'MISS'} | {where} | "
                f"{item['value_ff']:.4f} | {item['direct_ff']:.4f} | {item['error_pct']:+.2f} % | {item['ratio']:.2f} |"
            )
    bound = verdict["bound"]
    lines += ["", f"Bound: {bound['rel'] * 100:g} % or {bound['abs_ff']:g} fF, whichever is larger.", "",
              made_by()]
    _write(Path(out) / f"unseen-{corner}.md", lines)


def pins_report(corner, cells, build="build", out=REPORTS):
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
    models = {cell: _read(Path(build) / "model" / corner / f"{cell}.json") for cell in cells}
    for cell, model in models.items():
        for pin, figures in model["figures"]["full"].items():
            plain = model["figures"].get("plain", {}).get(pin)
            device = model["figures"].get("device", {}).get(pin)

            def pair(entry):
                return f"{entry['rise']:.3f} / {entry['fall']:.3f}" if entry else "not run"

            lines.append(
                f"| {cell} | {pin} | {(figures['rise'] + figures['fall']) / 2:.3f} | {figures['rise']:.3f} | "
                f"{figures['fall']:.3f} | {figures['rise_range'][0]:.3f} to {figures['rise_range'][1]:.3f} | "
                f"{figures['fall_range'][0]:.3f} to {figures['fall_range'][1]:.3f} | {pair(plain)} | {pair(device)} |"
            )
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
                    values = []
                    for slew in slews:
                        readings = [Table.from_dict(data["tables"][edge][window])(slew, load) for data in states]
                        values.append(sum(readings) / len(readings))
                    lines.append(f"| {pin} | {edge} | {name} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
        lines.append("")
    lines.append(made_by())
    _write(Path(out) / f"pins-{corner}.md", lines)


def run(corner, cells, build="build", out=REPORTS):
    unseen_report(corner, cells, build, out)
    pins_report(corner, cells, build, out)
