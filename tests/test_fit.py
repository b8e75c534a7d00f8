"""Pin figure and cell fit tests."""

import json
import math
import re
from pathlib import Path

import pandas
import pytest

from iris_pincap.decks import DeckError
from iris_pincap.fit import RECEIVER_TABLES, SLEW_SLACK, _tables, check_finite, figures_of, fit_cell, split_of
from iris_pincap.table import Table, refined

pytestmark = pytest.mark.usefixtures("at_root")

# The test rows hold made-up values of clkbuf_8 A at tt on the fitting grid of 13 slews by
# 7 loads, each slew written with ten significant digits as measure writes it. The rows at
# the kit's 7 slews keep the values they had on the kit's grid. Each row at a midpoint slew
# holds the mean of the two rows either side of it at its load and edge, plus n x 0.00005 fF
# in the energy and edge charge, where n counts the midpoint rows from 1 in file order. The
# offset keeps every value of a column apart from the others and off the line between the
# neighbours. Every receiver value is its energy charge less the offset of RECEIVER_LESS.
CASES = Path(__file__).parent / "cases" / "fit"
ROWS = CASES / "clkbuf_8_test_values.csv"
# Give each midpoint row this offset times its count, in fF.
MIDPOINT_STEP = 0.00005

# Test values in fF for a mux2i A0 pin. The S=1 states are not arcs. "A1=0 S=1"
# is lighter than every arc and "A1=1 S=1" heavier.
RISE = {"A1=0 S=0": 2.0, "A1=1 S=0": 2.5, "A1=0 S=1": 1.5, "A1=1 S=1": 3.0}
FALL = {"A1=0 S=0": 1.75, "A1=1 S=0": 2.25, "A1=0 S=1": 1.25, "A1=1 S=1": 2.75}
ARCS = {"A1=0 S=0", "A1=1 S=0"}


def swapped(values):
    return dict(reversed(list(values.items())))


@pytest.mark.parametrize("order", ["given", "swapped"])
def test_range_and_scalar(order, say):
    rise = RISE if order == "given" else swapped(RISE)
    fall = FALL if order == "given" else swapped(FALL)
    figures = figures_of({"rise": rise, "fall": fall}, {"rise": ARCS, "fall": ARCS})

    # Check the ranges over all states, with the light non-arc state as the minimum
    assert figures["rise_range"] == [1.5, 3.0]
    assert figures["rise_range_states"] == ["A1=0 S=1", "A1=1 S=1"]
    assert figures["fall_range"] == [1.25, 2.75]
    assert figures["fall_range_states"] == ["A1=0 S=1", "A1=1 S=1"]

    # Check the scalars over the arc states only
    assert figures["rise"] == pytest.approx((2.0 + 2.5) / 2)
    assert figures["fall"] == pytest.approx((1.75 + 2.25) / 2)
    assert figures["rise_basis"] == "arcs" and figures["fall_basis"] == "arcs"
    say(f"{order} order: rise {figures['rise']} fF over arcs, range {figures['rise_range']} "
        f"from {figures['rise_range_states']}")


@pytest.mark.parametrize("order", ["given", "swapped"])
def test_no_arc_uses_all_states(order, say):
    fall = FALL if order == "given" else swapped(FALL)
    figures = figures_of({"rise": RISE, "fall": fall}, {"rise": ARCS, "fall": set()})
    assert figures["fall"] == pytest.approx((1.75 + 2.25 + 1.25 + 2.75) / 4)
    assert figures["fall_basis"] == "all states"
    assert figures["fall_range"] == [1.25, 2.75]
    assert figures["fall_range_states"] == ["A1=0 S=1", "A1=1 S=1"]
    assert figures["rise"] == pytest.approx((2.0 + 2.5) / 2)
    say(f"{order} order: no fall arc, fall {figures['fall']} fF is the mean of all 4 states")


def test_no_state_fails(say):
    with pytest.raises(DeckError):
        figures_of({"rise": RISE, "fall": {}}, {"rise": ARCS, "fall": set()})
    say("an edge with no measured state fails")


# Energy, edge and receiver tables of one pin, edge and state

# Made-up values in fF on a 3 x 3 grid, every energy, edge and receiver value different.
GRID_SLEWS = [0.02, 0.1, 0.8]
GRID_LOADS = [0.001, 0.01, 0.05]
ENERGY = [[1.0, 2.0, 4.0], [1.5, 2.75, 5.25], [2.5, 3.5, 7.0]]
EDGE = [[0.25, 1.125, 3.25], [0.75, 1.875, 4.5], [1.625, 2.625, 6.5]]
RECEIVER1 = [[0.5, 1.375, 3.75], [0.875, 2.125, 4.25], [1.25, 3.0, 5.75]]
RECEIVER2 = [[0.375, 0.625, 2.25], [0.5625, 1.0625, 3.125], [0.9375, 1.8125, 4.875]]
GRID_VALUES = {"energy_charge_ff": ENERGY, "edge_charge_ff": EDGE, "receiver1_ff": RECEIVER1,
               "receiver2_ff": RECEIVER2}
GRID_WINDOWS = {"energy": ENERGY, "edge": EDGE, "receiver1": RECEIVER1, "receiver2": RECEIVER2}


def grid_rows():
    """Make the rows of the test grid, last point first, so that the tables must sort them."""
    rows = [{"slew_ns": slew, "load_pf": load} | {column: values[i][j] for column, values in GRID_VALUES.items()}
            for i, slew in enumerate(GRID_SLEWS) for j, load in enumerate(GRID_LOADS)]
    return pandas.DataFrame(list(reversed(rows)))


def test_tables_by_hand(say):
    assert len({value for values in GRID_VALUES.values() for row in values for value in row}) == 36
    tables = _tables(grid_rows(), GRID_SLEWS, GRID_LOADS)
    assert sorted(tables) == ["edge", "energy", "receiver1", "receiver2"]

    # Read every grid point back from the column it came from
    for i, slew in enumerate(GRID_SLEWS):
        for j, load in enumerate(GRID_LOADS):
            for window, values in GRID_WINDOWS.items():
                assert tables[window](slew, load) == pytest.approx(values[i][j], rel=1e-12), window

    # Read (0.4 ns, 0.03 pF) by hand, 2/3 along log slew and 1/2 along load in the last intervals
    # Energy: 2.75 + (5.25 - 2.75) / 2 = 4.0 and 3.5 + (7.0 - 3.5) / 2 = 5.25, then 4.0 + 1.25 x 2/3.
    # Edge: 1.875 + (4.5 - 1.875) / 2 = 3.1875 and 2.625 + (6.5 - 2.625) / 2 = 4.5625, then 3.1875 + 1.375 x 2/3.
    assert tables["energy"](0.4, 0.03) == pytest.approx(4.0 + 1.25 * 2 / 3, rel=1e-12)
    assert tables["edge"](0.4, 0.03) == pytest.approx(3.1875 + 1.375 * 2 / 3, rel=1e-12)
    # Receiver1: 2.125 + (4.25 - 2.125) / 2 = 3.1875 and 3.0 + (5.75 - 3.0) / 2 = 4.375,
    # then 3.1875 + 1.1875 x 2/3.
    # Receiver2: 1.0625 + (3.125 - 1.0625) / 2 = 2.09375 and 1.8125 + (4.875 - 1.8125) / 2 = 3.34375,
    # then 2.09375 + 1.25 x 2/3.
    assert tables["receiver1"](0.4, 0.03) == pytest.approx(3.1875 + 1.1875 * 2 / 3, rel=1e-12)
    assert tables["receiver2"](0.4, 0.03) == pytest.approx(2.09375 + 1.25 * 2 / 3, rel=1e-12)
    say(f"(0.4 ns, 0.03 pF): energy {tables['energy'](0.4, 0.03):.6f} fF, edge {tables['edge'](0.4, 0.03):.6f} fF, "
        f"receiver1 {tables['receiver1'](0.4, 0.03):.6f} fF, receiver2 {tables['receiver2'](0.4, 0.03):.6f} fF, "
        f"as by hand")


# Device and interconnect split


def test_split_by_hand(say):
    # Split the mux2i A0 figures above against device means of 1.25 / 0.75 fF on the arcs.
    full = {"A0": figures_of({"rise": RISE, "fall": FALL}, {"rise": ARCS, "fall": ARCS})}
    device_values = {"A0": {
        "rise": {"A1=0 S=0": 1.0, "A1=1 S=0": 1.5, "A1=0 S=1": 0.5, "A1=1 S=1": 2.0},
        "fall": {"A1=0 S=0": 0.5, "A1=1 S=0": 1.0, "A1=0 S=1": 0.25, "A1=1 S=1": 1.75},
    }}
    device = {"A0": figures_of(device_values["A0"], {"rise": ARCS, "fall": ARCS})}
    split = split_of(full, device, device_values)["A0"]
    assert split["rise"]["full"] == pytest.approx(2.25)
    assert split["rise"]["device"] == pytest.approx(1.25)
    assert split["rise"]["interconnect"] == pytest.approx(1.0)
    assert split["fall"]["full"] == pytest.approx(2.0)
    assert split["fall"]["device"] == pytest.approx(0.75)
    assert split["fall"]["interconnect"] == pytest.approx(1.25)
    assert split["rise"]["basis"] == "arcs"
    assert split["fall"]["device_states"] == device_values["A0"]["fall"]
    say("A0 rise 2.25 fF splits into 1.25 fF device and 1.0 fF interconnect, fall 2.0 into 0.75 and 1.25")


def test_exchanged_inputs_change_the_split(say):
    # Feed the interconnect figures in place of the device ones: both parts move past 0.1 fF.
    full = {"A": {"rise": 4.5, "fall": 4.0, "rise_basis": "arcs", "fall_basis": "arcs"}}
    device = {"A": {"rise": 3.0, "fall": 2.75}}
    values = {"A": {"rise": {"-": 3.0}, "fall": {"-": 2.75}}}
    given = split_of(full, device, values)["A"]
    exchanged_device = {"A": {edge: given[edge]["interconnect"] for edge in ("rise", "fall")}}
    exchanged = split_of(full, exchanged_device, values)["A"]
    for edge in ("rise", "fall"):
        assert abs(exchanged[edge]["device"] - given[edge]["device"]) > 0.1
        assert abs(exchanged[edge]["interconnect"] - given[edge]["interconnect"]) > 0.1
        assert exchanged[edge]["device"] == pytest.approx(given[edge]["interconnect"])
        say(f"{edge}: device {given[edge]['device']} and interconnect {given[edge]['interconnect']} fF, "
            f"exchanged {exchanged[edge]['device']} and {exchanged[edge]['interconnect']} fF")


def test_split_without_device_figures_fails(say):
    full = {"A": {"rise": 4.5, "fall": 4.0, "rise_basis": "arcs", "fall_basis": "arcs"}}
    with pytest.raises(DeckError, match="A has no device-netlist figures"):
        split_of(full, {}, {})
    say("a pin without device figures fails the split")


# Fit of clkbuf_8 on the test rows

# Made-up device-netlist figures of clkbuf_8 A at the reference point, in fF.
DEVICE = {"rise": 2.25, "fall": 2.125}
# Made-up held-output figures: the free rows at the first, middle and last load less these, in fF.
HELD_LESS = {"rise": 0.0625, "fall": 0.125}
# Made-up receiver values of the test rows: the energy charge less these, in fF, by column and edge.
RECEIVER_LESS = {"receiver1_ff": {"rise": 0.75, "fall": 0.875}, "receiver2_ff": {"rise": 1.125, "fall": 1.25}}


def held_rows(rows):
    """Make held-output rows of clkbuf_8 A from the free full rows at the held loads."""
    loads = sorted(set(rows["load_pf"]))
    kept = {loads[0], loads[len(loads) // 2], loads[-1]}
    held = rows[(rows["variant"] == "full") & rows["load_pf"].isin(kept)].copy()
    held["output"] = "held"
    for column in ("energy_charge_ff", "edge_charge_ff", "receiver1_ff", "receiver2_ff"):
        held[column] = held[column] - held["edge"].map(HELD_LESS)
    return held


def rows_with_device(tmp_path, keep=None):
    """Write the test rows, less any dropped, with made-up device rows at the reference point and held rows."""
    rows = pandas.read_csv(ROWS, dtype={"state": str})
    rows["output"] = "free"
    held = held_rows(rows)
    if keep is not None:
        rows = rows[keep(rows)]
    device = pandas.DataFrame([
        {"corner": "tt", "cell": "clkbuf_8", "variant": "device", "output": "free", "pin": "A", "state": "-",
         "slew_ns": 0.122474, "load_pf": math.sqrt(0.0005 * 0.00174681), "edge": edge, "arc": True,
         "events": f"X:{edge}", "energy_charge_ff": value, "edge_charge_ff": value - 0.25,
         "receiver1_ff": value - RECEIVER_LESS["receiver1_ff"][edge],
         "receiver2_ff": value - RECEIVER_LESS["receiver2_ff"][edge], "source": "made-up test value"}
        for edge, value in DEVICE.items()
    ])
    path = tmp_path / "rows.csv"
    pandas.concat([rows, device, held]).to_csv(path, index=False)
    return path


def reference_by_hand():
    """Read the reference point of the test rows by hand, per edge."""
    # Take the middle slew of the 13, the kit's 4th at 0.122474 ns, and the load sqrt(0.0005 x 0.00174681) pF.
    load = math.sqrt(0.0005 * 0.00174681)
    # The slew is on the grid, so only the load is interpolated, in the first interval.
    along = (load - 0.0005) / (0.00174681 - 0.0005)
    # Read the rows at slew 0.122474 ns, rise 4.6934 and 4.7517 fF, fall 4.5434 and 4.6017 fF.
    return {
        "rise": 4.6934 + (4.7517 - 4.6934) * along,
        "fall": 4.5434 + (4.6017 - 4.5434) * along,
    }


def test_rows_hold_the_hand_values(say):
    rows = pandas.read_csv(ROWS, dtype={"state": str})
    assert len(rows) == 13 * 7 * 2
    assert set(rows["source"]) == {"made-up test value"}
    for edge, load, value in [
        ("rise", 0.0005, 4.6934), ("rise", 0.00174681, 4.7517), ("fall", 0.0005, 4.5434), ("fall", 0.00174681, 4.6017),
    ]:
        found = rows[(rows["edge"] == edge) & (rows["slew_ns"] == 0.122474) & (rows["load_pf"] == load)]
        assert list(found["energy_charge_ff"]) == [value], f"{edge} at {load} pF"

    # Check each receiver value is its energy charge less the offset of its column and edge
    for column, offsets in RECEIVER_LESS.items():
        offset = rows["edge"].map(offsets)
        assert ((rows[column] - (rows["energy_charge_ff"] - offset)).abs() < 1e-9).all(), column
    say(f"{ROWS.name}: 182 rows, holding the four values the hand reading uses, receivers at fixed offsets")


def test_rows_hold_the_midpoints(say):
    rows = pandas.read_csv(ROWS, dtype={"state": str})
    slews = sorted(set(rows["slew_ns"]))
    kit_slews = slews[::2]

    # Check the slews are the kit's refined, written with ten significant digits
    assert len(slews) == 13
    assert slews == [float(f"{slew:.10g}") for slew in refined(kit_slews)]
    assert all(slew != exact for slew, exact in zip(slews[1::2], refined(kit_slews)[1::2]))

    # Check each midpoint row against the rule at the top of this module
    count = 0
    for low, middle, high in zip(slews[0::2], slews[1::2], slews[2::2]):
        for (load, edge), row in rows[rows["slew_ns"] == middle].groupby(["load_pf", "edge"], sort=False):
            count += 1
            sides = rows[rows["slew_ns"].isin([low, high]) & (rows["load_pf"] == load) & (rows["edge"] == edge)]
            assert len(row) == 1 and len(sides) == 2, (middle, load, edge)
            for column in ("energy_charge_ff", "edge_charge_ff"):
                made = sides[column].mean() + count * MIDPOINT_STEP
                assert float(row[column].iloc[0]) == pytest.approx(made, abs=1e-9), (middle, load, edge, column)
    assert count == 6 * 7 * 2

    # Check the midpoint rows the receiver test reads by hand
    for edge, values in MIDPOINT_ROWS.items():
        for load, value in zip((0.0005, 0.00174681), values):
            found = rows[(rows["edge"] == edge) & (rows["slew_ns"] == MIDPOINT_SLEW) & (rows["load_pf"] == load)]
            assert list(found["energy_charge_ff"]) == [value], f"{edge} at {load} pF"

    # Check no value repeats within its column
    for column in ("energy_charge_ff", "edge_charge_ff", "receiver1_ff", "receiver2_ff"):
        assert rows[column].is_unique, column
    say(f"{ROWS.name}: {count} midpoint rows, each the mean of its neighbours plus its own offset")


def test_fit_reference_figure(kit_cells, tt, summary, tmp_path, say):
    cell = kit_cells["clkbuf_8"]
    out = fit_cell(cell, tt, summary, rows_with_device(tmp_path), build=tmp_path)
    model = json.loads(Path(out).read_text())
    expected = reference_by_hand()
    assert model["reference"]["slew"] == 0.122474
    for edge in ("rise", "fall"):
        figure = model["figures"]["full"]["A"][edge]
        assert figure == pytest.approx(expected[edge], rel=1e-9), edge
        assert model["states"]["full"]["A"][edge]["-"] == pytest.approx(expected[edge], rel=1e-9)
        say(f"clkbuf_8 A {edge}: figure {figure:.6f} fF, by hand {expected[edge]:.6f} fF")

        # Check the split of the same figure
        split = model["split"]["A"][edge]
        assert split["full"] == pytest.approx(expected[edge], rel=1e-9)
        assert split["device"] == DEVICE[edge]
        assert split["interconnect"] == pytest.approx(expected[edge] - DEVICE[edge], rel=1e-9)
        assert split["device_states"] == {"-": DEVICE[edge]}
        say(f"clkbuf_8 A {edge}: device {split['device']} fF, interconnect {split['interconnect']:.6f} fF")


def test_fit_without_device_rows_fails(kit_cells, tt, summary, tmp_path, say):
    with pytest.raises(DeckError, match="no device-netlist rows") as error:
        fit_cell(kit_cells["clkbuf_8"], tt, summary, free_rows(tmp_path), build=tmp_path)
    say(f"full rows alone fail: {error.value}")


def free_rows(tmp_path):
    """Write the test rows as free full rows alone."""
    rows = pandas.read_csv(ROWS, dtype={"state": str})
    rows["output"] = "free"
    path = tmp_path / "free.csv"
    rows.to_csv(path, index=False)
    return path


def write_without(tmp_path, keep):
    rows = pandas.read_csv(ROWS, dtype={"state": str})
    return rows_with_device(tmp_path, keep), len(rows) - int(keep(rows).sum())


# Drop one fall row, the largest load at every slew of the rise edge (an arc), or the slowest slew of the rise edge.
@pytest.mark.parametrize("label, drop, count", [
    ("one fall row", lambda rows: (rows["edge"] == "fall") & (rows["slew_ns"] == 0.282311) & (rows["load_pf"] == 0.0213205), 1),
    ("the 0.909128 pF rise rows", lambda rows: (rows["edge"] == "rise") & (rows["load_pf"] == 0.909128), 13),
    ("the 1.5 ns rise rows", lambda rows: (rows["edge"] == "rise") & (rows["slew_ns"] == 1.5), 7),
])
def test_missing_rows_fail(kit_cells, tt, summary, tmp_path, label, drop, count, say):
    path, dropped = write_without(tmp_path, lambda rows: ~drop(rows))
    assert dropped == count
    with pytest.raises(DeckError) as error:
        fit_cell(kit_cells["clkbuf_8"], tt, summary, path, build=tmp_path)
    say(f"{label} missing fail: {error.value}")


def test_repeated_row_fails(kit_cells, tt, summary, tmp_path, say):
    # Repeat the rise row at 0.282311 ns and 0.0213205 pF with another value.
    path = rows_with_device(tmp_path)
    rows = pandas.read_csv(path, dtype={"state": str})
    twin = rows[(rows["variant"] == "full") & (rows["output"] == "free") & (rows["edge"] == "rise")
                & (rows["slew_ns"] == 0.282311) & (rows["load_pf"] == 0.0213205)].copy()
    assert len(twin) == 1
    twin["energy_charge_ff"] += 0.5
    pandas.concat([rows, twin]).to_csv(path, index=False)
    with pytest.raises(DeckError, match="2 rows at slew 0.282311 ns, load 0.0213205 pF") as error:
        fit_cell(kit_cells["clkbuf_8"], tt, summary, path, build=tmp_path)
    say(f"a repeated row fails: {error.value}")


# Rows with rounded slews on the refined grid

# Move the rows of this midpoint slew, in ns, off the grid.
MOVED_SLEW = 0.4286162702


def test_rounded_slews_fit_on_the_refined_grid(kit_cells, tt, summary, tmp_path, say):
    # Fit the test rows, whose midpoint slews hold ten significant digits
    out = fit_cell(kit_cells["clkbuf_8"], tt, summary, rows_with_device(tmp_path), build=tmp_path)
    model = json.loads(Path(out).read_text())
    used = model["pins"]["A"]["states"]["-"]["tables"]["rise"]["energy"]["slews"]
    assert len(model["slews"]) == len(used) == 13
    off = [abs(row / grid - 1) for row, grid in zip(used, model["slews"])]
    assert all(share == 0 for share in off[::2])
    assert all(0 < share < SLEW_SLACK for share in off[1::2])
    say(f"rows rounded to ten digits fit on the 13 slews, the midpoints up to {max(off):.2g} of themselves off")

    # Move the rows of one midpoint slew inside the slack, then past it
    for share, fits in ((0.5 * SLEW_SLACK, True), (2 * SLEW_SLACK, False)):
        path = rows_with_device(tmp_path)
        rows = pandas.read_csv(path, dtype={"state": str})
        moved = rows["slew_ns"] == MOVED_SLEW
        # Count the free rows at 7 loads and the held rows at 3, on both edges
        assert moved.sum() == (7 + 3) * 2
        rows.loc[moved, "slew_ns"] *= 1 + share
        rows.to_csv(path, index=False)
        if fits:
            fit_cell(kit_cells["clkbuf_8"], tt, summary, path, build=tmp_path)
            say(f"rows at {MOVED_SLEW} ns moved {share:g} of themselves fit")
            continue
        with pytest.raises(DeckError, match="rows cover slews") as error:
            fit_cell(kit_cells["clkbuf_8"], tt, summary, path, build=tmp_path)
        say(f"rows at {MOVED_SLEW} ns moved {share:g} of themselves fail: {error.value}")


# Columns fit reads, and the plain and device branch

# Made-up plain-netlist figures of clkbuf_8 A at the reference point, in fF.
PLAIN = {"rise": 1.875, "fall": 1.625}


def rows_with_plain(tmp_path, change=None):
    """Write the test rows with device and plain rows at the reference point, one changed if asked."""
    rows = pandas.read_csv(rows_with_device(tmp_path), dtype={"state": str})
    plain = rows[rows["variant"] == "device"].copy()
    plain["variant"] = "plain"
    plain["energy_charge_ff"] = [PLAIN[edge] for edge in plain["edge"]]
    rows = pandas.concat([rows, plain], ignore_index=True)
    if change:
        change(rows)
    path = tmp_path / "rows-plain.csv"
    rows.to_csv(path, index=False)
    return path


def test_plain_and_device_figures(kit_cells, tt, summary, tmp_path, say):
    out = fit_cell(kit_cells["clkbuf_8"], tt, summary, rows_with_plain(tmp_path), build=tmp_path)
    model = json.loads(Path(out).read_text())
    for variant, values in (("plain", PLAIN), ("device", DEVICE)):
        for edge in ("rise", "fall"):
            figures = model["figures"][variant]["A"]
            assert figures[edge] == values[edge]
            assert figures[f"{edge}_range"] == [values[edge], values[edge]]
            assert model["states"][variant]["A"][edge] == {"-": values[edge]}
        say(f"{variant} figures of clkbuf_8 A: rise {model['figures'][variant]['A']['rise']} fF, "
            f"fall {model['figures'][variant]['A']['fall']} fF")
    # Keep the plain and device rows out of the tables
    assert set(model["pins"]["A"]["states"]["-"]["tables"]["rise"]) == {"energy", "edge", "receiver1", "receiver2"}


def set_where(column, value, variant="plain", edge="fall"):
    def change(rows):
        rows[column] = rows[column].astype(object)
        rows.loc[(rows["variant"] == variant) & (rows["edge"] == edge), column] = value
    return change


@pytest.mark.parametrize("label, change, says", [
    ("the plain fall row relabelled mux2i_1", set_where("cell", "mux2i_1"), "rows of cell mux2i_1, not only clkbuf_8"),
    ("the plain fall row relabelled ss", set_where("corner", "ss"), "rows of corner ss, not only tt"),
    ("every row relabelled ss", lambda rows: rows.__setitem__("corner", "ss"), "rows of corner ss, not only tt"),
    ("the plain fall row relabelled ful", set_where("variant", "ful"), "unknown variant ful; known: full, plain, device"),
    ("a plain energy of nan", set_where("energy_charge_ff", float("nan")), "energy_charge_ff reads 'nan' on the plain row"),
    ("a plain energy of inf", set_where("energy_charge_ff", float("inf")), "energy_charge_ff reads 'inf' on the plain row"),
    ("a device energy of text", set_where("energy_charge_ff", "1.2#3", variant="device"),
     "energy_charge_ff reads '1.2#3' on the device row"),
    ("a full edge charge of nan", set_where("edge_charge_ff", float("nan"), variant="full", edge="rise"),
     "edge_charge_ff reads 'nan' on the full row"),
    ("a full receiver1 of nan", set_where("receiver1_ff", float("nan"), variant="full", edge="fall"),
     "receiver1_ff reads 'nan' on the full row"),
    ("a device receiver2 of inf", set_where("receiver2_ff", float("inf"), variant="device", edge="rise"),
     "receiver2_ff reads 'inf' on the device row"),
    ("no corner column", lambda rows: rows.pop("corner"), "lacks the column corner"),
    ("no receiver2 column", lambda rows: rows.pop("receiver2_ff"), "lacks the column receiver2_ff"),
    ("no receiver columns", lambda rows: [rows.pop(column) for column in ("receiver1_ff", "receiver2_ff")],
     "lacks the columns receiver1_ff, receiver2_ff"),
])
def test_wrong_rows_fail(kit_cells, tt, summary, tmp_path, say, label, change, says):
    path = rows_with_plain(tmp_path, change)
    with pytest.raises(DeckError, match=re.escape(says)) as error:
        fit_cell(kit_cells["clkbuf_8"], tt, summary, path, build=tmp_path)
    assert not (tmp_path / "model" / "tt" / "clkbuf_8.json").exists()
    say(f"{label}: {error.value}")


def test_non_finite_figure_fails(say):
    figures = figures_of({"rise": {"-": 2.0}, "fall": {"-": float("nan")}}, {"rise": {"-"}, "fall": {"-"}})
    with pytest.raises(DeckError, match="plain A fall figure is not finite") as error:
        check_finite({"A": figures}, "plain")
    say(f"a nan figure fails: {error.value}")


# Edge charge tables of the model, by hand from the test rows

# Take the rows at the corners of the last slew and load intervals, energy, edge charge and receivers in fF.
# The last slew interval runs from the midpoint row at 0.9879850707 ns to the kit's 1.5 ns.
COLUMNS = {"energy": "energy_charge_ff", "edge": "edge_charge_ff", "receiver1": "receiver1_ff",
           "receiver2": "receiver2_ff"}
LAST_SLEWS = (0.9879850707, 1.5)
LAST_LOADS = (0.260225, 0.909128)
CORNER_ROWS = {
    "rise": {"energy": [[6.68270, 8.01285], [6.7830, 8.1131]], "edge": [[5.72340, 7.05355], [5.7820, 7.1120]],
             "receiver1": [[5.93270, 7.26285], [6.0330, 7.3631]],
             "receiver2": [[5.55770, 6.88785], [5.6580, 6.9881]]},
    "fall": {"energy": [[6.53275, 7.86290], [6.6330, 7.9631]], "edge": [[5.57345, 6.90360], [5.6320, 6.9620]],
             "receiver1": [[5.65775, 6.98790], [5.7580, 7.0881]],
             "receiver2": [[5.28275, 6.61290], [5.3830, 6.7131]]},
}
# Read this point of the last intervals, off the grid in both axes, in ns and pF.
OFF_GRID = (1.2, 0.5)


def last_interval_by_hand(corners, slew, load):
    """Read a point of the last intervals by hand, linear in log slew and in load."""
    along_slew = math.log(slew / LAST_SLEWS[0]) / math.log(LAST_SLEWS[1] / LAST_SLEWS[0])
    along_load = (load - LAST_LOADS[0]) / (LAST_LOADS[1] - LAST_LOADS[0])
    near = corners[0][0] + (corners[0][1] - corners[0][0]) * along_load
    far = corners[1][0] + (corners[1][1] - corners[1][0]) * along_load
    return near + (far - near) * along_slew


def test_rows_hold_the_corner_values(say):
    rows = pandas.read_csv(ROWS, dtype={"state": str})
    for edge, windows in CORNER_ROWS.items():
        for window, values in windows.items():
            for i, slew in enumerate(LAST_SLEWS):
                for j, load in enumerate(LAST_LOADS):
                    found = rows[(rows["edge"] == edge) & (rows["slew_ns"] == slew) & (rows["load_pf"] == load)]
                    assert list(found[COLUMNS[window]]) == [values[i][j]], (edge, window, slew, load)
    # Check the rise and fall values differ, so that an exchange of edges shows
    assert all(CORNER_ROWS["rise"][window][i][j] != CORNER_ROWS["fall"][window][i][j]
               for window in COLUMNS for i in range(2) for j in range(2))
    say(f"{ROWS.name}: the 32 values of the last intervals, rise and fall apart")


def test_model_edge_tables(kit_cells, tt, summary, tmp_path, say):
    out = fit_cell(kit_cells["clkbuf_8"], tt, summary, rows_with_device(tmp_path), build=tmp_path)
    tables = json.loads(Path(out).read_text())["pins"]["A"]["states"]["-"]["tables"]
    for edge in ("rise", "fall"):
        assert sorted(tables[edge]) == ["edge", "energy", "receiver1", "receiver2"]
        read = {window: Table.from_dict(tables[edge][window]) for window in COLUMNS}
        for window in COLUMNS:
            corners = CORNER_ROWS[edge][window]

            # Read the grid corners of the last intervals
            for i, slew in enumerate(LAST_SLEWS):
                for j, load in enumerate(LAST_LOADS):
                    assert read[window](slew, load) == pytest.approx(corners[i][j], rel=1e-12), (edge, window)

            # Read a point off the grid in both axes
            expected = last_interval_by_hand(corners, *OFF_GRID)
            assert read[window](*OFF_GRID) == pytest.approx(expected, rel=1e-12), (edge, window)
            say(f"{edge} {window} table at ({OFF_GRID[0]} ns, {OFF_GRID[1]} pF): {read[window](*OFF_GRID):.6f} fF, "
                f"by hand {expected:.6f} fF")

        # Tell the tables apart: the edge charge lies 0.9 to 1.0 fF under the energy charge here
        assert 0.9 < read["energy"](*OFF_GRID) - read["edge"](*OFF_GRID) < 1.0


# Receiver tables of the model, by hand from the test rows

# Take the energy charge of the rows at the grid's 8th slew, a midpoint, at the first two loads in fF.
MIDPOINT_SLEW = 0.1859455765
MIDPOINT_ROWS = {"rise": (4.79995, 4.85835), "fall": (4.65000, 4.70840)}

def test_model_receiver_tables(kit_cells, tt, summary, tmp_path, say):
    out = fit_cell(kit_cells["clkbuf_8"], tt, summary, rows_with_device(tmp_path), build=tmp_path)
    model = json.loads(Path(out).read_text())
    receiver = model["receiver"]["A"]
    reference = model["reference"]
    assert receiver["slews"] == model["slews"] and receiver["load"] == reference["load"]
    assert receiver["states"] == {"rise": ["-"], "fall": ["-"]}
    assert receiver["basis"] == {"rise": "arcs", "fall": "arcs"}
    assert sorted(receiver["tables"]) == sorted(RECEIVER_TABLES)

    # Read the reference slew by hand: the energy figure less the receiver offset of the column and edge
    expected = reference_by_hand()
    at = model["slews"].index(reference["slew"])
    for name, (window, edge) in RECEIVER_TABLES.items():
        value = receiver["tables"][name][at]
        assert value == pytest.approx(expected[edge] - RECEIVER_LESS[f"{window}_ff"][edge], rel=1e-9), name
        say(f"clkbuf_8 A {name} at {reference['slew']} ns: {value:.6f} fF, by hand "
            f"{expected[edge] - RECEIVER_LESS[f'{window}_ff'][edge]:.6f} fF")

    # Read every slew against the state's own table at the reference load
    tables = model["pins"]["A"]["states"]["-"]["tables"]
    for name, (window, edge) in RECEIVER_TABLES.items():
        table = Table.from_dict(tables[edge][window])
        assert receiver["tables"][name] == pytest.approx([table(slew, reference["load"]) for slew in model["slews"]],
                                                         rel=1e-12), name
    say(f"clkbuf_8 A: 4 receiver tables of {len(model['slews'])} slews at {reference['load']:.6g} pF")

    # Read the midpoint slew after the reference by hand, interpolated along load as the reference is
    along = (reference["load"] - 0.0005) / (0.00174681 - 0.0005)
    assert model["slews"][at + 1] == pytest.approx(MIDPOINT_SLEW, rel=SLEW_SLACK)
    for name, (window, edge) in RECEIVER_TABLES.items():
        low, high = MIDPOINT_ROWS[edge]
        by_hand = low + (high - low) * along - RECEIVER_LESS[f"{window}_ff"][edge]
        assert receiver["tables"][name][at + 1] == pytest.approx(by_hand, rel=1e-9), name
        say(f"clkbuf_8 A {name} at {MIDPOINT_SLEW} ns: {receiver['tables'][name][at + 1]:.6f} fF, "
            f"by hand {by_hand:.6f} fF")
