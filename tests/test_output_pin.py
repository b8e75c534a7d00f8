"""Three-state output pin tests."""

import dataclasses
import math
import re

import pandas
import pytest

from iris_pincap import decks, netlist, runner
from iris_pincap.cells import EDGES, INTERFACE, cell_names, load_cells
from iris_pincap.checks import kit_median, unseen
from iris_pincap.checks.common import CheckError, read_written_outputs
from iris_pincap.decks import DeckError, Point, Thresholds
from iris_pincap.fit import output_model
from iris_pincap.kit import KitError
from iris_pincap.lef import read_lef
from iris_pincap.liberty import LibertyError, write_cell, write_cell_file
from iris_pincap.table import Table, TableError

pytestmark = pytest.mark.usefixtures("at_root")

OFF_STATES = ["A=0 TE_B=1", "A=1 TE_B=1"]
VDD = 1.8
# Made-up own capacitance of Z in fF, not a measurement.
Z_FF = 4.7
# Made-up input figures in fF, not measurements.
INPUT_FIGURES = {
    "ebufn_2": {
        "A": {"rise": 2.0, "fall": 1.75, "rise_range": [1.75, 2.25], "fall_range": [1.5, 2.0]},
        "TE_B": {"rise": 4.5, "fall": 4.0, "rise_range": [4.0, 5.0], "fall_range": [3.5, 4.5]},
    },
    "clkbuf_8": {"A": {"rise": 4.31, "fall": 4.28, "rise_range": [4.1, 4.4], "fall_range": [4.0, 4.35]}},
}
SMALL_CELLS = """[[cell]]
name = "ebufn_2"
inputs = ["A", "TE_B"]
outputs = ["Z"]
settle_ns = 2.0
settle_kohm = 20.0
pull = {{ pin = "Z", kohm = 20.0, to = "A ^ TE_B", pins = ["TE_B"] }}
{creep}
"""


@pytest.fixture(scope="module")
def layout(sky130):
    return read_lef(sky130.lef, ["clkbuf_8", "ebufn_2"])


@pytest.fixture(scope="module")
def extracted(sky130, tmp_path_factory):
    """Extract ebufn_2's full netlist into a build folder of the module."""
    build = tmp_path_factory.mktemp("output-pin")
    path = netlist.extract(sky130, "ebufn_2", ("full",), build=build)["full"]
    return build, path


@pytest.fixture(scope="module")
def view(kit_cells):
    return kit_cells["ebufn_2"].output_view("Z")


def reference_slew(summary, cell):
    """Return a cell's reference slew."""
    slews, loads = decks.grid(summary, cell)
    return decks.reference(slews, loads)[0]


def write_ebufn(summary, tt, layout, folder, outputs):
    """Write ebufn_2 alone into a library file and return its path."""
    path = folder / "ebufn_2.lib"
    write_cell_file(path, write_cell(summary, tt, "ebufn_2", INPUT_FIGURES["ebufn_2"], layout, outputs))
    return path


# Output view


def test_output_view(kit_cells, view, summary, tmp_path, say):
    assert view.inputs == ["A", "TE_B", "Z"] and view.outputs == []
    assert [state.label for state in view.states("Z")] == OFF_STATES
    assert view.pull is None and view.creeps is True
    assert len(kit_cells["ebufn_2"].states("A")) == 2 and not kit_cells["ebufn_2"].creeps
    say(f"ebufn_2 Z view: inputs {view.inputs}, states {OFF_STATES}, no pull, creeps")

    # Refuse an output with no three_state
    with pytest.raises(KitError, match="clkbuf_8 X is not a three-state output") as error:
        kit_cells["clkbuf_8"].output_view("X")
    say(f"clkbuf_8 X: {error.value}")

    # Read driven_creep from a small cells.toml
    path = tmp_path / "cells.toml"
    path.write_text(SMALL_CELLS.format(creep=""))
    assert not load_cells(summary, path)["ebufn_2"].output_view("Z").creeps
    path.write_text(SMALL_CELLS.format(creep='driven_creep = "yes"'))
    with pytest.raises(KitError, match=r"cell ebufn_2 driven_creep is 'yes', not true or false") as error:
        load_cells(summary, path)
    say(f"without driven_creep the view does not creep; with \"yes\": {error.value}")


def test_view_takes_its_cell_grid(kit_cells, view, summary, say):
    # Give the driven view of Z the grid of ebufn_2, whose only output is Z
    assert decks.grid(summary, view) == decks.grid(summary, kit_cells["ebufn_2"])
    say(f"Z view grid: {len(decks.grid(summary, view)[0])} slews from ebufn_2 Z")

    # Refuse a cell with no output and no output named for the grid
    bare = dataclasses.replace(view, grid_output=None)
    with pytest.raises(DeckError, match="ebufn_2 has no output whose kit index could give the grid") as error:
        decks.grid(summary, bare)
    say(f"view with no grid output: {error.value}")


# Deck


def point_blocks(text):
    """Split a deck's control section into its points."""
    return re.split(r"^\* point \d+: ", text, flags=re.MULTILINE)[1:]


def test_rendered_deck(sky130, tt, summary, kit_cells, view, extracted, say):
    build, path = extracted
    slew = reference_slew(summary, kit_cells["ebufn_2"])
    points = [Point("Z", state, slew, 0.0) for state in view.states("Z")]
    deck = decks.make_deck(sky130, view, tt, summary, "full", points, "output-pin", build=build, netlist=path)
    text = deck.text
    assert re.search(r"^Vin_Z Z 0 ", text, re.MULTILINE)
    assert not re.search(r"^cload", text, re.MULTILINE | re.IGNORECASE)
    assert "cload_" not in text.lower() and "rpull" not in text.lower()
    say("the Z deck drives Z from Vin_Z, with no Cload and no Rpull")

    # Check A and TE_B held flat at their levels in each point
    blocks = point_blocks(text)
    assert len(blocks) == 2
    for state, block in zip(view.states("Z"), blocks, strict=True):
        levels = state.as_dict()
        for name in ("A", "TE_B"):
            found = re.search(rf"^alter @vin_{name.lower()}\[pwl\] = \[ (.*) \]$", block, re.MULTILINE)
            values = [float(value) for value in found.group(1).split()[1::2]]
            assert values == [levels[name] * VDD] * 2, (state.label, name, values)
        say(f"{state.label}: A at {levels['A'] * VDD:g} V and TE_B at {levels['TE_B'] * VDD:g} V throughout")


# Settle rule


def readings(shares, outputs=()):
    """Make one point's readings in coulombs and volts, with the given share of each edge's charge in its last tenth."""
    charge = 4.5e-15 * VDD
    values = {"q_pre": 0.0}
    for edge, sign in (("rise", -1.0), ("fall", 1.0)):
        values[f"q_{edge}"] = sign * charge
        values[f"qe_{edge}"] = sign * 0.9 * charge
        values[f"qt_{edge}"] = sign * shares[edge] * charge
        values[f"qs_{edge}"] = -1e-15
        # Read the receiver windows over 0.3 vdd each, at 0.3 and 0.35 of the charge
        values[f"q1_{edge}"] = sign * 0.3 * 0.3 * charge
        values[f"q2_{edge}"] = sign * 0.3 * 0.35 * charge
        for output in outputs:
            values[f"v_{edge}_{output}"] = 0.9
            values[f"vt_{edge}_{output}"] = 0.0
    for output in outputs:
        values[f"v_start_{output}"] = 0.9
    return values


def test_creep_kept_only_on_the_view(kit_cells, view, summary, tt, say):
    cell = kit_cells["ebufn_2"]
    thresholds = Thresholds.from_header(summary["header"])
    slew = reference_slew(summary, cell)
    # Take A at TE_B=1 as the normal point, where Z is off and floats and its levels go unchecked.
    normal_state = next(state for state in cell.states("A") if state.label == "TE_B=1")
    normal = Point("A", normal_state, slew, 0.0059)
    driven = Point("Z", view.states("Z")[1], slew, 0.0)
    normal_plan = decks.plan(cell, normal, 1.0, VDD, thresholds)
    driven_plan = decks.plan(view, driven, 1.0, VDD, thresholds)
    for edge in EDGES:
        # Put 0.11 % of the charge in the last tenth of one edge only
        shares = {name: 0.0011 if name == edge else 0.0 for name in EDGES}
        with pytest.raises(DeckError, match=f"{edge}: input current has not settled \\(0.110 %") as error:
            decks.evaluate(cell, normal, normal_plan, readings(shares, ["Z"]), VDD, "ebufn_2 A")
        say(f"ebufn_2 A, {edge}: {error.value}")
        found = decks.evaluate(view, driven, driven_plan, readings(shares), VDD, "ebufn_2 Z")
        rows = {row["edge"]: row for row in found}
        assert rows[edge]["tail_pct"] == pytest.approx(0.11, rel=1e-9)
        assert rows[EDGES[1 - EDGES.index(edge)]]["tail_pct"] == 0.0
        say(f"ebufn_2 Z view, {edge}: kept, tail_pct {rows[edge]['tail_pct']:.3f}")

    # Read the same share on both edges of a settled normal point
    settled = readings({"rise": 0.0009, "fall": 0.0009}, ["Z"])
    rows = decks.evaluate(cell, normal, normal_plan, settled, VDD, "ebufn_2 A")
    assert [row["tail_pct"] for row in rows] == pytest.approx([0.09, 0.09], rel=1e-9)
    say("ebufn_2 A at 0.09 % passes, tail_pct 0.09 on rise and fall")


# Table


def test_load_axis_from_zero(say):
    flat = Table([0.01, 0.1, 1.0], [0.0], [[4.0], [4.5], [5.5]])
    assert flat(0.1, 0.0) == flat(0.1, 0.05) == flat(0.1, 1.0) == 4.5
    say(f"load axis [0.0]: {flat(0.1, 0.0)} fF at 0, 0.05 and 1 pF")
    sloped = Table([0.01, 0.1], [0.0, 0.001], [[4.0, 6.0], [5.0, 7.0]])
    assert sloped(0.01, 0.0005) == pytest.approx(5.0, rel=1e-12)
    assert sloped(0.1, 0.00025) == pytest.approx(5.5, rel=1e-12)
    say(f"load axis [0.0, 0.001]: {sloped(0.01, 0.0005):g} fF at 0.0005 pF, halfway")
    with pytest.raises(TableError, match="load axis holds a value that is not finite and not negative") as error:
        Table([0.01, 0.1], [-0.001, 0.0], [[4.0, 4.0], [5.0, 5.0]])
    say(f"load -0.001: {error.value}")
    with pytest.raises(TableError, match="slew axis holds a value that is not finite and positive") as error:
        Table([0.0, 0.1], [0.0], [[4.0], [5.0]])
    say(f"slew 0: {error.value}")


# Output model

SLEWS = [0.01, 0.1, 1.0]
# Made-up energy charge in fF of Z by edge and state at each slew, not measurements.
# Rise is lighter with A=0, fall lighter with A=1, so that the range ends swap.
ENERGY = {
    "rise": {"A=0 TE_B=1": [4.0, 4.2, 4.6], "A=1 TE_B=1": [5.0, 5.3, 5.9]},
    "fall": {"A=0 TE_B=1": [4.8, 5.0, 5.5], "A=1 TE_B=1": [4.1, 4.4, 4.9]},
}


# Made-up receiver values of Z: the energy charge less these, in fF, C1 then C2 by edge.
RECEIVER_LESS = {"rise": (0.4, 0.6), "fall": (0.45, 0.7)}


def output_rows(reverse=False):
    """Make the rows of Z at load 0, with an input pin's row and a device row beside them."""
    rows = []
    for edge, states in ENERGY.items():
        for state, values in states.items():
            for slew, value in zip(SLEWS, values, strict=True):
                rows.append({"pin": "Z", "variant": "full", "state": state, "edge": edge, "slew_ns": slew,
                             "load_pf": 0.0, "energy_charge_ff": value, "edge_charge_ff": value - 0.3,
                             "receiver1_ff": value - RECEIVER_LESS[edge][0],
                             "receiver2_ff": value - RECEIVER_LESS[edge][1]})
    rows.append(dict(rows[0], variant="device", energy_charge_ff=1.0))
    rows.append(dict(rows[0], pin="A", state="TE_B=1", load_pf=0.0059, energy_charge_ff=1.0))
    return pandas.DataFrame(rows[::-1] if reverse else rows)


def log_between(slew, low, high, values):
    """Read a value between two grid slews along log slew."""
    share = math.log(slew / low) / math.log(high / low)
    return values[1] + (values[2] - values[1]) * share


@pytest.mark.parametrize("reverse", [False, True], ids=["rows in order", "rows reversed"])
def test_output_model(kit_cells, reverse, say):
    cell = kit_cells["ebufn_2"]
    reference = 0.1
    assert reference in SLEWS
    model = output_model(cell, "Z", output_rows(reverse), SLEWS, reference)
    figures = model["figures"]
    assert figures["rise"] == pytest.approx((4.2 + 5.3) / 2)
    assert figures["fall"] == pytest.approx((5.0 + 4.4) / 2)
    assert figures["rise_range"] == [4.2, 5.3] and figures["rise_range_states"] == OFF_STATES
    assert figures["fall_range"] == [4.4, 5.0] and figures["fall_range_states"] == OFF_STATES[::-1]
    assert model["capacitance"] == pytest.approx((figures["rise"] + figures["fall"]) / 2)
    assert model["capacitance"] == pytest.approx(4.725)
    say(f"at 0.1 ns: rise {figures['rise']:.3f}, fall {figures['fall']:.3f}, capacitance "
        f"{model['capacitance']:.4f} fF, rise range {figures['rise_range']}, fall range {figures['fall_range']}")

    # Read off the grid in the last slew interval through the tables
    slew = 0.4
    expected = {edge: {state: log_between(slew, 0.1, 1.0, values) for state, values in states.items()}
                for edge, states in ENERGY.items()}
    for edge in EDGES:
        for state in OFF_STATES:
            read = unseen.output_value({"outputs": {"Z": model}}, "Z", state, edge, "energy", slew)
            assert read == pytest.approx(expected[edge][state], rel=1e-12)
            # Read the receiver tables the unseen check compares for a driven output
            for number, less in enumerate(RECEIVER_LESS[edge], start=1):
                read = unseen.output_value({"outputs": {"Z": model}}, "Z", state, edge, f"receiver{number}", slew)
                assert read == pytest.approx(expected[edge][state] - less, rel=1e-12), (edge, state, number)
    off_grid = output_model(cell, "Z", output_rows(reverse), SLEWS, slew)
    means = {edge: sum(expected[edge].values()) / 2 for edge in EDGES}
    assert off_grid["figures"]["rise"] == pytest.approx(means["rise"], rel=1e-12)
    assert off_grid["capacitance"] == pytest.approx((means["rise"] + means["fall"]) / 2, rel=1e-12)
    say(f"at {slew} ns: rise {means['rise']:.4f}, fall {means['fall']:.4f}, capacitance "
        f"{off_grid['capacitance']:.4f} fF, as along log slew by hand")


def test_output_model_without_rows_fails(kit_cells, say):
    cell = kit_cells["ebufn_2"]
    rows = output_rows()
    with pytest.raises(DeckError, match="ebufn_2 Z has no rows driven with its driver off") as error:
        output_model(cell, "Z", rows[rows["pin"] != "Z"], SLEWS, 0.1)
    say(f"no Z rows: {error.value}")
    with pytest.raises(DeckError, match="ebufn_2 Z state A=1 TE_B=1 has no rows") as error:
        output_model(cell, "Z", rows[rows["state"] != "A=1 TE_B=1"], SLEWS, 0.1)
    say(f"one state missing: {error.value}")


# Liberty


def pin_group(text, name):
    """Return the lines of one pin group of a written cell."""
    lines = text.splitlines()
    start = lines.index(f'    pin ("{name}") {{')
    end = lines.index("    }", start)
    return [line.strip() for line in lines[start + 1:end]]


def test_liberty_writes_output_capacitance(summary, tt, layout, say):
    assert summary["header"]["capacitive_load_unit"] == [1.0, "pf"]
    text = write_cell(summary, tt, "ebufn_2", INPUT_FIGURES["ebufn_2"], layout, {"Z": Z_FF})
    group = pin_group(text, "Z")
    assert "capacitance : 0.0047;" in group and 'three_state : "(TE_B)";' in group
    assert not [line for line in group if line.startswith(("rise_capacitance", "fall_capacitance"))]
    say(f"ebufn_2 Z with {Z_FF} fF: {' '.join(group)}")

    # Refuse a missing and a misplaced output capacitance
    with pytest.raises(LibertyError, match="pin Z is a three-state output with no capacitance") as error:
        write_cell(summary, tt, "ebufn_2", INPUT_FIGURES["ebufn_2"], layout)
    say(f"Z left out: {error.value}")
    with pytest.raises(LibertyError, match="pin X is not a three-state output") as error:
        write_cell(summary, tt, "clkbuf_8", INPUT_FIGURES["clkbuf_8"], layout, {"X": Z_FF})
    say(f"clkbuf_8 X given one: {error.value}")


def test_read_written_outputs(summary, tt, layout, tmp_path, say):
    path = write_ebufn(summary, tt, layout, tmp_path, {"Z": Z_FF})
    found = read_written_outputs(path, "ebufn_2", ["Z"])
    assert found == {"Z": pytest.approx(Z_FF, rel=1e-12)}
    say(f"read back Z {found['Z']:.4f} fF from {path.name}")

    # Drop Z's capacitance line
    bare = tmp_path / "bare.lib"
    text = path.read_text()
    assert text.count("      capacitance : 0.0047;\n") == 1
    bare.write_text(text.replace("      capacitance : 0.0047;\n", ""))
    with pytest.raises(CheckError, match="ebufn_2 Z has no capacitance") as error:
        read_written_outputs(bare, "ebufn_2", ["Z"])
    say(f"Z without capacitance: {error.value}")
    with pytest.raises(CheckError, match="ebufn_2 has no output pin Y") as error:
        read_written_outputs(path, "ebufn_2", ["Y"])
    say(f"a pin not there: {error.value}")
    with pytest.raises(CheckError, match="ebufn_2 A is not written as a three-state output") as error:
        read_written_outputs(path, "ebufn_2", ["A"])
    say(f"an input: {error.value}")


# Checks


def test_output_mean(say):
    direct = {"rise": {"s1": 4.0, "s2": 5.0}, "fall": {"s1": 4.2, "s2": 4.6}}
    assert unseen.output_mean(direct) == pytest.approx(4.45, rel=1e-12)
    say(f"rise mean 4.5 and fall mean 4.4 give {unseen.output_mean(direct):.2f} fF")
    for broken in ({"rise": direct["rise"], "fall": {}}, {"fall": direct["fall"]}):
        with pytest.raises(CheckError, match="no direct run of the output on the") as error:
            unseen.output_mean(broken)
        say(f"an edge with no runs fails: {error.value}")


def test_kit_median_output_items(summary, tt, layout, tmp_path, say):
    names = cell_names(role=INTERFACE)
    path = write_ebufn(summary, tt, layout, tmp_path, {"Z": Z_FF})
    items = kit_median.output_items(path, summary, names, kit_median.written_cells(path))
    assert len(items) == 1
    item = items[0]
    assert (item["cell"], item["pin"]) == ("ebufn_2", "Z")
    assert item["written_ff"] == pytest.approx(Z_FF) and item["kit_ff"] == pytest.approx(2.754)
    # Work out (4.7 - 2.754) / 2.754 = 1.946 / 2.754 = +70.66 %
    assert item["error_pct"] == pytest.approx(70.66, abs=0.005)
    say(f"written {item['written_ff']:.4f} fF, kit {item['kit_ff']:.4f} fF, {item['error_pct']:+.2f} %")

    # List ebufn_2 as not in a library of clkbuf_8 alone
    other = tmp_path / "clkbuf_8.lib"
    write_cell_file(other, write_cell(summary, tt, "clkbuf_8", INPUT_FIGURES["clkbuf_8"], layout))
    lacking = kit_median.output_items(other, summary, names, kit_median.written_cells(other))
    assert [(entry["cell"], entry["written_ff"], entry["error_pct"]) for entry in lacking] == [("ebufn_2", None, None)]
    say("a library without ebufn_2 lists it with no written figure")

    # Write the report table
    lines = kit_median.output_lines({"outputs": items + lacking})
    rows = [line for line in lines if line.startswith("| ebufn_2 ")]
    assert rows == ["| ebufn_2 | Z | 4.7000 | 2.7540 | +70.66 |", "| ebufn_2 | Z | not in the library | 2.7540 | - |"]
    assert kit_median.output_lines({"outputs": []}) == []
    for line in rows:
        say(line)


# Real ngspice run

# Let the edge charge pass the energy charge, which holds it, by 1 % at most.
EDGE_SLACK = 0.01


def test_driven_z_in_ngspice(sky130, tt, summary, kit_cells, view, extracted, say):
    build, path = extracted
    slew = reference_slew(summary, kit_cells["ebufn_2"])
    state = next(state for state in view.states("Z") if state.label == "A=1 TE_B=1")
    points = [Point("Z", state, slew, 0.0)]
    deck = decks.make_deck(sky130, view, tt, summary, "full", points, "output-pin/ngspice", build=build,
                           netlist=path)
    say(f"running ebufn_2 Z ({state.label}, {slew} ns, no load) in ngspice")
    results = runner.run_decks([deck], sky130, jobs=1, build=build, use_cache=False, log=say)
    rows = {row["edge"]: row for row in decks.rows_of(deck, view, tt, "full", points, results[0])}
    rise = rows["rise"]
    energy, edge = rise["energy_charge_ff"], rise["edge_charge_ff"]
    say(f"rise: energy charge {energy:.4f} fF, edge charge {edge:.4f} fF ({100 * (edge / energy - 1):+.2f} %), "
        f"tail {rise['tail_pct']:.4f} %")
    say(f"fall: energy charge {rows['fall']['energy_charge_ff']:.4f} fF, edge charge "
        f"{rows['fall']['edge_charge_ff']:.4f} fF, tail {rows['fall']['tail_pct']:.4f} %")
    assert edge <= energy * (1 + EDGE_SLACK)
    assert 3.0 < energy < 7.0
