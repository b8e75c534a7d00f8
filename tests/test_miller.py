"""Miller check tests."""

import json
import math
import time
from pathlib import Path

import pytest

from iris_pincap.checks import hand, miller
from iris_pincap.checks.common import CheckError, limits

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = limits("pin_capacitance", ROOT / "spec" / "accuracy.toml")
MILLER_REL = BOUNDS["miller_rel"]
MILLER_ABS_FF = BOUNDS["miller_abs_ff"]
METHOD_REL = BOUNDS["method_rel"]


def entry(miller_ff, held_ff=2.0):
    """Make one arc's Miller figures in fF from its Miller part and its held part."""
    return {"free_ff": held_ff + miller_ff, "held_ff": held_ff, "miller_ff": miller_ff,
            "free_edge_ff": held_ff + miller_ff / 2, "held_edge_ff": held_ff, "edge_miller_ff": miller_ff / 2}


def reversed_models(models):
    """Reverse the order of every level of a models mapping."""
    if not isinstance(models, dict) or "miller_ff" in models:
        return models
    return {key: reversed_models(value) for key, value in reversed(list(models.items()))}


# Made-up Miller parts in fF. mux2i_1 A0 has its S=0 arcs, and A1 arcs with S=1 that
# the check does not name. a2bb2o_4 B1 holds the two largest parts, 0.9 and 0.8 fF.
NAMED = {
    "rise": {"A1=0 S=0": entry(0.45), "A1=1 S=0": entry(0.40)},
    "fall": {"A1=0 S=0": entry(0.56), "A1=1 S=0": entry(0.50)},
}
ELSEWHERE = {
    "mux2i_1": {"A0": NAMED, "A1": {"rise": {"A0=0 S=1": entry(0.30)}, "fall": {"A0=0 S=1": entry(0.35)}}},
    "a2bb2o_4": {"B1": {"rise": {"A1_N=0 A2_N=0 B2=0": entry(0.9)}, "fall": {"A1_N=0 A2_N=0 B2=0": entry(0.8)}}},
}
NAMED_KEYS = [("mux2i_1", "A0", edge, state) for edge in ("rise", "fall") for state in ("A1=0 S=0", "A1=1 S=0")]


def keys_of(chosen):
    return [(reason, cell, pin, edge, state) for reason, cell, pin, edge, state, _ in chosen]


# Arcs the check chooses


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_chooses_named_arcs_and_the_largest_elsewhere(order, say):
    models = ELSEWHERE if order == "given" else reversed_models(ELSEWHERE)
    chosen = miller.chosen_arcs(models)
    named = sorted(key[1:] for key in keys_of(chosen) if key[0] == "named")
    assert named == sorted(NAMED_KEYS)
    assert keys_of(chosen)[-1] == ("largest", "a2bb2o_4", "B1", "rise", "A1_N=0 A2_N=0 B2=0")
    assert len(chosen) == 5 and chosen[-1][5]["miller_ff"] == 0.9
    say(f"{order} order: {len(chosen) - 1} named arcs, then {' '.join(chosen[-1][1:5])} at 0.9 fF as the largest")


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("largest", ["A1=0 S=0", "A1=1 S=0"])
def test_largest_among_the_named_arcs_is_marked(order, largest, say):
    # Lift one named fall arc to 0.7 fF, above the other at 0.6 fF and above every other cell.
    fall = {"A1=0 S=0": entry(0.6), "A1=1 S=0": entry(0.6)} | {largest: entry(0.7)}
    models = {
        "mux2i_1": {"A0": {"rise": NAMED["rise"], "fall": fall}},
        "a2bb2o_4": {"B1": {"rise": {"A1_N=0 A2_N=0 B2=0": entry(0.65)}}},
    }
    if order == "reversed":
        models = reversed_models(models)
    chosen = miller.chosen_arcs(models)
    assert len(chosen) == 4
    assert sorted(key[1:] for key in keys_of(chosen)) == sorted(NAMED_KEYS)
    marked = [key for key in keys_of(chosen) if key[0] != "named"]
    assert marked == [("named, largest", "mux2i_1", "A0", "fall", largest)]
    say(f"{order} order, {largest} largest: 4 arcs, {largest} fall marked named, largest")


def test_without_mux2i_1_fails(say):
    with pytest.raises(CheckError, match="needs mux2i_1") as error:
        miller.chosen_arcs({"a2bb2o_4": ELSEWHERE["a2bb2o_4"]})
    say(f"no mux2i_1: {error.value}")


@pytest.mark.parametrize("label, mux", [
    ("only A1 arcs", {"A1": ELSEWHERE["mux2i_1"]["A1"]}),
    ("A0 with S=1 only", {"A0": {"rise": {"A1=1 S=1": entry(0.4)}}}),
])
def test_mux2i_1_without_named_arcs_fails(label, mux, say):
    with pytest.raises(CheckError, match="mux2i_1 has no Miller part of A0 with S=0") as error:
        miller.chosen_arcs({"mux2i_1": mux, "a2bb2o_4": ELSEWHERE["a2bb2o_4"]})
    say(f"{label}: {error.value}")


# Written against direct


def judged(written, free, held):
    """Judge one arc whose written Miller part is written, against direct free and held runs."""
    chosen = [("named", "mux2i_1", "A0", "rise", "A1=0 S=0", entry(written))]
    direct = {("mux2i_1", "A0", "A1=0 S=0", "free", "rise"): {"energy_charge_ff": free},
              ("mux2i_1", "A0", "A1=0 S=0", "held", "rise"): {"energy_charge_ff": held}}
    [item] = miller.judge(chosen, direct, MILLER_REL, MILLER_ABS_FF)
    return item


@pytest.mark.parametrize("direct_ff, bound_ff", [(1.0, 0.1), (1.9, 0.1), (2.2, 0.11), (4.0, 0.2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_judge_just_inside_and_past_the_bound(direct_ff, bound_ff, sign, say):
    assert max(MILLER_REL * direct_ff, MILLER_ABS_FF) == pytest.approx(bound_ff)
    for share, passed in ((0.999, True), (1.001, False)):
        error = sign * share * bound_ff
        # Put the direct Miller part on a held part of 1.5 fF
        item = judged(direct_ff + error, 1.5 + direct_ff, 1.5)
        assert item["direct_ff"] == pytest.approx(direct_ff, abs=1e-12)
        assert item["bound_ff"] == pytest.approx(bound_ff, abs=1e-12)
        assert item["error_ff"] == pytest.approx(error, abs=1e-9)
        assert item["passed"] is passed
    say(f"direct {direct_ff} fF, bound {bound_ff} fF: {sign * 0.999:+.3f} of it passes, {sign * 1.001:+.3f} fails")


def test_judge_keeps_both_direct_runs(say):
    item = judged(0.45, 2.4425, 1.9856)
    assert item["direct_free_ff"] == 2.4425 and item["direct_held_ff"] == 1.9856
    assert item["direct_ff"] == pytest.approx(0.4569, abs=1e-12)
    assert item["written_ff"] == 0.45 and item["passed"]
    say(f"written 0.45 fF against direct {item['direct_ff']:.4f} fF, error {item['error_ff']:+.4f} fF, passes")


@pytest.mark.parametrize("missing", ["free", "held"])
def test_judge_without_a_direct_run_fails(missing, say):
    chosen = [("named", "mux2i_1", "A0", "fall", "A1=1 S=0", entry(0.5))]
    direct = {("mux2i_1", "A0", "A1=1 S=0", output, "fall"): {"energy_charge_ff": 2.0}
              for output in ("free", "held") if output != missing}
    with pytest.raises(CheckError, match="no direct run of mux2i_1 A0 A1=1 S=0 fall") as error:
        miller.judge(chosen, direct, MILLER_REL, MILLER_ABS_FF)
    say(f"no {missing} run: {error.value}")


# Model files


def write_model(path, miller_section):
    path.write_text(json.dumps({"cell": "mux2i_1", "corner": "tt", "miller": miller_section}))
    return path


def test_read_miller(tmp_path, say):
    path = write_model(tmp_path / "mux2i_1.json", {"A0": NAMED})
    found = miller.read_miller(path, "mux2i_1")
    assert found["A0"]["fall"]["A1=0 S=0"]["miller_ff"] == 0.56
    say(f"read {len(miller.arcs_of({'mux2i_1': found}))} arcs from {path.name}")


def test_missing_model_fails(tmp_path, say):
    path = tmp_path / "mux2i_1.json"
    with pytest.raises(CheckError, match="run pincap fit mux2i_1 first") as error:
        miller.read_miller(path, "mux2i_1")
    assert str(path) in str(error.value)
    say(f"missing model: {error.value}")


def test_model_without_miller_section_fails(tmp_path, say):
    path = tmp_path / "mux2i_1.json"
    path.write_text(json.dumps({"cell": "mux2i_1", "corner": "tt"}))
    with pytest.raises(CheckError, match="has no Miller section") as error:
        miller.read_miller(path, "mux2i_1")
    assert str(path) in str(error.value)
    say(f"no Miller section: {error.value}")


@pytest.mark.parametrize("field, value", [("miller_ff", math.nan), ("held_edge_ff", math.inf), ("free_ff", None)])
def test_model_with_a_bad_value_fails(field, value, tmp_path, say):
    section = json.loads(json.dumps({"A0": NAMED}))
    section["A0"]["rise"]["A1=1 S=0"][field] = value
    path = write_model(tmp_path / "mux2i_1.json", section)
    with pytest.raises(CheckError, match=f"Miller {field} of A0 A1=1 S=0 rise reads {value!r}") as error:
        miller.read_miller(path, "mux2i_1")
    assert str(path) in str(error.value)
    say(f"{field} of {value}: {error.value}")


# Ideal inverting stage


def stage_rows(free=None, held=None):
    """Make the rows of the ideal inverting stage, each edge's energy charge in fF."""
    def rows(values):
        return [{"edge": edge, "energy_charge_ff": value, "slew_ns": 0.122474} for edge, value in values.items()]
    return rows(free or {"rise": 2.0, "fall": 2.0}), rows(held or {"rise": 1.0, "fall": 1.0})


def figures(items):
    return {item["figure"]: item for item in items}


def test_stage_of_the_hand_values_passes(say):
    items = hand.miller_items(*stage_rows(), METHOD_REL)
    assert len(items) == 6 and all(item["passed"] for item in items)
    part = figures(items)["energy fall, Miller part"]
    assert part["measured_ff"] == 1.0 and part["hand_ff"] == 1.0
    say(f"free 2.0, held 1.0: {len(items)} figures pass, Miller part {part['measured_ff']} fF")


def test_stage_off_by_a_factor_of_two_fails(say):
    items = figures(hand.miller_items(*stage_rows(free={"rise": 1.0, "fall": 2.0}), METHOD_REL))
    failed = sorted(name for name, item in items.items() if not item["passed"])
    assert failed == ["energy rise, Miller part", "energy rise, free"]
    assert items["energy rise, Miller part"]["measured_ff"] == 0.0
    say(f"free rise of 1.0 fF: {', '.join(failed)} fail")


def test_stage_of_the_wrong_sign_fails(say):
    items = figures(hand.miller_items(*stage_rows(free={"rise": 1.0, "fall": 1.0}, held={"rise": 2.0, "fall": 2.0}),
                                      METHOD_REL))
    assert not any(item["passed"] for item in items.values())
    assert items["energy fall, Miller part"]["measured_ff"] == -1.0
    say("held 2.0 above free 1.0: all 6 figures fail, Miller part -1.0 fF")


def test_stage_without_a_held_row_fails(say):
    free, held = stage_rows()
    with pytest.raises(CheckError, match="gave 1 free and 0 held fall rows") as error:
        hand.miller_items(free, held[:1], METHOD_REL)
    say(f"no held fall row: {error.value}")


# Ideal inverting stage through ngspice


def test_ideal_stage_reads_its_miller_part(sky130, tt, summary, tmp_path, at_root, say):
    check = hand.miller_check(sky130, tt, summary, METHOD_REL, build=tmp_path)
    assert check.held is not None and "Vhold_X" in check.held.text
    started = time.monotonic()
    # Skip the run cache so that ngspice really runs.
    [(rows, items)] = hand.measure([check], sky130, tt, jobs=2, build=tmp_path, use_cache=False, log=say)
    say(f"ideal inverting stage, free and held decks, in {time.monotonic() - started:.1f} s")
    for item in items:
        say(f"  {item['figure']}: {item['measured_ff']:.5f} fF against {item['hand_ff']:g} fF, {item['error']}")
    assert sorted({row["output"] for row in rows}) == ["free", "held"]
    found = figures(items)
    for edge in ("rise", "fall"):
        for figure, hand_ff in (("free", 2.0), ("held", 1.0), ("Miller part", 1.0)):
            item = found[f"energy {edge}, {figure}"]
            assert item["measured_ff"] == pytest.approx(hand_ff, rel=0.005), item
            assert item["passed"]
