"""Kit median check tests."""

import json
from pathlib import Path

import pytest

from iris_pincap.checks import kit_median
from iris_pincap.checks.common import CheckError

ROOT = Path(__file__).resolve().parents[1]

# Made-up figures in fF, not measurements.
KIT = {
    "A": {"capacitance": 2.0, "rise_capacitance": 2.0, "fall_capacitance": 2.0},
    "B": {"capacitance": 4.0, "rise_capacitance": 4.0, "fall_capacitance": 4.0},
}
OURS = {
    "A": {"capacitance": 2.2, "rise_capacitance": 1.9, "fall_capacitance": 2.06},
    "B": {"capacitance": 4.8, "rise_capacitance": 4.0, "fall_capacitance": 3.6},
}

WRITTEN = """library ("iris_pincap__tt") {
  capacitive_load_unit (1, "pf");
  cell ("sky130_fd_sc_hd__test_1") {
    pin ("A") {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      rise_capacitance_range (0.0021, 0.0023);
      fall_capacitance_range (0.0019, 0.0021);
    }
    pin ("Y") {
      direction : output;
      function : "!A";
    }
  }
}
"""


def row(pin, state, edge, arc, value):
    """Make one reference-point row of the own decks."""
    return {"pin": pin, "state": state, "edge": edge, "arc": arc, "energy_charge_ff": value}


# Errors and medians


def test_median_by_hand(say):
    items = kit_median.compare("test_1", OURS, KIT)
    assert len(items) == 6
    # Errors: A +10, -5, +3 and B +20, 0, -10 %; sorted magnitudes 0 3 5 10 10 20.
    assert kit_median.median_pct(items) == pytest.approx(7.5)
    say("median of |error| over two pins and three attributes is 7.5 %, as by hand")


def test_error_sign(say):
    assert kit_median.relative_error(2.2, 2.0) == pytest.approx(0.1)
    assert kit_median.relative_error(1.8, 2.0) == pytest.approx(-0.1)
    items = {(item["pin"], item["attribute"]): item["error"] for item in kit_median.compare("test_1", OURS, KIT)}
    assert items[("B", "capacitance")] > 0
    assert items[("B", "fall_capacitance")] < 0
    say("ours above the kit gives a positive error, below a negative one")


def test_largest_error_in_either_order(say):
    items = [{"pin": "A", "error": 0.12}, {"pin": "B", "error": -0.15}, {"pin": "C", "error": 0.05}]
    for order in (items, list(reversed(items))):
        assert kit_median.largest(order)["pin"] == "B"
    say("the largest error is picked by magnitude, -15 % over +12 %, in both orders")


def test_bound_edges(say):
    def items(error_pct):
        ours = {"A": {name: 2.0 * (1 + error_pct / 100) for name in kit_median.ATTRIBUTES}}
        return kit_median.compare("test_1", ours, {"A": KIT["A"]})

    over = kit_median.judge(items(10.001), 10.0)
    under = kit_median.judge(items(9.999), 10.0)
    assert not over["passed"] and over["median_pct"] == pytest.approx(10.001)
    assert under["passed"] and under["median_pct"] == pytest.approx(9.999)
    say("a median of 10.001 % fails a 10 % bound and 9.999 % passes")


def test_failed_median_raises(say):
    ours = {"A": {name: 2.5 for name in kit_median.ATTRIBUTES}}
    entry = kit_median.judge(kit_median.compare("test_1", ours, {"A": KIT["A"]}), 10.0)
    result = {"gate": "own", "corner": "tt", "variants": {"full": entry}, "failures": []}
    with pytest.raises(CheckError, match="own tt full median 25.00 %"):
        kit_median.fail_on([{"tt": result}])
    say("a gate over its bound raises CheckError naming the gate, corner and median")


# Figures from the own decks


def test_mean_over_arcs(say):
    rows = [
        row("A", "B=0", "rise", True, 2.0),
        row("A", "B=1", "rise", True, 4.0),
        row("A", "B=2", "rise", False, 10.0),
        row("A", "B=0", "fall", False, 1.0),
        row("A", "B=1", "fall", False, 2.0),
        row("A", "B=2", "fall", False, 3.0),
    ]
    figures = kit_median.pin_figures(rows)["A"]
    assert figures["rise_capacitance"] == pytest.approx(3.0)
    assert figures["rise_basis"] == "arcs"
    assert figures["fall_capacitance"] == pytest.approx(2.0)
    assert figures["fall_basis"] == "all states"
    assert figures["capacitance"] == pytest.approx(2.5)
    say("rise takes the mean over its two arc states, fall over all three states with no arc")


def test_pin_with_no_arcs(say):
    rows = [row("D", state, edge, False, value)
            for state, value in (("Q=0", 1.5), ("Q=1", 1.7)) for edge in ("rise", "fall")]
    figures = kit_median.pin_figures(rows)["D"]
    assert figures["rise_basis"] == figures["fall_basis"] == "all states"
    assert figures["capacitance"] == pytest.approx(1.6)
    say("a data pin with no arc on either edge takes the mean over all its states")


# Inputs that can't be used


def test_missing_kit_pin(say):
    with pytest.raises(CheckError, match="the kit Liberty has no input pin C"):
        kit_median.compare("test_1", OURS | {"C": OURS["A"]}, KIT)
    with pytest.raises(CheckError, match="no figures of ours for kit input pins B"):
        kit_median.compare("test_1", {"A": OURS["A"]}, KIT)
    summary = {
        "header": {"capacitive_load_unit": [1.0, "pf"]},
        "cells": {"test_1": {"pins": {"A": {"direction": "input", "capacitance": 0.002,
                                            "rise_capacitance": 0.002}}}},
    }
    with pytest.raises(CheckError, match="no fall_capacitance for test_1 A"):
        kit_median.kit_pins(summary, "test_1")
    say("a pin missing from either side, or a kit pin without an attribute, fails")


def test_kit_units(say):
    summary = {
        "header": {"capacitive_load_unit": [1.0, "pf"]},
        "cells": {"test_1": {"pins": {
            "A": {"direction": "input", "capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019},
            "Y": {"direction": "output", "function": "!A"},
        }}},
    }
    pins = kit_median.kit_pins(summary, "test_1")
    assert list(pins) == ["A"]
    assert pins["A"]["rise_capacitance"] == pytest.approx(2.1)
    say("kit figures in pF come out in fF, inputs only")


def test_written_library(tmp_path, say):
    path = tmp_path / "iris_pincap__tt.lib"
    path.write_text(WRITTEN)
    assert kit_median.written_cells(path) == ["test_1"]
    figures = kit_median.written_figures(path, "test_1")
    assert figures["A"]["capacitance"] == pytest.approx(2.1)
    assert figures["A"]["fall_capacitance"] == pytest.approx(2.0)
    say("a written library lists its cells and gives its figures in fF")


def test_missing_written_library(tmp_path, monkeypatch, say):
    monkeypatch.chdir(ROOT)
    with pytest.raises(CheckError, match="is missing"):
        kit_median.written_cells(tmp_path / "none.lib")
    with pytest.raises(CheckError, match="merged library .* is missing; run pincap merge ss first"):
        kit_median.run_written(None, ["ss"], build=tmp_path, log=lambda text: None)
    say("a named corner without its merged library fails before any work")


def test_garbled_liberty(tmp_path, say):
    cases = {
        "truncated": WRITTEN[: WRITTEN.index("pin (\"Y\")")],
        "unquoted junk": WRITTEN.replace("direction : input;", "direction : input; ]]"),
        "empty": "",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.lib"
        path.write_text(text)
        with pytest.raises(CheckError, match=f"can't read written Liberty {path}"):
            kit_median.written_cells(path)
        say(f"garbled library ({name}) fails with a clear error")


def test_model_without_plain(tmp_path, say):
    path = tmp_path / "test_1.json"
    path.write_text(json.dumps({"figures": {"full": {"A": {"rise": 2.0, "fall": 2.0}}}}))
    with pytest.raises(CheckError, match="has no plain-netlist figures"):
        kit_median.plain_figures(path)
    path.write_text(json.dumps({"figures": {"plain": {"A": {"rise": 2.0, "fall": 1.0}}}}))
    assert kit_median.plain_figures(path)["A"]["capacitance"] == pytest.approx(1.5)
    say("plain figures come from the model, capacitance the mean of rise and fall")


# Reports


def test_report(tmp_path, say):
    entry = kit_median.judge(kit_median.compare("test_1", OURS, KIT), 10.0)
    result = {
        "gate": "own", "corner": "tt", "command": "pincap check kit-median tt", "commit": "abc1234",
        "seconds": 12.0, "failures": [], "passed": True,
        "variants": {"full": entry, "plain": kit_median.judge(kit_median.compare("test_1", OURS, KIT), 25.0)},
    }
    text = kit_median.report_text("tt", {"own": result})
    assert "| Own decks | full | 2 | 7.50 | 10 | pass |" in text
    assert "| test_1 | B | capacitance | 4.8000 | 4.0000 | +20.00 |" in text
    assert "pincap check kit-median tt" in text and "abc1234" in text
    assert "The written-library gate has not run" in text
    picture = kit_median.plot("tt", result, tmp_path / "kit-error-tt.png")
    assert picture.stat().st_size > 0
    say("the report tables each pin and the verdict, and the histogram is drawn")
