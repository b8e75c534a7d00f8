"""Unseen-point check tests."""

import pytest

from iris_pincap.cells import Cell
from iris_pincap.checks import unseen
from iris_pincap.checks.common import CheckError, compare

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
WRITTEN = {
    "rise_capacitance": 2.40, "fall_capacitance": 2.30,
    "rise_capacitance_range": [1.60, 2.50], "fall_capacitance_range": [1.55, 2.45],
}
# Direct runs of three states: two arcs and one lighter state with no arc.
DIRECT = {"S=0 A1=0": 2.35, "S=0 A1=1": 2.45, "S=1 A1=0": 1.62}
ARCS = ["S=0 A1=0", "S=0 A1=1"]


def cell_with(unseen_points):
    return Cell(name="test_cell", inputs=["A"], outputs=["X"], settle_ns=1.0, settle_kohm=1.0,
                unseen={"tt": unseen_points})


def test_bound_just_past_each_limit(say):
    # Check the relative part (5 % of 4 fF = 0.2 fF) and the absolute floor (0.1 fF).
    assert compare(4.0 * 1.0499, 4.0, 0.05, 0.1)[2]
    assert not compare(4.0 * 1.0501, 4.0, 0.05, 0.1)[2]
    assert compare(1.0 + 0.0999, 1.0, 0.05, 0.1)[2]
    assert not compare(1.0 + 0.1001, 1.0, 0.05, 0.1)[2]
    assert not compare(1.0 - 0.1001, 1.0, 0.05, 0.1)[2]
    say("4.998 fF against 4 fF passes and 4.2004 fF fails; 0.0999 fF off 1 fF passes and 0.1001 fF fails")


def test_written_figures_against_direct_runs(say):
    pairs = {kind: (state, value, reading) for kind, state, value, reading in
             unseen.written_against_direct(WRITTEN, "rise", DIRECT, ARCS)}
    assert pairs["written rise_capacitance"] == ("mean", 2.40, pytest.approx(2.40))
    assert pairs["written rise_capacitance_range min"] == ("S=1 A1=0", 1.60, 1.62)
    assert pairs["written rise_capacitance_range max"] == ("S=0 A1=1", 2.50, 2.45)
    say("rise: the scalar stands for the mean of the two arcs, the range ends for the lightest and heaviest state")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_direct_runs_in_either_order(edge, say):
    reversed_direct = dict(reversed(list(DIRECT.items())))
    for direct in (DIRECT, reversed_direct):
        found = {kind: state for kind, state, _, _ in unseen.written_against_direct(WRITTEN, edge, direct, ARCS)}
        assert found[f"written {edge}_capacitance_range min"] == "S=1 A1=0"
        assert found[f"written {edge}_capacitance_range max"] == "S=0 A1=1"
    say(f"{edge}: the least and greatest direct runs are found whatever the order of the states")


def test_no_arc_uses_every_state(say):
    pairs = {kind: reading for kind, _, _, reading in unseen.written_against_direct(WRITTEN, "rise", DIRECT, [])}
    assert pairs["written rise_capacitance"] == pytest.approx(sum(DIRECT.values()) / 3)
    say("an edge with no arc compares its scalar with the mean over every state")


def test_worst_item_in_either_order(say):
    items = [{"ratio": 0.4, "name": "a"}, {"ratio": 1.3, "name": "b"}, {"ratio": 0.9, "name": "c"}]
    for order in (items, list(reversed(items))):
        assert unseen.worst_item(order)["name"] == "b"
    with pytest.raises(CheckError):
        unseen.worst_item([])
    say("the worst item is the one furthest past its bound, in both orders")


@pytest.mark.parametrize("points, message", [
    ([(0.1, 0.05), (0.5, 0.05)], "on the tt grid"),
    ([(0.05, 0.01), (0.5, 0.05)], "on the tt grid"),
    ([(0.05, 0.2), (0.5, 0.05)], "outside the tt grid"),
    ([(0.05, 0.005), (0.05, 0.05)], "last slew interval"),
    ([(0.05, 0.005), (0.5, 0.005)], "last load interval"),
    ([], "lists no unseen points for corner tt"),
])
def test_bad_unseen_lists_fail(points, message, say):
    with pytest.raises(CheckError, match=message):
        unseen.check_points(cell_with(points), "tt", SLEWS, LOADS)
    say(f"unseen points {points}: fails, {message}")


def test_good_unseen_list(say):
    assert unseen.check_points(cell_with([(0.05, 0.005), (0.5, 0.05)]), "tt", SLEWS, LOADS) == [(0.05, 0.005),
                                                                                              (0.5, 0.05)]
    say("points off the grid in both axes, one in each last interval, pass")


def test_corner_without_unseen_list_fails(say):
    with pytest.raises(CheckError, match="no unseen points for corner ss"):
        unseen.check_points(cell_with([(0.05, 0.005), (0.5, 0.05)]), "ss", SLEWS, LOADS)
    say("a corner with no unseen list of its own fails")


def test_each_corner_list_fits_its_kit_grid(sky130, kit_build, at_root, say):
    from iris_pincap import kit as kits
    from iris_pincap.cells import cell_names, load_cells
    from iris_pincap.decks import grid

    # Read each corner's kit grid and check every cell's list against it
    for corner_name in ("tt", "ss", "ff"):
        corner = kits.corner(corner_name)
        corner_summary = kits.kit_library(sky130, corner, cell_names(), build=kit_build)
        for cell in load_cells(corner_summary).values():
            slews, loads = grid(corner_summary, cell)
            unseen.check_points(cell, corner_name, slews, loads)
        say(f"every cell's unseen list of {corner_name} lies off the kit's {corner_name} grid")


def test_miss_line_names_item_value_and_bound(say):
    item = {"kind": "written rise_capacitance", "pin": "A", "edge": "rise", "state": "mean", "slew_ns": 0.122474,
            "load_pf": 0.000934, "value_ff": 4248.3, "direct_ff": 4.2483, "error_pct": 99900.0, "bound_ff": 0.2124}
    line = unseen.miss_text("clkbuf_8", item)
    assert line.startswith("written rise_capacitance clkbuf_8 A rise mean at (0.122474 ns, 0.000934 pF)")
    assert "4248.3000 fF vs direct 4.2483 fF" in line and "bound 0.2124 fF" in line
    say(f"MISS {line}")
