"""Commands of the README, run as written."""

import os
import shutil
import subprocess

import pytest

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
