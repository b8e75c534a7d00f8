"""Probe scripts without ngspice."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

pytestmark = pytest.mark.usefixtures("at_root")

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "probes"
# Probes that run decks and take --build and -j
DECK_PROBES = ("settle_window.py", "gear_ringing.py", "side_time.py", "flop_settle.py", "small_step.py")


def probe(script, *words):
    """Run a probe script from the top of the work tree; return its exit code, stdout and stderr."""
    done = subprocess.run([sys.executable, str(ROOT / "probes" / script), *words], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def one_line(text):
    """Return the one line of a failure's output; fail on more or none."""
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    return lines[0]


def row_of(stdout, first):
    """Return the cells of the table row whose first cell is given."""
    for line in stdout.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no row '{first}' in:\n{stdout}")


# Arguments and a missing build folder


@pytest.mark.parametrize("script", DECK_PROBES + ("well_capacitor.py",))
def test_missing_build_folder(script, tmp_path, say):
    code, stdout, stderr = probe(script, "--build", str(tmp_path / "missing"))
    assert code == 1, stdout + stderr
    line = one_line(stderr)
    assert line.startswith(f"probes/{script}: build folder ") and "missing" in line, line
    assert stdout == ""
    say(f"{script} on a missing build folder: exit {code}, {line}")


@pytest.mark.parametrize("script", DECK_PROBES)
def test_bad_workers(script, say):
    code, stdout, stderr = probe(script, "-j", "0")
    assert code == 2, stdout + stderr
    line = one_line(stderr)
    assert "must be 1 or more workers, not 0" in line, line
    say(f"{script} -j 0: exit {code}, {line}")


@pytest.mark.parametrize("script", DECK_PROBES + ("well_capacitor.py", "kit_median_subset.py"))
def test_help_names_the_probe(script, say):
    code, stdout, stderr = probe(script, "--help")
    assert code == 0, stdout + stderr
    assert stdout.startswith(f"usage: probes/{script}")
    assert ("--report" if script == "kit_median_subset.py" else "--build") in stdout
    say(f"{script} --help: exit 0, {len(stdout.splitlines())} lines")


def test_missing_report(tmp_path, say):
    code, stdout, stderr = probe("kit_median_subset.py", "--report", str(tmp_path / "missing.md"))
    assert code == 1, stdout + stderr
    line = one_line(stderr)
    assert line == f"probes/kit_median_subset.py: report {tmp_path / 'missing.md'} is missing"
    say(f"kit_median_subset.py on a missing report: exit {code}, {line}")


# Figures on hand-made input


def test_well_capacitor_by_hand(say):
    # Add C0 (0.75 fF, VPB to VNB) and C1 (500e-18 F, VNB to VPB), and leave out C2 (VPB to VPWR).
    code, stdout, stderr = probe("well_capacitor.py", "--build", str(CASES), "clkbuf_8")
    assert code == 0, stdout + stderr
    assert row_of(stdout, "clkbuf_8") == ["clkbuf_8", "2", "C0 C1", "1.250"]
    say("well_capacitor.py on the hand-made clkbuf_8 netlist: 1.250 fF from C0 and C1, as 0.75 + 0.5 by hand")


def test_well_capacitor_missing_netlist(say):
    code, stdout, stderr = probe("well_capacitor.py", "--build", str(CASES), "mux2i_1")
    assert code == 1, stdout + stderr
    line = one_line(stderr)
    assert "sky130_fd_sc_hd__mux2i_1.spice is missing" in line, line
    say(f"well_capacitor.py without the mux2i_1 netlist: exit {code}, {line}")


def test_kit_median_subset_even_count(say):
    # Take the 12 errors of clkbuf_8 and mux2i_1, 1 2 3 4 5 6 7 8 9 10 12 20 %: the median is (6 + 7) / 2.
    code, stdout, stderr = probe("kit_median_subset.py", "--report", str(CASES / "kit-median.md"))
    assert code == 0, stdout + stderr
    assert row_of(stdout, "clkbuf_8 and mux2i_1") == ["clkbuf_8 and mux2i_1", "4", "12", "6.50"]
    # Add ebufn_2's 30, 40 and 50 %: the median of 15 is the 8th, 8 %, as the section states.
    assert row_of(stdout, "every row of the section")[3] == "8.00 (stated 8.00)"
    say("kit_median_subset.py on the hand-made report: 6.50 % over 12 items, 8.00 % over 15, as by hand")


def test_kit_median_subset_odd_count(say):
    # Take the 3 errors of clkbuf_8, 10, 2 and 6 %: the median is 6.
    code, stdout, stderr = probe("kit_median_subset.py", "--report", str(CASES / "kit-median.md"), "clkbuf_8")
    assert code == 0, stdout + stderr
    # Find the subset's row by its counts, as the per-pin rows also begin with clkbuf_8.
    subset = [line for line in stdout.splitlines() if line.startswith("| clkbuf_8 | 1 | 3 |")]
    assert subset == ["| clkbuf_8 | 1 | 3 | 6.00 |"], stdout
    say("kit_median_subset.py on the hand-made report, clkbuf_8 alone: 6.00 % over 3 items, as by hand")


@pytest.mark.parametrize("cut, cause", [
    ("| mux2i_1 | S | fall_capacitance |", "holds 0 rows of mux2i_1 S fall_capacitance"),
    ("### Written library, full netlists", "has no section 'Written library, full netlists'"),
    ("Median of abs(error) 8.00 %", "states no median"),
])
def test_kit_median_subset_missing_part(cut, cause, tmp_path, say):
    report = tmp_path / "kit-median.md"
    lines = (CASES / "kit-median.md").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(cut)]
    assert len(kept) == len(lines) - 1
    report.write_text("".join(kept))
    code, stdout, stderr = probe("kit_median_subset.py", "--report", str(report))
    assert code == 1, stdout + stderr
    line = one_line(stderr)
    assert cause in line, line
    say(f"kit_median_subset.py without '{cut}': exit {code}, {line}")


def test_kit_median_subset_garbled_error(tmp_path, say):
    # Change a tabled error so that it no longer follows from ours and the kit.
    report = tmp_path / "kit-median.md"
    text = (CASES / "kit-median.md").read_text()
    assert text.count("| 2.0400 | 2.0000 | +2.00 |") == 1
    report.write_text(text.replace("| 2.0400 | 2.0000 | +2.00 |", "| 2.0400 | 2.0000 | +3.00 |"))
    code, stdout, stderr = probe("kit_median_subset.py", "--report", str(report))
    assert code == 1, stdout + stderr
    line = one_line(stderr)
    assert "not the tabled +3.00 %" in line, line
    say(f"kit_median_subset.py with a tabled error off its figures: exit {code}, {line}")


def test_probes_need_the_work_tree(tmp_path, say):
    # Run a probe from another folder: it can't find cells.toml and decks/ there.
    shutil.copytree(CASES, tmp_path / "cases")
    done = subprocess.run([sys.executable, str(ROOT / "probes" / "well_capacitor.py"), "--build", "cases"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1, done.stdout + done.stderr
    line = one_line(done.stderr)
    assert re.search(r"run the probe from the top of the work tree", line), line
    say(f"well_capacitor.py outside the work tree: exit 1, {line}")
