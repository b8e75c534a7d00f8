"""Command line and reading check tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from iris_pincap import decks
from iris_pincap.decks import DeckError, Point, Thresholds

pytestmark = pytest.mark.usefixtures("at_root")

PINCAP = Path(sys.executable).parent / "pincap"
VDD = 1.8
# A test charge of 4 fF at 1.8 V, in coulombs.
CHARGE = 4e-15 * VDD


def pincap(*words, cwd):
    """Run the installed console script and return its exit code and output."""
    assert PINCAP.is_file(), f"{PINCAP} is missing; install the package into the venv"
    done = subprocess.run([str(PINCAP), *words], cwd=cwd, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


# Bad input on the command line


def test_unknown_kit(at_root, tmp_path, say):
    code, output = pincap("--kit", "nokit", "--build", str(tmp_path), "measure", "clkbuf_8", "tt", cwd=at_root)
    assert code == 2, output
    assert "unknown kit 'nokit'; known: sky130A" in output
    say(f"--kit nokit: exit {code}, {output.strip()}")


def test_unknown_corner(at_root, tmp_path, say):
    code, output = pincap("--build", str(tmp_path), "measure", "clkbuf_8", "nocorner", cwd=at_root)
    assert code == 2, output
    assert "unknown corner 'nocorner'" in output
    say(f"corner nocorner: exit {code}, {output.strip()}")


def test_unknown_cell(at_root, summary, kit_build, say):
    # Reuse the session's build folder, which holds the kit summary, so that the kit Liberty is not parsed again.
    code, output = pincap("--build", str(kit_build), "measure", "nocell", "tt", cwd=at_root)
    assert code == 2, output
    assert "cell 'nocell'" in output
    say(f"cell nocell: exit {code}, {output.strip()}")


# Readings of one point


@pytest.fixture(scope="module")
def clkbuf(kit_cells, summary):
    cell = kit_cells["clkbuf_8"]
    thresholds = Thresholds.from_header(summary["header"])
    point = Point("A", cell.states("A")[0], 0.122474, 0.001)
    return cell, point, decks.plan(cell, point, 1.0, VDD, thresholds)


def readings(**changes):
    """Return test readings of a clkbuf_8 point that settles, with some changed."""
    values = {
        "q_pre": 0.0,
        "v_start_X": 0.0,
        "q_rise": -CHARGE,
        "qe_rise": -0.8 * CHARGE,
        "qt_rise": 0.0,
        "qs_rise": -3e-14,
        "v_rise_X": VDD,
        "vt_rise_X": 0.0,
        "d_rise_X": 8e-11,
        "s_rise_X": 3e-11,
        "q_fall": CHARGE,
        "qe_fall": 0.8 * CHARGE,
        "qt_fall": 0.0,
        "qs_fall": -3e-14,
        "v_fall_X": 0.0,
        "vt_fall_X": 0.0,
        "d_fall_X": 9e-11,
        "s_fall_X": 3e-11,
    }
    values.update(changes)
    return values


def evaluate(clkbuf, values):
    cell, point, plan = clkbuf
    return decks.evaluate(cell, point, plan, values, VDD, "test point")


def test_settled_readings_pass(clkbuf, say):
    rows = evaluate(clkbuf, readings())
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    for row in rows:
        assert row["energy_charge_ff"] == pytest.approx(4.0)
        assert row["edge_charge_ff"] == pytest.approx(3.2)
    say("settled readings give 4 fF on both edges")


@pytest.mark.parametrize("name, rail", [("v_rise_X", VDD), ("v_fall_X", 0.0), ("v_start_X", 0.0)])
def test_output_off_its_rail(clkbuf, name, rail, say):
    toward_middle = 1 if rail == 0.0 else -1
    near = evaluate(clkbuf, readings(**{name: rail + toward_middle * 0.0005 * VDD}))
    assert len(near) == 2
    with pytest.raises(DeckError, match="output X at") as error:
        evaluate(clkbuf, readings(**{name: rail + toward_middle * 0.002 * VDD}))
    say(f"{name} 0.05 % of vdd off its rail passes, 0.2 % fails: {error.value}")


@pytest.mark.parametrize("name, level", [("v_rise_X", 0.0), ("v_fall_X", VDD), ("v_start_X", VDD)])
def test_wrong_logic_level(clkbuf, name, level, say):
    with pytest.raises(DeckError, match="output X at") as error:
        evaluate(clkbuf, readings(**{name: level}))
    say(f"{name} at {level} V fails: {error.value}")


def test_moving_output_fails(clkbuf, say):
    with pytest.raises(DeckError, match="still moves") as error:
        evaluate(clkbuf, readings(vt_rise_X=0.002 * VDD))
    say(f"output moving 0.2 % of vdd in the last tenth fails: {error.value}")


def test_missing_reading_fails(clkbuf, say):
    values = readings()
    del values["qt_fall"]
    with pytest.raises(DeckError, match="qt_fall") as error:
        evaluate(clkbuf, values)
    say(f"a missing reading fails: {error.value}")


# Limits of the reading checks, just inside and just past

# Take the shares of the limit just inside and just past it.
INSIDE, PAST = 0.999, 1.001


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_before_the_first_edge(clkbuf, sign, say):
    # Bound q_pre by 0.1 % of the rise charge, in either direction.
    limit = decks.SETTLED * CHARGE
    rows = evaluate(clkbuf, readings(q_pre=sign * INSIDE * limit))
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    with pytest.raises(DeckError, match="still draws charge before the first edge") as error:
        evaluate(clkbuf, readings(q_pre=sign * PAST * limit))
    say(f"q_pre {sign * INSIDE * 0.1:+.4f} % of the rise charge passes, {sign * PAST * 0.1:+.4f} % fails: {error.value}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("label, factor", [("reversed", -1.0), ("zero", 0.0)])
def test_energy_charge_of_the_wrong_sign(clkbuf, edge, label, factor, say):
    # Reverse or zero the charge of one edge. The source current of a rising input is negative.
    charge = -CHARGE if edge == "rise" else CHARGE
    with pytest.raises(DeckError, match=f"test point {edge}: energy charge .* has the wrong sign") as error:
        evaluate(clkbuf, readings(**{f"q_{edge}": factor * charge}))
    say(f"{edge} charge {label}: {error.value}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_charge_just_above_zero_passes(clkbuf, edge, say):
    # Keep the right sign with a charge a million times under the test charge.
    charge = -CHARGE if edge == "rise" else CHARGE
    rows = {row["edge"]: row for row in evaluate(clkbuf, readings(**{f"q_{edge}": 1e-6 * charge}))}
    assert 0 < rows[edge]["energy_charge_ff"] == pytest.approx(4e-6)
    say(f"{edge} charge of {rows[edge]['energy_charge_ff']:.1e} fF passes the sign check")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_input_tail(clkbuf, edge, sign, say):
    # Bound the charge of the last tenth by 0.1 % of the edge's charge, either way.
    charge = -CHARGE if edge == "rise" else CHARGE
    assert len(evaluate(clkbuf, readings(**{f"qt_{edge}": sign * INSIDE * decks.SETTLED * charge}))) == 2
    with pytest.raises(DeckError, match=f"test point {edge}: input current has not settled") as error:
        evaluate(clkbuf, readings(**{f"qt_{edge}": sign * PAST * decks.SETTLED * charge}))
    say(f"{edge} tail {sign * INSIDE * 0.1:+.4f} % passes, {sign * PAST * 0.1:+.4f} % fails: {error.value}")


@pytest.mark.parametrize("name, rail", [("v_rise_X", VDD), ("v_fall_X", 0.0), ("v_start_X", 0.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_output_level_just_inside_and_past(clkbuf, name, rail, sign, say):
    # Bound the output's distance from its level by 0.1 % of vdd, above and below it.
    limit = decks.SETTLED * VDD
    assert len(evaluate(clkbuf, readings(**{name: rail + sign * INSIDE * limit}))) == 2
    with pytest.raises(DeckError, match="output X at") as error:
        evaluate(clkbuf, readings(**{name: rail + sign * PAST * limit}))
    say(f"{name} {sign * INSIDE * 0.1:+.4f} % of vdd off its level passes, {sign * PAST * 0.1:+.4f} % fails: "
        f"{error.value}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_moving_output_just_inside_and_past(clkbuf, edge, sign, say):
    # Bound the output's move in the last tenth by 0.1 % of vdd, either way.
    limit = decks.SETTLED * VDD
    assert len(evaluate(clkbuf, readings(**{f"vt_{edge}_X": sign * INSIDE * limit}))) == 2
    with pytest.raises(DeckError, match=f"test point {edge}: output X still moves") as error:
        evaluate(clkbuf, readings(**{f"vt_{edge}_X": sign * PAST * limit}))
    say(f"{edge}: X moving {sign * INSIDE * 0.1:+.4f} % of vdd passes, {sign * PAST * 0.1:+.4f} % fails: {error.value}")


# Three-state output of ebufn_2


def ebufn(kit_cells, summary, pin, label):
    cell = kit_cells["ebufn_2"]
    slews, loads = decks.grid(summary, cell)
    state = next(state for state in cell.states(pin) if state.label == label)
    point = decks.Point(pin, state, slews[3], loads[0])
    plan = decks.plan(cell, point, 1.0, VDD, decks.Thresholds.from_header(summary["header"]))
    return cell, point, plan


def ebufn_readings(**changes):
    """Return test readings of an ebufn_2 point, Z named explicitly."""
    values = {
        "q_pre": 0.0, "q_rise": -CHARGE, "qe_rise": -0.8 * CHARGE, "qt_rise": 0.0, "qs_rise": 0.0,
        "q_fall": CHARGE, "qe_fall": 0.8 * CHARGE, "qt_fall": 0.0, "qs_fall": 0.0,
    }
    values.update(changes)
    return values


def test_floating_output_may_drift(kit_cells, summary, say):
    # Measure A with the driver off: Z has no pull and floats, so leakage moves it.
    cell, point, plan = ebufn(kit_cells, summary, "A", "TE_B=1")
    assert plan.pull is None
    values = ebufn_readings(v_start_Z=0.9, v_rise_Z=0.91, vt_rise_Z=0.004, v_fall_Z=0.9, vt_fall_Z=-0.004)
    rows = decks.evaluate(cell, point, plan, values, VDD, "floating Z")
    assert len(rows) == 2 and not any(row["arc"] for row in rows)
    say("A with TE_B=1: Z floats, moves 4 mV, and the point passes on the input's own settling")


def test_pulled_output_follows_its_pull(kit_cells, summary, say):
    # Measure TE_B with A = 1: Z is driven high, then off and pulled to 0, then driven high again.
    cell, point, plan = ebufn(kit_cells, summary, "TE_B", "A=1")
    assert plan.pull["levels"] == {"start": 1, "rise": 0, "fall": 1}
    assert plan.events == {"rise": {"Z": "disable"}, "fall": {"Z": "enable"}}
    good = dict(v_start_Z=VDD, v_rise_Z=0.0005 * VDD, vt_rise_Z=0.0, v_fall_Z=VDD, vt_fall_Z=0.0)
    assert len(decks.evaluate(cell, point, plan, ebufn_readings(**good), VDD, "pulled Z")) == 2
    with pytest.raises(DeckError, match="pull level") as error:
        decks.evaluate(cell, point, plan, ebufn_readings(**(good | {"v_rise_Z": 0.002 * VDD})), VDD, "pulled Z")
    say(f"TE_B with A=1: Z 0.05 % of vdd off its pull level passes, 0.2 % fails: {error.value}")
    with pytest.raises(DeckError, match="still moves"):
        decks.evaluate(cell, point, plan, ebufn_readings(**(good | {"vt_rise_Z": 0.002 * VDD})), VDD, "pulled Z")
    say("a pulled Z still moving 0.2 % of vdd in the last tenth fails")


def test_unseen_unknown_cell_and_pin(at_root, summary, kit_build, say):
    code, output = pincap("--build", str(kit_build), "check", "unseen", "nocell", "tt", cwd=at_root)
    assert code == 2, output
    assert "cell 'nocell'" in output
    code, output = pincap("--build", str(kit_build), "check", "unseen", "clkbuf_8", "tt", "--pin", "B", cwd=at_root)
    assert code == 2, output
    assert "pin 'B' is not an input of clkbuf_8" in output
    say(f"check unseen nocell and clkbuf_8 --pin B: exit 2, {output.strip()}")


# Merge into a named file


def test_merge_to_a_named_file(at_root, summary, kit_build, tmp_path, say):
    # Write a cell library of clkbuf_8 from made-up figures and a passed verdict in a copy of the session's build.
    from iris_pincap import kit as kits
    from iris_pincap.lef import read_lef
    from iris_pincap.liberty import write_cell, write_cell_file

    build = tmp_path / "build"
    subprocess.run(["cp", "-r", str(kit_build), str(build)], check=True)
    figures = {"A": {"rise": 4.25, "fall": 4.25, "rise_range": [4.0, 4.5], "fall_range": [4.0, 4.5]}}
    text = write_cell(summary, kits.corner("tt"), "clkbuf_8", figures, read_lef(kits.open_kit().lef, ["clkbuf_8"]))
    write_cell_file(build / "lib" / "cells" / "tt" / "clkbuf_8.lib", text)
    verdict = build / "checks" / "unseen" / "tt" / "clkbuf_8.json"
    verdict.parent.mkdir(parents=True)
    verdict.write_text('{"passed": true}')

    # Merge to the named file and leave the build's merged library alone
    out = tmp_path / "samples" / "iris_pincap__tt.lib"
    code, output = pincap("--build", str(build), "merge", "tt", "clkbuf_8", "--out", str(out), cwd=at_root)
    assert code == 0, output
    assert 'cell ("sky130_fd_sc_hd__clkbuf_8")' in out.read_text()
    assert not (build / "lib" / "tt" / "iris_pincap__tt.lib").exists()
    say(f"merge --out wrote {out.name} and nothing under the build's lib/tt")
