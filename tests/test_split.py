"""Device / interconnect split check tests."""

import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from iris_pincap import netlist
from iris_pincap.checks import split
from iris_pincap.checks.common import CheckError

pytestmark = pytest.mark.usefixtures("at_root")

PINCAP = Path(sys.executable).parent / "pincap"
STATES = ["A1=0 S=0", "A1=1 S=0", "A1=0 S=1", "A1=1 S=1"]
ARCS = {"A0": {"rise": ["A1=0 S=0", "A1=1 S=0"], "fall": ["A1=0 S=0", "A1=1 S=0"]}}

# Made-up direct runs in fF of a mux2i A0 pin, by variant, edge and state. The
# means over the arcs are device 2.0 / 1.8 and full 3.0 / 2.7 (rise / fall).
DIRECT = {
    "device": {"rise": [1.9, 2.1, 1.5, 2.6], "fall": [1.7, 1.9, 1.4, 2.4]},
    "full": {"rise": [2.8, 3.2, 2.2, 3.9], "fall": [2.6, 2.8, 2.0, 3.5]},
}


def direct_rows(direct=DIRECT, pin="A0"):
    """Write the made-up direct runs as rows, as rows_of gives them."""
    return [
        {"variant": variant, "pin": pin, "state": state, "edge": edge, "energy_charge_ff": value}
        for variant, edges in direct.items() for edge, values in edges.items() for state, value in zip(STATES, values)
    ]


def written(rise_device, rise_interconnect, fall_device, fall_interconnect):
    return {"A0": {
        "rise": {"device": rise_device, "interconnect": rise_interconnect},
        "fall": {"device": fall_device, "interconnect": fall_interconnect},
    }}


def judged(split_section, rows, arcs=ARCS):
    values = split.direct_values(rows, {"A0": STATES})
    return split.judge("mux2i_1", split_section, values, arcs, 0.05, 0.1)


def test_parts_against_the_arc_means(say):
    items = judged(written(2.0, 1.0, 1.8, 0.9), direct_rows())
    found = {(item["part"], item["edge"]): item for item in items}
    assert found["device", "rise"]["direct_ff"] == pytest.approx(2.0)
    assert found["interconnect", "rise"]["direct_ff"] == pytest.approx(1.0)
    assert found["device", "fall"]["direct_ff"] == pytest.approx(1.8)
    assert found["interconnect", "fall"]["direct_ff"] == pytest.approx(0.9)
    assert all(item["passed"] for item in items)
    say("written parts 2.0 + 1.0 and 1.8 + 0.9 fF match the arc means of the direct runs")


def test_no_arc_uses_every_state(say):
    items = judged(written(2.0, 1.0, 1.85, 0.9), direct_rows(), arcs={"A0": {"rise": ARCS["A0"]["rise"], "fall": []}})
    found = {(item["part"], item["edge"]): item for item in items}
    assert found["device", "fall"]["direct_ff"] == pytest.approx((1.7 + 1.9 + 1.4 + 2.4) / 4)
    assert found["interconnect", "fall"]["direct_ff"] == pytest.approx((2.6 + 2.8 + 2.0 + 3.5 - 7.4) / 4)
    assert found["device", "fall"]["basis"] == "all states"
    say("a fall edge with no arc compares with the means over all four states")


def test_exchanged_parts_miss(say):
    items = judged(written(1.0, 2.0, 0.9, 1.8), direct_rows())
    failed = [split.item_text(item) for item in items if not item["passed"]]
    assert len(failed) == 4
    say(f"device and interconnect exchanged: all 4 items miss, first: MISS {failed[0]}")


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_item_in_either_order(order, say):
    # Put the device rise part 0.08 fF off and the interconnect fall part 0.15 fF off.
    rows = direct_rows()
    if order == "reversed":
        rows = list(reversed(rows))
    items = judged(written(2.08, 1.0, 1.8, 1.05), rows)
    worst = split.worst_item(items)
    assert (worst["part"], worst["edge"]) == ("interconnect", "fall")
    assert worst["ratio"] == pytest.approx(1.5)
    assert not worst["passed"]
    assert [item["passed"] for item in items].count(False) == 1
    say(f"{order} rows: worst {split.item_text(worst)}, {worst['ratio']:.2f} of the bound")


@pytest.mark.parametrize("error, passed", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_bound_on_one_femtofarad(error, passed, say):
    # Run one state whose device part is 1 fF and full 3 fF, so that the bound is the 0.1 fF floor.
    rows = [{"variant": variant, "pin": "A0", "state": "-", "edge": edge, "energy_charge_ff": value}
            for variant, value in (("device", 1.0), ("full", 3.0)) for edge in ("rise", "fall")]
    values = split.direct_values(rows, {"A0": ["-"]})
    arcs = {"A0": {"rise": ["-"], "fall": ["-"]}}
    items = split.judge("test_cell", written(1.0 + error, 2.0, 1.0, 2.0), values, arcs, 0.05, 0.1)
    device_rise = next(item for item in items if item["part"] == "device" and item["edge"] == "rise")
    assert device_rise["bound_ff"] == pytest.approx(0.1)
    assert device_rise["passed"] is passed
    say(f"device part 1 fF {error:+.4f} fF: {'passes' if passed else 'misses'}")


def test_missing_state_fails(say):
    rows = [row for row in direct_rows() if not (row["variant"] == "full" and row["state"] == "A1=1 S=1")]
    with pytest.raises(CheckError, match="no direct full run"):
        split.direct_values(rows, {"A0": STATES})
    say("a state without a direct full run fails")


def test_split_without_a_pin_fails(say):
    values = split.direct_values(direct_rows(), {"A0": STATES})
    with pytest.raises(CheckError, match="no device and interconnect parts for A0 rise"):
        split.judge("mux2i_1", {"A1": {}}, values, ARCS, 0.05, 0.1)
    say("a split section without the judged pin fails")


@pytest.mark.parametrize("text, message", [
    (json.dumps({"cell": "clkbuf_8", "figures": {}}), "has no split section"),
    ("{\"cell\": \"clkbuf_8\", \"split\": {", "can't be read"),
])
def test_bad_model_fails(text, message, tmp_path, say):
    path = tmp_path / "clkbuf_8.json"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        split.read_split(path)
    say(f"model {text[:30]!r}...: fails, {message}")


def pincap(*words, cwd):
    done = subprocess.run([str(PINCAP), *words], cwd=cwd, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_unknown_pin_and_missing_model(at_root, summary, kit_build, say):
    # Reuse the session's build folder, which holds the kit summary and no model.
    code, output = pincap("--build", str(kit_build), "check", "split", "clkbuf_8", "tt", "--pin", "B", cwd=at_root)
    assert code == 2, output
    assert "pin 'B' is not an input of clkbuf_8" in output
    say(f"check split clkbuf_8 --pin B: exit {code}, {output.strip()}")
    code, output = pincap("--build", str(kit_build), "check", "split", "clkbuf_8", "tt", cwd=at_root)
    assert code == 1, output
    assert "model" in output and "is missing" in output
    say(f"check split clkbuf_8 without a model: exit {code}, {output.strip()}")


def test_missing_netlist_fails(sky130, tt, summary, kit_build, tmp_path, say):
    shutil.copytree(kit_build / "kit", tmp_path / "kit")
    model = tmp_path / "model" / "tt" / "clkbuf_8.json"
    model.parent.mkdir(parents=True)
    model.write_text(json.dumps({"split": {}}))
    with pytest.raises(CheckError, match="device netlist .*sky130_fd_sc_hd__clkbuf_8.spice is missing") as error:
        split.run(sky130, tt, "clkbuf_8", build=tmp_path, jobs=1, log=lambda line: None)
    say(f"no netlists: {error.value}")


def test_real_check_catches_a_wrong_device_part(sky130, tt, summary, kit_build, tmp_path, say):
    # Give both netlists the kit's SPICE, so that the direct interconnect part is zero.
    shutil.copytree(kit_build / "kit", tmp_path / "kit")
    text = netlist.kit_subckt_text(sky130, "clkbuf_8")
    for variant in ("device", "full"):
        path = netlist.netlist_file(variant, "clkbuf_8", tmp_path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    model = tmp_path / "model" / "tt" / "clkbuf_8.json"
    model.parent.mkdir(parents=True)
    model.write_text(json.dumps({"split": {"A": {
        "rise": {"device": 1.0, "interconnect": 0.0}, "fall": {"device": 1.0, "interconnect": 0.0},
    }}}))

    # Run the check with two workers
    lines = []
    started = time.monotonic()
    with pytest.raises(CheckError, match="2 of 4 items past the bound"):
        split.run(sky130, tt, "clkbuf_8", build=tmp_path, jobs=2, log=lines.append)
    say(f"real split check of clkbuf_8 A at tt in {time.monotonic() - started:.1f} s")
    misses = [line for line in lines if line.startswith("MISS")]
    assert [line.split(":")[0] for line in misses] == ["MISS device part clkbuf_8 A rise", "MISS device part clkbuf_8 A fall"]
    verdict = json.loads((tmp_path / "checks" / "split" / "tt" / "clkbuf_8.json").read_text())
    assert verdict["passed"] is False
    for item in verdict["items"]:
        if item["part"] == "interconnect":
            assert item["direct_ff"] == 0.0 and item["passed"]
        else:
            assert 2.0 < item["direct_ff"] < 10.0
    for line in misses:
        say(line)

    # Count the readings of a first run and of a second, which the cache holds
    assert verdict["cached"] == {"device": {"readings": 2, "cached": 0}, "full": {"readings": 2, "cached": 0}}
    with pytest.raises(CheckError, match="2 of 4 items past the bound"):
        split.run(sky130, tt, "clkbuf_8", build=tmp_path, jobs=2, log=lambda line: None)
    again = json.loads((tmp_path / "checks" / "split" / "tt" / "clkbuf_8.json").read_text())
    assert again["cached"] == {"device": {"readings": 2, "cached": 2}, "full": {"readings": 2, "cached": 2}}
    say("first run: 0 of 2 readings cached on each netlist, second run: 2 of 2")


def test_report_tables_the_split(tmp_path, say):
    from iris_pincap import report
    from iris_pincap.decks import DeckError

    # Write a made-up model and verdict of one pin
    model = tmp_path / "model" / "tt" / "clkbuf_8.json"
    model.parent.mkdir(parents=True)
    model.write_text(json.dumps({"split": {"A": {
        "rise": {"full": 4.0, "device": 2.5, "interconnect": 1.5},
        "fall": {"full": 3.75, "device": 2.25, "interconnect": 1.5},
    }}}))
    values = split.direct_values(
        [{"variant": variant, "pin": "A", "state": "-", "edge": edge, "energy_charge_ff": value}
         for variant, edge, value in (("device", "rise", 2.5), ("full", "rise", 4.0),
                                      ("device", "fall", 2.0), ("full", "fall", 3.75))],
        {"A": ["-"]})
    items = split.judge("clkbuf_8", json.loads(model.read_text())["split"], values,
                        {"A": {"rise": ["-"], "fall": ["-"]}}, 0.05, 0.1)
    verdict = tmp_path / "checks" / "split" / "tt" / "clkbuf_8.json"
    verdict.parent.mkdir(parents=True)
    cached = {"device": {"readings": 2, "cached": 2}, "full": {"readings": 2, "cached": 0}}
    verdict.write_text(json.dumps({"passed": False, "bound": {"rel": 0.05, "abs_ff": 0.1}, "items": items,
                                   "cached": cached}))

    # Write the report and read its rows back
    out = tmp_path / "reports"
    report.split_report("tt", ["clkbuf_8"], build=tmp_path, out=out)
    text = (out / "split-tt.md").read_text()
    assert "| clkbuf_8 | A | rise | 4.0000 | 2.5000 | 1.5000 | 37.5 % | 2.5000 | +0.00 % | 0.00 | pass |" in text
    assert "| clkbuf_8 | A | fall | 3.7500 | 2.2500 | 1.5000 | 40.0 % | 2.0000 | +12.50 % | 2.50 | MISS |" in text
    assert "Made by `" in text
    assert "| clkbuf_8 | 2 | 2 | 2 | 0 |" in text
    assert "not the device netlist" in text and "pincap check extraction" in text
    assert (out / "split-tt.png").stat().st_size > 0
    say("split-tt.md holds a passing rise row and a fall row 0.25 fF off, split-tt.png is drawn")

    # Fail on a verdict without its cache count, or with a garbled one
    saved = json.loads(verdict.read_text())
    for counts, message in ((None, "has no count of cached readings"),
                            ({"device": {"readings": 2, "cached": 3}, "full": cached["full"]},
                             "the device count of cached readings reads")):
        verdict.write_text(json.dumps({key: value for key, value in saved.items() if key != "cached"}
                                      | ({"cached": counts} if counts else {})))
        with pytest.raises(DeckError, match=message):
            report.split_report("tt", ["clkbuf_8"], build=tmp_path, out=out)
    verdict.write_text(json.dumps(saved))
    say("the report fails on a verdict without a count of cached readings or with more cached than read")

    # Fail on a verdict of another fit
    refit = json.loads(model.read_text())
    refit["split"]["A"]["rise"]["device"] = 2.6
    model.write_text(json.dumps(refit))
    with pytest.raises(DeckError, match="run the check again"):
        report.split_report("tt", ["clkbuf_8"], build=tmp_path, out=out)
    say("the report fails on a verdict that judged another fit of the model")

    # Fail without the verdict
    verdict.unlink()
    with pytest.raises(DeckError, match="checks/split/tt/clkbuf_8.json is missing"):
        report.split_report("tt", ["clkbuf_8"], build=tmp_path, out=out)
    say("the report fails without the split verdict")
