"""Hand check of one net's layer data."""

import dataclasses
import os
import tomllib
from pathlib import Path

import pytest

from iris_pincap import kit as kits
from iris_pincap.layers import corner_layers
from iris_pincap.nets import build_net_tree, read_net

ROOT = Path(__file__).resolve().parents[1]
NET = ROOT / "nets" / "data.toml"
# Made-up pin capacitance of the three loads, in fF, which the wire totals leave out
PINS = {("fa_1", "A"): 2.0, ("a2bb2o_4", "A1_N"): 1.5, ("sdfxtp_1", "D"): 1.8}
# Column of the number in each cited tech line, and its unit in SI
COLUMNS = {"resist": (2, 1e-3), "contact": (2, 1e-3), "defaultareacap": (3, 1e-18), "defaultperimeter": (3, 1e-18)}


def bound():
    return tomllib.loads((ROOT / "spec" / "accuracy.toml").read_text())["boundary_nets"]["hand_net_rel"]


def cited(value):
    """Read the number of a cited tech line in SI: ohm per square, ohm, F per um^2 or F per um."""
    path = Path(os.environ["PDK_ROOT"]) / value.source.file
    line = path.read_text(encoding="latin-1").splitlines()[value.source.line - 1]
    words = line.split("#")[0].split()
    assert words[0] == value.keyword, f"{value.source.file}:{value.source.line} is not a {value.keyword} line: {line}"
    column, unit = COLUMNS[value.keyword]
    return float(words[column]) * unit


def hand_totals(net, layers):
    """Sum the net's wire resistance and capacitance from the cited lines."""
    ohms, farads = 0.0, 0.0
    for segment in net.segments:
        wire = layers.wires[segment.layer]
        squares = segment.length_um / segment.width_um
        ohms += cited(wire.sheet) * squares
        farads += cited(wire.area) * segment.width_um * segment.length_um
        farads += cited(wire.perimeter) * 2 * segment.length_um
    for stack in net.vias:
        ohms += sum(cited(layers.vias[name].resistance) for name in stack.layers) / stack.cuts
    return ohms, farads


def net_totals(net, layers):
    tree = build_net_tree(net, layers, PINS)
    return tree.total_resistance(), tree.total_capacitance() - sum(PINS.values()) * 1e-15


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_net_totals_match_the_cited_tech_lines(corner):
    layers = corner_layers(kits.open_kit(), corner)
    net = read_net(NET)
    hand_ohms, hand_farads = hand_totals(net, layers)
    ohms, farads = net_totals(net, layers)
    print(f"data at {corner}: R {ohms:.4f} ohm against {hand_ohms:.4f} ohm by hand, "
          f"C {farads * 1e15:.4f} fF against {hand_farads * 1e15:.4f} fF by hand")
    assert abs(ohms - hand_ohms) <= bound() * hand_ohms
    assert abs(farads - hand_farads) <= bound() * hand_farads


def test_metal1_read_in_milliohm_fails():
    layers = corner_layers(kits.open_kit(), "tt")
    wire = layers.wires["met1"]
    # Read met1's 125 as ohm per square, not milliohm per square
    misread = dataclasses.replace(wire, sheet=dataclasses.replace(wire.sheet, value=float(wire.sheet.text)))
    layers = dataclasses.replace(layers, wires={**layers.wires, "met1": misread})
    net = read_net(NET)
    hand_ohms, _ = hand_totals(net, layers)
    ohms, _ = net_totals(net, layers)
    print(f"met1 at {misread.sheet.value:g} ohm per square: R {ohms:.1f} ohm against {hand_ohms:.4f} ohm by hand")
    assert abs(ohms - hand_ohms) > bound() * hand_ohms
