"""Boundary-net tests."""

import re
import tomllib
from pathlib import Path

import pytest

from iris_pincap import kit as kits
from iris_pincap import runner
from iris_pincap.checks import nets as check
from iris_pincap.checks.common import CheckError, compare, limits
from iris_pincap.layers import corner_layers
from iris_pincap.nets import DRIVERS, Net, NetError, build_net_tree, net_set, read_net, read_nets
from iris_pincap.paths import library_path
from iris_pincap.rc import Capacitor, Resistor, build_tree

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "nets"
SAMPLE_LIBRARY = ROOT / "lib" / "iris_pincap__tt.lib"
# Written capacitance of the test pins, in fF
PINS = {("mux2i_1", "S"): 3.5, ("mux2i_1", "A0"): 1.5}


@pytest.fixture(scope="module")
def kit():
    return kits.open_kit()


@pytest.fixture(scope="module")
def layers(kit):
    return corner_layers(kit, "tt")


def cut_cell(text, cell):
    """Remove one cell group from a Liberty text by its braces."""
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
        if depth == 0:
            return text[:start] + text[index:]


def test_every_net_file_reads():
    names = [net.name for net in read_nets(folder=ROOT / "nets")]
    print("nets:", names)
    assert sorted(names) == ["clock", "clock_long", "data", "enable", "sel"]


def test_ci_nets_have_every_sink_in_the_sample():
    sample = tomllib.loads((ROOT / "ci" / "sample.toml").read_text())
    nets = read_nets(folder=ROOT / "nets")
    kept, left_out = net_set(nets, set(sample["cells"]))
    print("kept", [net.name for net in kept], "left out", [net.name for net, _ in left_out])
    assert sorted(sample["nets"]) == sorted(net.name for net in kept)
    assert [(net.name, missing) for net, missing in left_out] == [("data", ["a2bb2o_4", "fa_1", "sdfxtp_1"])]


def test_net_set_keeps_nets_by_cell_in_both_orders():
    nets = read_nets(folder=ROOT / "nets")
    for order in (nets, list(reversed(nets))):
        kept, left_out = net_set(order, {"clkbuf_8", "ebufn_2"})
        assert sorted(net.name for net in kept) == ["clock", "clock_long", "enable"]
        assert sorted(net.name for net, _ in left_out) == ["data", "sel"]


@pytest.mark.parametrize("case, item, message", [
    ("loop", "segment 3", "loop"),
    ("floating", "segment 2", "not connected to the root"),
    ("unknown_layer", "segment 2", "unknown layer met9"),
    ("zero_width", "segment 2", "width_um 0"),
    ("negative_length", "segment 2", "length_um -5.0"),
    ("missing_pin", "load 1", "no input pin Q"),
    ("unknown_via", "via stack 1", "unknown via via7"),
    ("floating_load", "", "z"),
])
def test_bad_net_fails_naming_the_net_and_item(layers, case, item, message):
    with pytest.raises(NetError) as raised:
        net = read_net(CASES / f"{case}.toml")
        build_net_tree(net, layers, PINS)
    text = str(raised.value)
    print(text)
    assert case in text and item in text and message in text


def test_garbled_and_missing_net_files_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((CASES / "loop.toml").read_text().replace("sections = 4", "sections = "))
    with pytest.raises(NetError, match="garbled.toml is not valid TOML"):
        read_net(garbled)
    with pytest.raises(NetError, match="missing"):
        read_net(tmp_path / "absent.toml")
    unknown = tmp_path / "unknown.toml"
    unknown.write_text((CASES / "loop.toml").read_text().replace("sections = 4", "sections = 4\nlenght = 3"))
    with pytest.raises(NetError, match="unknown key lenght"):
        read_net(unknown)
    stack = tmp_path / "stack.toml"
    stack.write_text((CASES / "unknown_via.toml").read_text().replace("cuts = 1", "cuts = 1\nholes = 2"))
    with pytest.raises(NetError, match="via stack 1: unknown key holes"):
        read_net(stack)
    with pytest.raises(NetError, match="no net file .* holds net nosuch"):
        read_nets(["nosuch"], ROOT / "nets")


def test_segment_sections_and_pin(layers):
    net = read_net(ROOT / "nets" / "clock_long.toml")
    tree = build_net_tree(net, layers, {("clkbuf_8", "A"): 2.0})
    wire = layers.wires["met1"]
    ohms = wire.ohm_per_square * 1000 / 0.14
    farads = (wire.area_af_per_um2 * 0.14 * 1000 + wire.perimeter_af_per_um * 2000) * 1e-18
    print(f"clock_long at tt: {tree.total_resistance():.3f} ohm, {tree.total_capacitance() * 1e15:.4f} fF")
    assert len(tree.order) == net.sections + 1
    assert tree.total_resistance() == pytest.approx(ohms, rel=1e-12)
    assert tree.total_capacitance() == pytest.approx(farads + 2e-15, rel=1e-12)
    # Hold the end node's share: half a section of wire and the pin
    assert tree.capacitance["buffer"] == pytest.approx(farads / net.sections / 2 + 2e-15, rel=1e-12)
    assert tree.capacitance["clock_long"] == pytest.approx(farads / net.sections / 2, rel=1e-12)


def judged(own_ps, direct_ps, own_ff, direct_ff):
    net = Net("line", "", "pin", 1, 0.05, {driver: 100.0 for driver in DRIVERS}, (), (), (), Path("line.toml"))
    own = {"elmore": {"u:A": own_ps * 1e-12}, "ceff": {driver: own_ff * 1e-15 for driver in DRIVERS}}
    simulated = {"elmore": {"u:A": direct_ps * 1e-12}, "ceff": {driver: direct_ff * 1e-15 for driver in DRIVERS}}
    return check.judge_net(net, "tt", own, simulated, {"elmore_rel": 0.01, "ceff_rel": 0.05, "ceff_abs_ff": 0.1})


@pytest.mark.parametrize("own_ps, direct_ps, passed", [
    (10.099, 10.0, True), (10.101, 10.0, False), (9.901, 10.0, True), (9.899, 10.0, False),
])
def test_elmore_bound_either_side(own_ps, direct_ps, passed):
    items = judged(own_ps, direct_ps, 10.0, 10.0)
    assert items[0]["kind"] == "elmore" and items[0]["passed"] is passed


@pytest.mark.parametrize("own_ff, direct_ff, passed", [
    (10.49, 10.0, True), (10.51, 10.0, False), (9.51, 10.0, True), (9.49, 10.0, False),
    (1.09, 1.0, True), (1.11, 1.0, False), (0.91, 1.0, True), (0.89, 1.0, False),
])
def test_ceff_bound_relative_and_absolute(own_ff, direct_ff, passed):
    items = [item for item in judged(10.0, 10.0, own_ff, direct_ff) if item["kind"] == "ceff"]
    assert len(items) == 3 and all(item["passed"] is passed for item in items)


def run_decks(kit, tmp_path, decks):
    return runner.run_decks(decks, kit, jobs=2, build=tmp_path, use_cache=False)


def test_decks_against_hand_values(kit, tmp_path):
    corner = kits.corner("tt")
    net = Net("hand", "", "pin", 1, 0.02, {"strong": 1e-3, "typical": 1000.0, "weak": 4000.0}, (), (), (),
              Path("hand.toml"))
    # Read the step area of one RC: the Elmore delay is R C, 1 kOhm times 10 fF, 10 ps
    tree = build_tree("hand", "pin", [Resistor("pin", "end", 1000.0)], [Capacitor("end", 10e-15)], {"u:A": "end"})
    netlist = check.write_netlist(net, tree, corner, tmp_path / "hand.spice")
    step = check.step_deck(net, tree, corner, netlist, tmp_path)
    # Read the charge of 50 fF behind 1 mOhm: a lumped load, whose Ceff is its capacitance
    lumped = build_tree("hand", "pin", [Resistor("pin", "end", 1e-3)], [Capacitor("end", 50e-15)], {"u:A": "end"})
    lumped_netlist = check.write_netlist(net, lumped, corner, tmp_path / "lumped.spice")
    ceff = check.ceff_deck(net, lumped, corner, "typical", lumped_netlist, tmp_path)
    step_readings, ceff_readings = run_decks(kit, tmp_path, [step, ceff])
    elmore_ps = step_readings[0]["area0"] / corner.vdd
    ceff_ff = ceff_readings[0]["q_half"] / (corner.vdd / 2)
    print(f"step area {elmore_ps:.5f} ps against 10 ps; Ceff {ceff_ff:.5f} fF against 50 fF")
    assert elmore_ps == pytest.approx(10.0, rel=1e-4)
    assert ceff_ff == pytest.approx(50.0, rel=1e-3)


def write_library(build, text):
    path = library_path(build, "tt")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_check_on_the_sample_library(kit, tmp_path):
    build = tmp_path / "build"
    write_library(build, SAMPLE_LIBRARY.read_text())
    result = check.run(kit, kits.corner("tt"), ["sel", "clock_long"], build=build, jobs=2,
                       reports=tmp_path / "reports", folder=ROOT / "nets")
    report = (tmp_path / "reports" / "nets-tt.md").read_text()
    assert (tmp_path / "reports" / "nets-tt.png").is_file()
    assert [record["net"] for record in result["nets"]] == ["sel", "clock_long"]
    assert "| clock_long | strong |" in report and "u_mux:S" in report
    for record in result["nets"]:
        assert all(item["passed"] for item in record["items"])


def test_corner_without_a_sink_cell_leaves_its_net_out(kit, tmp_path):
    build = tmp_path / "build"
    write_library(build, cut_cell(SAMPLE_LIBRARY.read_text(), "mux2i_1"))
    logged = []
    result = check.run(kit, kits.corner("tt"), None, build=build, jobs=2, reports=tmp_path / "reports",
                       folder=ROOT / "nets", log=logged.append)
    print("\n".join(line for line in logged if "left out" in line))
    assert sorted(record["net"] for record in result["nets"]) == ["clock", "clock_long", "enable"]
    assert {entry["net"]: entry["missing"] for entry in result["left_out"]} == {
        "sel": ["mux2i_1"], "data": ["a2bb2o_4", "fa_1", "sdfxtp_1"]}
    report = (tmp_path / "reports" / "nets-tt.md").read_text()
    assert re.search(r"\| sel \| mux2i_1 \|", report)


def test_check_fails_without_a_library(kit, tmp_path):
    with pytest.raises(CheckError, match="library .* is missing"):
        check.run(kit, kits.corner("tt"), ["sel"], build=tmp_path / "build", reports=tmp_path / "reports",
                  folder=ROOT / "nets")


def test_missed_figure_fails_naming_net_corner_and_driver(kit, tmp_path, monkeypatch):
    build = tmp_path / "build"
    write_library(build, SAMPLE_LIBRARY.read_text())
    own = check.own_figures

    # Double the pi model's figure at the weak driver
    def doubled(net, tree, vdd):
        figures = own(net, tree, vdd)
        figures["ceff"]["weak"] *= 2
        return figures

    monkeypatch.setattr(check, "own_figures", doubled)
    with pytest.raises(CheckError, match="net sel at tt, driver weak"):
        check.run(kit, kits.corner("tt"), ["sel"], build=build, jobs=2, reports=tmp_path / "reports",
                  folder=ROOT / "nets")
    assert "**no**" in (tmp_path / "reports" / "nets-tt.md").read_text()


def test_nodes_that_differ_by_case_fail(tmp_path):
    tree = build_tree("case", "pin", [Resistor("pin", "Node", 1.0), Resistor("Node", "node", 1.0)],
                      [Capacitor("node", 1e-15)], {"u:A": "node"})
    net = Net("case", "", "pin", 1, 0.05, {}, (), (), (), Path("case.toml"))
    with pytest.raises(CheckError, match="differ only by case"):
        check.write_netlist(net, tree, kits.corner("tt"), tmp_path / "case.spice")



@pytest.mark.xfail(strict=True, reason="listed miss: with a 20 ps ramp the pi model of clock_long at ss reads 28.97 fF "
                                       "at the strong driver against 26.82 fF on the full tree in ngspice, +8.0 %, past "
                                       "the 5 % bound. The nets' files give 50 ps, where it reads +1.0 %")
def test_pi_model_on_a_sharp_ramp_and_strong_driver(kit, tmp_path):
    corner = kits.corner("ss")
    net = read_net(ROOT / "nets" / "clock_long.toml")
    _, pins = check.library_pins(ROOT / "lib" / "iris_pincap__ss.lib", [net])
    # Sharpen the ramp to 20 ps
    net = Net(**{**net.__dict__, "ramp_ns": 0.02})
    tree = build_net_tree(net, corner_layers(kit, "ss"), pins)
    netlist = check.write_netlist(net, tree, corner, tmp_path / "clock_long.spice")
    readings = run_decks(kit, tmp_path, [check.ceff_deck(net, tree, corner, "strong", netlist, tmp_path)])
    own = check.own_figures(net, tree, corner.vdd)["ceff"]["strong"] * 1e15
    direct = readings[0][0]["q_half"] / (corner.vdd / 2)
    bounds = limits("boundary_nets")
    error, allowed, passed = compare(own, direct, bounds["ceff_rel"], bounds["ceff_abs_ff"])
    print(f"pi model {own:.4f} fF against {direct:.4f} fF on the full tree, error {error:+.4f} fF, "
          f"bound {allowed:.4f} fF")
    assert passed


def test_report_names_the_worst_figures_in_both_orders(tmp_path):
    # Give net far the larger Elmore and Ceff errors
    nets = {"near": judged(10.02, 10.0, 10.2, 10.0), "far": judged(10.08, 10.0, 9.6, 10.0)}
    records = []
    for net, items in nets.items():
        for item in items:
            item["net"] = net
        records.append({"net": net, "description": "", "loads": [], "nodes": 2, "resistance_ohm": 1.0,
                        "wire_ff": 1.0, "pin_ff": 1.0, "capacitance_ff": 2.0, "y1_ff": 2.0, "y2_ff_ps": -1.0,
                        "y3_ff_ps2": 1.0, "pi": {"near_ff": 1.0, "resistance_ohm": 1.0, "far_ff": 1.0},
                        "ramp_ns": 0.05, "items": items})
    result = {"corner": "tt", "bounds": {"elmore_rel": 0.01, "ceff_rel": 0.05, "ceff_abs_ff": 0.1}, "nets": records,
              "left_out": [], "library": "lib", "layers": {"tech": "tech", "variant": ""}}
    for order in (["near", "far"], ["far", "near"]):
        items = nets[order[0]] + nets[order[1]]
        text = check.write_report(result, items, tmp_path / f"nets-{order[0]}.md").read_text()
        summary = [line for line in text.splitlines() if line.startswith(("| Elmore |", "| Ceff |"))]
        print(order, summary)
        assert "| far | u:A |" in summary[0] and "+0.8000 %" in summary[0]
        assert "| far | strong |" in summary[1] and "-0.4000 fF" in summary[1]
