"""Merge and its unseen-point verdicts."""

import json
import shutil

import pytest

from iris_pincap import cli
from iris_pincap import kit as kits
from iris_pincap.checks import unseen
from iris_pincap.lef import read_lef
from iris_pincap.liberty import write_cell, write_cell_file
from iris_pincap.paths import cell_library_path, model_path

pytestmark = pytest.mark.usefixtures("at_root")

FIGURES = {
    "clkbuf_8": {"A": {"rise": 4.25, "fall": 4.25, "rise_range": [4.0, 4.5], "fall_range": [4.0, 4.5]}},
    "mux2i_1": {
        pin: {"rise": 2.5, "fall": 2.5, "rise_range": [2.0, 3.0], "fall_range": [2.0, 3.0]} for pin in ("A0", "A1", "S")
    },
}


@pytest.fixture
def build(kit_build, tmp_path):
    """Copy the session's build, which holds the kit summaries."""
    copy = tmp_path / "build"
    shutil.copytree(kit_build, copy)
    return copy


def write_library(summary, build, name, garble=None):
    """Write a cell library from made-up figures, one value garbled if asked."""
    text = write_cell(summary, kits.corner("tt"), name, FIGURES[name], read_lef(kits.open_kit().lef, [name]))
    if garble:
        text = text.replace(*garble, 1)
    write_cell_file(cell_library_path(build, "tt", name), text)


def write_model(build, name, note="first fit"):
    path = model_path(build, "tt", name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": name, "corner": "tt", "note": note}))


def write_verdict(build, name, **changes):
    """Write a verdict bound to the cell's current model and library, with any field changed."""
    verdict = {"cell": name, "corner": "tt", **unseen.binding(build, "tt", name), "passed": True, "items": 12,
               "failed": 0, "worst": "made-up worst item"}
    verdict.update(changes)
    path = unseen.verdict_file(build, "tt", name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(verdict))
    return path


def built(summary, build, name, **changes):
    write_library(summary, build, name)
    write_model(build, name)
    return write_verdict(build, name, **changes)


def merge(build, capsys, *words):
    code = cli.main(["--build", str(build), "merge", "tt", *words])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def test_merge_bound_verdicts(summary, build, capsys, say):
    built(summary, build, "clkbuf_8")
    built(summary, build, "mux2i_1")
    code, output = merge(build, capsys, "clkbuf_8", "mux2i_1")
    assert code == 0, output
    merged = (build / "lib" / "tt" / "iris_pincap__tt.lib").read_text()
    assert 'cell ("sky130_fd_sc_hd__clkbuf_8")' in merged and 'cell ("sky130_fd_sc_hd__mux2i_1")' in merged
    say("two cells with bound verdicts merge")


def test_named_cell_without_library_fails(summary, build, capsys, say):
    built(summary, build, "clkbuf_8")
    code, output = merge(build, capsys, "clkbuf_8", "mux2i_1")
    assert code == 1, output
    assert "mux2i_1 at tt has no cell library" in output
    assert not (build / "lib" / "tt" / "iris_pincap__tt.lib").exists()
    say(f"mux2i_1 named without its library: exit 1, {output.strip()}")


def test_passed_alone_is_refused(summary, build, capsys, say):
    built(summary, build, "clkbuf_8")
    unseen.verdict_file(build, "tt", "clkbuf_8").write_text('{"passed": true}')
    code, output = merge(build, capsys, "clkbuf_8")
    assert code == 1, output
    assert "names cell None, not clkbuf_8" in output
    say(f'{{"passed": true}} alone: exit 1, {output.strip()}')


@pytest.mark.parametrize("changes, says", [
    ({"cell": "mux2i_1"}, "names cell 'mux2i_1', not clkbuf_8"),
    ({"corner": "ss"}, "names corner 'ss', not tt"),
    ({"passed": "yes"}, "lacks passed, items or failed"),
    ({"passed": True, "failed": 1}, "says passed True with 1 of 12 items failed"),
    ({"passed": False, "failed": 0}, "says passed False with 0 of 12 items failed"),
    ({"items": 0, "failed": 0}, "with 0 of 0 items failed"),
    ({"model": None}, "records no sha256 of the model"),
])
def test_wrong_verdicts_are_refused(summary, build, capsys, say, changes, says):
    built(summary, build, "clkbuf_8", **changes)
    code, output = merge(build, capsys, "clkbuf_8")
    assert code == 1, output
    assert says in output
    say(f"verdict with {changes}: exit 1, {output.strip()}")


def test_garbled_verdict_fails(summary, build, capsys, say):
    path = built(summary, build, "clkbuf_8")
    path.write_text(path.read_text()[:40])
    code, output = merge(build, capsys, "clkbuf_8")
    assert code == 1, output
    assert f"unseen-point verdict {path} is not valid JSON" in output
    say(f"a truncated verdict: exit 1, {output.strip()}")


@pytest.mark.parametrize("part", ["model", "library"])
def test_changed_file_after_check_is_refused(summary, build, capsys, say, part):
    built(summary, build, "clkbuf_8")
    # Re-fit, or write the library again from other figures, without a new check.
    if part == "model":
        write_model(build, "clkbuf_8", note="second fit")
        path = model_path(build, "tt", "clkbuf_8")
    else:
        write_library(summary, build, "clkbuf_8", garble=("capacitance : 0.00425;", "capacitance : 0.00426;"))
        path = cell_library_path(build, "tt", "clkbuf_8")
    code, output = merge(build, capsys, "clkbuf_8")
    assert code == 1, output
    assert f"{path} has changed since its unseen-point check" in output
    assert "run pincap check unseen clkbuf_8 tt" in output
    say(f"{part} changed after the check: exit 1, {output.strip()}")


def test_failed_cell_is_left_out(summary, build, capsys, say):
    built(summary, build, "clkbuf_8")
    built(summary, build, "mux2i_1", passed=False, failed=2, worst="mux2i_1 A0 past its bound")
    code, output = merge(build, capsys, "clkbuf_8", "mux2i_1")
    assert code == 0, output
    assert "left out mux2i_1 at tt: mux2i_1 A0 past its bound" in output
    assert "mux2i_1" not in (build / "lib" / "tt" / "iris_pincap__tt.lib").read_text()

    # Fail when no named cell passed
    code, output = merge(build, capsys, "mux2i_1")
    assert code == 1, output
    assert "none of mux2i_1 at tt has passed its unseen-point check" in output
    say("a failed cell is left out by name; a merge of failed cells alone fails")


def test_garbled_number_fails_merge(summary, build, capsys, say):
    write_library(summary, build, "clkbuf_8", garble=("capacitance : 0.00425;", "capacitance : 0.00425#1411;"))
    write_model(build, "clkbuf_8")
    write_verdict(build, "clkbuf_8")
    code, output = merge(build, capsys, "clkbuf_8")
    assert code == 1, output
    assert "capacitance reads '0.00425#1411', not a finite number" in output
    assert not (build / "lib" / "tt" / "iris_pincap__tt.lib").exists()
    say(f"a garbled number: exit 1, {output.strip()}")


@pytest.mark.parametrize("old, new, says", [
    ("area : ", "area : x", "area reads 'x13.7632', not a finite number"),
    ("direction : input;", "direction : in put;", "direction reads 'in put'"),
    ("rise_capacitance_range (", "rise_capacitance_range (x, ", "rise_capacitance_range reads 'x'"),
    ("pin (\"A\") {", "pin (\"A\") {{", "can't parse"),
])
def test_garbled_lines_fail_merge(summary, build, capsys, say, old, new, says):
    write_library(summary, build, "clkbuf_8", garble=(old, new))
    write_model(build, "clkbuf_8")
    write_verdict(build, "clkbuf_8")
    code, output = merge(build, capsys, "clkbuf_8")
    assert code == 1, output
    assert says in output
    say(f"{new!r}: exit 1, {output.strip()}")
