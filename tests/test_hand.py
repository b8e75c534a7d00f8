"""Method check tests."""

import math
import os
import shutil
import time
from pathlib import Path

import pytest
from scipy.constants import epsilon_0
from scipy.integrate import solve_ivp

from iris_pincap.checks import hand
from iris_pincap.checks.common import CheckError
from iris_pincap.decks import Thresholds
from iris_pincap.netlist import kit_subckt_text

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hand"
CARD_FILES = ("card.lib.spice", "card_fet.spice", "inverter.spice")
ACCURACY = ROOT / "spec" / "accuracy.toml"
BOUNDS = hand.bounds(ACCURACY)
METHOD_REL = BOUNDS["method_rel"]
GATE_FACTOR = BOUNDS["gate_factor"]
# Take the kit header's 50 % delay and 20 % to 80 % slew thresholds.
THRESHOLDS = Thresholds(delay_in=0.5, delay_out=0.5, slew_low=0.2, slew_high=0.8)
REFERENCE_SLEW_NS = 0.122474
REFERENCE_RAMP_NS = REFERENCE_SLEW_NS / 0.6


def copy_card(folder, changes=()):
    """Copy the test card into a folder, replacing text as (file, old, new) asks."""
    for name in CARD_FILES:
        shutil.copyfile(CASES / name, folder / name)
    for name, old, new in changes:
        path = folder / name
        text = path.read_text()
        assert old in text, f"{old!r} is not in {name}"
        path.write_text(text.replace(old, new))
    return folder / "card.lib.spice", folder / "inverter.spice"


# Hand formula


def test_edge_charge_formula(say):
    # Check the reference point: T = 0.2041 ns, tau = 0.1 ns
    assert hand.time_constant_ns() == pytest.approx(0.1, rel=1e-12)
    value = hand.edge_charge_ff(10.0, 0.1, 0.2041)
    say(f"edge charge of 10 fF behind 10 kOhm over a 0.2041 ns ramp: {value:.4f} fF")
    assert abs(value - 5.74) <= 0.01

    # Check the limits: a slow ramp moves the whole charge, a fast one almost none
    assert hand.edge_charge_ff(10.0, 0.1, 100.0) == pytest.approx(9.99, rel=1e-6)
    assert hand.edge_charge_ff(10.0, 0.1, 1e-4) == pytest.approx(10.0 * 1e-4 / 0.2, rel=1e-3)


def test_receiver_formula(say):
    # Check the tt reference point: T = 0.2041 ns, tau = 0.1 ns
    for edge in ("rise", "fall"):
        first, middle, last = THRESHOLDS.crossings(edge)
        assert (first, middle, last) == pytest.approx((0.2, 0.5, 0.8), rel=1e-12)
        hands = hand.rc_hands(THRESHOLDS, 0.1, REFERENCE_RAMP_NS, edge)
        say(f"{edge}: C1 {hands['receiver1']:.4f} fF, C2 {hands['receiver2']:.4f} fF over a "
            f"{REFERENCE_RAMP_NS:.4f} ns ramp")
        assert abs(hands["receiver1"] - 5.03) <= 0.01
        assert abs(hands["receiver2"] - 7.31) <= 0.01

    # Check the limits: a slow ramp sees the whole capacitance, and a window of the whole ramp is the edge charge
    assert hand.receiver_ff(10.0, 0.1, 1e3, 0.2, 0.5) == pytest.approx(10.0, rel=1e-3)
    assert hand.receiver_ff(10.0, 0.1, 0.2041, 0.0, 1.0) == pytest.approx(hand.edge_charge_ff(10.0, 0.1, 0.2041))
    with pytest.raises(CheckError, match="is empty"):
        hand.receiver_ff(10.0, 0.1, 0.2041, 0.5, 0.5)


def brute_force_receivers(capacitance_ff, tau_ns, ramp_ns, edge, levels=(0.2, 0.5, 0.8)):
    """Integrate the RC's response to a ramp step by step, then read C1 and C2 between the level crossings."""
    rising = edge == "rise"

    def ramp(time):
        share = min(max(time / ramp_ns, 0.0), 1.0)
        return share if rising else 1.0 - share

    solution = solve_ivp(lambda time, v: [(ramp(time) - v[0]) / tau_ns], (0.0, ramp_ns), [0.0 if rising else 1.0],
                         method="RK45", rtol=1e-11, atol=1e-13, dense_output=True, max_step=ramp_ns / 1000)
    # Order the crossings by time: a fall meets the highest level first.
    times = sorted((level if rising else 1.0 - level) * ramp_ns for level in levels)
    values = []
    for start, stop in zip(times, times[1:]):
        step = abs(ramp(stop) - ramp(start))
        charge = abs(solution.sol(stop)[0] - solution.sol(start)[0]) * capacitance_ff
        values.append(charge / step)
    return values


@pytest.mark.parametrize("ramp_ns", [0.0167, REFERENCE_RAMP_NS, 2.5])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_receiver_formula_against_integration(edge, ramp_ns, say):
    hands = hand.rc_hands(THRESHOLDS, 0.1, ramp_ns, edge)
    first, second = brute_force_receivers(10.0, 0.1, ramp_ns, edge)
    say(f"{edge}, ramp {ramp_ns:.4f} ns: C1 {hands['receiver1']:.5f} fF by hand, {first:.5f} fF integrated, "
        f"C2 {hands['receiver2']:.5f} fF by hand, {second:.5f} fF integrated")
    assert hands["receiver1"] == pytest.approx(first, rel=1e-6)
    assert hands["receiver2"] == pytest.approx(second, rel=1e-6)


# Bounds


@pytest.mark.parametrize("measured, passed", [(10.06, False), (9.94, False), (10.04, True), (9.96, True)])
def test_relative_bound(measured, passed, say):
    error, share, held = hand.relative(measured, 10.0, METHOD_REL)
    say(f"{measured} fF against 10 fF: {100 * error / 10:+.2f} %, {share:.2f} of the bound")
    assert held is passed
    assert (share <= 1.0) is passed


@pytest.mark.parametrize("ratio, passed", [(1.6, False), (1 / 1.6, False), (1.4, True), (1 / 1.4, True)])
def test_factor_bound(ratio, passed, say):
    measured, hand_value = 4.0 * ratio, 4.0
    found, share, held = hand.within_factor(measured, hand_value, GATE_FACTOR)
    say(f"ratio {ratio:.3f} against a factor of {GATE_FACTOR}: {share:.2f} of the bound")
    assert found == pytest.approx(ratio)
    assert held is passed

    # Swap measured and hand: the share of the bound stays
    _, swapped, held_swapped = hand.within_factor(hand_value, measured, GATE_FACTOR)
    assert swapped == pytest.approx(share)
    assert held_swapped is passed


@pytest.mark.parametrize("direction", ["above", "below"])
def test_factor_just_inside_and_past(direction, say):
    # Take the ratio 0.999 and 1.001 of the factor, above the hand value and below it.
    for share, passed in ((0.999, True), (1.001, False)):
        ratio = (GATE_FACTOR * share) ** (1 if direction == "above" else -1)
        found, used, held = hand.within_factor(4.0 * ratio, 4.0, GATE_FACTOR)
        assert found == pytest.approx(ratio) and held is passed
        assert (used < 1.0) is passed
        say(f"{direction}: ratio {ratio:.5f} against x{GATE_FACTOR:g} uses {used:.5f} of the bound, "
            f"{'passes' if passed else 'fails'}")


@pytest.mark.parametrize("factor", [1.0, 0.5, 0.0, -1.5])
def test_factor_of_one_or_less_fails(factor, say):
    # Refuse a factor of 1 even where measured and hand agree, as it bounds nothing.
    with pytest.raises(CheckError, match=f"a factor bound of {factor} is not above 1") as error:
        hand.within_factor(4.0, 4.0, factor)
    say(f"within_factor(4, 4, {factor:g}) fails: {error.value}")


def test_factor_just_above_one_holds_equal_values(say):
    ratio, share, held = hand.within_factor(4.0, 4.0, 1.000001)
    assert ratio == 1.0 and share == 0.0 and held
    say("within_factor(4, 4, 1.000001) holds with none of the bound used")


def test_worst_in_either_order(say):
    good = hand.relative_item("capacitor", "good", 10.04, 10.0, METHOD_REL)
    bad = hand.relative_item("capacitor", "bad", 10.06, 10.0, METHOD_REL)
    assert hand.worst([good, bad]) is bad
    assert hand.worst([bad, good]) is bad
    low = hand.factor_item("gate", "low", 4.0 / 1.6, 4.0, GATE_FACTOR)
    high = hand.factor_item("gate", "high", 4.0 * 1.4, 4.0, GATE_FACTOR)
    assert hand.worst([low, high]) is low
    assert hand.worst([high, low]) is low
    say("worst picks the failing figure in either order")
    with pytest.raises(CheckError, match="no figure"):
        hand.worst([])


BAD_PAIRS = [(0.0, 4.0), (4.0, 0.0), (-1.0, 4.0), (math.nan, 4.0), (4.0, math.inf)]


@pytest.mark.parametrize("measured, hand_value", BAD_PAIRS)
def test_factor_refuses_bad_numbers(measured, hand_value):
    with pytest.raises(CheckError, match="can't take the ratio"):
        hand.within_factor(measured, hand_value, GATE_FACTOR)


def test_relative_refuses_bad_numbers():
    with pytest.raises(CheckError):
        hand.relative(math.nan, 10.0, METHOD_REL)
    with pytest.raises(CheckError, match="can't bound"):
        hand.relative(1.0, 0.0, METHOD_REL)


# Receiver windows on made-up rows


def rc_rows(**changes):
    """Return made-up RC rows at the hand values, with columns of each edge scaled as changes asks."""
    rows = []
    for edge in ("rise", "fall"):
        hands = hand.rc_hands(THRESHOLDS, hand.time_constant_ns(), REFERENCE_RAMP_NS, edge)
        row = {"edge": edge, "slew_ns": REFERENCE_SLEW_NS}
        row.update({column: hands[window] for window, column in hand.WINDOWS.items()})
        for column, factor in changes.get(edge, {}).items():
            row[column] *= factor
        rows.append(row)
    return rows


def capacitor_rows(**changes):
    """Return made-up ideal capacitor rows at 10 fF, with columns of each edge scaled as changes asks."""
    rows = []
    for edge in ("rise", "fall"):
        row = {"edge": edge, "slew_ns": REFERENCE_SLEW_NS}
        row.update({column: hand.CAPACITANCE_FF for column in hand.WINDOWS.values()})
        for column, factor in changes.get(edge, {}).items():
            row[column] *= factor
        rows.append(row)
    return rows


def rc_judged(rows):
    return {item["figure"]: item for item in hand.rc_items(rows, THRESHOLDS, hand.time_constant_ns(), METHOD_REL)}


def failed(items):
    return sorted(figure for figure, item in items.items() if not item["passed"])


def test_rc_figures_at_the_hand_values(say):
    items = rc_judged(rc_rows())
    say(f"RC at the hand values: {len(items)} figures, {', '.join(items)}")
    assert len(items) == 10 and not failed(items)
    for figure in ("receiver1 rise, ramp 0.2041 ns", "receiver2 fall, ramp 0.2041 ns",
                   "C1 fall equals C1 rise, ramp 0.2041 ns", "C2 fall equals C2 rise, ramp 0.2041 ns"):
        assert figure in items
    assert items["C1 fall equals C1 rise, ramp 0.2041 ns"]["hand_ff"] == pytest.approx(5.0285, abs=1e-4)


@pytest.mark.parametrize("window", ["receiver1", "receiver2"])
def test_rc_receiver_just_inside_and_past(window, say):
    # Scale the fall, so that its hand figure and its symmetry figure use the same share of the bound.
    column = hand.WINDOWS[window]
    name = {"receiver1": "C1", "receiver2": "C2"}[window]
    for share, passed in ((0.999, True), (1.001, False)):
        items = rc_judged(rc_rows(fall={column: 1.0 + share * METHOD_REL}))
        expected = [] if passed else sorted([f"{window} fall, ramp 0.2041 ns",
                                             f"{name} fall equals {name} rise, ramp 0.2041 ns"])
        assert failed(items) == expected
        item = items[f"{window} fall, ramp 0.2041 ns"]
        say(f"{window} fall {item['measured_ff']:.4f} fF against {item['hand_ff']:.4f} fF uses "
            f"{item['share']:.4f} of the bound, {'passes' if passed else 'fails'}")


@pytest.mark.parametrize("window", ["receiver1", "receiver2"])
def test_capacitor_receiver_just_inside_and_past(window, say):
    column = hand.WINDOWS[window]
    for share, passed in ((0.999, True), (1.001, False)):
        items = hand.capacitor_items(capacitor_rows(rise={column: 1.0 - share * METHOD_REL}), METHOD_REL)
        figure = f"{window} rise, slew {REFERENCE_SLEW_NS:g} ns"
        assert [item["figure"] for item in items if not item["passed"]] == ([] if passed else [figure])
        item = next(item for item in items if item["figure"] == figure)
        say(f"capacitor {figure}: {item['measured_ff']:.4f} fF uses {item['share']:.4f} of the bound, "
            f"{'passes' if passed else 'fails'}")
    assert {item["window"] for item in items} == set(hand.WINDOWS)


def test_rc_fall_windows_swapped_fails(say):
    # Read the fall's windows in the wrong order: C1 fall takes the C2 hand value and C2 fall the C1 one.
    rows = rc_rows()
    fall = rows[1]
    fall["receiver1_ff"], fall["receiver2_ff"] = fall["receiver2_ff"], fall["receiver1_ff"]
    items = rc_judged(rows)
    assert failed(items) == sorted(["receiver1 fall, ramp 0.2041 ns", "receiver2 fall, ramp 0.2041 ns",
                                    "C1 fall equals C1 rise, ramp 0.2041 ns", "C2 fall equals C2 rise, ramp 0.2041 ns"])
    for figure in failed(items):
        item = items[figure]
        say(f"swapped: {figure} reads {item['measured_ff']:.4f} fF against {item['hand_ff']:.4f} fF, {item['error']}")


@pytest.mark.parametrize("high", ["rise", "fall"])
@pytest.mark.parametrize("window", ["receiver1", "receiver2"])
def test_rc_rise_and_fall_unequal_fails(window, high, say):
    # Put one edge 0.3 % above the hand value and the other 0.3 % below it: each holds, their difference doesn't.
    column = hand.WINDOWS[window]
    low = "fall" if high == "rise" else "rise"
    items = rc_judged(rc_rows(**{high: {column: 1.003}, low: {column: 0.997}}))
    name = {"receiver1": "C1", "receiver2": "C2"}[window]
    figure = f"{name} fall equals {name} rise, ramp 0.2041 ns"
    assert failed(items) == [figure]
    say(f"{high} high: {figure} {items[figure]['error']} against {items[figure]['bound']}, fails")


@pytest.mark.parametrize("column", ["receiver1_ff", "receiver2_ff"])
@pytest.mark.parametrize("check", ["capacitor", "rc"])
def test_row_without_receiver_columns_fails(check, column, say):
    rows = capacitor_rows() if check == "capacitor" else rc_rows()
    del rows[1][column]
    message = f"the {check} fall row at slew {REFERENCE_SLEW_NS:g} ns has no {column}"
    with pytest.raises(CheckError, match=message) as raised:
        if check == "capacitor":
            hand.capacitor_items(rows, METHOD_REL)
        else:
            rc_judged(rows)
    say(f"{check} without {column}: {raised.value}")


def test_rc_without_a_fall_row_fails(say):
    with pytest.raises(CheckError, match="gave 1 rise and 0 fall rows") as raised:
        rc_judged(rc_rows()[:1])
    say(f"RC without a fall row: {raised.value}")


def test_report_names_the_receiver_figures(tmp_path, say):
    items = list(rc_judged(rc_rows(fall={"receiver1_ff": 1.01})).values())
    results = {"rc": {"title": "10 fF behind 10 kOhm", "items": items, "passed": False}}
    corner = type("Corner", (), {"name": "tt", "process": "tt"})()
    path = hand.write_report(tmp_path / "method-tt.md", corner, results, "pincap check method tt", "0000000")
    text = path.read_text()
    for figure in ("receiver1 rise, ramp 0.2041 ns", "receiver2 fall, ramp 0.2041 ns"):
        assert f"| 10 fF behind 10 kOhm | {figure} | " in text
    assert "| C1 fall equals C1 rise, ramp 0.2041 ns | 5.028 | 5.079 | +1.000 % | 0.5 % | NO |" in text
    assert "| C2 fall equals C2 rise, ramp 0.2041 ns | 7.305 | 7.305 | +0.000 % | 0.5 % | yes |" in text
    assert "Missed: 10 fF behind 10 kOhm." in text
    say("the method report names the receiver and symmetry figures")


# Gate figure over the arc states

# Made-up device-netlist rows in fF: two arc states and a heavier state without an arc.
GATE_ROWS = [
    {"state": state, "edge": edge, "arc": arc, "energy_charge_ff": value + (0.25 if edge == "fall" else 0.0)}
    for state, arc, value in (("B=0", True, 3.0), ("B=1", False, 9.0), ("B=2", True, 4.0))
    for edge in ("rise", "fall")
]


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_gate_figure_is_the_mean_of_its_arcs(order, say):
    rows = GATE_ROWS if order == "given" else list(reversed(GATE_ROWS))
    items = {item["edge"]: item for item in hand.gate_items(rows, 4.0, "test_1 A", 0.122474, 0.001, GATE_FACTOR)}
    # Average the arc states B=0 and B=2 only; over all three states the mean would be 5.33 fF.
    expected = {"rise": (3.0 + 4.0) / 2, "fall": (3.25 + 4.25) / 2}
    states = "B=0, B=2" if order == "given" else "B=2, B=0"
    for edge in ("rise", "fall"):
        item = items[edge]
        assert item["measured_ff"] == pytest.approx(expected[edge], rel=1e-12)
        assert item["figure"] == f"energy {edge}, mean of 2 arc states ({states}), device netlist"
        assert item["hand_ff"] == 4.0 and item["passed"]
        say(f"{order} order: {item['figure']}, {item['measured_ff']:.4f} fF")


def test_gate_figure_of_one_arc_names_it(say):
    rows = [row for row in GATE_ROWS if row["state"] != "B=2"]
    items = hand.gate_items(rows, 4.0, "test_1 A", 0.122474, 0.001, GATE_FACTOR)
    assert [item["figure"] for item in items] == [
        "energy rise, mean of 1 arc state (B=0), device netlist",
        "energy fall, mean of 1 arc state (B=0), device netlist",
    ]
    assert [item["measured_ff"] for item in items] == [3.0, 3.25]
    say(f"one arc state: {items[0]['figure']}")


def test_gate_without_an_arc_fails(say):
    rows = [row | {"arc": row["edge"] == "rise"} for row in GATE_ROWS]
    with pytest.raises(CheckError, match="test_1 A has no arc on a fall edge") as error:
        hand.gate_items(rows, 4.0, "test_1 A", 0.122474, 0.001, GATE_FACTOR)
    say(f"no fall arc: {error.value}")


# Model card


def test_card_hand_value(tmp_path, say):
    models, netlist = copy_card(tmp_path)
    found = hand.gate_hand(models, "tt", hand.read_netlist(netlist), "A", log=lambda text: None)
    say(f"test card: {found['hand_ff']:.4f} fF over {len(found['devices'])} transistors")

    # Work out each device by hand from the test card
    narrow = 3.9 * epsilon_0 / 4e-9 * 0.42e-6 * 0.15e-6 + (2e-10 + 2e-10) * 0.42e-6
    wide = 3.9 * epsilon_0 / 8e-9 * 2e-6 * 0.15e-6 + (1e-10 + 1e-10) * 2e-6
    assert [device["bin"] for device in found["devices"]] == ["test_model.2", "test_model.1"]
    assert found["hand_ff"] == pytest.approx((narrow + wide) * 1e15, rel=1e-9)

    # Name the file and line of each value
    toxe = found["devices"][0]["card"]["toxe"]
    assert toxe["where"].endswith("card_fet.spice:18")
    cgso = found["devices"][0]["card"]["cgso"]
    assert cgso["where"].endswith("card_fet.spice:20")
    assert {source["name"] for source in cgso["parameters"]} == {"tox_ratio", "tox", "tox_nom", "corner_factor"}


def test_card_transistor_on_first_line(tmp_path, say):
    # Remove the subcircuit's .param line, so that its transistor is the first line inside
    models, netlist = copy_card(tmp_path)
    reference = hand.gate_hand(models, "tt", hand.read_netlist(netlist), "A", log=lambda text: None)
    models, netlist = copy_card(tmp_path, [("card_fet.spice", ".param l = 1 w = 1 nf = 1\n", "")])
    found = hand.gate_hand(models, "tt", hand.read_netlist(netlist), "A", log=lambda text: None)
    assert [device["bin"] for device in found["devices"]] == ["test_model.2", "test_model.1"]
    assert found["hand_ff"] == pytest.approx(reference["hand_ff"], rel=1e-12)
    say(f"transistor on the subcircuit's first line: bins found, {found['hand_ff']:.4f} fF as before")


GARBLED = {
    "no toxe": ([("card_fet.spice", "+ epsrox = 3.9 toxe = 4e-9", "+ epsrox = 3.9")], "gives no toxe"),
    "undefined parameter": ([("card_fet.spice", "cgso = {2e-10/tox_ratio}", "cgso = {2e-10/tox_ration}")],
                            "parameter tox_ration is not defined"),
    "unreadable expression": ([("card_fet.spice", "cgdo = {2e-10/tox_ratio}", "cgdo = {2e-10/*tox_ratio}")],
                              "can't read the expression"),
    "unbalanced brace": ([("card_fet.spice", "{tox_nom*corner_factor}", "{tox_nom*corner_factor")],
                         "unbalanced bracket"),
    "no bin holds": ([("card_fet.spice", "wmin = 4.2E-7", "wmin = 5E-7")], "no bin of test_model holds"),
    "two bins hold": ([("card_fet.spice", "wmin = 1E-6 wmax = 1E-4", "wmin = 4E-7 wmax = 1E-4")], "2 bins"),
    "bin without limits": ([("card_fet.spice", "lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7", "wmin = 4.2E-7")],
                           "lacks lmin, lmax"),
    "no section": ([("card.lib.spice", ".lib tt", ".lib ss"), ("card.lib.spice", ".endl tt", ".endl ss")],
                   "model section 'tt' is not in"),
    "missing include": ([("card.lib.spice", "card_fet.spice", "card_fets.spice")], "card_fets.spice is missing"),
    "no scale": ([("card_fet.spice", ".option scale=1.0u", "")], "sets no scale option"),
    "parameter loop": ([("card_fet.spice", "tox_nom = 4e-09", "tox_nom = {tox}")], "defined through itself"),
    "fingered device": ([("inverter.spice", "w=2 l=0.15", "w=2 l=0.15 nf=2")], "has nf 2"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_card_fails(case, tmp_path, say):
    changes, message = GARBLED[case]
    models, netlist = copy_card(tmp_path, changes)
    with pytest.raises(CheckError, match=message) as raised:
        hand.gate_hand(models, "tt", hand.read_netlist(netlist), "A", log=lambda text: None)
    say(f"{case}: {raised.value}")


def test_kit_card_sources(sky130, tt, say):
    card = hand.ModelCard(sky130.models, tt.process)
    found = card.device("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15})
    say(f"nfet W 0.42 L 0.15 falls in {found['bin']} at {found['bin_where']}")

    # Check that each named line holds the value's own text
    root = os.environ["PDK_ROOT"]
    for name in hand.CARD_VALUES:
        value = found["card"][name]
        path, line = value["where"].rsplit(":", 1)
        text = Path(path.replace("$PDK_ROOT", root)).read_text().splitlines()[int(line) - 1]
        assert f"{name} = {value['text']}" in text
        assert value["value"] > 0
        say(f"  {name} {value['value']:.6g} from {value['where']}")


# Missing netlists


def test_missing_netlist_fails(tmp_path, say):
    models, _ = copy_card(tmp_path)
    with pytest.raises(CheckError, match="is missing") as raised:
        hand.gate_hand(models, "tt", hand.read_netlist(tmp_path / "none.spice"), "A", log=lambda text: None)
    say(f"missing netlist: {raised.value}")


def test_missing_device_netlist_fails(sky130, tt, summary, tmp_path, at_root, say):
    with pytest.raises(CheckError, match="extract clkbuf_8") as raised:
        hand.gate_check(sky130, tt, summary, GATE_FACTOR, build=tmp_path, log=lambda text: None)
    say(f"missing device netlist: {raised.value}")


def test_pin_without_gate_fails(tmp_path):
    models, netlist = copy_card(tmp_path)
    with pytest.raises(CheckError, match="no transistor has its gate on Y"):
        hand.gate_hand(models, "tt", hand.read_netlist(netlist), "Y", log=lambda text: None)


# Ideal capacitor through the decks


def run_method(check, sky130, tt, tmp_path, say, what):
    """Run one method check's deck through ngspice and return its items."""
    started = time.monotonic()
    # Skip the run cache so that ngspice really runs.
    [(rows, items)] = hand.measure([check], sky130, tt, jobs=1, build=tmp_path, use_cache=False, log=say)
    say(f"{what} deck, {len(check.points)} points, in {time.monotonic() - started:.1f} s")
    return items


def test_ideal_capacitor_reads_10ff(sky130, tt, summary, tmp_path, at_root, say):
    check = hand.capacitor_check(sky130, tt, summary, METHOD_REL, build=tmp_path)
    items = run_method(check, sky130, tt, tmp_path, say, "ideal capacitor")
    for item in items:
        say(f"  {item['figure']}: {item['measured_ff']:.4f} fF, {item['error']}")
    assert len(items) == 24
    assert {item["edge"] for item in items} == {"rise", "fall"}
    assert {item["window"] for item in items} == {"energy", "edge", "receiver1", "receiver2"}
    assert all(item["passed"] for item in items), hand.worst(items)


def test_rc_reads_the_hand_values(sky130, tt, summary, tmp_path, at_root, say):
    check = hand.rc_check(sky130, tt, summary, METHOD_REL, build=tmp_path)
    items = run_method(check, sky130, tt, tmp_path, say, "RC")
    for item in items:
        say(f"  {item['figure']}: hand {item['hand_ff']:.4f} fF, measured {item['measured_ff']:.4f} fF, "
            f"{item['error']}")
    assert len(items) == 10
    assert {item["window"] for item in items} == set(hand.WINDOWS)
    assert sum(item["figure"].startswith(("C1 fall equals", "C2 fall equals")) for item in items) == 2
    assert all(item["passed"] for item in items), hand.worst(items)


# Bounds and sources of the specification


def test_bounds_come_from_the_specification(say):
    import tomllib

    section = tomllib.loads(ACCURACY.read_text())["pin_capacitance"]
    assert BOUNDS == {"method_rel": section["method_rel"], "gate_factor": section["gate_factor"]}
    assert not hasattr(hand, "METHOD_REL") and not hasattr(hand, "GATE_FACTOR")
    say(f"method_rel {METHOD_REL:g} and gate_factor {GATE_FACTOR:g} from {ACCURACY.name}")


BAD_BOUNDS = {
    "no method_rel": ("method_rel = 0.005", "", "gives no method_rel"),
    "no gate_factor": ("gate_factor = 1.5", "", "gives no gate_factor"),
    "text factor": ("gate_factor = 1.5", 'gate_factor = "1.5"', "gate_factor = '1.5' is not a number"),
    "zero rel": ("method_rel = 0.005", "method_rel = 0.0", "method_rel 0 is not above 0"),
    "factor of one": ("gate_factor = 1.5", "gate_factor = 1.0", "gate_factor 1 is not above 1"),
}


@pytest.mark.parametrize("case", sorted(BAD_BOUNDS))
def test_bad_bounds_fail(case, tmp_path, say):
    old, new, message = BAD_BOUNDS[case]
    text = ACCURACY.read_text()
    assert old in text
    path = tmp_path / "accuracy.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=message) as raised:
        hand.bounds(path)
    say(f"{case}: {raised.value}")


def test_gate_check_judges_with_the_bound_it_is_given(sky130, tt, summary, tmp_path, at_root, say):
    # Put the kit's own subcircuit in place of the device pass
    device = tmp_path / "netlists" / "device" / "sky130_fd_sc_hd__clkbuf_8.spice"
    device.parent.mkdir(parents=True)
    device.write_text(kit_subckt_text(sky130, "clkbuf_8"))
    verdicts = {}
    for factor in (GATE_FACTOR, 1.1):
        check = hand.gate_check(sky130, tt, summary, factor, build=tmp_path, log=lambda text: None)
        # Put rise 1.2 times above the hand value and fall 1.2 times below it
        value = check.hand["hand_ff"]
        rows = [{"state": "-", "edge": "rise", "arc": True, "energy_charge_ff": value * 1.2},
                {"state": "-", "edge": "fall", "arc": True, "energy_charge_ff": value / 1.2}]
        verdicts[factor] = [(item["edge"], item["passed"]) for item in check.judge(rows)]
        say(f"factor {factor:g}: hand {value:.4f} fF, verdicts {verdicts[factor]}")
    assert verdicts[GATE_FACTOR] == [("rise", True), ("fall", True)]
    assert verdicts[1.1] == [("rise", False), ("fall", False)]


def test_gate_hand_reads_w_and_l_from_the_kit(sky130, tt, summary, tmp_path, at_root, say):
    # Double L of every transistor that A drives in the device pass
    text = kit_subckt_text(sky130, "clkbuf_8")
    lines = [line.replace("l=150000u", "l=300000u") if line.split()[2:3] == ["A"] else line
             for line in text.splitlines()]
    assert lines != text.splitlines()
    device = tmp_path / "netlists" / "device" / "sky130_fd_sc_hd__clkbuf_8.spice"
    device.parent.mkdir(parents=True)
    device.write_text("\n".join(lines) + "\n")

    # Work out the hand value as the check does, and from the doubled netlist
    check = hand.gate_check(sky130, tt, summary, GATE_FACTOR, build=tmp_path, log=lambda text: None)
    doubled = hand.gate_hand(sky130.models, tt.process, hand.read_netlist(device), "A", log=lambda text: None)
    lengths = sorted({round(entry["l_m"] * 1e6, 6) for entry in check.hand["devices"]})
    widths = sorted(round(entry["w_m"] * 1e6, 6) for entry in check.hand["devices"])
    say(f"hand check of clkbuf_8 A: {check.hand['hand_ff']:.4f} fF from {check.hand['netlist']}, "
        f"{doubled['hand_ff']:.4f} fF from the doubled device pass")
    assert check.hand["netlist"].endswith("sky130_fd_sc_hd.spice (clkbuf_8)")
    assert lengths == [0.15] and widths == [0.42, 0.42, 1.0, 1.0]
    assert doubled["hand_ff"] > 1.5 * check.hand["hand_ff"]
