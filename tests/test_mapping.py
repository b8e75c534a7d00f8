"""Mapping check: Yosys maps, proves and OpenSTA reads a written library."""

import re
import shutil
from pathlib import Path

import pytest

from iris_pincap import kit as kits
from iris_pincap.checks import mapping
from iris_pincap.checks.common import CheckError

pytestmark = pytest.mark.usefixtures("at_root")

SAMPLE = Path("lib/iris_pincap__tt.lib")
CASES = Path("tests/cases/map")
PREFIX = kits.PREFIX
MUX = 'function : "(!A0&!S) | (!A1&S)";'
MUX_SELECT_INVERTED = 'function : "(!A0&S) | (!A1&!S)";'


def blocks(text):
    """Split a written library into its header lines and its cell blocks by name."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("  cell ("))
    cells = {}
    name = None
    for line in lines[start:-1]:
        found = re.match(r'  cell \("([^"]+)"\) \{$', line)
        if found:
            name = found[1]
            cells[name] = []
        cells[name].append(line)
    return lines[:start], cells


def cut(names, path):
    """Write a copy of the tt sample holding the named cells only."""
    header, cells = blocks(SAMPLE.read_text())
    lines = header + [line for name in names for line in cells[PREFIX + name]] + ["}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def check(tmp_path, library, design=mapping.DESIGN, top=mapping.TOP):
    return mapping.run(kits.open_kit(), kits.corner("tt"), library=library, design=design, top=top,
                       build=tmp_path / "build", reports=tmp_path / "reports", log=lambda line: None)


# The sample


def test_sample_maps_proves_and_reads_back(tmp_path, say):
    result = check(tmp_path, SAMPLE)
    assert result["passed"]
    used = {name.removeprefix(PREFIX) for name in result["cells"]}
    assert used <= {"inv_1", "nand2_1", "mux2i_1"} and "mux2i_1" in used, used
    cells = ", ".join(f"{entry['count']} {name.removeprefix(PREFIX)}" for name, entry in result["cells"].items())
    say(f"the tt sample maps small.v to {cells}, {result['area_yosys']:.4f} um2")

    # Add the areas by hand from the sample's own area lines
    areas = {match[1]: float(match[2]) for match in re.finditer(
        r'cell \("(\S+)"\) \{\n\s+area : ([0-9.]+);', SAMPLE.read_text())}
    by_hand = sum(entry["count"] * areas[name] for name, entry in result["cells"].items())
    assert result["area_yosys"] == pytest.approx(by_hand, abs=1e-6)
    say(f"chip area {result['area_yosys']:.6f} um2 from Yosys, {by_hand:.6f} um2 from the sample's area lines")

    assert result["proven_written"] == result["proven_kit"] == 3
    say("3 outputs proven with the written functions and with the kit's")
    assert all(row["agrees"] for row in result["loads"])
    say(f"OpenSTA's loads on {result['net']} agree with the written figures")
    text = (tmp_path / "reports" / "map-tt.md").read_text()
    assert "Verdict: pass." in text and f"## OpenSTA on net {result['net']}" in text


def test_report_net_total_by_hand(tmp_path, say):
    result = check(tmp_path, SAMPLE)
    rows = {row["pin"]: row for row in result["loads"]}
    pins = [row for name, row in rows.items() if name != "total"]
    # Add the loads of the pins by hand and compare with OpenSTA's net total
    least = sum(row["written"][0] for row in pins)
    greatest = sum(row["written"][1] for row in pins)
    assert rows["total"]["opensta"][0] == pytest.approx(least, abs=0.5e-6)
    assert rows["total"]["opensta"][1] == pytest.approx(greatest, abs=0.5e-6)
    say(f"net {result['net']}: {len(pins)} pins add up to {least:.6f}-{greatest:.6f} pF, "
        f"OpenSTA {rows['total']['opensta'][0]:.6f}-{rows['total']['opensta'][1]:.6f}")


# Libraries and designs that must fail


def test_one_cell_class_fails_clearly(tmp_path, say):
    library = cut(["inv_1"], tmp_path / "one.lib")
    with pytest.raises(CheckError) as error:
        check(tmp_path, library)
    message = str(error.value)
    assert "Yosys mapping with" in message and "failed with exit" in message
    assert message.endswith("The library holds 1 combinational cell class: sky130_fd_sc_hd__inv_1"), message
    say(f"a library of inv_1 alone fails: {message}")


def test_two_cell_classes_fail(tmp_path, say):
    library = cut(["clkbuf_8", "mux2i_1"], tmp_path / "two.lib")
    with pytest.raises(CheckError, match="holds 2 combinational cell classes") as error:
        check(tmp_path, library)
    say(f"clkbuf_8 with mux2i_1 fails: {error.value}")


@pytest.mark.parametrize("garble, says", [
    (lambda text: text.replace("area : 3.7536;", "area : 3.75#36;", 1), "area reads '3.75#36', not a finite number"),
    (lambda text: text[: len(text) // 2], "can't be parsed"),
    (lambda text: re.sub(r"rise_capacitance_range \(([0-9.]+), ", r"rise_capacitance_range (\1x, ", text, count=1),
     "not a finite number"),
])
def test_garbled_library_fails(garble, says, tmp_path, say):
    library = tmp_path / "garbled.lib"
    library.write_text(garble(SAMPLE.read_text()))
    with pytest.raises(CheckError, match=re.escape(says)) as error:
        check(tmp_path, library)
    say(f"garbled library fails: {error.value}")


def test_missing_inputs_fail(tmp_path, say):
    with pytest.raises(CheckError, match="is missing") as error:
        check(tmp_path, tmp_path / "none.lib")
    say(f"missing library: {error.value}")
    with pytest.raises(CheckError, match="design .* is missing") as error:
        check(tmp_path, SAMPLE, design=tmp_path / "none.v")
    say(f"missing design: {error.value}")


def test_design_needing_a_missing_cell_fails(tmp_path, say):
    with pytest.raises(CheckError, match=r"holds cells the library lacks: 1 \$_DFF_P_") as error:
        check(tmp_path, SAMPLE, design=CASES / "flop.v", top="flop")
    say(f"a flop with no flop in the library fails: {error.value}")


def test_missing_tool_fails(tmp_path, monkeypatch, say):
    monkeypatch.setattr(mapping.shutil, "which", lambda name: None if name == "yosys" else shutil.which(name))
    with pytest.raises(CheckError, match="^yosys is not on PATH") as error:
        check(tmp_path, SAMPLE)
    say(f"no yosys: {error.value}")


def twin_library(path):
    """Write the tt sample with one more, made-up cell of two outputs: nand2_1 with its AND beside it."""
    header, cells = blocks(SAMPLE.read_text())
    twin = "\n".join(cells[PREFIX + "nand2_1"]).replace(PREFIX + "nand2_1", PREFIX + "twin_1")
    output = twin[twin.index('    pin ("Y") {'):twin.rindex("    }") + 5]
    twin = twin.replace(output, output + "\n" + output.replace('pin ("Y")', 'pin ("Z")').replace(
        'function : "(!A) | (!B)"', 'function : "(A&B)"'))
    lines = header + [line for block in cells.values() for line in block] + twin.splitlines() + ["}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_multi_output_cell_is_left_to_dont_use(tmp_path, say):
    library = twin_library(tmp_path / "twin.lib")
    result = check(tmp_path, library)
    assert result["passed"] and result["dont_use"] == [PREFIX + "twin_1"]
    assert PREFIX + "twin_1" not in result["cells"]
    say(f"a cell of two outputs is passed to abc -dont_use and the mapping passes: {result['dont_use']}")


def test_multi_output_warning_fails_without_dont_use(tmp_path, monkeypatch, say):
    library = twin_library(tmp_path / "twin.lib")
    monkeypatch.setattr(mapping, "multi_output", lambda cells: [])
    with pytest.raises(CheckError, match=r'warned: ABC: Warning: Detected 1 multi-output cells') as error:
        check(tmp_path, library)
    say(f"without -dont_use ABC's warning of the library fails the check: {error.value}")


# A wrong function


def test_wrong_mux_function_fails(tmp_path, say):
    text = SAMPLE.read_text()
    assert text.count(MUX) == 1
    library = tmp_path / "wrong.lib"
    library.write_text(text.replace(MUX, MUX_SELECT_INVERTED))

    # Map with the wrong library: ABC swaps A0 and A1, so only the kit's functions see the error
    with pytest.raises(CheckError, match="equivalence with the kit library failed") as error:
        check(tmp_path, library)
    say(f"mapped with the select inverted, the proof with the kit's functions fails: {error.value}")
    mapped = tmp_path / "build" / "checks" / "map" / "tt" / "mapped.v"
    assert re.search(r"sky130_fd_sc_hd__mux2i_1 \S+ \(\n\s+\.A0\(a1\),\n\s+\.A1\(a0\),", mapped.read_text())
    say("the wrong library's mapping drives mux2i_1 A0 from a1 and A1 from a0")

    # Prove the good mapping with the wrong functions
    check(tmp_path / "good", SAMPLE)
    good = tmp_path / "good" / "build" / "checks" / "map" / "tt" / "mapped.v"
    folder = tmp_path / "prove"
    folder.mkdir()
    with pytest.raises(CheckError, match="equivalence with the written library failed") as error:
        mapping.prove(mapping.DESIGN.resolve(), "small", good, library, folder, 3, "written library")
    say(f"the good mapping with the select inverted fails: {error.value}")


# Readers and limits


def test_load_of_a_pin_takes_both_edges(tmp_path, say):
    template = SAMPLE.read_text()
    header, cells = blocks(template)
    block = "\n".join(cells[PREFIX + "inv_1"])
    for rise, fall in (((1.0, 2.0), (1.5, 3.0)), ((1.5, 3.0), (1.0, 2.0))):
        changed = re.sub(r"rise_capacitance_range \([^)]*\)", f"rise_capacitance_range ({rise[0]}, {rise[1]})", block)
        changed = re.sub(r"fall_capacitance_range \([^)]*\)", f"fall_capacitance_range ({fall[0]}, {fall[1]})", changed)
        path = tmp_path / "edges.lib"
        path.write_text("\n".join(header) + "\n" + changed + "\n}\n")
        load = mapping.read_library(path)[PREFIX + "inv_1"]["inputs"]["A"]
        assert load == {"min": 1.0, "max": 3.0}
        say(f"rise {rise}, fall {fall}: load 1.0-3.0, the least and greatest of both edges")


def test_busiest_net_in_both_orders(say):
    cells = {"inv": {"inputs": {"A": {}}}, "nand": {"inputs": {"A": {}, "B": {}}}}
    for first, second in (("n1", "n2"), ("n2", "n1")):
        placed = {"u1": ("inv", {"A": first, "Y": "o1"}), "u2": ("nand", {"A": second, "B": second, "Y": "o2"}),
                  "u3": ("inv", {"A": second, "Y": "o3"})}
        net, loads = mapping.busiest_net(placed, cells)
        assert net == second and len(loads) == 3
        say(f"{first} has 1 load and {second} 3: {net} is chosen")
    placed = {"u1": ("inv", {"A": "n2", "Y": "o1"}), "u2": ("inv", {"A": "n1", "Y": "o2"})}
    assert mapping.busiest_net(placed, cells)[0] == "n1"
    say("a tie goes to the first name, n1")


@pytest.mark.parametrize("offset, agrees", [(0.5e-6 - 1e-9, True), (0.5e-6 + 1e-9, False),
                                             (-(0.5e-6 - 1e-9), True), (-(0.5e-6 + 1e-9), False)])
def test_load_just_inside_and_past_rounding(offset, agrees, say):
    expected = {"pins": [("u1", "A", "inv")], "loads": {"u1/A": {"min": 0.001, "max": 0.002}}}
    rows, misses = mapping.compare_loads("n1", expected, (0.001, 0.002), {"u1/A": (0.001, 0.002 + offset)})
    assert rows[0]["agrees"] is agrees and (not misses) is agrees
    rows, misses = mapping.compare_loads("n1", expected, (0.001 + offset, 0.002), {"u1/A": (0.001, 0.002)})
    assert rows[-1]["agrees"] is agrees and (not misses) is agrees
    say(f"a load {offset * 1e6:+.3f} fF off its written figure: {'agrees' if agrees else 'misses'}")


def test_other_loads_on_the_net_fail(say):
    expected = {"pins": [("u1", "A", "inv")], "loads": {"u1/A": {"min": 0.001, "max": 0.002}}}
    rows, misses = mapping.compare_loads("n1", expected, (0.001, 0.002), {"u2/A": (0.001, 0.002)})
    assert misses and "OpenSTA lists the loads u2/A" in misses[0]
    say(f"a load pin the netlist does not name: {misses[0]}")


@pytest.mark.parametrize("offset, agrees", [(0.5e-6 - 1e-9, True), (0.5e-6 + 1e-9, False)])
def test_area_just_inside_and_past_rounding(offset, agrees, say):
    cells = {"inv": {"area": 3.7536}, "nand": {"area": 3.7536}, "mux": {"area": 10.0096}}
    # Add 6 x 3.7536 + 12 x 3.7536 + 1 x 10.0096 by hand
    area = mapping.hand_area({"inv": 6, "nand": 12, "mux": 1}, cells)
    assert area == pytest.approx(77.5744, abs=1e-9)
    assert mapping.within(77.5744 + offset, area, mapping.AREA_ROUNDING) is agrees
    say(f"chip area {offset * 1e6:+.3f} um2 x 1e-6 off the hand sum 77.5744: {'agrees' if agrees else 'misses'}")


def test_report_net_reader(say):
    lines = ["Net x1", " Pin capacitance: 0.005935-0.007390", "Load pins",
             " u1/A input (sky130_fd_sc_hd__inv_1) 0.002423",
             " u2/A input (sky130_fd_sc_hd__nand2_1) 0.001756-0.002484", " y output port"]
    total, loads = mapping.report_net_loads(lines, "x1")
    assert total == (0.005935, 0.00739)
    assert loads == {"u1/A": (0.002423, 0.002423), "u2/A": (0.001756, 0.002484)}
    say("report_net: a single load reads as its own least and greatest, a range as its ends")
    with pytest.raises(CheckError, match="has no pin capacitance line"):
        mapping.report_net_loads(lines[:1] + lines[2:], "x1")
    say("a report_net without its pin capacitance line fails")


def test_stat_reader(say):
    lines = ["=== small ===", "       29        - wires", "       19   77.574 cells",
             "        6   22.522   sky130_fd_sc_hd__inv_1", "        1    10.01   sky130_fd_sc_hd__mux2i_1",
             "   Chip area for module '\\small': 77.574400"]
    counts, area = mapping.stat_figures(lines, "small")
    assert counts == {"sky130_fd_sc_hd__inv_1": 6, "sky130_fd_sc_hd__mux2i_1": 1} and area == 77.5744
    say(f"stat: {counts}, {area} um2")
    with pytest.raises(CheckError, match="has no chip area"):
        mapping.stat_figures(lines[:-1], "small")
    with pytest.raises(CheckError, match="has no stat report"):
        mapping.stat_figures(lines[1:], "small")
    say("a stat report without its area, or with no report, fails")


@pytest.mark.parametrize("lines, says", [
    (["Of those cells 3 are proven and 0 are unproven.", "Equivalence successfully proven!"], None),
    (["Of those cells 2 are proven and 1 are unproven."], "no proof"),
    (["Of those cells 2 are proven and 0 are unproven.", "Equivalence successfully proven!"], "2 outputs proven"),
    (["nothing here"], "no proof"),
])
def test_equivalence_reader(lines, says, say):
    if says is None:
        assert mapping.equivalence(lines, 3, "proof") == 3
        say("3 of 3 outputs proven passes")
        return
    with pytest.raises(CheckError, match=says) as error:
        mapping.equivalence(lines, 3, "proof")
    say(f"{lines[0]!r} fails: {error.value}")


def test_warnings_split(say):
    lines = ['ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
             "ABC: Warning: Templates are not defined.", "Warning: Replacing memory \\x with list of registers.",
             "3.1. Executing CHECK pass", "1. Executing Liberty frontend: build/test_warning_fail0/a.lib"]
    expected, unexpected = mapping.warnings_of(lines)
    assert expected == lines[:1] and unexpected == lines[1:3]
    say(f"expected: {expected}; unexpected: {unexpected}; a path holding the word is no warning")


def test_error_lines(say):
    lines = ["ABC: Error: Current library is not available.", "ERROR: ABC script did not complete successfully",
             "1. Executing Liberty frontend: build/test_error_fail0/a.lib", "Found and reported 0 problems."]
    assert mapping.error_lines(lines) == lines[:2]
    say(f"error lines: {mapping.error_lines(lines)}")
