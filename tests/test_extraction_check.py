"""Extraction gate-area check."""

import json
import re
import shutil
from pathlib import Path

import pytest

from iris_pincap.checks import extraction
from iris_pincap.checks.common import CheckError, limits
from iris_pincap.netlist import NetlistError, kit_subckt_text, netlist_file, parse_subckt, read_subckt

CASES = Path(__file__).parent / "cases" / "extraction"
KIT_FORM = CASES / "kit_form.spice"
MAGIC_FORM = CASES / "magic_form.spice"
# Hand area of the case inverter's pin A in um^2: nfet 0.42 x 0.15 plus pfet 1 x 0.15.
HAND_AREA = 0.42 * 0.15 + 1.0 * 0.15
RATE = 0.01


def inverter(pfet_width, pfet_length=0.15, nfet="w=0.42 l=0.15"):
    """Write the case inverter in Magic's form with a chosen pfet."""
    return "\n".join([
        ".subckt sky130_fd_sc_hd__caseinv A VGND VNB VPB VPWR Y",
        f"X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 {nfet}",
        f"X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w={pfet_width!r} l={pfet_length!r}",
        ".ends",
        "",
    ])


def area_of(text, pin="A"):
    subckt = parse_subckt(text, "case")
    return extraction.pin_area(subckt, pin, "case")


def test_bound_is_the_specification():
    assert limits("pin_capacitance")["gate_area_rel"] == RATE


def test_kit_and_magic_unit_forms(say):
    kit_area, kit_count = extraction.pin_area(read_subckt(KIT_FORM), "A", str(KIT_FORM))
    magic_area, magic_count = extraction.pin_area(read_subckt(MAGIC_FORM), "A", str(MAGIC_FORM))
    say(f"pin A: kit form {kit_area:.6f}, Magic form {magic_area:.6f}, by hand {HAND_AREA:.6f} um^2 at scale 1u")
    assert kit_count == magic_count == 2
    assert kit_area == pytest.approx(HAND_AREA, rel=1e-12)
    assert magic_area == pytest.approx(HAND_AREA, rel=1e-12)

    # Read the kit's form as 1e6 times Magic's before the scale
    width = parse_subckt(KIT_FORM.read_text(), "case").devices[1].params["w"]
    assert width == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("share, passed", [(+0.0099, True), (-0.0099, True), (+0.0101, False), (-0.0101, False)],
                         ids=["inside larger", "inside smaller", "past larger", "past smaller"])
def test_bound_inside_and_past(share, passed, say):
    # Move the pfet width so that the pin's area moves by share
    target = HAND_AREA * (1 + share)
    width = (target - 0.42 * 0.15) / 0.15
    area, count = area_of(inverter(width))
    kit_area, kit_count = extraction.pin_area(read_subckt(KIT_FORM), "A", "kit")
    item = extraction.judge("caseinv", "A", "full", area, count, kit_area, kit_count, RATE)
    say(f"area {area:.6f} against {kit_area:.6f} um^2: {item['error']:+.4%}, {'pass' if item['passed'] else 'miss'}")
    assert item["error"] == pytest.approx(share, rel=1e-6)
    assert item["passed"] is passed


def test_doubled_length_misses(say):
    kit_area, kit_count = extraction.pin_area(read_subckt(KIT_FORM), "A", "kit")
    area, count = area_of(inverter(1.0, pfet_length=0.30))
    item = extraction.judge("caseinv", "A", "full", area, count, kit_area, kit_count, RATE)
    say(f"pfet L doubled: {area:.4f} against {kit_area:.4f} um^2, {item['error']:+.2%}")
    assert area == pytest.approx(0.42 * 0.15 + 0.30, rel=1e-12)
    assert not item["passed"]
    assert "caseinv A full pass: 0.3630 um^2 over 2 transistors against the kit's 0.2130 um^2" in \
        extraction.describe(item)


def test_multiplier_counts_and_fingers_do_not():
    # Take W as the total width of all fingers
    single, _ = area_of(inverter(1.0))
    fingered, _ = area_of(inverter(1.0).replace("w=1.0 l=0.15", "w=1.0 l=0.15 nf=2"))
    doubled, _ = area_of(inverter(1.0).replace("w=1.0 l=0.15", "w=1.0 l=0.15 m=2"))
    assert fingered == pytest.approx(single, rel=1e-12)
    assert doubled == pytest.approx(single + 0.15, rel=1e-12)


def test_unequal_counts_miss():
    # Split the pfet in two of half the width: the same area over three transistors
    split = inverter(0.5).replace(".ends", "X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15\n.ends")
    area, count = area_of(split)
    item = extraction.judge("caseinv", "A", "full", area, count, HAND_AREA, 2, RATE)
    assert area == pytest.approx(HAND_AREA, rel=1e-12) and count == 3
    assert not item["passed"]


def test_pin_that_drives_no_transistor(say):
    subckt = read_subckt(CASES / "unused_pin.spice")
    area, count = extraction.pin_area(subckt, "B", "case")
    assert (area, count) == (0.0, 0)

    # Miss an extracted pin that lost its transistors
    item = extraction.judge("caseinv", "B", "full", area, count, HAND_AREA, 2, RATE)
    assert not item["passed"] and item["error"] == -1.0

    # Refuse a kit pin with nothing to judge against
    with pytest.raises(CheckError, match="caseinv B drives no transistor in the kit's SPICE netlist"):
        extraction.judge("caseinv", "B", "full", HAND_AREA, 2, area, count, RATE)
    say("B drives no gate: a miss when extracted, an error in the kit's netlist")


def test_netlist_without_the_pin():
    with pytest.raises(CheckError, match=r"case: subcircuit sky130_fd_sc_hd__caseinv has no pin TE_B; its ports are A "):
        area_of(inverter(1.0), pin="TE_B")


@pytest.mark.parametrize("change, message", [
    ("l=0.15", "has no w"),
    ("w=1.0", "has no l"),
    ("w=0 l=0.15", "has w 0, which is not a positive number"),
    ("w=-1 l=0.15", "has w -1, which is not a positive number"),
    ("w=1.0 l=0.15 nf=1.5", "has nf 1.5, which is not a whole number"),
    ("w=1.0 l=0.15 m=0", "has m 0, which is not a positive number"),
], ids=["no w", "no l", "zero w", "negative w", "fraction nf", "zero m"])
def test_bad_device_values(change, message):
    text = inverter(1.0).replace("w=1.0 l=0.15", change)
    with pytest.raises(CheckError, match=message):
        area_of(text)


def test_garbled_width_fails():
    with pytest.raises(NetlistError, match=r"garbled_width.spice:3: parameter w: '0.4x2' is not a SPICE number"):
        read_subckt(CASES / "garbled_width.spice")


# The check on a build folder


@pytest.fixture
def extracted(tmp_path, sky130, summary, kit_build, at_root):
    """Build a folder whose full and device netlists of clkbuf_8 are the kit's own text."""
    build = tmp_path / "build"
    shutil.copytree(kit_build / "kit", build / "kit")
    text = kit_subckt_text(sky130, "clkbuf_8")
    for variant in extraction.VARIANTS:
        path = netlist_file(variant, "clkbuf_8", build)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return build


def test_run_passes_and_reports(extracted, sky130, tmp_path, say):
    lines = []
    items = extraction.run(sky130, ["clkbuf_8"], build=extracted, reports=tmp_path / "reports", log=lines.append)
    assert [(item["pin"], item["variant"]) for item in items] == [("A", "full"), ("A", "device")]
    assert items[0]["area_um2"] == pytest.approx(0.426, rel=1e-9)
    report = (tmp_path / "reports" / "extraction.md").read_text()
    assert "| clkbuf_8 | A | 4 | 0.4260 | 0.4260 | +0.00% | 0.4260 | +0.00% | yes |" in report
    saved = json.loads((extracted / "checks" / "extraction.json").read_text())
    assert saved["passed"] and saved["scale_m"] == pytest.approx(1e-6)
    say(f"clkbuf_8 A: {items[0]['area_um2']:.4f} um^2, report and JSON written")


def test_run_stops_on_a_doubled_length(extracted, sky130, tmp_path, say):
    # Double L of one pfet that A drives, in the full pass only
    path = netlist_file("full", "clkbuf_8", extracted)
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines)
                 if line.split()[2:3] == ["A"] and "pfet" in line)
    lines[index] = re.sub(r"l=150000u", "l=300000u", lines[index])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError) as caught:
        extraction.run(sky130, ["clkbuf_8"], build=extracted, reports=tmp_path / "reports", log=lambda line: None)
    message = str(caught.value)
    say(message)
    assert "clkbuf_8 A full pass: 0.5760 um^2 over 4 transistors against the kit's 0.4260 um^2" in message
    assert "device pass" not in message
    assert "| clkbuf_8 | A | 4 | 0.4260 | 0.5760 | +35.21% | 0.4260 | +0.00% | NO |" in \
        (tmp_path / "reports" / "extraction.md").read_text()


def test_run_without_a_netlist(extracted, sky130, tmp_path):
    netlist_file("device", "clkbuf_8", extracted).unlink()
    with pytest.raises(CheckError, match=r"device-pass netlist .* is missing; run pincap --build .* extract clkbuf_8"):
        extraction.run(sky130, ["clkbuf_8"], build=extracted, reports=tmp_path / "reports", log=lambda line: None)


def test_run_on_an_unknown_cell(extracted, sky130, tmp_path):
    with pytest.raises(CheckError, match="nocell not in cells.toml"):
        extraction.run(sky130, ["nocell"], build=extracted, reports=tmp_path / "reports", log=lambda line: None)
