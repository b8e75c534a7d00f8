"""Commands of the README, run as written."""

import os
import re
import shlex
import shutil
import subprocess

import pytest

from iris_pincap.cells import MAPPING, cell_names
from iris_pincap.checks import miller

pytestmark = pytest.mark.usefixtures("at_root")

SECTION = "## Using the library with OpenSTA"
SAMPLE = "lib/iris_pincap__tt.lib"


def first_block(text, heading):
    """Return the lines of the first fenced block under a heading."""
    if heading not in text:
        pytest.fail(f"README.md has no section {heading!r}")
    lines = text[text.index(heading):].splitlines()
    fences = [number for number, line in enumerate(lines) if line.startswith("```")]
    if len(fences) < 2:
        pytest.fail(f"README.md section {heading!r} has no fenced block")
    return lines[fences[0] + 1:fences[1]]


def test_opensta_lines(at_root, tmp_path, say):
    lines = first_block((at_root / "README.md").read_text(), SECTION)
    assert [line.split()[0] for line in lines] == ["read_liberty", "read_liberty"], lines
    say(f"README's OpenSTA lines: {' | '.join(lines)}")

    # Run them where build/lib/tt holds the committed tt sample, as after make
    written = tmp_path / "build" / "lib" / "tt" / "iris_pincap__tt.lib"
    written.parent.mkdir(parents=True)
    shutil.copyfile(at_root / SAMPLE, written)
    script = tmp_path / "readme.tcl"
    script.write_text("\n".join(lines + ['puts "libraries [llength [get_libs *]]"', ""]))
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH; the README's lines can't be run")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120, env=dict(os.environ))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not [line for line in output.splitlines() if line.startswith("Error")], output
    assert "libraries 2" in output.splitlines(), output
    say("sta ran them with exit 0 and read 2 libraries")


def quick_start(text):
    """Return the variables of the README's first run of one cell."""
    found = re.search(r"A first run of one cell at one corner is\s+`(make [^`]+)`", text)
    if not found:
        pytest.fail("README.md has no first run of one cell")
    words = shlex.split(found.group(1))
    assert words[0] == "make", found.group(1)
    return found.group(1), dict(word.split("=", 1) for word in words[1:])


def test_quick_start_holds_the_cells_the_checks_need(at_root, say):
    # Check that the map check, which needs every mapping cell, and the Miller check can run
    command, variables = quick_start((at_root / "README.md").read_text())
    mapping = cell_names(role=MAPPING)
    assert mapping, "cells.toml names no mapping cell"
    needed = [*mapping, miller.NAMED_CELL]
    missing = [name for name in needed if name not in variables.get("CELLS", "").split()]
    assert not missing, f"the README's first run `{command}` leaves out {', '.join(missing)}"
    say(f"`{command}` holds the mapping cells {', '.join(mapping)} and the Miller check's {miller.NAMED_CELL}")

    # Dry-run it, so that make takes every variable
    done = subprocess.run(["make", "-n", *[f"{name}={value}" for name, value in variables.items()]], cwd=at_root,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    cells = " ".join(variables["CELLS"].split())
    assert re.search(rf"for corner in {variables['CORNERS']}; do .*for cell in {cells} *; do", done.stdout,
                     re.DOTALL), done.stdout[-2000:]
    assert f"pincap --build build -j {variables['JOBS']} measure $cell $corner" in done.stdout, done.stdout[-2000:]
    say("make -n takes it")
