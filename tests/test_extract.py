"""Cell extraction tests."""

import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from iris_pincap import netlist, stamp
from iris_pincap.kit import PREFIX, KitError

CELLS = ("clkbuf_8", "mux2i_1", "ebufn_2", "a2bb2o_4", "fa_1", "sdfxtp_1", "inv_1", "nand2_1")
VARIANTS = ("full", "device", "plain")
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXPECTED = CASES / "netlists.toml"

# Planes that a default capacitance rule names after each type list.
DEFAULT_PLANE_POSITIONS = {
    "defaultareacap": (2,),
    "defaultperimeter": (2,),
    "defaultsidewall": (2,),
    "defaultoverlap": (2, 4),
    "defaultsideoverlap": (2, 4),
}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def expected():
    return tomllib.loads(EXPECTED.read_text())


@pytest.fixture(scope="module")
def extracted(sky130, build, say):
    """Extract every cell once, in all three variants."""
    found = {}
    for cell in CELLS:
        start = time.monotonic()
        paths = netlist.extract(sky130, cell, VARIANTS, build)
        found[cell] = {variant: netlist.read_subckt(path) for variant, path in paths.items()}
        say(f"extracted {cell} in {time.monotonic() - start:.1f} s")
    return found


def kit_header(sky130, cell):
    """Read a cell's .subckt line and device lines straight from the kit's SPICE."""
    name = PREFIX + cell
    ports, devices, inside = None, 0, False
    for line in sky130.spice.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports, inside = words[2:], True
        elif inside and words and words[0].lower() == ".ends":
            return ports, devices
        elif inside and words and words[0][0] in "Xx":
            devices += 1
    raise AssertionError(f"{name} is not in {sky130.spice}")


def extract_lines(path):
    """Return the physical lines of a tech file's extract section, with indices."""
    lines = Path(path).read_bytes().splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if line.strip() == b"extract")
    end = next(index for index in range(start, len(lines)) if lines[index].strip() == b"end")
    return lines, start, end


# Expectation file against the kit


def test_expectation_file_matches_kit(sky130, expected, say):
    assert sorted(expected) == sorted(CELLS)
    for cell in CELLS:
        ports, devices = kit_header(sky130, cell)
        entry = expected[cell]
        assert entry["ports"] == ports, f"{cell}: expected ports differ from the kit's order"
        counts = {variant: entry[variant]["devices"] for variant in VARIANTS}
        assert set(counts.values()) == {devices}, f"{cell}: device counts {counts}, kit {devices}"
        say(f"{cell}: {len(ports)} ports and {devices} devices agree with the kit")


# Extracted netlists


@pytest.mark.parametrize("cell", CELLS)
def test_netlists_match_expectation(cell, extracted, expected, sky130, say):
    ports, _ = kit_header(sky130, cell)
    for variant in VARIANTS:
        subckt = extracted[cell][variant]
        entry = expected[cell][variant]
        assert subckt.name == PREFIX + cell
        assert subckt.ports == ports, f"{cell} {variant}: ports not in the kit's order"
        assert len(subckt.devices) == entry["devices"], f"{cell} {variant}: device count"
        assert subckt.nets == entry["nets"], f"{cell} {variant}: net names"
        say(f"{cell} {variant}: {len(subckt.devices)} devices, {len(subckt.capacitors)} capacitors")


@pytest.mark.parametrize("cell", CELLS)
def test_full_and_device_passes_agree(cell, extracted, say):
    full = extracted[cell]["full"]
    device = extracted[cell]["device"]
    plain = extracted[cell]["plain"]

    # Compare devices with their geometry
    assert full.devices == device.devices, f"{cell}: devices differ between the passes"
    assert full.nets == device.nets

    # Compare W and L with the kit's 420000u form
    def sizes(subckt):
        return Counter(
            (item.model, round(item.params["w"], 6), round(item.params["l"], 6)) for item in subckt.devices
        )

    assert sizes(full) == sizes(plain), f"{cell}: W and L differ from the kit's SPICE"

    # Check that only wiring capacitance went
    total_full = sum(item.farads for item in full.capacitors)
    total_device = sum(item.farads for item in device.capacitors)
    assert 0 < total_device < total_full
    say(f"{cell}: capacitance {total_full * 1e15:.3f} fF full, {total_device * 1e15:.3f} fF device")


def test_device_pass_used_the_copy(sky130, build, extracted, say):
    copy = netlist.device_tech(sky130, build).resolve()
    for cell in CELLS:
        full_log = (build / "extract" / cell / "full" / "magic.log").read_text()
        device_log = (build / "extract" / cell / "device" / "magic.log").read_text()
        assert f"technology file {sky130.tech.resolve()}\n" in full_log
        assert f"technology file {copy}\n" in device_log
    say(f"device passes loaded {copy.name}")


def test_clkbuf_8_pin_a(extracted, say):
    full = extracted["clkbuf_8"]["full"].capacitance("A")
    device = extracted["clkbuf_8"]["device"].capacitance("A")
    say(f"clkbuf_8 A: {full * 1e15:.4f} fF full, {device * 1e15:.4f} fF device, {(full - device) * 1e15:.4f} fF wiring")
    assert 0 < device < full
    gates = extracted["clkbuf_8"]["full"].gates("A")
    assert gates and all(item.gate == "A" for item in gates)


def test_ports_follow_kit_order(extracted, build, sky130):
    # Reverse a real Magic header and put it back in the kit's order
    cell = "fa_1"
    path = build / "netlists" / "full" / f"{PREFIX}{cell}.spice"
    text = path.read_text()
    ports = extracted[cell]["plain"].ports
    header = f".subckt {PREFIX}{cell} " + " ".join(reversed(ports)) + "\n"
    lines = text.splitlines(keepends=True)
    index = next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
    reversed_text = "".join(lines[:index] + [header] + lines[index + 1 :])
    assert netlist.parse_subckt(reversed_text).ports == list(reversed(ports))
    restored = netlist.order_ports(reversed_text, ports)
    assert restored == text

    # Split the header over continuation lines
    continued = "".join(lines[:index] + [header.replace(" VGND", "\n+ VGND")] + lines[index + 1 :])
    assert netlist.order_ports(continued, ports) == text

    # Refuse a port set that differs from the kit's
    with pytest.raises(netlist.ExtractionError, match="don't match"):
        netlist.order_ports(text, ports[:-1])
    with pytest.raises(netlist.ExtractionError, match="don't match"):
        netlist.order_ports(text, ports + ["EXTRA"])


# Tech copy


# Wiring capacitance rules of the kit's tech file, read from it today. Its extract
# section holds three blocks of variants, each with 105 rules removed and 8 kept.
# Change these counts only with the kit.
REMOVED_RULES = 315
KEPT_RULES = 24
REMOVED_BY_KEYWORD = {
    "defaultareacap": 18,
    "defaultperimeter": 18,
    "defaultoverlap": 99,
    "defaultsideoverlap": 162,
    "defaultsidewall": 18,
}
KEPT_BY_KEYWORD = {
    "defaultareacap": 9,
    "defaultperimeter": 3,
    "defaultoverlap": 6,
    "defaultsideoverlap": 3,
    "defaultsidewall": 3,
}
# Removed rules naming each wiring layer, alias or plane. allpolynonres counts
# because it holds xpc, a contact, and it appears only beside a metal.
REMOVED_BY_LAYER = {
    "locali": 75, "allli": 75,
    "metal1": 75, "allm1": 75,
    "metal2": 75, "allm2": 75,
    "metal3": 75, "allm3": 75,
    "metal4": 75, "allm4": 75,
    "metal5": 75, "allm5": 75,
    "allpolynonres": 36,
}


def test_tech_copy_rules(sky130, build, say):
    removed, kept = netlist.capacitance_rules(sky130.tech)
    say(f"kit tech {sky130.tech}: {len(removed)} wiring capacitance rules removed, {len(kept)} kept")

    # Count the rules removed and kept
    assert (len(removed), len(kept)) == (REMOVED_RULES, KEPT_RULES)
    bare = [rule.text for rule in removed if not rule.wiring]
    assert not bare, f"removed rules that name no wiring layer: {bare}"
    wired = [f"{rule.text} ({', '.join(rule.wiring)})" for rule in kept if rule.wiring]
    assert not wired, f"kept rules that name a wiring layer: {wired}"

    # Count them by keyword
    removed_by_keyword = Counter(rule.keyword for rule in removed)
    kept_by_keyword = Counter(rule.keyword for rule in kept)
    for keyword in netlist.CAPACITANCE_KEYWORDS:
        say(f"  {keyword}: {removed_by_keyword[keyword]} removed, {kept_by_keyword[keyword]} kept")
    assert dict(removed_by_keyword) == REMOVED_BY_KEYWORD
    assert dict(kept_by_keyword) == KEPT_BY_KEYWORD

    # Count the removed rules naming each wiring layer
    by_layer = Counter(name for rule in removed for name in set(rule.wiring))
    for name, count in sorted(by_layer.items()):
        say(f"  {name}: named by {count} removed rules")
    assert dict(by_layer) == REMOVED_BY_LAYER
    assert all(set(rule.wiring) - {"allpolynonres"} for rule in removed), "a rule removed for allpolynonres alone"

    copy = netlist.device_tech(sky130, build)
    left, still_kept = netlist.capacitance_rules(copy)
    assert removed and kept
    assert left == [], f"wiring rules left in the copy: {[rule.text for rule in left]}"
    assert [rule.text for rule in still_kept] == [rule.text for rule in kept]

    # Compare every other line byte for byte and in order
    kit_lines = sky130.tech.read_bytes().splitlines(keepends=True)
    dropped = {rule.line - 1 + offset for rule in removed for offset in range(rule.count)}
    assert copy.read_bytes().splitlines(keepends=True) == [
        line for index, line in enumerate(kit_lines) if index not in dropped
    ]

    # Check the removed lines are capacitance rules
    for index in dropped:
        assert kit_lines[index].split()[0].decode() in netlist.CAPACITANCE_KEYWORDS


def test_tech_copy_planes(sky130, build):
    # Read the plane arguments of each default rule, apart from the classifier
    planes = {}
    for line in sky130.tech.read_text().split("\nplanes\n", 1)[1].split("\nend\n", 1)[0].splitlines():
        names = line.split()[0].split(",") if line.strip() else []
        for name in names:
            planes[name] = names[0]
    wiring = set(netlist.WIRING_PLANES)

    def names_wiring_plane(words):
        return any(planes[words[position]] in wiring for position in DEFAULT_PLANE_POSITIONS[words[0]])

    for path, allowed in ((sky130.tech, True), (netlist.device_tech(sky130, build), False)):
        lines, start, end = extract_lines(path)
        count = 0
        for line in lines[start:end]:
            words = line.decode().split()
            if words and words[0] in DEFAULT_PLANE_POSITIONS and names_wiring_plane(words):
                count += 1
        assert (count > 0) == allowed, f"{path}: {count} default rules name a wiring plane"


def test_classifier_explicit_forms(sky130, tmp_path, say):
    # Rewrite kit rules in the explicit forms, keeping the kit's values
    removed, kept = netlist.capacitance_rules(sky130.tech)
    wire = next(rule for rule in removed if rule.text.startswith("defaultareacap allm1 "))
    poly = next(rule for rule in kept if rule.text.startswith("defaultareacap *poly "))
    li_poly = next(rule for rule in removed if rule.text.startswith("defaultoverlap allli locali allpolynonres"))
    side = next(rule for rule in removed if rule.text.startswith("defaultsidewall allm1 metal1 "))
    wire_value, poly_value, li_value = wire.text.split()[-1], poly.text.split()[-1], li_poly.text.split()[-1]
    side_values = side.text.split()[3:]
    added = {
        f"areacap allm1 {wire_value}": True,
        f"areacap *poly {poly_value}": False,
        f"perimc allli space {li_value}": True,
        f"perimc *poly ~(*poly) {poly_value}": False,
        f"overlap allli *poly {li_value}": True,
        f"sideoverlap *poly ~(*poly) nwell {poly_value}": False,
        f"sideoverlap allli ~allli *poly {li_value}": True,
        f"sidewall *poly ~(*poly) ~(*poly) *poly {poly_value}": False,
        f"sidewall mcon ~mcon ~mcon mcon {wire_value}": True,
        f"defaultareacap v1 metal1 {wire_value}": True,
        f"defaultareacap pc active {poly_value}": True,
        f"defaultsidewall allm1 metal1 {side_values[0]} \\\n   {side_values[1]}": True,
    }
    lines, start, _ = extract_lines(sky130.tech)
    extra = b"".join(f" {text}\n".encode() for text in added)
    tech = tmp_path / "explicit.tech"
    tech.write_bytes(b"".join(lines[: start + 1]) + extra + b"".join(lines[start + 1 :]))
    more_removed, more_kept = netlist.capacitance_rules(tech)
    assert len(more_removed) + len(more_kept) == len(removed) + len(kept) + len(added)
    found = {rule.text: True for rule in more_removed} | {rule.text: False for rule in more_kept}
    for text, wiring in added.items():
        assert found[" ".join(text.replace("\\\n", " ").split())] == wiring, text
    continued = next(rule for rule in more_removed if rule.count == 2)
    assert continued.line == start + 2 + len(added) - 1
    say(f"explicit forms: {len(added)} added rules classified")


def test_alias_loop_fails(say):
    # Read a short tech file whose two aliases name each other, with a rule on one of them
    with pytest.raises(KitError, match="tech alias loop at 'loop") as error:
        netlist.capacitance_rules(CASES / "tech" / "alias_loop.tech")
    say(f"alias loop: {error.value}")


# Hand check of one li1 wire


def nominal_rule(lines, start, end, words):
    """Return the values of the first rule of the nominal variant starting with some words."""
    nominal = True
    for line in lines[start:end]:
        found = line.decode().split()
        if found[:1] == ["variants"]:
            nominal = "()" in found[1].split(",") or found[1] == "*"
        elif nominal and found[: len(words)] == words:
            return [float(value) for value in found[len(words) :]]
    raise AssertionError(f"no nominal rule {' '.join(words)}")


def test_li_wire_hand_check(sky130, build, say):
    lines, start, end = extract_lines(sky130.tech)
    section = [line.decode().split() for line in lines[start:end]]

    # Check the units, aF/um^2 and aF/um with lengths in microns
    assert ["units", "microns"] in section
    assert ["cscale", "1"] in section

    # Find the drawing unit from the cifoutput scale factor and the layout's magscale
    cif = sky130.tech.read_text().split("\ncifoutput\n", 1)[1].split("\nend\n", 1)[0].split()
    lambda_nm = float(cif[cif.index("scalefactor") + 1])
    magscale = 2
    micron_per_unit = lambda_nm / magscale / 1000

    # Draw one li1 wire as a labelled port
    width_units, length_units = 100, 4000
    layout = build / "layouts" / "li_wire.mag"
    layout.parent.mkdir(parents=True, exist_ok=True)
    layout.write_text(
        "magic\n"
        f"tech {sky130.name}\n"
        f"magscale 1 {magscale}\n"
        "timestamp 0\n"
        "<< locali >>\n"
        f"rect 0 0 {length_units} {width_units}\n"
        "<< labels >>\n"
        f"flabel locali s 0 0 {width_units} {width_units} 0 FreeSans 200 0 0 0 WIRE\n"
        "port 1 nsew signal input\n"
        "<< end >>\n"
    )

    # Extract it with both passes
    passes = {}
    for variant in ("full", "device"):
        subckt = netlist.read_subckt(netlist.extract_layout(sky130, layout, variant, build))
        assert subckt.ports == ["WIRE"]
        passes[variant] = subckt.capacitance("WIRE")
    wiring = passes["full"] - passes["device"]

    # Compute area x areacap + perimeter x perimeter cap from the nominal rules
    # The kit lines are 'defaultareacap allli locali' in aF/um^2 and 'defaultperimeter allli locali' in aF/um.
    area_cap = nominal_rule(lines, start, end, ["defaultareacap", "allli", "locali"])[0]
    perimeter_cap = nominal_rule(lines, start, end, ["defaultperimeter", "allli", "locali"])[0]
    width = width_units * micron_per_unit
    length = length_units * micron_per_unit
    area = width * length
    perimeter = 2 * (width + length)
    hand = (area * area_cap + perimeter * perimeter_cap) * 1e-18
    say(
        f"li1 wire {width:g} x {length:g} um: {area:g} um^2 x {area_cap} aF/um^2 + {perimeter:g} um x "
        f"{perimeter_cap} aF/um = {hand * 1e15:.4f} fF by hand, {wiring * 1e15:.4f} fF extracted "
        f"(device pass {passes['device'] * 1e15:.4f} fF)"
    )
    assert passes["device"] == 0
    assert abs(wiring - hand) <= 0.10 * hand


# Errors


def test_unknown_cell(sky130, tmp_path):
    with pytest.raises(KitError, match="nocell_1"):
        netlist.extract(sky130, "nocell_1", build=tmp_path)
    assert not (tmp_path / "netlists").exists()


def test_device_count_mismatch_writes_nothing(sky130, tmp_path, monkeypatch):
    # Drop one device from the kit's subcircuit
    original = netlist.kit_subckt_text(sky130, "clkbuf_8")
    lines = original.splitlines(keepends=True)
    short = "".join(lines[:1] + lines[2:])
    monkeypatch.setattr(netlist, "kit_subckt_text", lambda kit, cell: short)
    with pytest.raises(netlist.ExtractionError, match="device counts differ"):
        netlist.extract(sky130, "clkbuf_8", build=tmp_path)
    assert not (tmp_path / "netlists").exists()


def test_magic_failure(sky130, tmp_path):
    # Give Magic a layout that holds nothing
    layout = tmp_path / "empty.mag"
    layout.write_text(f"magic\ntech {sky130.name}\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    with pytest.raises(netlist.ExtractionError, match="empty or could not be read"):
        netlist.extract_layout(sky130, layout, "full", tmp_path)

    # Refuse a layout of another kit
    layout.write_text("magic\ntech nokit\n<< end >>\n")
    with pytest.raises(netlist.ExtractionError, match="not a Magic layout"):
        netlist.extract_layout(sky130, layout, "full", tmp_path)


@pytest.fixture
def held_layout(sky130, tmp_path, say):
    """Hold clkbuf_8's kit layout open in another Magic, as a second user or build would."""
    layout = netlist.kit_layout(sky130, "clkbuf_8")
    release = tmp_path / "release"
    environment = dict(os.environ, IRIS_LAYOUT=str(layout), IRIS_RELEASE=str(release))
    holder = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc),
                               str(CASES / "extraction" / "hold_layout.tcl")], env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        # Wait for the holder's line, reading at most 200 lines
        for _ in range(200):
            line = holder.stdout.readline()
            if not line or line.startswith("holding "):
                break
        assert line.strip() == f"holding {PREFIX}clkbuf_8", f"the holder stopped before it held the layout: {line!r}"

        # Check that Magic's own lock is held, so that the test means what it says
        loaded = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc),
                                 str(CASES / "extraction" / "load_layout.tcl")], env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
        assert "is already locked by pid" in loaded.stdout + loaded.stderr, loaded.stdout + loaded.stderr
        say(f"another Magic holds {layout.name}; a plain load there reports the lock")
        yield layout
    finally:
        release.touch()
        try:
            holder.communicate(timeout=60)
        except subprocess.TimeoutExpired:
            holder.kill()
            holder.communicate()


def test_two_extractions_beside_a_held_layout(held_layout, tmp_path, say):
    # Extract clkbuf_8 in two build folders at once while another Magic holds its layout
    pincap = Path(sys.executable).parent / "pincap"
    builds = [tmp_path / "one", tmp_path / "two"]
    runs = [subprocess.Popen([str(pincap), "--build", str(build), "extract", "clkbuf_8"], cwd=ROOT,
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for build in builds]
    for build, run in zip(builds, runs, strict=True):
        output, _ = run.communicate(timeout=600)
        assert run.returncode == 0, output
        say(f"{build.name}: {output.strip().splitlines()[-1]}")

    # Compare the netlists of the two builds
    for variant in VARIANTS:
        first, second = (netlist.netlist_file(variant, "clkbuf_8", build).read_text() for build in builds)
        assert first == second, variant
    say("both passed with equal full, device and plain netlists")


def test_device_script_refuses_kit_tech(sky130, tmp_path, monkeypatch, say):
    # Hand the device pass the kit's own tech file
    monkeypatch.setattr(netlist, "device_tech", lambda kit, build="build": kit.tech)
    layout = netlist.kit_layout(sky130, "clkbuf_8")
    with pytest.raises(netlist.ExtractionError, match="kit's own tech file"):
        netlist.extract_layout(sky130, layout, "device", tmp_path)
    say("device pass refused the kit's own tech file")


def test_spice_numbers(sky130):
    # Read the kit's and Magic's forms of one size
    text = netlist.kit_subckt_text(sky130, "clkbuf_8")
    widths = {word.split("=")[1] for word in text.split() if word.startswith("w=")}
    assert "420000u" in widths
    assert netlist.spice_number("420000u") == pytest.approx(0.42)
    assert netlist.spice_number("1e+06u") == pytest.approx(1.0)
    assert netlist.spice_number("0.74245f") == pytest.approx(0.74245e-15)
    assert netlist.spice_number("1Meg") == pytest.approx(1e6)
    for bad in ("", "u", "0.4x", "1..2", "w"):
        with pytest.raises(netlist.NetlistError):
            netlist.spice_number(bad)


def test_garbled_netlists(tmp_path, extracted, build):
    good = (build / "netlists" / "full" / f"{PREFIX}clkbuf_8.spice").read_text()
    cases = {
        "truncated": (good[: good.index(".ends")], "no .ends"),
        "cut mid-line": (good[: good.index(" w=1 ")], "no .ends"),
        "empty": ("", "no .subckt"),
        "no model": (good.replace(" sky130_fd_pr__pfet_01v8_hvt", "", 1), "expected 'NAME D G S B MODEL"),
        "bad value": (good.replace("w=1 ", "w=1x2 ", 1), "not a SPICE number"),
        "bad capacitor": (good.replace("f\n", "fF?\n", 1), "not a SPICE number"),
        "second subckt": (good + good, "a second .subckt"),
        "outside": ("X0 A B C D nfet w=1\n" + good, "outside a subcircuit"),
        "resistor": (good.replace(".ends", "R0 A X 1k\n.ends"), "unexpected element"),
    }
    for name, (text, message) in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.spice"
        path.write_text(text)
        with pytest.raises(netlist.NetlistError, match=message):
            netlist.read_subckt(path)
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.read_subckt(tmp_path / "absent.spice")


def test_continuation_lines(say):
    # Read ports and device parameters continued on '+' lines, after a line that is not the subcircuit
    subckt = netlist.read_subckt(CASES / "extraction" / "continued_ports.spice")
    assert subckt.ports == ["A", "Y", "VGND", "VPWR"]
    assert [device.params for device in subckt.devices] == [{"w": 0.65, "l": 0.15}, {"w": 1.0, "l": 0.15}]
    say(f"continued lines read as ports {' '.join(subckt.ports)} and two whole devices")


# Extraction stamps

STAMPED = "inv_1"


@pytest.fixture(scope="module")
def stamped(sky130, tmp_path_factory, say):
    """Extract one small cell once with Magic, so that each stamp test starts from a stamped build."""
    folder = tmp_path_factory.mktemp("stamped")
    start = time.monotonic()
    netlist.extract(sky130, STAMPED, build=folder, log=say)
    say(f"extracted {STAMPED} in {time.monotonic() - start:.1f} s for the stamp tests")
    return folder


@pytest.fixture
def stamped_copy(stamped, tmp_path):
    """Copy the stamped build, which also moves it to another folder."""
    copy = tmp_path / "build"
    shutil.copytree(stamped, copy)
    return copy


@pytest.fixture
def passes(monkeypatch):
    """Count the Magic passes that extraction runs."""
    found = []
    real = netlist.extract_layout

    def counted(kit, layout, variant, build="build", name=None):
        found.append(variant)
        return real(kit, layout, variant, build, name)

    monkeypatch.setattr(netlist, "extract_layout", counted)
    return found


def extract_again(sky130, build):
    """Extract the stamped cell again and return what it logged."""
    lines = []
    netlist.extract(sky130, STAMPED, build=build, log=lines.append)
    return lines


def test_unchanged_extraction_keeps_netlists(sky130, stamped_copy, passes, say):
    before = {variant: netlist.netlist_file(variant, STAMPED, stamped_copy).read_bytes() for variant in VARIANTS}
    lines = extract_again(sky130, stamped_copy)
    assert passes == []
    assert len(lines) == 1 and lines[0].startswith(f"extraction of {STAMPED} unchanged, kept ")
    for variant in VARIANTS:
        assert netlist.netlist_file(variant, STAMPED, stamped_copy).read_bytes() == before[variant]
    say(f"moved build, same inputs: no Magic pass; {lines[0]}")


def test_stamp_names_every_input(sky130, stamped_copy, tmp_path, say):
    record = json.loads(netlist.stamp_file(STAMPED, stamped_copy).read_text())
    names = set(record["inputs"])
    wanted = {"layout", "tech", "magicrc", "kit subcircuit", "magic", "source netlist.py"}
    wanted |= {f"extract/{name}" for name in netlist.MAGIC_SCRIPTS}
    assert wanted <= names, f"the stamp lacks {sorted(wanted - names)}"
    assert sorted(record["outputs"]) == sorted(f"netlists/{variant}/{PREFIX}{STAMPED}.spice" for variant in VARIANTS)
    say(f"the stamp names {', '.join(sorted(names))}")

    # Change one byte of a copy of the layout
    layout = netlist.kit_layout(sky130, STAMPED)
    changed = tmp_path / layout.name
    changed.write_bytes(layout.read_bytes().replace(b"timestamp ", b"timestamp 1", 1))
    plain = netlist.kit_subckt_text(sky130, STAMPED)
    first = netlist.extraction_inputs(sky130, STAMPED, layout, plain, VARIANTS)
    second = netlist.extraction_inputs(sky130, STAMPED, changed, plain, VARIANTS)
    assert first["layout"] != second["layout"]
    assert stamp.key_of(first) != stamp.key_of(second)
    say("a changed layout changes the key")


def changed_copy(source, folder):
    """Copy a file into a folder with one comment line added at its end."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / source.name
    mark = "#" if source.suffix in (".py", ".tcl") else "*"
    copy.write_text(source.read_text() + f"{mark} changed for a stamp test\n")
    return copy


def test_changed_script_runs_again(sky130, stamped_copy, tmp_path, passes, monkeypatch, say):
    # Run Magic with a copy of the scripts whose full pass has one more comment line
    scripts = tmp_path / "extract"
    for name in netlist.MAGIC_SCRIPTS:
        scripts.mkdir(exist_ok=True)
        shutil.copyfile(netlist.SCRIPTS / name, scripts / name)
    changed_copy(netlist.SCRIPTS / "magic_full.tcl", scripts)
    monkeypatch.setattr(netlist, "SCRIPTS", scripts)
    lines = extract_again(sky130, stamped_copy)
    assert passes == ["full", "device"], lines
    assert lines[0].startswith(f"extracted {STAMPED}: ")
    say(f"changed magic_full.tcl: Magic ran the passes {', '.join(passes)}")

    # Keep the new netlists on the next run
    passes.clear()
    assert extract_again(sky130, stamped_copy)[0].startswith(f"extraction of {STAMPED} unchanged")
    assert passes == []
    say("the next run with the same scripts keeps them")


def test_changed_code_runs_again(sky130, stamped_copy, tmp_path, passes, monkeypatch, say):
    # Hash a copy of netlist.py with one more comment line in place of the real one
    copy = changed_copy(netlist.SOURCES[0], tmp_path / "code")
    monkeypatch.setattr(netlist, "SOURCES", [copy])
    lines = extract_again(sky130, stamped_copy)
    assert passes == ["full", "device"], lines
    say(f"changed netlist.py text: Magic ran again; {lines[0][:60]}...")


def test_changed_magic_version_runs_again(sky130, stamped_copy, passes, monkeypatch, say):
    monkeypatch.setattr(netlist, "magic_version", lambda: "8.3.999")
    extract_again(sky130, stamped_copy)
    assert passes == ["full", "device"]
    say("another Magic version: Magic ran again")


@pytest.mark.parametrize("garbled", [
    "{not json", "", "[]", '{"key": 1}', '{"key": "0", "outputs": {}}', '{"outputs": "none"}',
], ids=["syntax", "empty", "list", "number key", "other key", "no key"])
def test_garbled_stamp_runs_again(sky130, stamped_copy, passes, garbled, say):
    path = netlist.stamp_file(STAMPED, stamped_copy)
    path.write_text(garbled)
    lines = extract_again(sky130, stamped_copy)
    assert passes == ["full", "device"], lines
    record = json.loads(path.read_text())
    assert len(record["key"]) == 64 and len(record["outputs"]) == 3
    say(f"garbled stamp {garbled!r}: Magic ran and wrote a new stamp")


def test_missing_stamp_runs_again(sky130, stamped_copy, passes, say):
    netlist.stamp_file(STAMPED, stamped_copy).unlink()
    extract_again(sky130, stamped_copy)
    assert passes == ["full", "device"]
    assert netlist.stamp_file(STAMPED, stamped_copy).is_file()
    say("no stamp: Magic ran and wrote one")


@pytest.mark.parametrize("variant, change", [
    ("full", "delete"), ("device", "edit"), ("plain", "delete"),
])
def test_missing_or_changed_output_runs_again(sky130, stamped_copy, passes, variant, change, say):
    path = netlist.netlist_file(variant, STAMPED, stamped_copy)
    before = path.read_text()
    if change == "delete":
        path.unlink()
    else:
        path.write_text(before.replace(".ends", "C999 A VGND 1f\n.ends"))
    extract_again(sky130, stamped_copy)
    assert passes == ["full", "device"]
    assert netlist.read_subckt(path).devices == netlist.parse_subckt(before).devices
    assert "C999" not in path.read_text()
    say(f"{change} the {variant} netlist: Magic ran and wrote it again")


def test_failed_run_leaves_no_stamp(sky130, stamped_copy, monkeypatch, say):
    def fail(*args, **kwargs):
        raise netlist.ExtractionError("Magic stopped for a stamp test")

    monkeypatch.setattr(netlist, "SOURCES", [changed_copy(netlist.SOURCES[0], stamped_copy / "code")])
    monkeypatch.setattr(netlist, "extract_layout", fail)
    with pytest.raises(netlist.ExtractionError, match="stamp test"):
        extract_again(sky130, stamped_copy)
    assert not netlist.stamp_file(STAMPED, stamped_copy).exists()
    say("a failed run removes the stamp, so that the next run extracts")
