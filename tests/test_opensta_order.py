"""Reading order of the written library beside the kit's in OpenSTA."""

import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from iris_pincap import kit as kits

pytestmark = pytest.mark.usefixtures("at_root")

CASES = "tests/cases/sta"
SAMPLE = "lib/iris_pincap__tt.lib"
# Each load pin of two_cells.v, by instance pin, with its cell and pin.
LOADS = {"buffer/A": ("clkbuf_8", "A"), "mux/A0": ("mux2i_1", "A0"), "mux/S": ("mux2i_1", "S")}
# Each of the eleven timing groups of the sample's five cells is warned of twice: clkbuf_8 one,
# mux2i_1 four, ebufn_2 three, inv_1 one and nand2_1 two.
WARNINGS = 22
# OpenSTA rounds to the six digits asked of report_net, in pF.
ROUNDING = 0.5e-6


def run_sta(script, say):
    """Run one OpenSTA script of the cases and return its output lines."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH; the reading order can't be checked")
    say(f"running sta on {CASES}/{script}")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{CASES}/{script}"],
                          capture_output=True, text=True, timeout=120)
    lines = (done.stdout + done.stderr).splitlines()
    assert done.returncode == 0, "\n".join(lines)
    assert not [line for line in lines if line.startswith("Error")], "\n".join(lines)
    return lines


def linked(lines):
    """Return the library of each instance, from the script's 'linked' lines."""
    found = dict(line.split()[1:3] for line in lines if line.startswith("linked "))
    assert sorted(found) == ["buffer", "mux"], lines
    return {name: text.split("/")[0] for name, text in found.items()}


def loads(lines):
    """Return the least and greatest load of each load pin, in pF, from report_net."""
    found = {}
    for line in lines:
        match = re.fullmatch(r" (\S+) input \(\S+\) ([0-9.]+)-([0-9.]+)", line)
        if match:
            found[match[1]] = (float(match[2]), float(match[3]))
    assert sorted(found) == sorted(LOADS), lines
    return found


def warnings(lines):
    """Return the warnings and check that each is a timing group that the written library lacks."""
    found = [line for line in lines if line.startswith("Warning")]
    for line in found:
        assert re.fullmatch(r"Warning 1111: cell sky130_fd_sc_hd__tt_025C_1v80/\S+ \S+ -> \S+ timing group "
                            r"(combinational|tristate enable|tristate disable) not found in cell iris_pincap__tt/\S+\.",
                            line), line
    return found


def sample_loads():
    """Return the least and greatest capacitance of each load pin in the written sample, in pF."""
    library = parse_liberty(open(SAMPLE).read())
    found = {}
    for load, (cell, pin) in LOADS.items():
        group = library.get_group("cell", kits.PREFIX + cell).get_group("pin", pin)
        rise, fall = group["rise_capacitance_range"], group["fall_capacitance_range"]
        found[load] = (min(float(rise[0]), float(fall[0])), max(float(rise[1]), float(fall[1])))
    return found


def kit_loads(summary):
    """Return the least and greatest of the kit's rise and fall capacitance of each load pin, in pF."""
    found = {}
    for load, (cell, pin) in LOADS.items():
        figures = summary["cells"][cell]["pins"][pin]
        found[load] = (min(figures["rise_capacitance"], figures["fall_capacitance"]),
                       max(figures["rise_capacitance"], figures["fall_capacitance"]))
    return found


def assert_loads(found, expected, say, source):
    for load, (least, greatest) in expected.items():
        assert found[load][0] == pytest.approx(least, abs=ROUNDING), (load, found[load], source)
        assert found[load][1] == pytest.approx(greatest, abs=ROUNDING), (load, found[load], source)
        say(f"{load}: {found[load][0]:.6f} to {found[load][1]:.6f} pF, the {source}'s")


def test_kit_first_takes_loads_from_written(summary, say):
    lines = run_sta("kit_first.tcl", say)
    assert len(warnings(lines)) == WARNINGS
    assert linked(lines) == {"buffer": "sky130_fd_sc_hd__tt_025C_1v80", "mux": "sky130_fd_sc_hd__tt_025C_1v80"}
    found = loads(lines)
    assert_loads(found, sample_loads(), say, "written sample")
    # Check that the kit's arcs time the path
    assert any(line.strip().endswith("slack (MET)") for line in lines), lines
    say(f"kit first: {WARNINGS} warnings of Warning 1111, the kit's cells linked and timed")


def test_written_first_links_cells_without_arcs(summary, say):
    lines = run_sta("pincap_first.tcl", say)
    assert len(warnings(lines)) == WARNINGS
    assert linked(lines) == {"buffer": "iris_pincap__tt", "mux": "iris_pincap__tt"}
    found = loads(lines)
    assert_loads(found, kit_loads(summary), say, "kit")
    assert "No paths found." in lines
    say(f"written first: {WARNINGS} warnings of Warning 1111, the written cells linked, no path timed")
