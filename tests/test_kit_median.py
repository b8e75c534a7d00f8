"""Kit median check tests."""

import json
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from iris_pincap.cells import EDGES
from iris_pincap.checks import kit_median
from iris_pincap.checks.common import CheckError
from iris_pincap.decks import DeckError

ROOT = Path(__file__).resolve().parents[1]
ENTRIES = tomllib.loads((ROOT / "cells.toml").read_text())["cell"]
INPUTS = {entry["name"]: entry["inputs"] for entry in ENTRIES}
# Roles of the cells: the interface cells make the population, the mapping cells stay apart.
INTERFACE = [entry["name"] for entry in ENTRIES if entry.get("role", "interface") == "interface"]
MAPPING = [entry["name"] for entry in ENTRIES if entry.get("role") == "mapping"]

# Made-up figures in fF, not measurements. The kit's rise lies above its fall on
# A and below it on B, so that ours read from the wrong edge moves the median.
KIT = {
    "A": {"capacitance": 2.0, "rise_capacitance": 2.1, "fall_capacitance": 1.9},
    "B": {"capacitance": 4.0, "rise_capacitance": 3.8, "fall_capacitance": 4.2},
}
OURS = {
    "A": {"capacitance": 2.2, "rise_capacitance": 1.995, "fall_capacitance": 1.957},
    "B": {"capacitance": 4.8, "rise_capacitance": 3.8, "fall_capacitance": 3.78},
}
# Kit figures of one pin in both orders of its edges.
EDGE_ORDERS = {"rise above fall": (2.4, 2.0), "fall above rise": (2.0, 2.4)}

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
    items = kit_median.compare("test_1", OURS, KIT, kit_median.OWN)
    assert len(items) == 6
    # Errors: A +10, -5, +3 and B +20, 0, -10 %; sorted magnitudes 0 3 5 10 10 20.
    assert kit_median.median_pct(items) == pytest.approx(7.5)
    say("median of |error| over two pins and three attributes is 7.5 %, as by hand")

    # Check each item against its own edge
    errors = {(item["pin"], item["attribute"]): 100.0 * item["error"] for item in items}
    assert errors == pytest.approx({("A", "capacitance"): 10.0, ("A", "rise_capacitance"): -5.0,
                                    ("A", "fall_capacitance"): 3.0, ("B", "capacitance"): 20.0,
                                    ("B", "rise_capacitance"): 0.0, ("B", "fall_capacitance"): -10.0})
    say("A rise -5 % and fall +3 %, B rise 0 % and fall -10 %, each against the kit's own edge")


def test_median_of_nothing_fails(say):
    with pytest.raises(CheckError, match="no pin to take a median over") as error:
        kit_median.median_pct([])
    say(f"a median over no item fails: {error.value}")


def test_error_sign(say):
    assert kit_median.relative_error(2.2, 2.0) == pytest.approx(0.1)
    assert kit_median.relative_error(1.8, 2.0) == pytest.approx(-0.1)
    found = kit_median.compare("test_1", OURS, KIT, kit_median.OWN)
    items = {(item["pin"], item["attribute"]): item["error"] for item in found}
    assert items[("B", "capacitance")] > 0
    assert items[("B", "fall_capacitance")] < 0
    say("ours above the kit gives a positive error, below a negative one")


@pytest.mark.parametrize("missed", EDGES)
@pytest.mark.parametrize("order", EDGE_ORDERS)
def test_compare_keeps_edges_apart(order, missed, say):
    rise, fall = EDGE_ORDERS[order]
    kit = {"A": {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}}
    # Miss one edge by +10 % and match the other
    ours = {"A": dict(kit["A"])}
    ours["A"][f"{missed}_capacitance"] *= 1.1
    ours["A"]["capacitance"] = (ours["A"]["rise_capacitance"] + ours["A"]["fall_capacitance"]) / 2
    items = {item["attribute"]: item for item in kit_median.compare("test_1", ours, kit, kit_median.OWN)}

    # Check each attribute against its own kit figure
    other = "fall" if missed == "rise" else "rise"
    for attribute in kit_median.ATTRIBUTES:
        assert items[attribute]["ours_ff"] == ours["A"][attribute]
        assert items[attribute]["kit_ff"] == kit["A"][attribute]
    assert items[f"{missed}_capacitance"]["error"] == pytest.approx(0.1)
    assert items[f"{other}_capacitance"]["error"] == pytest.approx(0.0, abs=1e-12)
    assert items["capacitance"]["error"] == pytest.approx(ours["A"]["capacitance"] / kit["A"]["capacitance"] - 1)
    say(f"kit {order} ({rise:g} and {fall:g} fF), ours {missed} +10 %: "
        f"{missed}_capacitance +10.00 %, {other}_capacitance +0.00 %, "
        f"capacitance {100.0 * items['capacitance']['error']:+.2f} %")


def test_largest_error_in_either_order(say):
    items = [{"pin": "A", "error": 0.12}, {"pin": "B", "error": -0.15}, {"pin": "C", "error": 0.05}]
    for order in (items, list(reversed(items))):
        assert kit_median.largest(order)["pin"] == "B"
    say("the largest error is picked by magnitude, -15 % over +12 %, in both orders")


def test_bound_edges(say):
    def items(error_pct):
        ours = {"A": {name: KIT["A"][name] * (1 + error_pct / 100) for name in kit_median.ATTRIBUTES}}
        return kit_median.compare("test_1", ours, {"A": KIT["A"]}, kit_median.OWN)

    over = kit_median.judge(items(10.001), 10.0)
    under = kit_median.judge(items(9.999), 10.0)
    assert not over["passed"] and over["median_pct"] == pytest.approx(10.001)
    assert under["passed"] and under["median_pct"] == pytest.approx(9.999)
    say("a median of 10.001 % fails a 10 % bound and 9.999 % passes")


def test_failed_median_raises(say):
    ours = {"A": {name: KIT["A"][name] * 1.25 for name in kit_median.ATTRIBUTES}}
    entry = kit_median.judge(kit_median.compare("test_1", ours, {"A": KIT["A"]}, kit_median.OWN), 10.0)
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
            for edge, values in (("rise", (1.5, 1.7)), ("fall", (1.3, 1.5)))
            for state, value in zip(("Q=0", "Q=1"), values)]
    figures = kit_median.pin_figures(rows)["D"]
    assert figures["rise_basis"] == figures["fall_basis"] == "all states"
    assert figures["rise_capacitance"] == pytest.approx(1.6)
    assert figures["fall_capacitance"] == pytest.approx(1.4)
    assert figures["capacitance"] == pytest.approx(1.5)
    say("a data pin with no arc on either edge takes the mean over all its states")


# Inputs that can't be used


def test_missing_kit_pin(say):
    with pytest.raises(CheckError, match="the kit Liberty has no input pin C"):
        kit_median.compare("test_1", OURS | {"C": OURS["A"]}, KIT, kit_median.OWN)
    with pytest.raises(CheckError, match="no figures of ours for kit input pins B"):
        kit_median.compare("test_1", {"A": OURS["A"]}, KIT, kit_median.OWN)
    summary = {
        "header": {"capacitive_load_unit": [1.0, "pf"]},
        "cells": {"test_1": {"pins": {"A": {"direction": "input", "capacitance": 0.002,
                                            "rise_capacitance": 0.0021}}}},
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
    assert pins["A"]["fall_capacitance"] == pytest.approx(1.9)
    say("kit figures in pF come out in fF, inputs only")


def test_written_library(tmp_path, say):
    path = tmp_path / "iris_pincap__tt.lib"
    path.write_text(WRITTEN)
    assert kit_median.written_cells(path) == ["test_1"]
    figures = kit_median.written_figures(path, "test_1")
    assert figures["A"]["capacitance"] == pytest.approx(2.1)
    assert figures["A"]["rise_capacitance"] == pytest.approx(2.2)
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
        with pytest.raises(CheckError, match=f"written Liberty {path} can't be parsed") as error:
            kit_median.written_cells(path)
        say(f"garbled library ({name}) fails with a clear error: {error.value}")


def test_model_without_plain(tmp_path, say):
    path = tmp_path / "test_1.json"
    path.write_text(json.dumps({"figures": {"full": {"A": {"rise": 2.1, "fall": 1.9}}}}))
    with pytest.raises(CheckError, match="has no plain-netlist figures"):
        kit_median.plain_figures(path)
    path.write_text(json.dumps({"figures": {"plain": {"A": {"rise": 2.0, "fall": 1.0}}}}))
    assert kit_median.plain_figures(path)["A"]["capacitance"] == pytest.approx(1.5)
    say("plain figures come from the model, capacitance the mean of rise and fall")


@pytest.mark.parametrize("order", EDGE_ORDERS)
def test_plain_figures_keep_edges_apart(order, tmp_path, say):
    rise, fall = EDGE_ORDERS[order]
    path = tmp_path / "test_1.json"
    path.write_text(json.dumps({"figures": {"plain": {"A": {"rise": rise, "fall": fall}}}}))
    figures = kit_median.plain_figures(path)["A"]
    assert figures == {"capacitance": pytest.approx(2.2), "rise_capacitance": rise, "fall_capacitance": fall}
    say(f"plain {order}: rise_capacitance {rise:g} fF and fall_capacitance {fall:g} fF, each from its own edge")


# The population of the written gate

# Made-up figures in fF for every pin of cells.toml: the kit 2.0 (rise 2.1, fall
# 1.9), the written library +10 %, the model files -20 %, and the own decks +30 %
# on the full netlists and -40 % on the plain ones. Each attribute is off the
# kit's own by the same share, so a figure read from the wrong edge shows in the
# items and the report.
KIT_FF = {"capacitance": 2.0, "rise_capacitance": 2.1, "fall_capacitance": 1.9}
LIBRARY_FF = {"capacitance": 2.2, "rise_capacitance": 2.31, "fall_capacitance": 2.09}
MODEL_FF = {"capacitance": 1.6, "rise_capacitance": 1.68, "fall_capacitance": 1.52}
OWN_FF = {
    "full": {"capacitance": 2.6, "rise_capacitance": 2.73, "fall_capacitance": 2.47},
    "plain": {"capacitance": 1.2, "rise_capacitance": 1.26, "fall_capacitance": 1.14},
}
PINS = sum(len(INPUTS[name]) for name in INTERFACE)

# Made-up figures in fF of the mapping pins, rise and fall unequal: the kit's,
# the written library's with its model files', and the own decks'. Ours are far
# above the kit's, so every mapping error is several hundred percent.
MAPPING_KIT_FF = {"capacitance": 0.25, "rise_capacitance": 0.3, "fall_capacitance": 0.2}
MAPPING_LIBRARY_FF = {"capacitance": 2.45, "rise_capacitance": 2.7, "fall_capacitance": 2.2}
MAPPING_OWN_FF = {"capacitance": 1.8, "rise_capacitance": 1.9, "fall_capacitance": 1.7}
# Errors of the library's and the own decks' against the kit, in percent.
MAPPING_LIBRARY_PCT = {"capacitance": 880.0, "rise_capacitance": 800.0, "fall_capacitance": 1000.0}
MAPPING_OWN_PCT = {"capacitance": 620.0, "rise_capacitance": 533.333333, "fall_capacitance": 750.0}


def kit_summary(drop=None):
    """Make a kit summary of every cell of cells.toml, in pF."""
    cells = {}
    for name, inputs in INPUTS.items():
        if name == drop:
            continue
        pins = {pin: {"direction": "input"} | {attribute: value / 1000 for attribute, value in KIT_FF.items()}
                for pin in inputs}
        pins["Y"] = {"direction": "output"}
        cells[name] = {"pins": pins}
    return {"header": {"capacitive_load_unit": [1.0, "pf"]}, "cells": cells}


def library_text(names, figures=None):
    """Make a merged library of the named cells, every input at LIBRARY_FF unless figures gives (cell, pin)."""
    cells = []
    for name in names:
        pins = ""
        for pin in INPUTS.get(name, ["A"]):
            found = (figures or {}).get((name, pin), LIBRARY_FF)
            value, rise, fall = (found[attribute] / 1000 for attribute in kit_median.ATTRIBUTES)
            pins += (f'    pin ("{pin}") {{\n      direction : input;\n      capacitance : {value};\n'
                     f"      rise_capacitance : {rise};\n      fall_capacitance : {fall};\n"
                     f"      rise_capacitance_range ({rise}, {rise});\n      fall_capacitance_range ({fall}, {fall});\n"
                     "    }\n")
        cells.append(f'  cell ("sky130_fd_sc_hd__{name}") {{\n{pins}  }}\n')
    return 'library ("iris_pincap__tt") {\n  capacitive_load_unit (1, "pf");\n' + "".join(cells) + "}\n"


def make_build(tmp_path, names, models=None, text=None, figures=None):
    """Write a merged library at tt and the model files of its cells.

    figures gives some (cell, pin) their own figures, in the library and as the model's plain rise and fall.
    """
    build = tmp_path / "build"
    path = kit_median.library_path(build, "tt")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(names, figures) if text is None else text)
    for name in names if models is None else models:
        model = kit_median.model_path(build, "tt", name)
        model.parent.mkdir(parents=True, exist_ok=True)
        plain = {}
        for pin in INPUTS[name]:
            found = (figures or {}).get((name, pin), MODEL_FF)
            plain[pin] = {"rise": found["rise_capacitance"], "fall": found["fall_capacitance"]}
        model.write_text(json.dumps({"figures": {"plain": plain}}))
    return build


class FakeDecks:
    """Stand in for the own decks' rendering, runs and evaluation, and record what they were asked."""

    def __init__(self):
        self.summary = kit_summary()
        self.rendered = []
        self.runs = 0
        self.error = None
        self.failing = set()
        self.dropped = set()
        self.figures = {}

    def own_decks(self, kit, corner, summary, cells, build="build"):
        jobs = []
        for cell in cells:
            for variant in kit_median.VARIANTS:
                self.rendered.append(cell.name)
                deck = SimpleNamespace(label=f"kit-median/{cell.name}/{corner.name}/{variant}", cell=cell,
                                       variant=variant)
                jobs.append((cell, variant, deck, []))
        return jobs

    def run_decks(self, decks, kit, jobs=None, build="build", log=None, stats=None):
        self.runs += 1
        if self.error:
            raise DeckError(self.error)
        # Count the first two decks as taken from the cache.
        if stats is not None:
            stats.update(decks=len(decks), ran=len(decks) - min(2, len(decks)), cached=min(2, len(decks)),
                         seconds=12.0)
        return [[row(pin, "-", edge, True, self.value(deck, pin, edge)) for pin in deck.cell.inputs
                 for edge in ("rise", "fall") if (deck.cell.name, pin) not in self.dropped] for deck in decks]

    def value(self, deck, pin, edge):
        """Return a pin's figure, OWN_FF unless figures gives the cell and pin their own."""
        found = self.figures.get((deck.cell.name, pin))
        return (OWN_FF[deck.variant] if found is None else found)[f"{edge}_capacitance"]

    def own_rows(self, cell, corner, deck, points, readings):
        failures = [{"cell": cell.name, "pin": pin, "state": "A=0", "reason": "input current has not settled",
                     "error": f"{deck.label}: input current has not settled"}
                    for name, pin, variant in sorted(self.failing) if name == cell.name and variant == deck.variant]
        return readings, failures


@pytest.fixture
def fake(monkeypatch):
    """Run the gates on made-up kit figures and own decks, from the work tree."""
    monkeypatch.chdir(ROOT)
    decks = FakeDecks()
    monkeypatch.setattr(kit_median.kits, "kit_library", lambda kit, corner, cells, build="build": decks.summary)
    monkeypatch.setattr(kit_median, "load_cells",
                        lambda summary: {name: SimpleNamespace(name=name, inputs=inputs)
                                         for name, inputs in INPUTS.items()})
    monkeypatch.setattr(kit_median, "own_decks", decks.own_decks)
    monkeypatch.setattr(kit_median.runner, "run_decks", decks.run_decks)
    monkeypatch.setattr(kit_median, "own_rows", decks.own_rows)
    return decks


def quiet(text):
    pass


def written(build):
    return kit_median.run_written(None, ["tt"], build=build, log=quiet, command="pincap check kit-median")["tt"]


def ours(result, variant, cell_name, group="variants"):
    """Return the set of attributes, our figures to 1e-6 fF and sources of one cell's items."""
    return {(item["attribute"], round(item["ours_ff"], 6), item["source"]) for item in result[group][variant]["items"]
            if item["cell"] == cell_name}


def expected(figures, source):
    """Return the set ours() gives for a cell whose every pin has these figures."""
    return {(attribute, value, source) for attribute, value in figures.items()}


def unequal_mapping(fake):
    """Give the kit and the own decks the mapping figures; return the library's, for make_build."""
    for name in MAPPING:
        for pin in INPUTS[name]:
            kit = fake.summary["cells"][name]["pins"][pin]
            kit.update({attribute: value / 1000 for attribute, value in MAPPING_KIT_FF.items()})
            fake.figures[(name, pin)] = MAPPING_OWN_FF
    return {(name, pin): MAPPING_LIBRARY_FF for name in MAPPING for pin in INPUTS[name]}


def both_gates(build):
    return {"written": written(build),
            "own": kit_median.run_own(None, ["tt"], build=build, log=quiet, command="pincap own")["tt"]}


def errors(result, variant, cell_name):
    """Return the error in percent and source of each attribute of one mapping cell's items."""
    return {(item["pin"], item["attribute"]): (100.0 * item["error"], item["source"])
            for item in result["mapping"][variant]["items"] if item["cell"] == cell_name}


def test_population_size(fake, tmp_path, say):
    held_cases = [["clkbuf_8"], ["clkbuf_8", "mux2i_1"], ["fa_1", "sdfxtp_1"], list(INPUTS)]
    for number, held in enumerate(held_cases):
        result = written(make_build(tmp_path / str(number), held))
        assert result["population"] == PINS == 17
        for variant in kit_median.VARIANTS:
            assert result["variants"][variant]["pins"] == 17
            assert len(result["variants"][variant]["items"]) == 51
        say(f"written gate with {len(held)} cells in the library: 17 pins, 51 figures on each netlist")
    own = kit_median.run_own(None, ["tt"], build=tmp_path / "own", log=quiet, command="pincap")["tt"]
    assert [own["variants"][variant]["pins"] for variant in kit_median.VARIANTS] == [17, 17]
    say("own-decks gate: the same 17 pins")


def test_library_cells_from_library(fake, tmp_path, say):
    result = written(make_build(tmp_path, ["clkbuf_8", "mux2i_1"]))
    assert ours(result, "full", "clkbuf_8") == expected(LIBRARY_FF, "written")
    assert ours(result, "plain", "mux2i_1") == expected(MODEL_FF, "written")
    assert ours(result, "full", "ebufn_2") == expected(OWN_FF["full"], "own decks")
    assert ours(result, "plain", "sdfxtp_1") == expected(OWN_FF["plain"], "own decks")
    assert sorted(set(fake.rendered)) == ["a2bb2o_4", "ebufn_2", "fa_1", "inv_1", "nand2_1", "sdfxtp_1"]
    assert result["sources"] == {"clkbuf_8": "written", "mux2i_1": "written", "ebufn_2": "own decks",
                                 "a2bb2o_4": "own decks", "fa_1": "own decks", "sdfxtp_1": "own decks"}
    # 4 pins at +10 % and 13 at +30 %; 4 pins at -20 % and 13 at -40 %.
    assert result["variants"]["full"]["median_pct"] == pytest.approx(30.0)
    assert result["variants"]["plain"]["median_pct"] == pytest.approx(40.0)
    say("clkbuf_8 and mux2i_1 come from the library and model files, only the other four cells' decks run, "
        "with the mapping cells'")


def test_lacking_cells_from_own_decks(fake, tmp_path, say):
    result = written(make_build(tmp_path, ["ebufn_2", "a2bb2o_4", "fa_1", "sdfxtp_1"]))
    assert ours(result, "full", "clkbuf_8") == expected(OWN_FF["full"], "own decks")
    assert ours(result, "plain", "mux2i_1") == expected(OWN_FF["plain"], "own decks")
    assert ours(result, "full", "fa_1") == expected(LIBRARY_FF, "written")
    assert ours(result, "plain", "ebufn_2") == expected(MODEL_FF, "written")
    assert sorted(set(fake.rendered)) == ["clkbuf_8", "inv_1", "mux2i_1", "nand2_1"]
    # 4 pins at +30 % and 13 at +10 %.
    assert result["variants"]["full"]["median_pct"] == pytest.approx(10.0)
    say("the other way round: clkbuf_8 and mux2i_1 come from the own decks, the four others from the library")


def test_every_cell_written(fake, tmp_path, say):
    result = written(make_build(tmp_path, list(INPUTS)))
    assert fake.runs == 0 and fake.rendered == []
    assert set(result["sources"].values()) == {"written"}
    assert result["variants"]["full"]["median_pct"] == pytest.approx(10.0)
    assert result["variants"]["plain"]["median_pct"] == pytest.approx(20.0)
    say("a library of every cell runs no deck, medians 10 % full and 20 % plain")


def test_cell_medians_by_hand(fake, tmp_path, say):
    items = [{"cell": "a", "pin": "A", "error": error} for error in (0.10, -0.30, 0.20)]
    items += [{"cell": "b", "pin": pin, "error": error} for pin, error in (("A", 0.05), ("B", -0.01), ("B", 0.03),
                                                                           ("C", -0.50))]
    sources = {"a": "written", "b": "own decks", "c": "own decks"}
    for order in (items, list(reversed(items))):
        found = {entry["cell"]: entry for entry in kit_median.cell_medians(order, sources)}
        # a: 10 20 30, median 20 %. b: 1 3 5 50, median 4 %. c: no figures.
        assert found["a"]["median_pct"] == pytest.approx(20.0) and found["a"]["pins"] == 1
        assert found["b"]["median_pct"] == pytest.approx(4.0) and found["b"]["pins"] == 3
        assert found["c"]["median_pct"] is None and found["c"]["pins"] == 0
        assert [entry["source"] for entry in found.values()] == ["written", "own decks", "own decks"]
    say("per-cell medians 20 % and 4 % as by hand, in both orders, a cell without figures has none")
    result = written(make_build(tmp_path, ["clkbuf_8", "mux2i_1"]))
    cells = {entry["cell"]: entry for entry in result["variants"]["full"]["cells"]}
    assert list(cells) == INTERFACE
    assert cells["mux2i_1"]["median_pct"] == pytest.approx(10.0) and cells["mux2i_1"]["pins"] == 3
    assert cells["sdfxtp_1"]["median_pct"] == pytest.approx(30.0) and cells["sdfxtp_1"]["pins"] == 4
    say("the written gate reports each cell of cells.toml with its median and source")


# Inputs that fail the written gate


def test_missing_model_fails(fake, tmp_path, say):
    build = make_build(tmp_path, ["clkbuf_8", "mux2i_1"], models=["clkbuf_8"])
    with pytest.raises(CheckError, match=r"model .*mux2i_1\.json is missing"):
        written(build)
    assert fake.runs == 0
    say("a missing model file fails the written gate, naming it, before any deck runs")


def test_cell_outside_cells_toml_fails(fake, tmp_path, say):
    with pytest.raises(CheckError, match="holds and2_1, which cells.toml does not name"):
        written(make_build(tmp_path / "unknown", ["clkbuf_8", "and2_1"], models=["clkbuf_8"]))
    with pytest.raises(CheckError, match="holds clkbuf_8 more than once"):
        written(make_build(tmp_path / "twice", ["clkbuf_8", "clkbuf_8"]))
    assert fake.runs == 0
    say("a library holding and2_1, which cells.toml does not list, or clkbuf_8 twice, fails the written gate")


def test_kit_summary_without_cell_fails(fake, tmp_path, say):
    fake.summary = kit_summary(drop="fa_1")
    with pytest.raises(CheckError, match="the kit summary has no cell fa_1"):
        written(make_build(tmp_path, ["clkbuf_8"]))
    say("a cell of cells.toml missing from the kit summary fails, naming it")


def test_garbled_library_fails_gate(fake, tmp_path, say):
    text = library_text(["clkbuf_8"]).replace("direction : input;", "direction : input; ]]", 1)
    with pytest.raises(CheckError, match="written Liberty .* can't be parsed"):
        written(make_build(tmp_path, ["clkbuf_8"], text=text))
    say("a garbled merged library fails the written gate")


def test_failed_deck_fails_gate(fake, tmp_path, say):
    fake.error = "kit-median/ebufn_2/tt/full: ngspice exit 1"
    with pytest.raises(CheckError, match="kit median, written.*kit-median/ebufn_2/tt/full: ngspice exit 1"):
        written(make_build(tmp_path, ["clkbuf_8"]))
    say("a deck that fails fails the written gate, naming the deck")


def test_failed_point_fails_gate(fake, tmp_path, say):
    fake.failing = {("ebufn_2", "TE_B", "full")}
    result = written(make_build(tmp_path, ["clkbuf_8", "mux2i_1"]))
    assert not result["passed"]
    assert [(failure["cell"], failure["pin"], failure["variant"]) for failure in result["failures"]] == \
        [("ebufn_2", "TE_B", "full")]
    assert result["variants"]["full"]["pins"] == 16 and result["variants"]["plain"]["pins"] == 17
    text = kit_median.report_text("tt", {"written": result})
    assert "| Written library | full | 16 of 17 | 30.00 | 10 | FAIL, 1 points failed |" in text
    assert "| ebufn_2 | TE_B | full | A=0 | input current has not settled |" in text
    with pytest.raises(CheckError, match="written tt: 1 points failed"):
        kit_median.fail_on([{"tt": result}])
    say("a failed point of the own decks fails the written gate and is listed")


# Mapping cells, apart from the population


def test_population_leaves_out_mapping_cells(fake, tmp_path, say):
    assert MAPPING == ["inv_1", "nand2_1"]
    names, mapping, summary, figures = kit_median.population(None, SimpleNamespace(name="tt"))
    assert names == INTERFACE and mapping == MAPPING
    assert sum(len(figures[name]) for name in names) == 17
    say("population() gives the six interface cells, 17 pins, and inv_1 and nand2_1 apart")

    # Hold every cell in the library, mapping cells included
    result = written(make_build(tmp_path, list(INPUTS), figures=unequal_mapping(fake)))
    assert list(result["sources"]) == INTERFACE and result["population"] == 17
    for variant in kit_median.VARIANTS:
        entry, apart = result["variants"][variant], result["mapping"][variant]
        assert entry["pins"] == 17 and len(entry["items"]) == 51
        assert not {item["cell"] for item in entry["items"]} & set(MAPPING)
        assert apart["pins"] == 3 and len(apart["items"]) == 9 and apart["gated"] is False
    say("with inv_1 and nand2_1 in cells.toml and the library, the median stays over 17 pins, "
        "the 3 mapping pins reported apart")


def test_huge_mapping_error_moves_no_verdict(fake, tmp_path, say):
    before = both_gates(make_build(tmp_path / "before", list(INPUTS)))
    build = make_build(tmp_path / "after", list(INPUTS), figures=unequal_mapping(fake))
    after = both_gates(build)

    # Compare each gate's median, bound and verdict
    for gate in kit_median.GATES:
        assert after[gate]["passed"] == before[gate]["passed"]
        for variant in kit_median.VARIANTS:
            for key in ("median_pct", "bound_pct", "passed", "pins"):
                assert after[gate]["variants"][variant][key] == before[gate]["variants"][variant][key]
    assert after["written"]["passed"] and not after["own"]["passed"]
    say("mapping errors of several hundred percent leave both gates' medians and verdicts as they were")

    # Find the errors in the stored verdicts and the report
    expected = {"written": ("written", MAPPING_LIBRARY_PCT), "own": ("own decks", MAPPING_OWN_PCT)}
    for gate, (source, pct) in expected.items():
        stored = kit_median.read_verdict(kit_median.verdict_path(build, "tt", gate))
        for variant in kit_median.VARIANTS:
            found = errors(stored, variant, "inv_1")
            assert found == {("A", attribute): (pytest.approx(value), source) for attribute, value in pct.items()}
            assert stored["mapping"][variant]["gated"] is False
        say(f"{gate} gate: {gate}.json holds inv_1 A at {pct['rise_capacitance']:+.1f} % rise and "
            f"{pct['fall_capacitance']:+.1f} % fall under mapping, not gated")
    text = kit_median.report_text("tt", after)
    assert "| inv_1 | A | rise_capacitance | written | 2.7000 | 0.3000 | +800.00 |" in text
    assert "| inv_1 | A | fall_capacitance | own decks | 1.7000 | 0.2000 | +750.00 |" in text
    population_part = text[:text.index("## Mapping cells")]
    assert "| inv_1 |" not in population_part and "| nand2_1 |" not in population_part
    say("the report tables the mapping errors in their own section and nowhere in the population's")


def test_mapping_cell_sources(fake, tmp_path, say):
    library = unequal_mapping(fake)
    for held, lacking in (("inv_1", "nand2_1"), ("nand2_1", "inv_1")):
        fake.rendered = []
        lines = []
        build = make_build(tmp_path / held, INTERFACE + [held], figures=library)
        result = kit_median.run_written(None, ["tt"], build=build, log=lines.append, command="pincap")["tt"]
        assert kit_median.mapping_sources_of(result) == {held: "written", lacking: "own decks"}
        for variant in kit_median.VARIANTS:
            assert ours(result, variant, held, "mapping") == expected(MAPPING_LIBRARY_FF, "written")
            assert ours(result, variant, lacking, "mapping") == expected(MAPPING_OWN_FF, "own decks")
        assert sorted(set(fake.rendered)) == [lacking]
        assert any(line.endswith("6 interface cells from " + str(kit_median.library_path(build, "tt"))
                                 + " and 0 from the own decks, 1 mapping cells from the library and 1 from "
                                 "the own decks") for line in lines)
        say(f"{held} comes from the library and its model file, {lacking}, which the library lacks, "
            "from the own decks, and the log counts them")


def test_mapping_failed_point_fails_gate(fake, tmp_path, say):
    fake.failing = {("nand2_1", "B", "plain")}
    build = make_build(tmp_path, INTERFACE + ["inv_1"], figures=unequal_mapping(fake))
    results = both_gates(build)
    for gate, result in results.items():
        assert not result["passed"]
        assert [(failure["cell"], failure["pin"], failure["variant"]) for failure in result["failures"]] == \
            [("nand2_1", "B", "plain")]
        assert [result["variants"][variant]["pins"] for variant in kit_median.VARIANTS] == [17, 17]
        assert [result["mapping"][variant]["pins"] for variant in kit_median.VARIANTS] == [3, 2]
        with pytest.raises(CheckError, match=f"{gate} tt: 1 points failed"):
            kit_median.fail_on([{"tt": result}])
        say(f"{gate} gate: a failed point of nand2_1 B fails the gate, the population's 17 pins untouched")
    text = kit_median.report_text("tt", results)
    assert "| Written library | plain | 17 of 17 | 20.00 | 25 | FAIL, 1 points failed |" in text
    assert "| nand2_1 | B | plain | A=0 | input current has not settled |" in text
    say("the report lists the failed point and fails the written gate's plain row")


def test_mapping_pin_without_figures_fails(fake, tmp_path, monkeypatch, say):
    # Drop a pin's rows from its decks
    library = unequal_mapping(fake)
    for name, pin in (("ebufn_2", "TE_B"), ("nand2_1", "B")):
        fake.dropped = {(name, pin)}
        with pytest.raises(CheckError, match=f"{name}: no figures of ours for kit input pins {pin}"):
            written(make_build(tmp_path / f"rows-{name}", ["clkbuf_8"], figures=library))
        say(f"{name} {pin} without rows and without a failed point fails the written gate")
    fake.dropped = set()

    # Drop a cell's items after the comparison
    own_items = kit_median.own_items
    for name in ("ebufn_2", "nand2_1"):
        def without(corner_name, cell_name, found, kit, name=name):
            items, failures = own_items(corner_name, cell_name, found, kit)
            return ({variant: [] for variant in items} if cell_name == name else items), failures

        monkeypatch.setattr(kit_median, "own_items", without)
        pins = ", ".join(f"{name} {pin}" for pin in INPUTS[name])
        with pytest.raises(CheckError, match=f"kit median, own, tt full: no figures and no failed point for {pins}"):
            kit_median.run_own(None, ["tt"], build=tmp_path / f"items-{name}", log=quiet, command="pincap own")
        say(f"{name} with neither figures nor failed points fails the own-decks gate: {pins}")


# Reports


def test_report(fake, tmp_path, say):
    build = make_build(tmp_path, ["clkbuf_8", "mux2i_1"])
    results = {"written": written(build),
               "own": kit_median.run_own(None, ["tt"], build=build, log=quiet, command="pincap own")["tt"]}
    text = kit_median.report_text("tt", results)
    assert "| Written library | full | 17 of 17 | 30.00 | 10 | FAIL |" in text
    assert "| Own decks | plain | 17 of 17 | 40.00 | 25 | FAIL |" in text
    assert ("The written-library gate took clkbuf_8 and mux2i_1 from the written library and ebufn_2, "
            "a2bb2o_4, fa_1 and sdfxtp_1 from its own decks.") in text
    assert "| clkbuf_8 | A | capacitance | written | 2.2000 | 2.0000 | +10.00 |" in text
    assert "| clkbuf_8 | A | rise_capacitance | written | 2.3100 | 2.1000 | +10.00 |" in text
    assert "| ebufn_2 | TE_B | fall_capacitance | own decks | 2.4700 | 1.9000 | +30.00 |" in text
    assert "| mux2i_1 | written | 3 | 20.00 |" in text
    assert "| fa_1 | own decks | 3 | 40.00 |" in text
    assert "pincap check kit-median" in text and "pincap own" in text
    say("the report marks each figure's source, says which cells came from where, and tables each cell")

    # Give the deck counts beside each gate's time
    assert results["written"]["decks"] == {"decks": 12, "ran": 10, "cached": 2, "seconds": 12.0}
    assert text.count("Its 12 decks took 12 s, 10 run in ngspice and 2 taken from the cache.") == 1
    assert text.count("Its 16 decks took 12 s, 14 run in ngspice and 2 taken from the cache.") == 1
    say("each gate's time comes with its deck counts: 12 decks, 10 run, 2 cached and 16 decks, 14 run, 2 cached")

    # Draw both panels, or the own decks alone
    both = kit_median.plot("tt", results, tmp_path / "both.png")
    alone = kit_median.plot("tt", {"own": results["own"]}, tmp_path / "alone.png")
    assert both.stat().st_size > alone.stat().st_size > 0
    say("the histogram draws a panel a gate, or the own decks alone")

    # Write the reports from the stored verdicts
    reports = tmp_path / "reports"
    paths = kit_median.write_reports(["tt"], build=build, reports=reports, log=quiet)
    assert sorted(path.name for path in paths) == ["kit-error-tt.png", "kit-median-tt.md"]
    say("write_reports writes the table and histogram into the folder it is given")


def test_report_without_written_gate(fake, tmp_path, say):
    own = kit_median.run_own(None, ["tt"], build=tmp_path, log=quiet, command="pincap own")["tt"]
    text = kit_median.report_text("tt", {"own": own})
    assert "| Written library | - | - | - | - | not run |" in text
    assert "The written-library gate has not run" in text
    assert "from the written library" not in text
    say("a corner without the written gate says so")


def test_each_gate_reads_its_own_verdict(fake, tmp_path, say):
    # Build a library of every cell, so that the written gate reads +10 % and -20 % and the own decks +30 % and -40 %.
    build = make_build(tmp_path, list(INPUTS))
    written(build)
    kit_median.run_own(None, ["tt"], build=build, log=quiet, command="pincap own")
    expected = {"written": {"full": 10.0, "plain": 20.0}, "own": {"full": 30.0, "plain": 40.0}}

    # Find each gate's verdict under its own name, and no other file
    paths = {gate: kit_median.verdict_path(build, "tt", gate) for gate in kit_median.GATES}
    assert len(set(paths.values())) == 2
    assert sorted(path.name for path in paths["written"].parent.iterdir()) == ["own.json", "written.json"]
    for gate, path in paths.items():
        stored = kit_median.read_verdict(path)
        assert stored["gate"] == gate and stored["corner"] == "tt"
        for variant, median in expected[gate].items():
            assert stored["variants"][variant]["median_pct"] == pytest.approx(median)
        say(f"{gate} gate: {path.relative_to(build)} holds medians {expected[gate]['full']:g} % full and "
            f"{expected[gate]['plain']:g} % plain")

    # Report each gate from its own file
    reports = tmp_path / "reports"
    kit_median.write_reports(["tt"], build=build, reports=reports, log=quiet)
    text = (reports / "kit-median-tt.md").read_text()
    for line in ("| Written library | full | 17 of 17 | 10.00 | 10 | pass |",
                 "| Written library | plain | 17 of 17 | 20.00 | 25 | pass |",
                 "| Own decks | full | 17 of 17 | 30.00 | 10 | FAIL |",
                 "| Own decks | plain | 17 of 17 | 40.00 | 25 | FAIL |"):
        assert line in text, line
    say("the report tables the written gate at 10 % and 20 %, the own decks at 30 % and 40 %, each from its file")


def test_report_mapping_section(fake, tmp_path, say):
    build = make_build(tmp_path, INTERFACE + ["inv_1"], figures=unequal_mapping(fake))
    both_gates(build)
    kit_median.write_reports(["tt"], build=build, reports=tmp_path / "reports", log=quiet)
    text = (tmp_path / "reports" / "kit-median-tt.md").read_text()

    # Find the section after both gates' own
    assert text.index("## Mapping cells, not in the population") > text.index("## Own decks")
    assert ("Their pins are reported only and stay out of the specification's median and its verdict."
            in " ".join(text.split()))
    assert "The written-library gate took inv_1 from the written library and nand2_1 from its own decks." in text
    say("the report ends with the mapping section, which says its pins are reported only")

    # Find a table a gate and variant
    for gate, median in (("written library", "750.00"), ("own decks", "620.00")):
        for variant in kit_median.VARIANTS:
            heading = f"### Mapping cells, {gate}, {variant} netlists"
            part = text[text.index(heading):]
            assert part.split("\n")[2] == f"Median of abs(error) {median} % over 3 pins, not gated."
            assert part.split("\n")[4] == "| Cell | Pin | Attribute | Source | Ours fF | Kit fF | Error % |"
    assert "| inv_1 | A | capacitance | written | 2.4500 | 0.2500 | +880.00 |" in text
    assert "| nand2_1 | B | rise_capacitance | own decks | 1.9000 | 0.3000 | +533.33 |" in text
    say("each gate and netlist has its mapping table, medians 750 % written and 620 % own, not gated")


def test_stale_verdict_fails(tmp_path, say):
    path = kit_median.verdict_path(tmp_path, "tt", "written")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"gate": "written", "corner": "tt", "variants": {}, "failures": []}))
    with pytest.raises(CheckError, match="lacks population, sources"):
        kit_median.write_reports(["tt"], build=tmp_path, reports=tmp_path / "reports", log=quiet)
    say("a stored verdict of an earlier version of the check fails instead of being reported")


def test_reports_option(say):
    from iris_pincap.cli import build_parser

    parser = build_parser()
    assert parser.parse_args(["check", "kit-median", "tt"]).reports == "reports"
    assert parser.parse_args(["check", "kit-median", "--reports", "scratch", "tt"]).reports == "scratch"
    say("check kit-median writes to reports/ unless --reports names another folder")
