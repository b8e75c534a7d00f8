"""Pin figure and cell fit tests."""

import json
import math
from pathlib import Path

import pandas
import pytest

from iris_pincap.decks import DeckError
from iris_pincap.fit import figures_of, fit_cell

pytestmark = pytest.mark.usefixtures("at_root")

CASES = Path(__file__).parent / "cases" / "fit"
ROWS = CASES / "clkbuf_8_test_values.csv"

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


# Fit of clkbuf_8 on the test rows


def reference_by_hand():
    """Read the reference point of the test rows by hand, per edge."""
    # Take the middle slew 0.122474 ns and the load sqrt(0.0005 x 0.00174681) pF as the reference point.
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
    assert len(rows) == 7 * 7 * 2
    assert set(rows["source"]) == {"made-up test value"}
    for edge, load, value in [
        ("rise", 0.0005, 4.6934), ("rise", 0.00174681, 4.7517), ("fall", 0.0005, 4.5434), ("fall", 0.00174681, 4.6017),
    ]:
        found = rows[(rows["edge"] == edge) & (rows["slew_ns"] == 0.122474) & (rows["load_pf"] == load)]
        assert list(found["energy_charge_ff"]) == [value], f"{edge} at {load} pF"
    say(f"{ROWS.name}: 98 rows, holding the four values the hand reading uses")


def test_fit_reference_figure(kit_cells, tt, summary, tmp_path, say):
    cell = kit_cells["clkbuf_8"]
    out = fit_cell(cell, tt, summary, ROWS, build=tmp_path)
    model = json.loads(Path(out).read_text())
    expected = reference_by_hand()
    assert model["reference"]["slew"] == 0.122474
    for edge in ("rise", "fall"):
        figure = model["figures"]["full"]["A"][edge]
        assert figure == pytest.approx(expected[edge], rel=1e-9), edge
        assert model["states"]["full"]["A"][edge]["-"] == pytest.approx(expected[edge], rel=1e-9)
        say(f"clkbuf_8 A {edge}: figure {figure:.6f} fF, by hand {expected[edge]:.6f} fF")


def write_without(tmp_path, keep):
    rows = pandas.read_csv(ROWS, dtype={"state": str})
    path = tmp_path / "rows.csv"
    rows[keep(rows)].to_csv(path, index=False)
    return path, len(rows) - int(keep(rows).sum())


# Drop one fall row, the largest load at every slew of the rise edge (an arc), or the slowest slew of the rise edge.
@pytest.mark.parametrize("label, drop, count", [
    ("one fall row", lambda rows: (rows["edge"] == "fall") & (rows["slew_ns"] == 0.282311) & (rows["load_pf"] == 0.0213205), 1),
    ("the 0.909128 pF rise rows", lambda rows: (rows["edge"] == "rise") & (rows["load_pf"] == 0.909128), 7),
    ("the 1.5 ns rise rows", lambda rows: (rows["edge"] == "rise") & (rows["slew_ns"] == 1.5), 7),
])
def test_missing_rows_fail(kit_cells, tt, summary, tmp_path, label, drop, count, say):
    path, dropped = write_without(tmp_path, lambda rows: ~drop(rows))
    assert dropped == count
    with pytest.raises(DeckError) as error:
        fit_cell(kit_cells["clkbuf_8"], tt, summary, path, build=tmp_path)
    say(f"{label} missing fail: {error.value}")
