"""klayout-pex peer tests."""

import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from iris_pincap import kpex, netlist
from iris_pincap.checks import kpex as peer
from iris_pincap.checks.common import CheckError
from iris_pincap.checks.split import direct_values
from iris_pincap.netlist import ExtractionError

pytestmark = pytest.mark.usefixtures("at_root")

CASES = Path(__file__).parent / "cases" / "kpex"
PINCAP = Path(sys.executable).parent / "pincap"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
CELL = "test_chain"
# kpex's names of the chain's inner nets, and the full pass's
INNER = {"$4": "a_27_47#", "$5": "a_110_47#", "$3": "a_215_47#"}


@pytest.fixture
def chain():
    """Read the hand-made chain of four inverters as kpex and Magic write it."""
    raw, version = kpex.read_kpex(CASES / "kpex_chain.spice", CELL)
    full = netlist.read_subckt(CASES / "full_chain.spice")
    return raw, full, version


def converted_chain():
    """Convert the kpex chain by the mapping rule; return the full chain and the converted one."""
    raw, version = kpex.read_kpex(CASES / "kpex_chain.spice", CELL)
    full = netlist.read_subckt(CASES / "full_chain.spice")
    mapping = kpex.map_nets(raw, full, PORTS)
    models = kpex.match_devices(raw, full, mapping)
    return full, netlist.parse_subckt(kpex.write_text(raw, mapping, models, PORTS, version, "kpex_chain.spice"))


def raw_variant(tmp_path, old, new):
    """Write the kpex chain with one piece of text replaced."""
    text = (CASES / "kpex_chain.spice").read_text()
    assert old in text
    path = tmp_path / "kpex_chain.spice"
    path.write_text(text.replace(old, new))
    return path


# Total capacitance per net


def test_net_totals_by_hand(chain, say):
    _, full, _ = chain
    totals = peer.net_totals(full)
    # Add up each net's capacitors by hand, from full_chain.spice
    hand = {"A": 0.2 + 0.05 + 0.03, "a_27_47#": 0.05 + 0.1, "a_110_47#": 0.1 + 0.07,
            "a_215_47#": 0.15 + 0.12, "X": 0.4 + 0.15, "VNB": 0.2 + 0.4, "VPB": 0.0, "VPWR": 0.12}
    for net, value in hand.items():
        assert totals[net] == pytest.approx(value, rel=1e-9, abs=1e-12), net
    say(f"net totals of the full chain: A {totals['A']:.2f} fF, X {totals['X']:.2f} fF, as added by hand")


def test_net_comparison_names_the_largest(say):
    full, converted = converted_chain()
    items = peer.compare_nets(CELL, full, converted)
    found = {item["net"]: item for item in items}
    assert found["A"]["kpex_ff"] == pytest.approx(0.32)
    assert found["A"]["difference_ff"] == pytest.approx(0.04)
    assert found["X"]["difference_pct"] == pytest.approx(-100.0 * 0.1 / 0.55)
    assert found["VPB"]["difference_pct"] is None
    assert [item["net"] for item in items][:6] == PORTS
    assert peer.largest(items)["net"] == "VPB"
    assert peer.largest([item for item in items if not item["supply"]])["net"] == "X"
    say(f"largest {peer.net_text(peer.largest(items))}")


def test_net_of_one_netlist_alone(chain, say):
    _, full, _ = chain
    text = (CASES / "full_chain.spice").read_text().replace("C8 a_215_47# VPWR 0.12f", "C8 a_215_47# a_999_9# 0.12f")
    other = netlist.parse_subckt(text)
    items = peer.compare_nets(CELL, full, other)
    alone = [item for item in items if item["only_in"]]
    assert [(item["net"], item["only_in"]) for item in alone] == [("a_999_9#", "kpex")]
    assert peer.largest(items)["net"] != "a_999_9#"
    say(peer.net_text(alone[0]))


# Net and device mapping


def test_mapping_rule(chain, tmp_path, say):
    raw, full, version = chain
    assert version == "0.6.12"
    mapping = kpex.map_nets(raw, full, PORTS)
    expected = {port: port for port in PORTS if port != "VNB"} | {"sky130_gnd": "VNB"} | INNER
    assert mapping == expected
    models = kpex.match_devices(raw, full, mapping)
    # Take the special nfet's name from the full pass
    assert models.count("sky130_fd_pr__special_nfet_01v8") == 1
    assert models[raw.devices.index(next(d for d in raw.devices if d.name == "X$7"))] == "sky130_fd_pr__special_nfet_01v8"
    text = kpex.write_text(raw, mapping, models, PORTS, version, "kpex_chain.spice")
    written = netlist.parse_subckt(text)
    assert written.ports == PORTS
    assert written.nets == full.nets
    assert "X6 a_110_47# a_27_47# VGND VNB sky130_fd_pr__special_nfet_01v8" in text
    assert "$" not in text.split(".subckt")[1]
    say("kpex's $4 $5 $3 and sky130_gnd map to a_27_47# a_110_47# a_215_47# and VNB; ports in the kit's order")


@pytest.mark.parametrize("old, new, message", [
    ("X$2 \\$3 \\$5 VPWR", "X$2 \\$3 \\$4 VPWR",
     r"kpex net \$4, \$5 has no counterpart .* \(full pass nets left there: a_110_47#, a_27_47#\)"),
    (".SUBCKT sky130_fd_sc_hd__test_chain VGND X A", ".SUBCKT sky130_fd_sc_hd__test_chain VGND Y A",
     "kpex port Y is not a port of the kit's subcircuit"),
    ("X$4 VPWR A \\$4 VPB sky130_fd_pr__pfet_01v8_hvt", "X$4 VPWR A \\$4 VPB sky130_fd_pr__pfet_01v8_lvt",
     "only in kpex 1 x sky130_fd_pr__pfet_01v8_lvt"),
], ids=["inner net", "port", "model"])
def test_unmapped_name_fails(tmp_path, old, new, message, say):
    raw, _ = kpex.read_kpex(raw_variant(tmp_path, old, new), CELL)
    full = netlist.read_subckt(CASES / "full_chain.spice")
    with pytest.raises(kpex.MappingError, match=message) as error:
        kpex.check_sizes(raw, full)
        mapping = kpex.map_nets(raw, full, PORTS)
        kpex.match_devices(raw, full, mapping)
    say(f"fails: {error.value}")


def test_alike_nets_fail(say):
    # Hang two equal inverters on A in both netlists, whose outputs go nowhere, so that nothing tells them apart.
    def twins(text, names, bulk):
        lines = [f"X{name[-1]}p {name} A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                 f"X{name[-1]}n {name} A VGND {bulk} sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" for name in names]
        end = text.lower().rindex(".ends")
        return text[:end] + "".join(lines) + text[end:]

    raw = netlist.parse_subckt(twins((CASES / "kpex_chain.spice").read_text().replace("\\$", "$"),
                                     ["$8", "$9"], "sky130_gnd"))
    full = netlist.parse_subckt(twins((CASES / "full_chain.spice").read_text(), ["a_300_47#", "a_400_47#"], "VNB"))
    with pytest.raises(kpex.MappingError, match=r"kpex nets \$8, \$9 \(as a_300_47#, a_400_47#\) meet alike") as error:
        kpex.map_nets(raw, full, PORTS)
    say(f"fails: {error.value}")


# Missing and garbled netlists


def test_missing_kpex_netlist_fails(tmp_path, say):
    with pytest.raises(ExtractionError, match="cell test_chain: kpex netlist .* is missing"):
        kpex.read_kpex(tmp_path / "nothing.spice", CELL)
    with pytest.raises(CheckError, match="kpex netlist .*clkbuf_8.spice is missing; run pincap kpex clkbuf_8") as error:
        peer.read_netlist("kpex", "clkbuf_8", tmp_path)
    say(f"no kpex netlist: {error.value}")


def test_garbled_kpex_netlist_fails(tmp_path, say):
    text = (CASES / "kpex_chain.spice").read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text[: text.index("Cext_5")])
    with pytest.raises(ExtractionError, match="cell test_chain: kpex netlist can't be read: .*no .ends"):
        kpex.read_kpex(cut, CELL)
    path = netlist.netlist_file("kpex", "clkbuf_8", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(".subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X\nC0 A VGND much\n.ends\n")
    with pytest.raises(CheckError, match="kpex netlist can't be read: .*'much' is not a SPICE number") as error:
        peer.read_netlist("kpex", "clkbuf_8", tmp_path)
    say(f"garbled: {error.value}")


def test_check_without_netlists_exits_1(at_root, summary, kit_build, say):
    done = subprocess.run([str(PINCAP), "--build", str(kit_build), "check", "kpex", "clkbuf_8", "tt"],
                          cwd=at_root, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 1, output
    assert "netlist" in output and "is missing" in output
    say(f"check kpex clkbuf_8 tt without netlists: exit 1, {output.strip().splitlines()[-1]}")


# Pin comparison

STATES = ["A1=0 S=0", "A1=1 S=0", "A1=0 S=1", "A1=1 S=1"]
ARCS = {"A0": {"rise": ["A1=0 S=0", "A1=1 S=0"], "fall": ["A1=0 S=0", "A1=1 S=0"]},
        "S": {"rise": ["A1=0 S=0"], "fall": []}}


def pin_rows(values):
    """Write made-up runs of pins A0 and S as rows, by variant, pin and edge, one value a state."""
    return [{"variant": variant, "pin": pin, "state": state, "edge": edge, "energy_charge_ff": value}
            for (variant, pin, edge), numbers in values.items() for state, value in zip(STATES, numbers)]


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_pin_comparison_picks_the_largest(order, sign, say):
    # Put A0 rise 0.3 fF off over its arcs, and S fall 0.5 fF off over all four states, the other way.
    values = {
        ("full", "A0", "rise"): [2.0, 2.2, 9.0, 9.0], ("kpex", "A0", "rise"): [2.0 + 0.3 * sign, 2.2 + 0.3 * sign, 0.0, 0.0],
        ("full", "A0", "fall"): [2.0, 2.2, 1.0, 1.0], ("kpex", "A0", "fall"): [2.05, 2.25, 1.0, 1.0],
        ("full", "S", "rise"): [4.0, 4.4, 4.8, 5.2], ("kpex", "S", "rise"): [4.1, 0.0, 0.0, 0.0],
        ("full", "S", "fall"): [4.0, 4.4, 4.8, 5.2], ("kpex", "S", "fall"): [v - 0.5 * sign for v in (4.0, 4.4, 4.8, 5.2)],
    }
    rows = pin_rows(values)
    if order == "reversed":
        rows.reverse()
    direct = direct_values(rows, {"A0": STATES, "S": STATES}, peer.VARIANTS)
    items = peer.compare_pins("mux2i_1", direct, ARCS)
    found = {(item["pin"], item["edge"]): item for item in items}
    assert found["A0", "rise"]["full_ff"] == pytest.approx(2.1)
    assert found["A0", "rise"]["difference_ff"] == pytest.approx(0.3 * sign)
    assert found["S", "rise"]["difference_ff"] == pytest.approx(0.1)
    assert found["S", "fall"]["basis"] == "all states"
    assert found["S", "fall"]["full_ff"] == pytest.approx(4.6)
    worst = peer.largest(items)
    assert (worst["pin"], worst["edge"]) == ("S", "fall")
    assert worst["difference_ff"] == pytest.approx(-0.5 * sign)
    say(f"{order} rows, sign {sign:+.0f}: largest {peer.pin_text(worst)}")


# kpex runs


def test_kpex_run_that_fails_names_the_cell(tmp_path, say):
    started = time.monotonic()
    with pytest.raises(ExtractionError, match="cell nosuch_1: kpex run failed") as error:
        kpex.run_kpex("nosuch_1", tmp_path, log=say)
    say(f"kpex on a cell not in the GDS fails in {time.monotonic() - started:.1f} s: {str(error.value).splitlines()[0]}")


def test_kpex_on_clkbuf_8(sky130, tmp_path, say):
    # Fail, not skip, where kpex is missing: the project installs it with make kpex-venv.
    started = time.monotonic()
    netlist.extract(sky130, "clkbuf_8", ("full",), tmp_path)
    path = kpex.extract(sky130, "clkbuf_8", build=tmp_path, log=say)
    say(f"kpex on clkbuf_8 in {time.monotonic() - started:.1f} s")
    written = netlist.read_subckt(path)
    full = netlist.read_subckt(netlist.netlist_file("full", "clkbuf_8", tmp_path))
    assert written.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert written.nets == full.nets
    assert len(written.devices) == 20
    assert kpex.version_of(path) == "0.6.12"
    totals = peer.net_totals(written)
    # Bound A's total loosely: a unit slip of 1000 or a lost net would leave this range.
    assert 0.2 < totals["A"] < 2.0
    say(f"clkbuf_8 A: {totals['A']:.4f} fF from kpex, {peer.net_totals(full)['A']:.4f} fF from Magic's full pass")


# Report


def test_report_tables_the_peer(tmp_path, say):
    from iris_pincap import report
    from iris_pincap.decks import DeckError

    # Write made-up verdicts of one cell at two corners
    full, converted = converted_chain()
    nets = peer.compare_nets(CELL, full, converted)
    for corner, shift in (("tt", 0.2), ("ss", -0.3)):
        rows = pin_rows({("full", "A0", edge): [2.0, 2.0, 2.0, 2.0] for edge in ("rise", "fall")}
                        | {("kpex", "A0", edge): [2.0 + shift] * 4 for edge in ("rise", "fall")})
        pins = peer.compare_pins(CELL, direct_values(rows, {"A0": STATES}, peer.VARIANTS), {"A0": ARCS["A0"]})
        verdict = {"kpex_version": "0.6.12", "reference": {"slew_ns": 0.1, "load_pf": 0.001},
                   "nets": nets, "pin_items": pins}
        path = tmp_path / "checks" / "kpex" / corner / f"{CELL}.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(verdict))

    # Write the report and read its rows back
    out = tmp_path / "reports"
    report.kpex_report(["tt", "ss"], [CELL], build=tmp_path, out=out)
    text = (out / "kpex.md").read_text()
    assert "| test_chain | X | 0.5500 | 0.4500 | -0.1000 | -18.2 % |" in text
    assert "| test_chain | A0 | fall | ss | 0.1 ns, 1 fF | arcs | 2.0000 | 1.7000 | -0.3000 | -15.0 % |" in text
    assert "The largest difference of a net is test_chain VPB" in text
    assert "The largest difference of a signal net is test_chain X" in text
    assert "At ss the largest difference is test_chain A0 rise" in text
    assert "Made by `" in text
    say("kpex.md tables both nets and pins and names the largest of each")

    # Fail without a verdict
    (tmp_path / "checks" / "kpex" / "ss" / f"{CELL}.json").unlink()
    with pytest.raises(DeckError, match="run pincap check kpex test_chain ss"):
        report.kpex_report(["tt", "ss"], [CELL], build=tmp_path, out=out)
    say("the report fails without a verdict")


# kpex stamps

STAMPED = "inv_1"
VERSIONS = ["kpex 0.6.12", "KLayout 0.30.8"]
# Stand-in for extract/kpex.sh, which writes a given netlist as kpex's own
FAKE_SCRIPT = """#!/usr/bin/env bash
# Stand-in for extract/kpex.sh in the stamp tests
set -euo pipefail
rm -rf "$2"
mkdir -p "$2"
cp "$IRIS_TEST_KPEX_NETLIST" "$2/$1.spice"
"""


@pytest.fixture(scope="module")
def full_build(sky130, tmp_path_factory, say):
    """Extract the full netlist of one small cell once with Magic."""
    folder = tmp_path_factory.mktemp("kpex-stamped")
    netlist.extract(sky130, STAMPED, ("full",), folder, log=say)
    return folder


@pytest.fixture
def fake_kpex(sky130, full_build, tmp_path, monkeypatch):
    """Run a stand-in script in place of kpex on a copy of the build, and count its runs.

    The stand-in writes the full netlist as kpex's, which maps onto the full
    pass net for net, so that the conversion runs as it does on kpex's netlist.
    """
    build = tmp_path / "build"
    shutil.copytree(full_build, build)
    script = tmp_path / "fake" / "kpex.sh"
    script.parent.mkdir()
    script.write_text(FAKE_SCRIPT)
    monkeypatch.setattr(kpex, "SCRIPT", script)
    monkeypatch.setenv("IRIS_TEST_KPEX_NETLIST", str(netlist.netlist_file("full", STAMPED, full_build)))
    monkeypatch.setattr(kpex, "tool_versions", lambda command: list(VERSIONS))
    runs = []
    real = kpex.run_kpex

    def counted(cell, build="build", log=print):
        runs.append(cell)
        return real(cell, build, log)

    monkeypatch.setattr(kpex, "run_kpex", counted)

    def extract():
        lines = []
        kpex.extract(sky130, STAMPED, build=build, log=lines.append)
        return lines

    # Run and stamp once
    extract()
    assert runs == [STAMPED]
    runs.clear()
    return build, script, runs, extract


def test_kpex_unchanged_keeps_netlists(fake_kpex, say):
    build, _, runs, extract = fake_kpex
    written = netlist.netlist_file("kpex", STAMPED, build)
    before = written.read_bytes()
    lines = extract()
    assert runs == []
    assert lines == [f"kpex extraction of {STAMPED} unchanged, kept {written}, {kpex.raw_folder(STAMPED, build)}/{STAMPED}.spice"]
    assert written.read_bytes() == before
    record = json.loads(kpex.stamp_file(STAMPED, build).read_text())
    wanted = {"gds", "extract/kpex.sh", "kpex", "klayout", "full netlist", "kit subcircuit",
              "source kpex.py", "source netlist.py"}
    assert wanted <= set(record["inputs"]), f"the stamp lacks {sorted(wanted - set(record['inputs']))}"
    say(f"same inputs: no kpex run; {lines[0]}")


def test_kpex_changed_inputs_run_again(fake_kpex, tmp_path, monkeypatch, say):
    build, script, runs, extract = fake_kpex

    # Add a comment line to the script
    script.write_text(FAKE_SCRIPT + "# changed for a stamp test\n")
    extract()
    assert runs == [STAMPED]
    say("changed script: kpex ran again")

    # Hash a copy of kpex.py with one more comment line
    runs.clear()
    code = tmp_path / "code" / "kpex.py"
    code.parent.mkdir()
    code.write_text(kpex.SOURCES[0].read_text() + "# changed for a stamp test\n")
    monkeypatch.setattr(kpex, "SOURCES", [code, kpex.SOURCES[1]])
    extract()
    assert runs == [STAMPED]
    say("changed kpex.py text: kpex ran again")

    # Name another kpex version
    runs.clear()
    monkeypatch.setattr(kpex, "tool_versions", lambda command: ["kpex 0.6.13", VERSIONS[1]])
    extract()
    assert runs == [STAMPED]
    say("another kpex version: kpex ran again")

    # Change the full netlist that the conversion reads
    runs.clear()
    full = netlist.netlist_file("full", STAMPED, build)
    full.write_text(full.read_text().replace(".ends", "* changed for a stamp test\n.ends"))
    extract()
    assert runs == [STAMPED]
    say("changed full netlist: kpex ran again")

    # Keep them on the next run
    runs.clear()
    assert extract()[0].startswith(f"kpex extraction of {STAMPED} unchanged")
    assert runs == []
    say("the next run with the same inputs keeps the netlists")


@pytest.mark.parametrize("change", ["garbled stamp", "no stamp", "no kpex netlist", "changed kpex netlist",
                                    "no raw netlist"])
def test_kpex_stamp_or_output_lost_runs_again(fake_kpex, change, say):
    build, _, runs, extract = fake_kpex
    stamp = kpex.stamp_file(STAMPED, build)
    written = netlist.netlist_file("kpex", STAMPED, build)
    raw = kpex.raw_folder(STAMPED, build) / f"{STAMPED}.spice"
    if change == "garbled stamp":
        stamp.write_text('{"key": ')
    elif change == "no stamp":
        stamp.unlink()
    elif change == "no kpex netlist":
        written.unlink()
    elif change == "changed kpex netlist":
        written.write_text(written.read_text().replace(".ends", "C999 A VGND 1f\n.ends"))
    else:
        raw.unlink()
    extract()
    assert runs == [STAMPED]
    assert written.is_file() and raw.is_file() and "C999" not in written.read_text()
    assert json.loads(stamp.read_text())["key"]
    say(f"{change}: kpex ran and stamped again")


def test_kpex_without_versions_runs_every_time(fake_kpex, monkeypatch, say):
    build, _, runs, extract = fake_kpex
    # Run every time where kpex or klayout can't name its version, and write no stamp
    monkeypatch.setattr(kpex, "tool_versions", lambda command: None)
    extract()
    extract()
    assert runs == [STAMPED, STAMPED]
    assert not kpex.stamp_file(STAMPED, build).exists()
    say("no tool version: kpex ran on each call and wrote no stamp")
