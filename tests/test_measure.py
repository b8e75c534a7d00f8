"""Fitting set and reference point."""

import math

import pytest

from iris_pincap.decks import grid, reference
from iris_pincap.measure import fitting_points, reference_points

pytestmark = pytest.mark.usefixtures("at_root")


def test_every_state_runs_on_the_whole_grid(kit_cells, summary, say):
    # Run a state without an arc on every load: its output glitches with the input, and
    # a probe of mux2i_1 A1 (A0 = 0, S = 0, fall, 0.01 ns) read an edge charge of
    # 1.745 fF at the first load and 1.868 fF at the last.
    cell = kit_cells["mux2i_1"]
    slews, loads = grid(summary, cell)
    points = fitting_points(cell, "A1", slews, loads)
    quiet = [point for point in points if point.state.label == "A0=0 S=0"]
    assert not cell.is_arc(quiet[0].state, "A1", "fall")
    assert sorted({point.load for point in quiet}) == sorted(loads)
    assert len(points) == 4 * len(slews) * len(loads)
    say(f"mux2i_1 A1: {len(points)} points, the state A0=0 S=0 on all {len(loads)} loads")


def test_reference_point(kit_cells, summary, say):
    cell = kit_cells["clkbuf_8"]
    slews, loads = grid(summary, cell)
    slew, load = reference(slews, loads)
    assert slew == slews[3]
    assert load == pytest.approx(math.sqrt(0.0005 * 0.00174681), rel=1e-6)
    assert loads[0] < load < loads[1]
    points = reference_points(cell, "A", slews, loads)
    assert [(point.slew, point.load) for point in points] == [(slew, load)]
    say(f"clkbuf_8 reference point: {slew} ns, {load:.6g} pF, off the load grid")
