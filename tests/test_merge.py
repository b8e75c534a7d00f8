"""Merge and its unseen-point verdicts."""

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from iris_pincap import cli, sta_design
from iris_pincap import kit as kits
from iris_pincap.cells import cell_names
from iris_pincap.checks import unseen
from iris_pincap.lef import read_lef
from iris_pincap.liberty import write_cell, write_cell_file
from iris_pincap.paths import cell_library_path, library_path, model_path

pytestmark = pytest.mark.usefixtures("at_root")

FIGURES = {
    "clkbuf_8": {"A": {"rise": 4.25, "fall": 4.25, "rise_range": [4.0, 4.5], "fall_range": [4.0, 4.5]}},
    "mux2i_1": {
        pin: {"rise": 2.5, "fall": 2.5, "rise_range": [2.0, 3.0], "fall_range": [2.0, 3.0]} for pin in ("A0", "A1", "S")
    },
    "nand2_1": {
        pin: {"rise": 2.25, "fall": 2.25, "rise_range": [2.0, 2.5], "fall_range": [2.0, 2.5]} for pin in ("A", "B")
    },
}


@pytest.fixture
def build(kit_build, tmp_path):
    """Copy the session's build, which holds the kit summaries."""
    copy = tmp_path / "build"
    shutil.copytree(kit_build, copy)
    return copy


def write_library(summary, build, name, garble=None, corner_name="tt"):
    """Write a cell library from made-up figures, one value garbled if asked."""
    text = write_cell(summary, kits.corner(corner_name), name, FIGURES[name], read_lef(kits.open_kit().lef, [name]))
    if garble:
        text = text.replace(*garble, 1)
    write_cell_file(cell_library_path(build, corner_name, name), text)


def write_model(build, name, note="first fit", corner_name="tt"):
    path = model_path(build, corner_name, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": name, "corner": corner_name, "note": note}))


def write_verdict(build, name, corner_name="tt", **changes):
    """Write a verdict bound to the cell's current model and library, with any field changed."""
    verdict = {"cell": name, "corner": corner_name, **unseen.binding(build, corner_name, name), "passed": True,
               "items": 12, "failed": 0, "worst": "made-up worst item"}
    verdict.update(changes)
    path = unseen.verdict_file(build, corner_name, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(verdict))
    return path


def built(summary, build, name, corner_name="tt", **changes):
    write_library(summary, build, name, corner_name=corner_name)
    write_model(build, name, corner_name=corner_name)
    return write_verdict(build, name, corner_name, **changes)


def merge(build, capsys, *words, corner_name="tt"):
    code = cli.main(["--build", str(build), "merge", corner_name, *words])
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


# A corner short of one cell

# Cells of the corner test, and the one the tt library leaves out.
CORNER_CELLS = ("clkbuf_8", "mux2i_1", "nand2_1")
LEFT_OUT = "mux2i_1"
LINK_SCRIPT = Path(__file__).parent / "cases" / "sta" / "link_cells.tcl"
YOSYS_PROBLEM = re.compile(r"\b(error|warning):", re.IGNORECASE)
STA_PROBLEM = re.compile(r"^(Error|Warning)")


@pytest.fixture(scope="module")
def ss_summary(sky130, at_root, tmp_path_factory, say):
    """Parse the kit Liberty at ss once for the module, into a folder of its own."""
    started = time.monotonic()
    found = kits.kit_library(sky130, kits.corner("ss"), cell_names(), build=tmp_path_factory.mktemp("kit-ss"))
    say(f"parsed the kit Liberty at ss in {time.monotonic() - started:.1f} s")
    return found


def run_tool(command, folder, **environment):
    """Run Yosys or OpenSTA in a folder and return its exit code and output lines."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH; the corner's design can't be read")
    # Set TMPDIR short, as the mapping check does for Yosys.
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, TMPDIR="/tmp", **environment))
    return done.returncode, (done.stdout + done.stderr).splitlines()


def yosys_design(library, design, folder):
    script = f"read_liberty -lib {library}; read_verilog {design}; hierarchy -check -top {sta_design.TOP}; stat"
    return run_tool(["yosys", "-p", script], folder)


def opensta_design(library, design, folder):
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(LINK_SCRIPT)], folder, IRIS_LIBERTY=str(library),
                    IRIS_DESIGN=str(design), IRIS_TOP=sta_design.TOP)


def linked_instances(lines):
    """Read the instance, cell and library of each report_instance: instance -> (cell, library)."""
    found, instance, cell = {}, None, None
    for line in lines:
        words = line.split()
        if words[:1] == ["Instance"]:
            instance = words[1]
        elif words[:1] == ["Cell:"]:
            cell = words[1]
        elif words[:1] == ["Library:"]:
            found[instance] = (cell, words[1])
    return found


def test_corner_short_of_a_cell(summary, ss_summary, build, capsys, tmp_path, say):
    summaries = {"tt": summary, "ss": ss_summary}

    # Build each cell at both corners, mux2i_1 missing its unseen points at tt
    outputs = {}
    for corner_name, corner_summary in summaries.items():
        for name in CORNER_CELLS:
            missed = (corner_name, name) == ("tt", LEFT_OUT)
            changes = {"passed": False, "failed": 1, "worst": f"{name} A0 past its bound"} if missed else {}
            built(corner_summary, build, name, corner_name, **changes)
        code, outputs[corner_name] = merge(build, capsys, *CORNER_CELLS, corner_name=corner_name)
        assert code == 0, outputs[corner_name]
        for line in outputs[corner_name].splitlines():
            say(f"merge {corner_name}: {line}")
    assert f"left out {LEFT_OUT} at tt: {LEFT_OUT} A0 past its bound" in outputs["tt"]
    assert "left out" not in outputs["ss"]

    # Check the tt library lacks the cell and the ss one holds it
    libraries = {name: library_path(build, name) for name in summaries}
    held = {name: list(sta_design.library_cells(path)) for name, path in libraries.items()}
    assert held["tt"] == [kits.PREFIX + name for name in CORNER_CELLS if name != LEFT_OUT]
    assert held["ss"] == [kits.PREFIX + name for name in CORNER_CELLS]
    say(f"tt holds {', '.join(held['tt'])}; ss holds {', '.join(held['ss'])}")

    # Read each corner's design of the cells it holds in Yosys and OpenSTA
    designs = {}
    for corner_name, library in libraries.items():
        designs[corner_name] = tmp_path / f"cells_{corner_name}.v"
        cells = sta_design.write_design(library, designs[corner_name])
        assert cells == held[corner_name]

        code, lines = yosys_design(library, designs[corner_name], tmp_path)
        problems = [line for line in lines if YOSYS_PROBLEM.search(line)]
        assert code == 0 and not problems, "\n".join(lines)
        assert f"Imported {len(cells)} cell types from liberty file." in lines
        counted = {match[2]: int(match[1]) for match in (re.fullmatch(r"\s*(\d+)\s+(\S+__\S+)\s*", line)
                                                        for line in lines) if match}
        assert counted == {cell: 1 for cell in cells}, "\n".join(lines)
        say(f"{corner_name}: Yosys reads {library.name} and {designs[corner_name].name}, "
            f"one instance of each of {len(cells)} cells")

        code, lines = opensta_design(library, designs[corner_name], tmp_path)
        problems = [line for line in lines if STA_PROBLEM.match(line)]
        assert code == 0 and not problems, "\n".join(lines)
        library_name = library.stem
        assert linked_instances(lines) == {sta_design.instance_name(cell): (cell, library_name) for cell in cells}
        say(f"{corner_name}: OpenSTA links each instance of {designs[corner_name].name} to a cell of {library_name}")

    # Link the ss design, which uses mux2i_1, against the tt library
    missing = kits.PREFIX + LEFT_OUT
    code, lines = yosys_design(libraries["tt"], designs["ss"], tmp_path)
    errors = [line for line in lines if YOSYS_PROBLEM.search(line)]
    assert code != 0 and any(f"Module `\\{missing}' referenced" in line for line in errors), "\n".join(lines)
    say(f"Yosys on the ss design with the tt library: exit {code}, {errors[0]}")
    code, lines = opensta_design(libraries["tt"], designs["ss"], tmp_path)
    problems = [line for line in lines if STA_PROBLEM.match(line)]
    assert code == 1 and any(f"module {missing} not found" in line for line in problems), "\n".join(lines)
    say(f"OpenSTA on the ss design with the tt library: exit {code}, {'; '.join(problems)}")
