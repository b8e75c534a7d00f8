"""Extraction gate-area check."""

import math
from pathlib import Path

from .. import kit as kits
from ..cells import cell_names, load_cells
from ..netlist import netlist_file
from ..provenance import made_by
from .common import CheckError, limits, write_json, write_text
from .hand import ModelCard, kit_netlist, read_netlist

# Magic's passes, each compared with the kit's SPICE netlist.
VARIANTS = ("full", "device")
REPORTS = Path("reports")


# Gate area


def device_area(device, where):
    """Return one transistor's gate area, W x L x m, in the netlist's units squared.

    W is the total width of all fingers, as the kit's fet subcircuits pass it to the BSIM4 card,
    so nf divides W among fingers and adds no area. m is ngspice's instance multiplier. The kit's
    fet subcircuits take mult as a parameter but pass it to no model, so mult adds no area either.
    """
    values = {}
    for name in ("w", "l"):
        if name not in device.params:
            raise CheckError(f"{where}: transistor {device.name} has no {name}")
        values[name] = device.params[name]
    values["m"] = device.params.get("m", 1.0)
    values["nf"] = device.params.get("nf", 1.0)
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"{where}: transistor {device.name} has {name} {value:g}, which is not a positive number")
    if values["nf"] != round(values["nf"]):
        raise CheckError(f"{where}: transistor {device.name} has nf {values['nf']:g}, which is not a whole number")
    return values["w"] * values["l"] * values["m"]


def pin_area(subckt, pin, where):
    """Return the summed gate area of the transistors whose gate is a pin, and their count."""
    if pin not in subckt.ports:
        raise CheckError(f"{where}: subcircuit {subckt.name} has no pin {pin}; its ports are {' '.join(subckt.ports)}")
    devices = subckt.gates(pin)
    return sum(device_area(device, where) for device in devices), len(devices)


def judge(cell, pin, variant, area, count, kit_area, kit_count, rel):
    """Judge one pin's extracted gate area against the kit's, within rel of the kit's."""
    if kit_count == 0:
        raise CheckError(f"{cell} {pin} drives no transistor in the kit's SPICE netlist, so its gate area can't be judged")
    error = (area - kit_area) / kit_area
    return {"cell": cell, "pin": pin, "variant": variant, "area_um2": area, "devices": count,
            "kit_area_um2": kit_area, "kit_devices": kit_count, "error": error, "bound": rel,
            "passed": abs(error) <= rel and count == kit_count}


def cell_items(cell, pins, kit_subckt, subckts, scale_um, rel):
    """Judge every input pin of one cell in each extracted netlist.

    subckts maps a variant to its (subcircuit, source). Areas are turned into um^2 with the
    models' length scale in um.
    """
    items = []
    for pin in pins:
        kit_area, kit_count = pin_area(kit_subckt[0], pin, kit_subckt[1])
        for variant, (subckt, where) in subckts.items():
            area, count = pin_area(subckt, pin, where)
            items.append(judge(cell, pin, variant, area * scale_um ** 2, count, kit_area * scale_um ** 2, kit_count,
                               rel))
    return items


# Inputs


def model_scale_um(kit, corner):
    """Return the length scale that the kit's model library applies to instance W and L, in um."""
    scale = ModelCard(kit.models, corner.process).scale_value()
    if not (math.isfinite(scale.value) and scale.value > 0):
        raise CheckError(f"model scale {scale.value} from {scale.where} is not a positive length")
    return scale.value * 1e6, scale


def read_netlists(kit, cell, build):
    """Read a cell's kit SPICE netlist and its full and device passes, each with its source."""
    subckts = {}
    for variant in VARIANTS:
        path = netlist_file(variant, cell, build)
        if not path.is_file():
            raise CheckError(f"{variant}-pass netlist {path} is missing; run pincap --build {build} extract {cell}")
        subckts[variant] = read_netlist(path)
    return kit_netlist(kit, cell), subckts


# Report


def write_report(path, items, rel, scale, command=None):
    """Write the markdown table of every pin's gate area."""
    lines = [
        "# Extraction gate areas",
        "",
        made_by(command),
        "",
        "Each row sums W x L x m over the transistors whose gate is the pin, in Magic's full and device passes",
        "and in the kit's SPICE netlist, the reference. W and L are taken under the models' length scale,",
        f"{scale.value:g} m ({scale.text} at {scale.where}). The bound is {rel:.0%} of the kit's area, from",
        "`gate_area_rel` of `spec/accuracy.toml`, and the transistor counts must be equal.",
        "",
        "| Cell | Pin | Transistors | Kit um^2 | Full um^2 | Full error | Device um^2 | Device error | Pass |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    rows = {}
    for item in items:
        rows.setdefault((item["cell"], item["pin"]), {})[item["variant"]] = item
    for (cell, pin), row in rows.items():
        full, device = row["full"], row["device"]
        passed = full["passed"] and device["passed"]
        lines.append(f"| {cell} | {pin} | {full['kit_devices']} | {full['kit_area_um2']:.4f} "
                     f"| {full['area_um2']:.4f} | {full['error']:+.2%} | {device['area_um2']:.4f} "
                     f"| {device['error']:+.2%} | {'yes' if passed else 'NO'} |")
    missed = [item for item in items if not item["passed"]]
    lines += ["", "All pins pass." if not missed else f"Missed: {len(missed)} of {len(items)} figures.", ""]
    return write_text(path, "\n".join(lines))


def describe(item):
    """Name a missed figure with both areas."""
    return (f"{item['cell']} {item['pin']} {item['variant']} pass: {item['area_um2']:.4f} um^2 over "
            f"{item['devices']} transistors against the kit's {item['kit_area_um2']:.4f} um^2 over "
            f"{item['kit_devices']} ({item['error']:+.2%}, bound {item['bound']:.0%})")


def run(kit, cells=None, build="build", reports=REPORTS, log=print, command=None):
    """Judge the gate area of every input pin of each extracted cell; fail on any miss."""
    rel = limits("pin_capacitance")["gate_area_rel"]
    corner = next(iter(kits.corners().values()))
    summary = kits.kit_library(kit, corner, cell_names(), build=build)
    known = load_cells(summary)
    names = cells or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CheckError(f"{', '.join(unknown)} not in cells.toml; known: {', '.join(known)}")
    scale_um, scale = model_scale_um(kit, corner)
    log(f"gate areas of {len(names)} cells, full and device passes against the kit's SPICE netlist, "
        f"bound {rel:.0%}; model scale {scale.value:g} m from {scale.where}")

    # Judge each cell's input pins
    items = []
    for name in names:
        kit_subckt, subckts = read_netlists(kit, name, build)
        found = cell_items(name, known[name].inputs, kit_subckt, subckts, scale_um, rel)
        for item in found:
            if item["variant"] == "full":
                log(f"  {name} {item['pin']}: {item['area_um2']:.4f} um^2 over {item['devices']} transistors, "
                    f"kit {item['kit_area_um2']:.4f} um^2")
        items += found

    # Write the results
    missed = [item for item in items if not item["passed"]]
    write_json(Path(build) / "checks" / "extraction.json",
               {"bound": rel, "scale_m": scale.value, "passed": not missed, "items": items})
    report = write_report(Path(reports) / "extraction.md", items, rel, scale, command)
    log(f"wrote {report}")
    for item in missed:
        log(f"MISS {describe(item)}")
    if missed:
        raise CheckError("extraction gate area missed: " + "; ".join(describe(item) for item in missed))
    log(f"extraction gate areas: all {len(items)} figures within {rel:.0%}")
    return items
