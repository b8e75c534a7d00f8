"""Cell function, state and arc tests."""

import itertools
import json
import re

import pytest

from iris_pincap.cells import INTERFACE, MAPPING, Function, cell_names, load_cells
from iris_pincap.kit import KitError

pytestmark = pytest.mark.usefixtures("at_root")


def truth(function, names):
    """Tabulate a function over every vector of its inputs."""
    return {vector: function(dict(zip(names, vector))) for vector in itertools.product((0, 1), repeat=len(names))}


def levels(state):
    return state.as_dict()


# Function reader on the kit's forms


def test_mux_function(say):
    function = Function("(!A0&!S) | (!A1&S)")
    assert function.names() == ["A0", "A1", "S"]
    for (a0, a1, s), value in truth(function, ["A0", "A1", "S"]).items():
        assert value == 1 - (a1 if s else a0), f"A0={a0} A1={a1} S={s}"
    say("mux2i function: inverts A0 with S=0 and A1 with S=1")


def test_full_adder_sum(say):
    function = Function("(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)")
    for (a, b, cin), value in truth(function, ["A", "B", "CIN"]).items():
        assert value == (a + b + cin) % 2, f"A={a} B={b} CIN={cin}"
    say("fa sum function: odd parity of A, B and CIN")


def test_scan_flop_next_state(say):
    function = Function("(D&!SCE) | (SCD&SCE)")
    for (d, scd, sce), value in truth(function, ["D", "SCD", "SCE"]).items():
        assert value == (scd if sce else d), f"D={d} SCD={scd} SCE={sce}"
    say("sdfxtp next state: D with SCE=0, SCD with SCE=1")


def test_postfix_not_and_implicit_and(say):
    names = ["A", "B", "C"]
    assert truth(Function("A'"), ["A"]) == {(0,): 1, (1,): 0}
    assert truth(Function("(A&B)'"), names[:2]) == truth(Function("!(A&B)"), names[:2])
    assert truth(Function("A B"), names[:2]) == truth(Function("A&B"), names[:2])
    assert truth(Function("A B' + C"), names) == truth(Function("(A&!B) | C"), names)
    assert truth(Function("A*B+C"), names) == truth(Function("(A&B)|C"), names)
    assert truth(Function("!A'"), ["A"]) == {(0,): 0, (1,): 1}
    say("postfix ', implicit AND, * and + read as !, &, & and |")


def test_xor(say):
    assert truth(Function("A^B"), ["A", "B"]) == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert truth(Function("A^B^C"), ["A", "B", "C"]) == truth(
        Function("(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)"), ["A", "B", "C"]
    )
    say("^ is exclusive OR, also over three inputs")


def test_xor_binds_tighter_than_and(say):
    # Liberty ranks XOR above AND above OR, as OpenSTA's function grammar does.
    names = ["A", "B", "C"]
    assert truth(Function("A&B^C"), names) == truth(Function("A&(B^C)"), names)
    assert truth(Function("A^B&C"), names) == truth(Function("(A^B)&C"), names)
    assert truth(Function("A B^C"), names) == truth(Function("A&(B^C)"), names)
    say("A&B^C reads as A&(B^C), with XOR above AND")


def test_constants(say):
    assert Function("1")({}) == 1
    assert Function("0")({}) == 0
    assert Function("!0")({}) == 1
    assert truth(Function("A&1"), ["A"]) == {(0,): 0, (1,): 1}
    assert truth(Function("A|1"), ["A"]) == {(0,): 1, (1,): 1}
    assert truth(Function("A&0"), ["A"]) == {(0,): 0, (1,): 0}
    assert Function("A|1").names() == ["A"]
    say("constants 0 and 1 alone and with a pin")


@pytest.mark.parametrize("text", ["(A&", "A$B", "A&&B", "(A|B", "A)", ""])
def test_garbled_function_fails(text, say):
    with pytest.raises(KitError) as error:
        Function(text)
    say(f"function '{text}' fails: {error.value}")


def test_function_without_a_level_fails(say):
    with pytest.raises(KitError, match="B"):
        Function("A&B")({"A": 1})
    say("a function reading a pin with no level fails naming the pin")


# States and arcs on a hand-made summary

HAND_CELLS = """
[settle]
tt = 1.0

[[cell]]
name = "mux2i_1"
inputs = ["A0", "A1", "S"]
outputs = ["Y"]
settle_ns = 3.0
settle_kohm = 12.0

[[cell]]
name = "ebufn_2"
inputs = ["A", "TE_B"]
outputs = ["Z"]
settle_ns = 1.0
settle_kohm = 6.0
"""


def pin(direction, **more):
    return {"direction": direction, **more}


HAND_SUMMARY = {
    "cells": {
        "mux2i_1": {
            "pins": {
                "A0": pin("input"),
                "A1": pin("input"),
                "S": pin("input"),
                "Y": pin("output", function="(!A0&!S) | (!A1&S)"),
            },
            "ff": None,
        },
        "ebufn_2": {
            "pins": {
                "A": pin("input"),
                "TE_B": pin("input"),
                "Z": pin("output", function="(A)", three_state="(TE_B)"),
            },
            "ff": None,
        },
    }
}


@pytest.fixture(scope="module")
def hand_cells(tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / "cells.toml"
    path.write_text(HAND_CELLS)
    return load_cells(HAND_SUMMARY, path)


def check_mux(cell, say, source):
    for name in cell.inputs:
        assert len(cell.states(name)) == 4, f"{name} has {len(cell.states(name))} states"
    for edge in ("rise", "fall"):
        arcs = [levels(state) for state in cell.states("A0") if cell.is_arc(state, "A0", edge)]
        assert arcs == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}], f"A0 {edge} arcs {arcs}"
        arcs = [levels(state) for state in cell.states("S") if cell.is_arc(state, "S", edge)]
        assert arcs == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}], f"S {edge} arcs {arcs}"
    say(f"mux2i_1 from the {source}: 4 states a pin, A0 arcs at S=0, S arcs where A0 != A1")


def check_ebufn(cell, say, source):
    for state in cell.states("TE_B"):
        assert cell.events(state, "TE_B", "rise") == {"Z": "disable"}, state.label
        assert cell.events(state, "TE_B", "fall") == {"Z": "enable"}, state.label
    assert len(cell.states("TE_B")) == 2
    for edge in ("rise", "fall"):
        arcs = [levels(state) for state in cell.states("A") if cell.is_arc(state, "A", edge)]
        assert arcs == [{"TE_B": 0}], f"A {edge} arcs {arcs}"
    say(f"ebufn_2 from the {source}: TE_B rise disables and fall enables, A is an arc only at TE_B=0")


def test_hand_mux(hand_cells, say):
    check_mux(hand_cells["mux2i_1"], say, "hand summary")


def test_hand_ebufn(hand_cells, say):
    check_ebufn(hand_cells["ebufn_2"], say, "hand summary")


def test_hand_summary_missing_cell_fails(tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(HAND_CELLS)
    summary = {"cells": {"mux2i_1": HAND_SUMMARY["cells"]["mux2i_1"]}}
    with pytest.raises(KitError, match="ebufn_2"):
        load_cells(summary, path)
    say("a cells.toml cell missing from the summary fails naming it")


@pytest.mark.parametrize("attribute, text", [("function", "(A"), ("function", "A)"), ("three_state", "(TE_B")])
def test_unbalanced_kit_function_names_cell_and_pin(attribute, text, tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(HAND_CELLS)
    summary = json.loads(json.dumps(HAND_SUMMARY)) | {"file": "kit.lib"}
    summary["cells"]["ebufn_2"]["pins"]["Z"][attribute] = text
    with pytest.raises(KitError) as error:
        load_cells(summary, path)
    assert str(error.value) == f"kit.lib: cell ebufn_2 pin Z {attribute}: can't read function '{text}': unbalanced parenthesis"
    say(f"ebufn_2 Z {attribute} '{text}' fails: {error.value}")


@pytest.mark.parametrize("text", ["", "# comments only\n\n# and a blank line\n", "[settle]\ntt = 1.0\n"])
def test_cells_toml_without_cells(text, tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    for reader in (cell_names, lambda path: load_cells(HAND_SUMMARY, path)):
        with pytest.raises(KitError, match=f"^{path} lists no cell$"):
            reader(path)
    say(f"cells.toml of {len(text.splitlines())} lines and no [[cell]] fails: {path.name} lists no cell")


def test_cells_toml_syntax_error(tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(HAND_CELLS.replace('settle_ns = 1.0', 'settle_ns = 1.0.0'))
    line = HAND_CELLS[: HAND_CELLS.index("settle_ns = 1.0")].count("\n") + 1
    for reader in (cell_names, lambda path: load_cells(HAND_SUMMARY, path)):
        with pytest.raises(KitError, match=f"^{path} is not valid TOML: .*at line {line}, column") as error:
            reader(path)
    say(f"a syntax error fails naming the file and line: {error.value}")


def test_roles_of_cells(tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(HAND_CELLS.replace('name = "ebufn_2"', 'name = "ebufn_2"\nrole = "mapping"'))
    assert cell_names(path) == ["mux2i_1", "ebufn_2"]
    assert cell_names(path, role=INTERFACE) == ["mux2i_1"]
    assert cell_names(path, role=MAPPING) == ["ebufn_2"]
    roles = {name: cell.role for name, cell in load_cells(HAND_SUMMARY, path).items()}
    assert roles == {"mux2i_1": INTERFACE, "ebufn_2": MAPPING}
    say(f"a cell without a role is an interface cell, role = \"mapping\" marks a mapping cell: {roles}")


def test_unknown_role_fails(tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(HAND_CELLS.replace('name = "ebufn_2"', 'name = "ebufn_2"\nrole = "maping"'))
    for reader in (cell_names, lambda path: load_cells(HAND_SUMMARY, path)):
        with pytest.raises(KitError, match=f"^{path}: cell ebufn_2 has role 'maping'; known: interface, mapping$"):
            reader(path)
    with pytest.raises(KitError, match="^unknown cell role 'nokind'; known: interface, mapping$"):
        cell_names(path, role="nokind")
    say("a misspelt role fails naming the cell and the known roles")


def test_project_cells_by_role(at_root, say):
    interface = cell_names(role=INTERFACE)
    assert interface == ["clkbuf_8", "mux2i_1", "ebufn_2", "a2bb2o_4", "fa_1", "sdfxtp_1"]
    assert cell_names(role=MAPPING) == ["inv_1", "nand2_1"]
    say(f"cells.toml: interface cells {', '.join(interface)}; mapping cells inv_1 and nand2_1")


def test_cells_toml_entry_without_key(tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(HAND_CELLS.replace('settle_kohm = 6.0', ''))
    with pytest.raises(KitError, match=f"^{path}: cell ebufn_2 lacks settle_kohm$") as error:
        load_cells(HAND_SUMMARY, path)
    say(f"an entry without a needed key fails: {error.value}")


# Preamble times of a flop

FLOP_CELL = """
[settle]
tt = 1.0

[[cell]]
name = "sdfxtp_1"
inputs = ["CLK", "D", "SCD", "SCE"]
outputs = ["Q"]
settle_ns = 4.0
settle_kohm = 12.0
clock = "CLK"
preamble_ns = 4.0
side_ns = 16.0
load_through = ["D", "SCD"]
"""
FLOP_LINES = {"preamble_ns": "preamble_ns = 4.0\n", "side_ns": "side_ns = 16.0\n"}


def test_flop_times_read(summary, tmp_path, say):
    path = tmp_path / "cells.toml"
    path.write_text(FLOP_CELL.replace("preamble_ns = 4.0", "preamble_ns = 3"))
    cell = load_cells(summary, path)["sdfxtp_1"]
    assert (cell.preamble_ns, cell.side_ns) == (3.0, 16.0)
    assert isinstance(cell.preamble_ns, float)
    say(f"sdfxtp_1 alone: preamble_ns {cell.preamble_ns}, side_ns {cell.side_ns}, a whole number read as ns")


@pytest.mark.parametrize("key", list(FLOP_LINES))
def test_flop_without_a_time_fails(summary, tmp_path, key, say):
    path = tmp_path / "cells.toml"
    path.write_text(FLOP_CELL.replace(FLOP_LINES[key], ""))
    with pytest.raises(KitError, match=f"^{re.escape(str(path))}: cell sdfxtp_1 is a flop and lacks {key}, ") as error:
        load_cells(summary, path)
    say(f"sdfxtp_1 without {key} fails: {error.value}")


@pytest.mark.parametrize("key", list(FLOP_LINES))
@pytest.mark.parametrize("text, value", [
    ('"4.0"', "'4.0'"), ('"4 ns"', "'4 ns'"), ("0.0", "0.0"), ("-4.0", "-4.0"), ("true", "True"), ("nan", "nan"),
    ("inf", "inf"), ("[4.0]", "[4.0]"),
])
def test_flop_with_a_garbled_time_fails(summary, tmp_path, key, text, value, say):
    path = tmp_path / "cells.toml"
    path.write_text(FLOP_CELL.replace(FLOP_LINES[key], f"{key} = {text}\n"))
    expected = f"{path}: cell sdfxtp_1 {key} is {value}, not a number of ns above 0"
    with pytest.raises(KitError, match=f"^{re.escape(expected)}$"):
        load_cells(summary, path)
    say(f"sdfxtp_1 {key} = {text} fails: {expected}")


@pytest.mark.parametrize("keys", [["preamble_ns"], ["side_ns"], ["preamble_ns", "side_ns"]])
def test_combinational_cell_with_a_flop_time_fails(tmp_path, keys, say):
    path = tmp_path / "cells.toml"
    lines = "".join(f"{key} = 4.0\n" for key in keys)
    path.write_text(HAND_CELLS.replace("settle_kohm = 12.0\n", "settle_kohm = 12.0\n" + lines))
    expected = f"{path}: cell mux2i_1 is not a flop in the kit and has no use for {' or '.join(keys)}"
    with pytest.raises(KitError, match=f"^{re.escape(expected)}$"):
        load_cells(HAND_SUMMARY, path)
    say(f"mux2i_1 with {' and '.join(keys)} fails: {expected}")


# States and arcs on the kit summary


def test_kit_mux(kit_cells, say):
    check_mux(kit_cells["mux2i_1"], say, "kit")


def test_kit_ebufn(kit_cells, say):
    check_ebufn(kit_cells["ebufn_2"], say, "kit")


def test_kit_a2bb2o(kit_cells, say):
    cell = kit_cells["a2bb2o_4"]
    for name in cell.inputs:
        assert len(cell.states(name)) == 8, f"{name} has {len(cell.states(name))} states"
    say("a2bb2o_4: 8 states a pin")


def test_kit_scan_flop(kit_cells, say):
    cell = kit_cells["sdfxtp_1"]
    assert cell.sequential and cell.clock == "CLK"
    for name in cell.inputs:
        assert len(cell.states(name)) == 16, f"{name} has {len(cell.states(name))} states"

    # Check that CLK rise is an arc only where the captured value differs from Q
    rises = 0
    for state in cell.states("CLK"):
        side = levels(state)
        captured = side["SCD"] if side["SCE"] else side["D"]
        events = cell.events(state, "CLK", "rise")
        if captured != state.stored:
            assert events == {"Q": "rise" if captured else "fall"}, state.label
            rises += 1
        else:
            assert events == {}, state.label
        assert cell.events(state, "CLK", "fall") == {}, state.label
    assert rises == 8
    say(f"sdfxtp_1 CLK: {rises} of 16 states are rise arcs, none on fall")

    # Check that no data pin has an arc
    for name in ("D", "SCD", "SCE"):
        for state in cell.states(name):
            for edge in ("rise", "fall"):
                assert not cell.is_arc(state, name, edge), f"{name} {state.label} {edge}"
    say("sdfxtp_1 D, SCD and SCE: no arc in 16 states on either edge")


def test_kit_every_cell_loads(kit_cells, summary, say):
    assert sorted(kit_cells) == sorted(summary["cells"])
    say(f"cells.toml joins the kit summary: {', '.join(kit_cells)}")


def test_kit_flop_times(kit_cells, say):
    # Read the times of cells.toml by hand: only the flop has any.
    times = {name: (cell.preamble_ns, cell.side_ns) for name, cell in kit_cells.items()}
    assert times.pop("sdfxtp_1") == (4.0, 16.0)
    assert set(times.values()) == {(None, None)}
    say(f"cells.toml: sdfxtp_1 preamble_ns 4.0 and side_ns 16.0, none for {', '.join(times)}")


@pytest.mark.parametrize("cell_name, pin_name", [("mux2i_1", "Y"), ("ebufn_2", "Z"), ("sdfxtp_1", "Q"), ("clkbuf_8", "B")])
def test_not_an_input_fails(kit_cells, cell_name, pin_name, say):
    cell = kit_cells[cell_name]
    with pytest.raises(KitError, match=f"'{pin_name}'"):
        cell.states(pin_name)
    say(f"{cell_name} {pin_name} is not an input and fails naming it")
