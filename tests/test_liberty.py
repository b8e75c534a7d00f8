"""Liberty writer and merge tests."""

import copy
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from iris_pincap import kit
from iris_pincap.checks.common import CheckError, read_written_receivers
from iris_pincap.lef import LefError, read_lef
from iris_pincap.liberty import (
    INDEX_SLACK, RANGE_SLACK, RECEIVER_TABLES, LibertyError, load_factor, merge, number, pin_figures, slew_index,
    write_cell, write_cell_file,
)
from iris_pincap.table import refined

ROOT = Path(__file__).resolve().parents[1]
HEADER = ROOT / "tests" / "cases" / "kit" / "header_complete.lib"
CELLS = ["clkbuf_8", "mux2i_1", "ebufn_2", "a2bb2o_4", "fa_1", "sdfxtp_1", "inv_1", "nand2_1"]


def figure(rise, fall, below, above):
    """Make one pin's test figures in fF, ranges spread around the means."""
    return {
        "rise": rise,
        "fall": fall,
        "rise_range": [rise - below, rise + above],
        "fall_range": [fall - below, fall + above],
    }


# Made-up test values in fF, not measurements.
TEST_FIGURES = {
    "clkbuf_8": {"A": {"rise": 4.31, "fall": 4.28, "rise_range": [4.1, 4.4], "fall_range": [4.0, 4.35]}},
    "mux2i_1": {"A0": figure(2.5, 2.25, 0.5, 0.5), "A1": figure(2.75, 2.5, 0.25, 0.5), "S": figure(5.0, 4.5, 0.5, 1.0)},
    "ebufn_2": {"A": figure(2.0, 1.75, 0.25, 0.25), "TE_B": figure(4.5, 4.0, 0.5, 0.5)},
    "a2bb2o_4": {
        "A1_N": figure(5.25, 4.75, 0.5, 0.25),
        "A2_N": figure(4.75, 4.25, 0.25, 0.25),
        "B1": figure(5.0, 4.5, 0.5, 0.5),
        "B2": figure(4.5, 4.25, 0.25, 0.5),
    },
    "fa_1": {"A": figure(7.0, 6.5, 1.0, 0.5), "B": figure(6.25, 6.0, 0.5, 0.5), "CIN": figure(4.5, 4.5, 0.25, 0.25)},
    "sdfxtp_1": {
        "CLK": figure(1.875, 1.75, 0.125, 0.125),
        "D": figure(1.75, 1.625, 0.125, 0.25),
        "SCD": figure(1.875, 1.75, 0.25, 0.125),
        "SCE": figure(3.5, 3.25, 0.25, 0.25),
    },
    "inv_1": {"A": figure(2.5, 2.25, 0.125, 0.25)},
    "nand2_1": {"A": figure(2.5, 2.375, 0.5, 0.125), "B": figure(2.625, 2.25, 0.25, 0.125)},
}


# Made-up own capacitance of the three-state output, in fF.
TEST_OUTPUTS = {"ebufn_2": {"Z": 4.625}}


def value(attribute):
    """Return a parsed Liberty value as plain text or number."""
    return getattr(attribute, "value", attribute)


@pytest.fixture(scope="module")
def corner():
    return kit.corner("tt", spec=ROOT / "signoff/pincap.limits.toml")


@pytest.fixture(scope="module")
def summary(corner):
    print("\nreading the kit Liberty summary at tt (about 15 s unless cached)", flush=True)
    return kit.kit_library(kit.open_kit(), corner, CELLS, build=ROOT / "build")


@pytest.fixture(scope="module")
def layout():
    print("\nreading the kit LEF", flush=True)
    return read_lef(kit.open_kit().lef, CELLS)


@pytest.fixture(scope="module")
def cell_files(tmp_path_factory, summary, corner, layout):
    folder = tmp_path_factory.mktemp("liberty")
    files = []
    for cell in CELLS:
        print(f"writing {cell} at tt", flush=True)
        path = folder / f"{cell}.lib"
        write_cell_file(path, write_cell(summary, corner, cell, TEST_FIGURES[cell], layout, TEST_OUTPUTS.get(cell)))
        files.append(path)
    return files


@pytest.fixture(scope="module")
def merged(cell_files):
    path = cell_files[0].parent / "merged" / "iris_pincap__tt.lib"
    print(f"merging {len(cell_files)} cells", flush=True)
    merge(cell_files, path)
    return path


@pytest.fixture(scope="module")
def library(merged):
    print("reading the merged library back with liberty-parser", flush=True)
    return parse_liberty(merged.read_text())


def write_mux(summary, corner, layout, figures):
    """Write mux2i_1 with changed figures."""
    return write_cell(summary, corner, "mux2i_1", figures, layout)


def test_lef_area_matches_kit(summary, layout):
    for cell in CELLS:
        print(f"{cell}: LEF area {layout[cell]['area']:.6f} um^2, kit {summary['cells'][cell]['area']:.6f} um^2")
        assert math.isclose(layout[cell]["area"], summary["cells"][cell]["area"], rel_tol=0, abs_tol=1e-6)


def test_lef_missing_cell_fails():
    print("reading a cell the LEF lacks")
    with pytest.raises(LefError, match="no_such_cell_1"):
        read_lef(kit.open_kit().lef, ["clkbuf_8", "no_such_cell_1"])


def test_header_equals_kit(library, summary):
    header = summary["header"]
    for name in kit.HEADER_SIMPLE:
        written = value(library[name])
        print(f"{name}: written {written}, kit {header[name]}")
        try:
            assert float(written) == float(header[name])
        except ValueError:
            assert str(written) == header[name]
    unit = library["capacitive_load_unit"]
    assert [float(unit[0]), value(unit[1])] == header["capacitive_load_unit"]
    assert [[value(n), float(v)] for n, v in library.get_attributes("voltage_map")] == header["voltage_map"]
    conditions = library.get_group("operating_conditions")
    assert value(conditions.args[0]) == header["operating_conditions"]["name"]
    for name in ("process", "temperature", "voltage"):
        assert float(conditions[name]) == float(header["operating_conditions"][name])
    assert value(conditions["tree_type"]) == header["operating_conditions"]["tree_type"]
    assert value(library.args[0]) == "iris_pincap__tt"


def test_capacitance_is_mean(library):
    for cell in CELLS:
        for pin in TEST_FIGURES[cell]:
            group = library.get_group("cell", kit.PREFIX + cell).get_group("pin", pin)
            rise, fall, mean = group["rise_capacitance"], group["fall_capacitance"], group["capacitance"]
            print(f"{cell}/{pin}: rise {rise} fall {fall} capacitance {mean}")
            assert math.isclose(mean, (rise + fall) / 2, rel_tol=1e-9)


def test_femtofarad_to_picofarad(cell_files):
    print("clkbuf_8/A rise 4.31 fF must read 0.00431 pf")
    text = cell_files[0].read_text()
    assert "rise_capacitance : 0.00431;" in text
    assert "fall_capacitance : 0.00428;" in text
    assert "capacitance : 0.004295;" in text
    assert "rise_capacitance_range (0.0041, 0.0044);" in text
    assert load_factor({"capacitive_load_unit": [1.0, "pf"]}) == pytest.approx(0.001, rel=1e-12)
    assert load_factor({"capacitive_load_unit": [1.0, "ff"]}) == pytest.approx(1.0, rel=1e-12)


def test_ranges_min_then_max(library):
    for cell in CELLS:
        for pin, figures in TEST_FIGURES[cell].items():
            group = library.get_group("cell", kit.PREFIX + cell).get_group("pin", pin)
            for edge in ("rise", "fall"):
                written = [float(x) for x in group[f"{edge}_capacitance_range"]]
                expected = [x * 0.001 for x in figures[f"{edge}_range"]]
                print(f"{cell}/{pin} {edge}_capacitance_range {written}")
                assert written == pytest.approx(expected, rel=1e-9)
                assert written[0] <= float(group[f"{edge}_capacitance"]) <= written[1]


def test_swapped_range_fails(summary, corner, layout):
    print("writing mux2i_1 with A0 rise_range given as (4.4, 4.1)")
    figures = copy.deepcopy(TEST_FIGURES["mux2i_1"])
    figures["A0"] = {"rise": 4.31, "fall": 4.28, "rise_range": [4.4, 4.1], "fall_range": [4.0, 4.35]}
    with pytest.raises(LibertyError, match="pin A0: rise_range min 4.4 exceeds max 4.1"):
        write_mux(summary, corner, layout, figures)


@pytest.mark.parametrize("bounds", [[4.1, 4.4, 4.5], [4.1], 4.4])
def test_range_not_a_pair_fails(bounds, say):
    # Give clkbuf_8 A a rise range other than a pair; its first two values would hold the mean.
    figures = copy.deepcopy(TEST_FIGURES["clkbuf_8"]["A"])
    figures["rise_range"] = bounds
    with pytest.raises(LibertyError, match=r"cell clkbuf_8 pin A: rise_range is not a pair \(min, max\)") as error:
        pin_figures("clkbuf_8", "A", figures)
    say(f"A rise_range {bounds}: {error.value}")


def test_mean_outside_range_fails(summary, corner, layout):
    print("writing mux2i_1 with S fall above its range")
    figures = copy.deepcopy(TEST_FIGURES["mux2i_1"])
    figures["S"]["fall"] = 9.0
    with pytest.raises(LibertyError, match="pin S: fall 9.0 lies outside"):
        write_mux(summary, corner, layout, figures)


# Made-up range of 2.0 to 2.5 fF; the mean may pass either end by RANGE_SLACK of the greatest, for rounding.
LEAST, GREATEST = 2.0, 2.5
SLACK = RANGE_SLACK * GREATEST
RANGE_ENDS = {"low": LEAST - SLACK, "high": GREATEST + SLACK}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_mean_at_the_range_slack(edge, side, say):
    # Move one edge's mean 0.1 of the slack inside, then 0.1 past, the end of its range.
    inward = 1.0 if side == "low" else -1.0
    other = "fall" if edge == "rise" else "rise"
    figures = {f"{name}_range": [LEAST, GREATEST] for name in ("rise", "fall")} | {other: 2.25}
    figures[edge] = RANGE_ENDS[side] + inward * 0.1 * SLACK
    checked = pin_figures("mux2i_1", "A0", figures)
    assert checked[edge] == figures[edge] and checked[f"{edge}_range"] == (LEAST, GREATEST)
    figures[edge] = RANGE_ENDS[side] - inward * 0.1 * SLACK
    with pytest.raises(LibertyError, match=f"pin A0: {edge} .* lies outside {edge}_range") as error:
        pin_figures("mux2i_1", "A0", figures)
    say(f"{edge} mean 0.9 of the slack past the {side} end passes, 1.1 fails: {error.value}")


def test_missing_pin_fails(summary, corner, layout):
    print("writing mux2i_1 without figures for S")
    figures = copy.deepcopy(TEST_FIGURES["mux2i_1"])
    del figures["S"]
    with pytest.raises(LibertyError, match="pin S has no figures"):
        write_mux(summary, corner, layout, figures)


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -2.5, "2.5", None])
def test_bad_figure_fails(summary, corner, layout, bad):
    print(f"writing mux2i_1 with A1 fall {bad!r}")
    figures = copy.deepcopy(TEST_FIGURES["mux2i_1"])
    figures["A1"]["fall"] = bad
    with pytest.raises(LibertyError, match="pin A1: fall"):
        write_mux(summary, corner, layout, figures)


def test_nan_in_range_fails(summary, corner, layout):
    print("writing mux2i_1 with a NaN in A1 rise_range")
    figures = copy.deepcopy(TEST_FIGURES["mux2i_1"])
    figures["A1"]["rise_range"] = [2.5, math.nan]
    with pytest.raises(LibertyError, match="pin A1: rise_range max nan"):
        write_mux(summary, corner, layout, figures)


def test_output_figures_refused(summary, corner, layout, library):
    print("writing ebufn_2 with input figures for the output Z")
    figures = copy.deepcopy(TEST_FIGURES["ebufn_2"])
    figures["Z"] = figure(2.75, 2.75, 0.25, 0.25)
    with pytest.raises(LibertyError, match="pin Z is an output"):
        write_cell(summary, corner, "ebufn_2", figures, layout, TEST_OUTPUTS["ebufn_2"])

    # Check Z carries its own capacitance alone, in pF
    output = library.get_group("cell", kit.PREFIX + "ebufn_2").get_group("pin", "Z")
    assert float(output["capacitance"]) == pytest.approx(TEST_OUTPUTS["ebufn_2"]["Z"] * 1e-3)
    for name in ("rise_capacitance", "fall_capacitance"):
        assert output[name] is None


@pytest.mark.parametrize(
    "name", ["nom_voltage", "slew_derate_from_library", "time_unit", "capacitive_load_unit", "voltage_map"]
)
def test_missing_header_attribute_fails(summary, corner, layout, name):
    print(f"writing mux2i_1 from a summary without {name}")
    broken = copy.deepcopy(summary)
    del broken["header"][name]
    with pytest.raises(LibertyError, match=f"summary header lacks {name}"):
        write_mux(broken, corner, layout, TEST_FIGURES["mux2i_1"])


# Kit Liberty header

# Attributes the kit reader needs at the library level, and inside operating_conditions.
HEADER_NEEDS = [*kit.HEADER_SIMPLE, "capacitive_load_unit", "operating_conditions", "voltage_map"]
CONDITION_NEEDS = ["voltage", "process", "temperature", "tree_type"]


def without(text, name):
    """Drop every statement of one attribute or group from Liberty text, a line at a time."""
    kept, skipping = [], False
    for line in text.splitlines(keepends=True):
        if skipping:
            skipping = line.strip() != "}"
            continue
        if re.split(r"[\s:(]+", line.strip(), maxsplit=1)[0] == name:
            skipping = line.rstrip().endswith("{")
            continue
        kept.append(line)
    return "".join(kept)


def header_kit(folder, corner, text):
    """Place Liberty text as the Liberty of a corner in a kit of its own; return the kit and the file."""
    root = folder / "pdk" / "sky130A"
    path = root / "libs.ref" / kit.LIBRARY / "lib" / f"{kit.PREFIX}{corner.tag}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return kit.Kit("sky130A", root), path


def test_kit_header_complete_reads(corner, tmp_path, say):
    sky130, path = header_kit(tmp_path, corner, HEADER.read_text())
    header = kit.kit_library(sky130, corner, [], build=tmp_path / "build")["header"]
    assert set(header) == set(HEADER_NEEDS)
    assert header["nom_voltage"] == "1.8" and header["slew_upper_threshold_pct_rise"] == "80.0"
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["operating_conditions"] == {"name": "tt_025C_1v80", "voltage": "1.8", "process": "1.0",
                                              "temperature": "25.0", "tree_type": "balanced_tree"}
    assert header["voltage_map"] == [["VPWR", 1.8], ["VGND", 0.0]]
    say(f"{HEADER.name} reads through the kit reader with its {len(header)} attributes")


@pytest.mark.parametrize("name, holder", [(name, "header") for name in HEADER_NEEDS]
                         + [(name, "operating_conditions") for name in CONDITION_NEEDS])
def test_kit_header_without_attribute_fails(corner, tmp_path, say, name, holder):
    # Drop the attribute from the complete header and read it as the kit's
    text = HEADER.read_text()
    short = without(text, name)
    assert short != text, f"{HEADER.name} has no {name} to drop"
    sky130, path = header_kit(tmp_path, corner, short)
    with pytest.raises(kit.KitError) as error:
        kit.kit_library(sky130, corner, [], build=tmp_path / "build")
    assert str(error.value) == f"{path}: {holder} lacks {name}"
    assert not (tmp_path / "build" / "kit").exists(), "a failed read stored a kit summary"
    say(f"without {name}: {error.value}")


@pytest.mark.parametrize("old, new, says", [
    ('capacitive_load_unit (1.0, "pf");', "capacitive_load_unit (1.0);",
     "header capacitive_load_unit (1.0) does not hold two values"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (one, "pf");',
     "header capacitive_load_unit (one, pf) has no number where one belongs"),
    ('voltage_map ("VGND", 0.0);', 'voltage_map ("VGND");', "header voltage_map (VGND) does not hold two values"),
    ('voltage_map ("VGND", 0.0);', 'voltage_map ("VGND", low);',
     "header voltage_map (VGND, low) has no number where one belongs"),
])
def test_kit_header_malformed_pair_fails(corner, tmp_path, say, old, new, says):
    text = HEADER.read_text()
    assert old in text
    sky130, path = header_kit(tmp_path, corner, text.replace(old, new))
    with pytest.raises(kit.KitError) as error:
        kit.kit_library(sky130, corner, [], build=tmp_path / "build")
    assert str(error.value) == f"{path}: {says}"
    say(f"{new}: {error.value}")


def test_wrong_corner_fails(summary, layout):
    print("writing the tt summary as corner ss")
    other = kit.corner("ss", spec=ROOT / "signoff/pincap.limits.toml")
    with pytest.raises(LibertyError, match="not corner ss"):
        write_mux(summary, other, layout, TEST_FIGURES["mux2i_1"])


def test_merge_two_cells(cell_files, tmp_path):
    path = tmp_path / "two.lib"
    print(f"merging {cell_files[2].name} and {cell_files[1].name}")
    merge([cell_files[2], cell_files[1]], path)
    text = path.read_text()
    assert text.count("library (") == 1
    assert text.count("capacitive_load_unit") == 1
    assert text.count("operating_conditions (") == 1
    first = text.index('cell ("sky130_fd_sc_hd__ebufn_2")')
    second = text.index('cell ("sky130_fd_sc_hd__mux2i_1")')
    assert first < second
    parsed = parse_liberty(text)
    assert [value(c.args[0]) for c in parsed.get_groups("cell")] == [
        "sky130_fd_sc_hd__ebufn_2",
        "sky130_fd_sc_hd__mux2i_1",
    ]
    assert [p.name for p in tmp_path.iterdir()] == ["two.lib"]


def test_merge_of_no_files_fails(tmp_path, say):
    out = tmp_path / "none.lib"
    with pytest.raises(LibertyError, match="no cell files to merge") as error:
        merge([], out)
    assert not out.exists()
    say(f"empty merge: {error.value}, no file written")


def test_merge_refuses_mismatched_header(summary, corner, layout, cell_files, tmp_path):
    print("merging a cell written with a changed slew_derate_from_library")
    changed = copy.deepcopy(summary)
    changed["header"]["slew_derate_from_library"] = "0.5"
    odd = tmp_path / "odd.lib"
    write_cell_file(odd, write_mux(changed, corner, layout, TEST_FIGURES["mux2i_1"]))
    out = tmp_path / "refused.lib"
    with pytest.raises(LibertyError, match="header differs"):
        merge([cell_files[0], odd], out)
    assert not out.exists()


def test_merge_refuses_a_cell_twice(cell_files, tmp_path):
    print("merging clkbuf_8 twice")
    with pytest.raises(LibertyError, match="already in the merge"):
        merge([cell_files[0], cell_files[0]], tmp_path / "twice.lib")


def test_read_back_values(library, summary, layout):
    cells = library.get_groups("cell")
    assert [value(c.args[0]) for c in cells] == [kit.PREFIX + cell for cell in CELLS]
    for cell in CELLS:
        print(f"reading back {cell}")
        group = library.get_group("cell", kit.PREFIX + cell)
        kit_cell = summary["cells"][cell]
        assert float(group["area"]) == pytest.approx(layout[cell]["area"], rel=1e-9)
        assert sorted(value(g.args[0]) for g in group.get_groups("pg_pin")) == sorted(kit_cell["pg_pins"])
        for pg_pin in group.get_groups("pg_pin"):
            expected = kit_cell["pg_pins"][value(pg_pin.args[0])]
            assert {a.name: value(a.value) for a in pg_pin.attributes} == expected
        flop = group.get_groups("ff")
        if kit_cell["ff"]:
            assert [value(a) for a in flop[0].args] == kit_cell["ff"]["state"]
            assert value(flop[0]["clocked_on"]) == kit_cell["ff"]["clocked_on"]
            assert value(flop[0]["next_state"]) == kit_cell["ff"]["next_state"]
        else:
            assert flop == []
        assert sorted(value(p.args[0]) for p in group.get_groups("pin")) == sorted(kit_cell["pins"])
        for pin in group.get_groups("pin"):
            name = value(pin.args[0])
            kit_pin = kit_cell["pins"][name]
            assert value(pin["direction"]) == layout[cell]["pins"][name]["direction"]
            for attribute in ("function", "three_state", "related_power_pin", "related_ground_pin"):
                assert value(pin[attribute]) == kit_pin.get(attribute)
            assert (value(pin["clock"]) == "true") == (kit_pin.get("clock") == "true")
            if name in TEST_FIGURES[cell]:
                figures = TEST_FIGURES[cell][name]
                assert float(pin["rise_capacitance"]) == pytest.approx(figures["rise"] * 0.001, rel=1e-9)
                assert float(pin["fall_capacitance"]) == pytest.approx(figures["fall"] * 0.001, rel=1e-9)


def run_tool(command):
    """Run a tool that must be installed, returning its exit code and output lines."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH; the check can't run")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    lines = (result.stdout + result.stderr).splitlines()
    for line in lines:
        print(f"  {command[0]}: {line}")
    return result.returncode, lines


def test_opensta_reads_merged(merged, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {merged}\n"
        "foreach cell [get_lib_cells iris_pincap__tt/*] { puts \"loaded [get_name $cell]\" }\n"
    )
    print("reading the merged library with OpenSTA")
    code, lines = run_tool(["sta", "-no_init", "-exit", str(script)])
    assert code == 0
    assert not [line for line in lines if "Warning" in line or "Error" in line]
    assert sorted(line.split()[1] for line in lines if line.startswith("loaded ")) == sorted(
        kit.PREFIX + cell for cell in CELLS
    )


def test_yosys_reads_merged(merged):
    print("reading the merged library with Yosys")
    code, lines = run_tool(["yosys", "-p", f"read_liberty -lib {merged}"])
    assert code == 0
    assert not [line for line in lines if "error" in line.lower() or "warning" in line.lower()]
    assert f"Imported {len(CELLS)} cell types from liberty file." in lines


# CCS receiver tables

# Made-up offsets in fF of each receiver table from a pin's base, so that a swapped table shows.
RECEIVER_OFFSETS = {"receiver_capacitance1_rise": 0.0, "receiver_capacitance1_fall": 0.25,
                    "receiver_capacitance2_rise": 0.625, "receiver_capacitance2_fall": 1.125}
# Made-up base in fF of each input pin's receiver tables.
RECEIVER_BASES = {"mux2i_1": {"A0": 2.0, "A1": 2.25, "S": 4.5}, "nand2_1": {"A": 2.125, "B": 2.375},
                  "inv_1": {"A": 1.875}}


def receivers_of(cell, slews):
    """Make one cell's test receiver tables in fF, rising with the slew, with the keys fit adds besides."""
    found = {}
    for pin, base in RECEIVER_BASES[cell].items():
        tables = {name: [base + offset + 0.0625 * step for step in range(len(slews))]
                  for name, offset in RECEIVER_OFFSETS.items()}
        found[pin] = {"slews": list(slews), "tables": tables, "load": 0.005, "basis": {}, "states": {}}
    return found


def write_receivers(summary, corner, layout, cell, receivers):
    """Write one cell with receiver tables."""
    return write_cell(summary, corner, cell, TEST_FIGURES[cell], layout, receivers=receivers)


@pytest.fixture(scope="module")
def index(summary):
    """Return the receiver template's slews, the kit's 7 with the geometric mean between each pair."""
    return refined(slew_index(summary))


@pytest.fixture(scope="module")
def written_index(index):
    """Return the template's slews as the writer prints them, with ten significant digits."""
    return [float(number(slew)) for slew in index]


@pytest.fixture(scope="module")
def receiver_files(tmp_path_factory, summary, corner, layout, index):
    folder = tmp_path_factory.mktemp("receivers")
    files = {}
    for cell in RECEIVER_BASES:
        print(f"writing {cell} at tt with receiver tables", flush=True)
        files[cell] = folder / f"{cell}.lib"
        write_cell_file(files[cell], write_receivers(summary, corner, layout, cell, receivers_of(cell, index)))
    return files


def test_receiver_tables_written(receiver_files, index, written_index, say):
    assert len(index) == 13
    library = parse_liberty(receiver_files["mux2i_1"].read_text())
    template = library.get_group("lu_table_template", "receiver_capacitance_template")
    assert value(template["variable_1"]) == "input_net_transition"
    assert [float(x) for x in template.get_array("index_1")[0]] == written_index
    cell = library.get_group("cell", kit.PREFIX + "mux2i_1")
    sent = receivers_of("mux2i_1", index)
    for pin, entry in sent.items():
        holder = cell.get_group("pin", pin).get_groups("receiver_capacitance")
        assert len(holder) == 1
        assert [group.group_name for group in holder[0].groups] == list(RECEIVER_TABLES)
        for name in RECEIVER_TABLES:
            table = holder[0].get_group(name)
            assert value(table.args[0]) == "receiver_capacitance_template"
            assert [float(x) for x in table.get_array("index_1")[0]] == written_index
            written = [float(x) for x in value(table["values"][0]).split(",")]
            assert written == pytest.approx([x * 1e-3 for x in entry["tables"][name]], rel=1e-9)
        say(f"mux2i_1 {pin}: four tables in pF on the {len(index)} slews of the template")
    assert cell.get_group("pin", "Y").get_groups("receiver_capacitance") == []


def reorder(text):
    """Move each fall table above the rise table before it."""
    lines = text.splitlines()
    rises = [number for number, line in enumerate(lines) if re.match(r"\s*receiver_capacitance\d_rise \(", line)]
    for number in rises:
        lines[number:number + 8] = lines[number + 4:number + 8] + lines[number:number + 4]
    return "\n".join(lines) + "\n"


def swap_names(text):
    """Swap the rise and fall names of every receiver table, as a faulty writer would."""
    return re.sub(r"(receiver_capacitance\d)_(rise|fall)",
                  lambda match: f"{match[1]}_{'fall' if match[2] == 'rise' else 'rise'}", text)


@pytest.mark.parametrize("form, changed", [("as written", None), ("fall above rise", reorder),
                                           ("rise and fall swapped", swap_names)])
def test_reader_gives_receivers_back(receiver_files, index, written_index, tmp_path, say, form, changed):
    path = tmp_path / "mux2i_1.lib"
    text = receiver_files["mux2i_1"].read_text()
    path.write_text(changed(text) if changed else text)
    assert (path.read_text() != text) == (changed is not None)
    found = read_written_receivers(path, "mux2i_1")
    sent = receivers_of("mux2i_1", index)
    assert sorted(found) == sorted(sent)

    # Compare each table with the table of its own name
    differing = sorted({name for pin in sent for name in RECEIVER_TABLES
                        if found[pin][name] != pytest.approx(sent[pin]["tables"][name], rel=1e-9)})
    for pin in sent:
        assert found[pin]["slews"] == written_index
        assert found[pin]["slews"] == pytest.approx(index, rel=INDEX_SLACK)
    if changed is swap_names:
        assert differing == sorted(RECEIVER_TABLES)
    else:
        assert differing == []
    say(f"{form}: {len(differing)} of {len(RECEIVER_TABLES)} tables differ from those sent")


def short(entry, name):
    entry["tables"][name] = entry["tables"][name][:-1]


# Move this slew of an entry, the midpoint between the kit's 4th and 5th slews.
NUDGED = 7


def nudge(share):
    """Move one midpoint slew of an entry by a share of itself."""
    def change(entry, name):
        entry["slews"][NUDGED] *= 1 + share
    return change


# Faults of one pin's receiver entry: the pin, the table, the change and the message.
RECEIVER_FAULTS = [
    ("S", None, lambda entry, name: entry.clear(), r"pin S: receiver entry lacks slews"),
    ("A1", "receiver_capacitance2_fall", lambda entry, name: entry["tables"].pop(name),
     r"pin A1: receiver tables lack receiver_capacitance2_fall"),
    ("A0", "receiver_capacitance1_fall", short, r"pin A0: receiver_capacitance1_fall holds 12 values for 13 slews"),
    ("A0", "receiver_capacitance2_rise", lambda entry, name: entry["tables"][name].__setitem__(3, math.nan),
     r"pin A0: receiver_capacitance2_rise at 0\.03499636\d* ns nan is not finite and positive"),
    ("S", "receiver_capacitance1_rise", lambda entry, name: entry["tables"][name].__setitem__(0, 0.0),
     r"pin S: receiver_capacitance1_rise at 0.01 ns 0.0 is not finite and positive"),
    ("S", None, lambda entry, name: entry.__setitem__("slews", entry["slews"][:-1]),
     r"pin S: receiver slews hold 12 points, the template receiver_capacitance_template 13"),
    ("A1", None, lambda entry, name: entry["slews"].reverse(), r"pin A1: receiver slews do not increase at 1.5 then"),
    ("A1", None, nudge(1.1 * INDEX_SLACK),
     r"pin A1: receiver slew 0\.18594557\d* ns is not the template receiver_capacitance_template's "
     r"0\.18594557\d* ns"),
]


@pytest.mark.parametrize("pin, name, change, says", RECEIVER_FAULTS)
def test_receiver_fault_fails(summary, corner, layout, index, say, pin, name, change, says):
    receivers = receivers_of("mux2i_1", index)
    change(receivers[pin], name)
    with pytest.raises(LibertyError, match=f"cell mux2i_1 {says}") as error:
        write_receivers(summary, corner, layout, "mux2i_1", receivers)
    say(f"{error.value}")


def test_receiver_slew_within_slack_passes(summary, corner, layout, index, say):
    receivers = receivers_of("mux2i_1", index)
    nudge(0.9 * INDEX_SLACK)(receivers["A1"], None)
    text = write_receivers(summary, corner, layout, "mux2i_1", receivers)
    assert text.count("receiver_capacitance () {") == 3
    say(f"a slew {0.9 * INDEX_SLACK:g} of itself off the template passes, {1.1 * INDEX_SLACK:g} fails")


@pytest.mark.parametrize("change, says", [
    (lambda receivers: receivers.pop("A0"), "cell mux2i_1 pin A0 has no receiver tables"),
    (lambda receivers: receivers.__setitem__("Y", receivers["S"]),
     "cell mux2i_1 pin Y is an output; only inputs take receiver tables"),
    (lambda receivers: receivers.__setitem__("Q", receivers["S"]),
     "cell mux2i_1 has no signal pin Q for its receiver tables"),
])
def test_receiver_pins_must_match(summary, corner, layout, index, say, change, says):
    receivers = receivers_of("mux2i_1", index)
    change(receivers)
    with pytest.raises(LibertyError, match=says):
        write_receivers(summary, corner, layout, "mux2i_1", receivers)
    say(says)


def test_no_receivers_writes_no_group(summary, corner, layout, cell_files, say):
    text = write_mux(summary, corner, layout, TEST_FIGURES["mux2i_1"])
    assert "receiver_capacitance ()" not in text
    assert text.count('lu_table_template ("receiver_capacitance_template")') == 1
    say("receivers=None writes the template in the header and no receiver group")


def test_slew_index_must_exist_and_agree(summary, corner, layout, say):
    # Take every pin's slew index away
    bare = copy.deepcopy(summary)
    for cell in bare["cells"].values():
        for pin in cell["pins"].values():
            pin.pop("slew_index", None)
    with pytest.raises(LibertyError, match="no cell pin of the kit summary has a slew index") as error:
        write_mux(bare, corner, layout, TEST_FIGURES["mux2i_1"])
    say(f"{error.value}")

    # Change the last slew of one pin
    odd = copy.deepcopy(summary)
    odd["cells"]["nand2_1"]["pins"]["Y"]["slew_index"][-1] = 1.6
    first = next(name for name, cell in odd["cells"].items()
                 if any("slew_index" in pin for pin in cell["pins"].values()))
    with pytest.raises(LibertyError, match=rf"cell nand2_1 pin Y \(.*, 1.6\) differs from cell {first} pin ") as error:
        write_mux(odd, corner, layout, TEST_FIGURES["mux2i_1"])
    say(f"{error.value}")


def drop(text, marker, offset, count):
    """Drop count lines from offset past the first line holding marker."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if marker in line) + offset
    del lines[start:start + count]
    return "\n".join(lines) + "\n"


def garble_values(text, name, item):
    """Replace the values of one table with item, or drop its last value when item is None."""
    lines = text.splitlines()
    number = next(number for number, line in enumerate(lines) if f"{name} (" in line) + 2
    values = re.search(r'values \("([^"]*)"\)', lines[number])[1].split(", ")
    values = values[:-1] if item is None else [item] + values[1:]
    lines[number] = re.sub(r'"[^"]*"', '"' + ", ".join(values) + '"', lines[number])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("fault, change, says", [
    ("pin without the group", lambda text: drop(text, "receiver_capacitance () {", 0, 18),
     "inv_1 A has 0 receiver_capacitance groups, not one"),
    ("a table missing", lambda text: drop(text, "receiver_capacitance2_fall (", 0, 4),
     "inv_1 A has 0 receiver_capacitance2_fall tables, not one"),
    ("no index_1", lambda text: drop(text, "receiver_capacitance1_fall (", 1, 1),
     "inv_1 A receiver_capacitance1_fall index_1 is missing"),
    ("no values", lambda text: drop(text, "receiver_capacitance2_rise (", 2, 1),
     "inv_1 A receiver_capacitance2_rise values is missing"),
    ("a value short", lambda text: garble_values(text, "receiver_capacitance1_rise", None),
     "inv_1 A receiver_capacitance1_rise holds 12 values on 13 slews"),
    ("a garbled number", lambda text: garble_values(text, "receiver_capacitance2_fall", "0.00x3"),
     "inv_1 A receiver_capacitance2_fall values reads '0.00x3', not a finite number"),
])
def test_reader_fault_fails(receiver_files, tmp_path, say, fault, change, says):
    path = tmp_path / "inv_1.lib"
    path.write_text(change(receiver_files["inv_1"].read_text()))
    with pytest.raises(CheckError, match=re.escape(says)) as error:
        read_written_receivers(path, "inv_1")
    say(f"{fault}: {error.value}")


def test_merge_keeps_one_template(receiver_files, cell_files, tmp_path, say):
    path = tmp_path / "receivers.lib"
    sources = [receiver_files["mux2i_1"], receiver_files["nand2_1"], cell_files[0]]
    merge(sources, path)
    text = path.read_text()
    assert text.count('lu_table_template ("receiver_capacitance_template")') == 1
    assert text.count("receiver_capacitance () {") == 5
    for cell in ("mux2i_1", "nand2_1"):
        found = read_written_receivers(path, cell)
        sent = receivers_of(cell, found[next(iter(found))]["slews"])
        for pin in sent:
            for name in RECEIVER_TABLES:
                assert found[pin][name] == pytest.approx(sent[pin]["tables"][name], rel=1e-9)
    say(f"merged {', '.join(source.name for source in sources)} with one receiver template and 5 receiver groups")


@pytest.mark.parametrize("fault, old, new, says", [
    ("a garbled value", "0.002125, ", "0.0021x25, ", r"values reads '0.0021x25', not a finite number"),
    ("a garbled index", 'index_1 ("0.01, ', 'index_1 ("0.0.1, ', r"index_1 reads '0.0.1', not a finite number"),
    ("two quoted lists", 'values ("0.002125, ', 'values ("", "0.002125, ', r"values holds .*, not one quoted list"),
])
def test_garbled_table_fails_check_lines(receiver_files, tmp_path, say, fault, old, new, says):
    text = receiver_files["nand2_1"].read_text()
    assert old in text
    garbled = text.replace(old, new, 1)
    line = next(number for number, line in enumerate(garbled.splitlines(), start=1) if new.strip() in line)
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(LibertyError, match=rf"garbled.lib line {line}: {says}") as error:
        merge([path], tmp_path / "refused.lib")
    assert not (tmp_path / "refused.lib").exists()
    say(f"{fault}: {error.value}")


def test_opensta_reads_receivers(receiver_files, tmp_path, say):
    path = tmp_path / "receivers.lib"
    merge(list(receiver_files.values()), path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell iris_pincap__tt/{kit.PREFIX}mux2i_1\n")
    say("reading the merged library with receiver tables in OpenSTA")
    code, lines = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert code == 0
    assert not [line for line in lines if line.startswith(("Warning", "Error"))]
    assert f"Cell {kit.PREFIX}mux2i_1" in lines
    say(f"OpenSTA read {path.name} with no warning and reported mux2i_1 in {len(lines)} lines")
