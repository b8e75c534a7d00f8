"""klayout-pex peer check."""

import statistics
from pathlib import Path

from ..cells import EDGES
from ..decks import grid, reference
from ..kpex import version_of
from ..netlist import NetlistError, netlist_file, read_subckt
from .common import CheckError, cell_and_pins, reference_runs, write_json
from .split import direct_values, scalar

VARIANTS = ("full", "kpex")
# Supply and body ports, which the decks hold at fixed levels
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
MAKERS = {"full": "pincap extract", "kpex": "pincap kpex"}


def read_netlist(variant, cell_name, build="build"):
    """Read a cell's full or kpex netlist; fail on a missing or garbled one."""
    path = netlist_file(variant, cell_name, build)
    if not path.is_file():
        raise CheckError(f"{cell_name}: {variant} netlist {path} is missing; run {MAKERS[variant]} {cell_name}")
    try:
        return read_subckt(path)
    except NetlistError as error:
        raise CheckError(f"{cell_name}: {variant} netlist can't be read: {error}") from None


def net_totals(subckt):
    """Add up the capacitors on each net, in fF."""
    return {net: subckt.capacitance(net) * 1e15 for net in subckt.nets}


def _share(difference, base):
    return 100.0 * difference / base if base else None


def compare_nets(cell_name, full, kpex):
    """Compare the total capacitance of each net, joined by name; a net of one netlist alone is marked so."""
    full_totals, kpex_totals = net_totals(full), net_totals(kpex)
    ports = list(full.ports)
    inner = sorted((set(full_totals) | set(kpex_totals)) - set(ports))
    items = []
    for net in ports + inner:
        in_full, in_kpex = net in full_totals, net in kpex_totals
        item = {"cell": cell_name, "net": net, "port": net in ports, "supply": net in SUPPLIES,
                "full_ff": full_totals.get(net), "kpex_ff": kpex_totals.get(net),
                "difference_ff": None, "difference_pct": None, "only_in": None}
        if in_full and in_kpex:
            item["difference_ff"] = item["kpex_ff"] - item["full_ff"]
            item["difference_pct"] = _share(item["difference_ff"], item["full_ff"])
        else:
            item["only_in"] = "full" if in_full else "kpex"
        items.append(item)
    return items


def compare_pins(cell_name, direct, arcs):
    """Compare each pin's scalar of each edge on the full and kpex netlists.

    direct comes from split.direct_values over both variants; arcs[pin][edge]
    lists the arc states. The scalar is the mean over the arc states, or over
    all states where the edge has none, as the split check forms it.
    """
    items = []
    for pin in direct["full"]:
        for edge in EDGES:
            full_runs = direct["full"][pin][edge]
            kpex_runs = direct["kpex"][pin][edge]
            full, basis = scalar(full_runs, arcs[pin][edge])
            kpex = statistics.fmean(kpex_runs[state] for state in basis)
            items.append({
                "cell": cell_name, "pin": pin, "edge": edge,
                "basis": "arcs" if arcs[pin][edge] else "all states", "states": basis,
                "full_ff": full, "kpex_ff": kpex, "difference_ff": kpex - full,
                "difference_pct": _share(kpex - full, full),
                "full_states_ff": dict(full_runs), "kpex_states_ff": dict(kpex_runs),
            })
    return items


def largest(items):
    """Return the item with the largest difference in fF, either sign; nets of one netlist alone are left out."""
    compared = [item for item in items if item["difference_ff"] is not None]
    if not compared:
        raise CheckError("no item to compare")
    return max(compared, key=lambda item: abs(item["difference_ff"]))


def _difference(item):
    share = "no share of a zero full value" if item["difference_pct"] is None else f"{item['difference_pct']:+.2f} %"
    return f"full {item['full_ff']:.4f} fF, kpex {item['kpex_ff']:.4f} fF, {item['difference_ff']:+.4f} fF ({share})"


def net_text(item):
    """Name one net with both totals and their difference."""
    if item["only_in"]:
        total = item["full_ff"] if item["only_in"] == "full" else item["kpex_ff"]
        return f"net {item['cell']} {item['net']}: only in the {item['only_in']} netlist, {total:.4f} fF"
    return f"net {item['cell']} {item['net']}: {_difference(item)}"


def pin_text(item):
    """Name one pin and edge with both scalars and their difference."""
    return f"pin {item['cell']} {item['pin']} {item['edge']}: {_difference(item)}"


def run(kit, corner, cell_name, build="build", jobs=None, log=print):
    """Compare one cell's kpex netlist with Magic's full pass at one corner and write the verdict.

    The comparison is reported, not gated: the specification gives no bound. A
    missing or garbled netlist, or a deck that fails, fails the check.
    """
    summary, cell, pins = cell_and_pins(kit, corner, cell_name, None, build)
    full = read_netlist("full", cell.name, build)
    kpex = read_netlist("kpex", cell.name, build)
    if kpex.ports != full.ports:
        raise CheckError(f"{cell.name}: kpex netlist ports {' '.join(kpex.ports)} differ from the full "
                         f"netlist's {' '.join(full.ports)}; run pincap kpex {cell.name}")

    # Compare the total capacitance of each net
    nets = compare_nets(cell.name, full, kpex)
    only = [item for item in nets if item["only_in"]]
    for item in only:
        log(f"kpex {cell.name}: {net_text(item)}")

    # Run the reference point on both netlists
    rows, states, arcs = reference_runs(kit, corner, summary, cell, pins, VARIANTS, "kpex", build, jobs, log)

    # Compare each pin's scalar by edge
    pin_items = compare_pins(cell.name, direct_values(rows, states, VARIANTS), arcs)
    for item in pin_items:
        log(f"kpex {cell.name} at {corner.name}: {pin_text(item)}")

    # Write the verdict
    largest_net, largest_pin = largest(nets), largest(pin_items)
    largest_signal = largest([item for item in nets if not item["supply"]])
    kpex_path = netlist_file("kpex", cell.name, build)
    verdict = {
        "cell": cell.name, "corner": corner.name, "gated": False,
        "note": "reported, not gated: the specification gives no bound for the kpex peer",
        "kpex_version": version_of(kpex_path), "kpex_netlist": str(kpex_path),
        "full_netlist": str(netlist_file("full", cell.name, build)),
        "reference": dict(zip(("slew_ns", "load_pf"), reference(*grid(summary, cell)), strict=True)), "pins": pins,
        "largest_net": largest_net, "largest_net_text": net_text(largest_net),
        "largest_signal_net": largest_signal, "largest_signal_net_text": net_text(largest_signal),
        "largest_pin": largest_pin, "largest_pin_text": pin_text(largest_pin),
        "only_in_one": [item["net"] for item in only], "nets": nets, "pin_items": pin_items,
    }
    out = Path(build) / "checks" / "kpex" / corner.name / f"{cell.name}.json"
    write_json(out, verdict)
    log(f"kpex {cell.name} at {corner.name}: largest {net_text(largest_net)}")
    log(f"kpex {cell.name} at {corner.name}: largest on a signal {net_text(largest_signal)}")
    log(f"kpex {cell.name} at {corner.name}: largest {pin_text(largest_pin)}")
    log(f"kpex {cell.name} at {corner.name}: reported, not gated; wrote {out}")
    return verdict
