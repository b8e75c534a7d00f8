"""Project decks against a second simulation."""

import re
import subprocess
from pathlib import Path

import pytest

from iris_pincap import cells, decks, kit, netlist, runner

SECOND = Path(__file__).parent / "cases" / "second" / "clkbuf_8_point.sp"
RAMP_NS = 0.2041
LOAD_PF = 0.001
ENERGY_TOLERANCE = 0.005
EDGE_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def point_readings(tmp_path_factory):
    build = tmp_path_factory.mktemp("second")
    sky130 = kit.open_kit()
    corner = kit.corner("tt")

    # Extract the full netlist
    print("\nextracting clkbuf_8", flush=True)
    path = netlist.extract(sky130, "clkbuf_8", ("full",), build=build)["full"]

    # Run the second simulation
    print("running the second simulation (1 ps steps, integ of the source current)", flush=True)
    text = SECOND.read_text().replace("{models}", str(sky130.models)).replace("{netlist}", str(path.resolve()))
    folder = build / "second"
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.search(r"^second (.*)$", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    second = {name: float(value) for name, value in (pair.split("=") for pair in found.group(1).split())}

    # Run the project's deck at the same point
    print("running the project's deck at the same point", flush=True)
    summary = kit.kit_library(sky130, corner, cells.cell_names(), build=build)
    cell = cells.load_cells(summary)["clkbuf_8"]
    state = cell.states("A")[0]
    points = [decks.Point("A", state, RAMP_NS * 0.6, LOAD_PF)]
    deck = decks.make_deck(sky130, cell, corner, summary, "full", points, "second", build=build, netlist=path)
    results = runner.run_decks([deck], sky130, jobs=1, build=build, use_cache=False)
    rows = {row["edge"]: row for row in decks.rows_of(deck, cell, corner, "full", points, results[0])}
    return second, rows


def test_energy_charge_matches(point_readings):
    second, rows = point_readings
    for edge in cells.EDGES:
        sign = -1.0 if edge == "rise" else 1.0
        expected = sign * second[f"q_{edge}"] / 1.8 * 1e15
        measured = rows[edge]["energy_charge_ff"]
        print(f"energy charge {edge}: project {measured:.4f} fF, second {expected:.4f} fF")
        assert expected > 0
        assert abs(measured - expected) <= ENERGY_TOLERANCE * expected


def test_edge_charge_matches_by_edge(point_readings):
    second, rows = point_readings
    expected = {edge: (-1.0 if edge == "rise" else 1.0) * second[f"qe_{edge}"] / 1.8 * 1e15 for edge in cells.EDGES}
    # Check the edges differ enough that a swap would show.
    print(f"edge charge, second: rise {expected['rise']:.4f} fF, fall {expected['fall']:.4f} fF")
    assert abs(expected["rise"] - expected["fall"]) > 3 * EDGE_TOLERANCE * expected["rise"]
    for edge in cells.EDGES:
        measured = rows[edge]["edge_charge_ff"]
        print(f"edge charge {edge}: project {measured:.4f} fF, second {expected[edge]:.4f} fF")
        assert abs(measured - expected[edge]) <= EDGE_TOLERANCE * expected[edge]
