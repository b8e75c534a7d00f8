"""Project decks against a second simulation."""

import pytest

from iris_pincap import cells, decks, kit, netlist, runner

RAMP_NS = 0.2041
LOAD_PF = 0.001
VDD = 1.8
# Take clkbuf_8's settle_ns 1.0 and settle_kohm 1.5 from cells.toml, at the tt factor of 1.
WINDOW_NS = RAMP_NS + 1.0 + 7.0 * 1.5 * LOAD_PF
ENERGY_TOLERANCE = 0.005
EDGE_TOLERANCE = 0.01
DELAY_TOLERANCE = 0.01
SLEW_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 0.01
RECEIVER_TOLERANCE = 0.01
# Take the voltage step of each receiver window, from a slew threshold to the delay threshold, as a share of vdd.
RECEIVER_STEP = 0.3


@pytest.fixture(scope="module")
def point_readings(tmp_path_factory, sky130, second_simulation):
    build = tmp_path_factory.mktemp("second")
    corner = kit.corner("tt")

    # Extract the full netlist
    print("\nextracting clkbuf_8", flush=True)
    path = netlist.extract(sky130, "clkbuf_8", ("full",), build=build)["full"]

    # Run the second simulation
    second = second_simulation(path, RAMP_NS * 0.6, LOAD_PF, WINDOW_NS, build / "second")

    # Run the project's deck at the same point
    print("running the project's deck at the same point", flush=True)
    summary = kit.kit_library(sky130, corner, cells.cell_names(), build=build)
    cell = cells.load_cells(summary)["clkbuf_8"]
    state = cell.states("A")[0]
    points = [decks.Point("A", state, RAMP_NS * 0.6, LOAD_PF)]
    deck = decks.make_deck(sky130, cell, corner, summary, "full", points, "second", build=build, netlist=path)
    results = runner.run_decks([deck], sky130, jobs=1, build=build, use_cache=False)
    rows = {row["edge"]: row for row in decks.rows_of(deck, cell, corner, "full", points, results[0])}
    thresholds = decks.Thresholds.from_header(summary["header"])
    return second, rows, deck.plans[0], thresholds, results[0][0]


def test_energy_charge_matches(point_readings):
    second, rows, _, _, _ = point_readings
    for edge in cells.EDGES:
        sign = -1.0 if edge == "rise" else 1.0
        expected = sign * second[f"q_{edge}"] / VDD * 1e15
        measured = rows[edge]["energy_charge_ff"]
        print(f"energy charge {edge}: project {measured:.4f} fF, second {expected:.4f} fF")
        assert expected > 0
        assert abs(measured - expected) <= ENERGY_TOLERANCE * expected


def compare_by_edge(rows, column, expected, tolerance, unit):
    """Check that the edges differ enough for a swap to show, then compare each edge's row with the second simulation."""
    print(f"{column}, second: rise {expected['rise']:.5g} {unit}, fall {expected['fall']:.5g} {unit}", flush=True)
    assert all(value > 0 for value in expected.values())
    assert abs(expected["rise"] - expected["fall"]) > 3 * tolerance * min(expected.values())
    compare_edges(rows, column, expected, tolerance, unit)


def compare_edges(rows, column, expected, tolerance, unit):
    """Compare each edge's row with the second simulation."""
    assert all(value > 0 for value in expected.values())
    for edge in cells.EDGES:
        measured = rows[edge][column]
        error = (measured - expected[edge]) / expected[edge]
        print(f"{column} {edge}: project {measured:.5g} {unit}, second {expected[edge]:.5g} {unit}, "
              f"{100 * error:+.3f} % against {100 * tolerance:g} %", flush=True)
        assert abs(error) <= tolerance, edge


def test_edge_charge_matches_by_edge(point_readings):
    second, rows, _, _, _ = point_readings
    expected = {edge: (-1.0 if edge == "rise" else 1.0) * second[f"qe_{edge}"] / VDD * 1e15 for edge in cells.EDGES}
    compare_by_edge(rows, "edge_charge_ff", expected, EDGE_TOLERANCE, "fF")


def receivers_of(second, window):
    """Return the second simulation's receiver capacitance of one window on each edge, in fF."""
    # Take the rise's source current as negative, since the source pushes charge into A.
    return {edge: (-1.0 if edge == "rise" else 1.0) * second[f"q{window}_{edge}"] / (RECEIVER_STEP * VDD) * 1e15
            for edge in cells.EDGES}


def test_receiver1_matches_by_edge(point_readings):
    second, rows, _, _, _ = point_readings
    compare_by_edge(rows, "receiver1_ff", receivers_of(second, 1), RECEIVER_TOLERANCE, "fF")


def test_receiver2_matches_by_edge(point_readings):
    # Compare C2 without the check that the edges differ, as its rise and fall lie under 1 % apart at this point.
    # The C1 comparison catches a swap of the edges, as the decks read both windows of an edge together.
    second, rows, _, _, _ = point_readings
    expected = receivers_of(second, 2)
    print(f"receiver2_ff, second: rise {expected['rise']:.5g} fF, fall {expected['fall']:.5g} fF, "
          f"{100 * (expected['fall'] / expected['rise'] - 1):+.2f} % apart", flush=True)
    compare_edges(rows, "receiver2_ff", expected, RECEIVER_TOLERANCE, "fF")


def test_same_window_and_thresholds(point_readings):
    # Hold the second deck's supply window and its 50 %, 20 % and 80 % levels to the project's.
    _, _, plan, thresholds, _ = point_readings
    assert plan.window == pytest.approx(WINDOW_NS, rel=1e-12)
    assert (thresholds.delay_in, thresholds.delay_out, thresholds.slew_low, thresholds.slew_high) == (0.5, 0.5, 0.2, 0.8)
    print(f"window {plan.window:.4f} ns, delay at 50 %, slew from 20 % to 80 % of vdd, as the second deck has them")


def test_delay_matches_by_edge(point_readings):
    second, rows, _, _, _ = point_readings
    expected = {edge: second[f"d_{edge}"] * 1e9 for edge in cells.EDGES}
    compare_by_edge(rows, "delay_ns_X", expected, DELAY_TOLERANCE, "ns")


def slews_of(second):
    return {edge: second[f"s_{edge}"] * 1e9 for edge in cells.EDGES}


def test_slew_edges_differ(point_readings):
    second, _, _, _, _ = point_readings
    expected = slews_of(second)
    print(f"slew of X, second: rise {expected['rise']:.5f} ns, fall {expected['fall']:.5f} ns")
    assert abs(expected["rise"] - expected["fall"]) > 3 * SLEW_TOLERANCE * min(expected.values())


@pytest.mark.xfail(strict=True, reason="the project's 10 ps time step reads the 20 to 80 % slew of X 8.4 % (rise) and "
                   "6.8 % (fall) over the second simulation's 1 ps steps at this point; a 1 ps step brings it within "
                   "0.1 %. The rows leave the slew out (finding P10), and signoff/pending lists it as iris:output_slew")
def test_slew_matches_by_edge(point_readings):
    second, _, _, _, readings = point_readings
    measured = {edge: {"slew_ns_X": readings[f"s_{edge}_X"] * 1e9} for edge in cells.EDGES}
    compare_by_edge(measured, "slew_ns_X", slews_of(second), SLEW_TOLERANCE, "ns")


def test_rows_leave_out_the_slew(point_readings):
    _, rows, _, _, _ = point_readings
    for edge in cells.EDGES:
        assert "delay_ns_X" in rows[edge]
        assert not [name for name in rows[edge] if name.startswith("slew_ns_")], edge
    print("the rows hold the delay of X and no slew, as finding P10 asks")


def test_supply_energy_matches_by_edge(point_readings):
    second, rows, _, _, _ = point_readings
    expected = {edge: -second[f"qs_{edge}"] * VDD * 1e15 for edge in cells.EDGES}
    compare_by_edge(rows, "supply_energy_fj", expected, SUPPLY_TOLERANCE, "fJ")
