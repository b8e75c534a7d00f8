"""Layer data tests."""

import os
from pathlib import Path

import pytest

from iris_pincap import cli
from iris_pincap.kit import KitError
from iris_pincap.layers import VIAS, WIRES, corner_layers, read_layers, write_report

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tech" / "two_variants.tech"
STYLE_LINE = "style ngspice variants (),(hi)"
QUANTITIES = ("sheet", "area", "perimeter")

# Rules of the two-variant case as written, with the number read and the value it gives. The hi
# variant's met5 rule goes on to the next line, so its number is there.
CASE_VALUES = {
    "": {
        ("li1", "sheet"): ("resist (allli)/locali 12800", "12800", 12.8),
        ("met1", "sheet"): ("resist (allm1)/metal1 125", "125", 0.125),
        ("met1", "area"): ("defaultareacap allm1 metal1 25.78", "25.78", 25.78),
        ("met1", "perimeter"): ("defaultperimeter allm1 metal1 40.57", "40.57", 40.57),
        ("via1", "via"): ("contact m2c 4500", "4500", 4.5),
        ("via4", "via"): ("contact via4 380", "380", 0.38),
    },
    "hi": {
        ("li1", "sheet"): ("resist (allli)/locali 17000", "17000", 17.0),
        ("met1", "sheet"): ("resist (allm1)/metal1 145 0.5", "145", 0.145),
        ("met1", "area"): ("defaultareacap allm1 metal1 35.7", "35.7", 35.7),
        ("met1", "perimeter"): ("defaultperimeter allm1 metal1 49.59", "49.59", 49.59),
        ("met5", "sheet"): ("resist (allm5)/metal5 \\", "36", 0.036),
        ("via1", "via"): ("contact m2c 15000", "15000", 15.0),
        ("via4", "via"): ("contact via4 891", "891", 0.891),
    },
}

# Kit values at each corner: met1 sheet, area and perimeter, and mcon
KIT_VALUES = {
    "tt": (0.125, 25.78, 40.57, 9.3),
    "ss": (0.145, 35.7, 49.59, 23.0),
    "ff": (0.105, 20.2, 34.41, 1.6),
}
KIT_TECH = "sky130A/libs.tech/magic/sky130A.tech"


def line_of(path, text):
    """Return the number of the one line of a file that holds some words."""
    found = [number for number, line in enumerate(Path(path).read_text().splitlines(), 1)
             if line.split() == text.split()]
    assert len(found) == 1, f"'{text}' is on lines {found} of {path}"
    return found[0]


def edited(tmp_path, old, new):
    """Copy the two-variant case with one line replaced."""
    lines = CASE.read_text().splitlines()
    number = line_of(CASE, old)
    lines[number - 1] = new
    path = tmp_path / "edited.tech"
    path.write_text("\n".join(lines) + "\n")
    return path


# Two-variant case


@pytest.mark.parametrize("variant", ["", "hi"])
def test_case_variant_values(variant, say):
    layers = read_layers(CASE, variant)
    assert (layers.corner, layers.variant, layers.style) == ("", variant, "ngspice")
    for (name, quantity), (rule, text, expected) in CASE_VALUES[variant].items():
        value = next(value for value in layers.values() if (value.layer, value.quantity) == (name, quantity))
        assert (value.text, value.source.line, value.source.variant) == (text, line_of(CASE, rule), variant)
        assert value.value == pytest.approx(expected, rel=1e-12), (name, quantity)
    assert layers.wires["met1"].ohm_per_square == pytest.approx(CASE_VALUES[variant]["met1", "sheet"][2])
    assert layers.vias["via4"].ohm == pytest.approx(CASE_VALUES[variant]["via4", "via"][2])
    say(f"variant ({variant}): met1 {layers.wires['met1'].ohm_per_square:g} ohm/sq, "
        f"via4 {layers.vias['via4'].ohm:g} ohm")


def test_case_variants_differ(say):
    nominal = read_layers(CASE, "").values()
    high = read_layers(CASE, "hi").values()
    assert [(value.layer, value.quantity) for value in nominal] == [(value.layer, value.quantity) for value in high]
    for low, up in zip(nominal, high):
        assert low.value != up.value and low.source.line < up.source.line, (low, up)
    say(f"{len(nominal)} values, each its own in the two variants")


def test_case_report(tmp_path, say):
    path = write_report(read_layers(CASE, "hi"), tmp_path / "layers-hi.md")
    text = path.read_text()
    assert text.startswith("# Layer data at variant (hi)\n")
    rows = [line for line in text.splitlines() if line.split("|")[1:2] and line.split("|")[1].strip() in WIRES + VIAS]
    assert len(rows) == len(WIRES) * len(QUANTITIES) + len(VIAS)
    assert "| met1 | sheet | resist | 145 | mohm/sq | 0.145 | ohm/sq |" in text
    say(f"report by variant: {len(rows)} rows")


# Kit tech


@pytest.fixture(scope="module")
def kit_layers(sky130):
    return {name: corner_layers(sky130, name) for name in KIT_VALUES}


@pytest.mark.parametrize("corner", list(KIT_VALUES))
def test_kit_corner_values(kit_layers, corner, say):
    layers = kit_layers[corner]
    sheet, area, perimeter, mcon = KIT_VALUES[corner]
    met1 = layers.wires["met1"]
    assert met1.ohm_per_square == pytest.approx(sheet, rel=1e-12)
    assert met1.area_af_per_um2 == pytest.approx(area, rel=1e-12)
    assert met1.perimeter_af_per_um == pytest.approx(perimeter, rel=1e-12)
    assert layers.vias["mcon"].ohm == pytest.approx(mcon, rel=1e-12)
    assert sorted(layers.wires) == sorted(WIRES) and sorted(layers.vias) == sorted(VIAS)
    say(f"{corner} ({layers.variant}): met1 {met1.ohm_per_square:g} ohm/sq, {met1.area_af_per_um2:g} aF/um^2, "
        f"{met1.perimeter_af_per_um:g} aF/um, mcon {layers.vias['mcon'].ohm:g} ohm")


@pytest.mark.parametrize("corner", list(KIT_VALUES))
def test_kit_source_lines(kit_layers, sky130, corner, say):
    layers = kit_layers[corner]
    kit_lines = sky130.tech.read_text(errors="replace").splitlines()
    assert layers.tech == KIT_TECH
    assert Path(os.environ["PDK_ROOT"]) / KIT_TECH == sky130.tech
    for value in layers.values():
        words = kit_lines[value.source.line - 1].split()
        assert value.source.file == KIT_TECH
        assert words[0] == value.keyword and value.text in words[2:], (value, words)
    say(f"{corner}: {len(layers.values())} values, each on the line it names")


def test_kit_unknown_corner(sky130, say):
    with pytest.raises(KitError, match=r"unknown corner 'xx' for layer data; known: tt, ss, ff") as error:
        corner_layers(sky130, "xx")
    say(f"corner xx: {error.value}")


# Failing inputs

# Variant read, line replaced and its replacement, lines named in the message and its words
FAULTS = {
    "variant": ("lo", None, None, [STYLE_LINE], "style ngspice lists no variant (lo)"),
    "area_cap": ("hi", "defaultareacap allm2 metal2 23.5", "", [STYLE_LINE], "has no defaultareacap for met2"),
    "garbled": ("", "resist (allm1)/metal1 125", " resist (allm1)/metal1 12x5", ["resist (allm1)/metal1 12x5"],
                "'12x5' is not a number"),
    "negative": ("hi", "contact via4 891", " contact via4 -891", ["contact via4 -891"], "'-891' is negative"),
    "twice": ("hi", "resist (allm1)/metal1 145 0.5", " resist (allm1)/metal1 145 0.5\n resist metal1/metal1 150",
              ["resist metal1/metal1 150", "resist (allm1)/metal1 145 0.5"], "a second resist for met1"),
    "units": ("", "units microns", "", [STYLE_LINE], "has no 'units microns'"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_case_fault(fault, tmp_path, say):
    variant, old, new, named, words = FAULTS[fault]
    path = CASE if old is None else edited(tmp_path, old, new)
    with pytest.raises(KitError) as error:
        read_layers(path, variant)
    message = str(error.value)
    numbers = [line_of(path, text) for text in named]
    assert message.startswith(f"{path}:{numbers[0]}: ") and len(message.splitlines()) == 1, message
    assert all(f"line {number}" in message for number in numbers[1:]), message
    assert words in message, message
    say(f"{fault}: {message.replace(str(tmp_path), 'TMP')}")


def test_missing_file(tmp_path, say):
    # Name the file alone, since a missing file has no line
    path = tmp_path / "absent.tech"
    with pytest.raises(KitError, match=f"tech file {path} is missing"):
        read_layers(path, "")
    say("missing tech file named")


# Command


def test_command(at_root, tmp_path, capsys, say):
    assert cli.main(["--build", str(tmp_path / "build"), "layers", "tt", "--reports", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    text = (tmp_path / "layers-tt.md").read_text()
    assert text.startswith("# Layer data at tt\n") and "`pincap layers`" in text
    rows = [line.split("|")[1:3] for line in text.splitlines() if line.startswith("| ")]
    found = [(layer.strip(), quantity.strip()) for layer, quantity in rows if layer.strip() in WIRES + VIAS]
    expected = [(name, quantity) for name in WIRES for quantity in QUANTITIES] + [(name, "via") for name in VIAS]
    assert found == expected
    assert "met1 sheet 0.125 ohm/sq (line " in "\n".join(printed)
    assert sum(" (line " in line for line in printed) == len(expected)
    say(f"pincap layers tt: exit 0, {len(found)} rows in layers-tt.md")


def test_command_unknown_corner(at_root, tmp_path, capsys, say):
    assert cli.main(["--build", str(tmp_path / "build"), "layers", "xx", "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("pincap: unknown corner 'xx'") and len(error.splitlines()) == 1
    assert not (tmp_path / "layers-xx.md").exists()
    say(f"pincap layers xx: exit 2, {error.strip()}")
