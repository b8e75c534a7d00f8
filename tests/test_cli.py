"""Command line and reading check tests."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from iris_pincap import decks
from iris_pincap.cli import build_parser
from iris_pincap.decks import DeckError, Point, Thresholds

pytestmark = pytest.mark.usefixtures("at_root")

PINCAP = Path(sys.executable).parent / "pincap"
VDD = 1.8
# A test charge of 4 fF at 1.8 V, in coulombs.
CHARGE = 4e-15 * VDD
# Test receiver capacitances in fF by window and edge, each read over a step of 0.3 vdd.
RECEIVERS = {"q1_rise": 3.5, "q2_rise": 3.75, "q1_fall": 3.25, "q2_fall": 3.0}
STEP = 0.3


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


# Global options and help

# Commands of each kind, with the global options to place before and after them.
COMMANDS = [
    ["extract", "clkbuf_8"],
    ["measure", "clkbuf_8", "tt", "--variants", "full,device"],
    ["fit", "mux2i_1", "ss"],
    ["merge", "ff", "clkbuf_8"],
    ["report", "tt", "clkbuf_8"],
    ["check", "unseen", "clkbuf_8", "tt", "--pin", "A"],
    ["check", "kit-median", "tt", "ss"],
    ["check", "method", "ff"],
]
GLOBAL = ["--kit", "nokit", "--build", "elsewhere", "-j", "4"]


@pytest.mark.parametrize("words", COMMANDS, ids=[" ".join(words[:2]) for words in COMMANDS])
def test_global_options_after_command(words, say):
    parser = build_parser()
    before = vars(parser.parse_args(GLOBAL + words))
    after = vars(parser.parse_args(words + GLOBAL))
    assert (before["kit"], before["build"], before["jobs"]) == ("nokit", "elsewhere", 4)
    assert after == before
    say(f"{' '.join(words)}: the global options parse alike before and after the command")


def test_options_before_command_kept(say):
    # Give the options before the command alone, so that a default of the command's own copy would show.
    args = build_parser().parse_args(["--kit", "nokit", "--build", "elsewhere", "-j", "2", "check", "method", "tt"])
    assert (args.kit, args.build, args.jobs) == ("nokit", "elsewhere", 2)
    args = build_parser().parse_args(["check", "method", "tt"])
    assert (args.kit, args.build, args.jobs) == ("sky130A", "build", None)
    say("options before the command are kept, and the defaults hold where none is given")


def test_one_worker_accepted(say):
    assert build_parser().parse_args(["measure", "clkbuf_8", "tt", "-j", "1"]).jobs == 1
    say("-j 1 is accepted")


@pytest.mark.parametrize("value", ["0", "-3", "x", "2.5"])
@pytest.mark.parametrize("place", ["before", "after"])
def test_bad_workers(at_root, tmp_path, value, place, say):
    words = ["measure", "clkbuf_8", "tt"]
    words = ["-j", value, *words] if place == "before" else [*words, "-j", value]
    code, output = pincap("--build", str(tmp_path), *words, cwd=at_root)
    assert code == 2, output
    lines = output.strip().splitlines()
    assert len(lines) == 1, output
    assert "-j" in lines[0] and value in lines[0], output
    assert not any(tmp_path.iterdir()), "a refused command wrote into its build folder"
    say(f"-j {value} {place} the command: exit 2, {lines[0]}")


def test_version(at_root, tmp_path, say):
    # Call it from another project's git work tree, whose commit it must not name.
    other = tmp_path / "other"
    other.mkdir()
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run([*git, "init", "-q"], cwd=other, check=True)
    subprocess.run([*git, "commit", "-q", "--allow-empty", "-m", "other"], cwd=other, check=True)
    own = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=at_root, capture_output=True, text=True,
                         check=True).stdout.strip()
    done = subprocess.run([str(PINCAP), "--version"], cwd=other, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stderr == "", done.stderr
    assert re.fullmatch(rf"pincap \d+\.\d+\.\d+, commit {own}( with uncommitted changes)?\n", done.stdout), done.stdout
    say(f"--version from another work tree: {done.stdout.strip()}, on stdout")


def positionals(parser, name="pincap"):
    """Yield each positional argument of a parser and its commands, with the command's name."""
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for command, subparser in action.choices.items():
                yield from positionals(subparser, f"{name} {command}")
        elif not action.option_strings:
            yield name, action


def test_every_positional_has_help(say):
    found = list(positionals(build_parser()))
    assert len(found) >= 20, f"the walk found only {len(found)} positional arguments"
    bare = [f"{name} {action.dest}" for name, action in found if not action.help]
    assert not bare, f"positional arguments without help: {', '.join(bare)}"
    say(f"{len(found)} positional arguments, each with help")


def test_measure_help_names_variants(at_root, say):
    code, output = pincap("measure", "--help", cwd=at_root)
    assert code == 0, output
    text = " ".join(output.split())
    for words in ("full is Magic's extraction with the wiring capacitance",
                  "device is Magic's extraction without it", "plain is the kit's own SPICE subcircuit",
                  "pincap fit needs full and device"):
        assert words in text, output
    say("measure --help explains full, plain and device, and what fit needs")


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
    values.update(receiver_readings())
    values.update(changes)
    return values


def receiver_readings():
    """Return test charges of the receiver windows in coulombs; the source current is negative on a rise."""
    return {name: (-1.0 if name.endswith("rise") else 1.0) * value * 1e-15 * STEP * VDD
            for name, value in RECEIVERS.items()}


def evaluate(clkbuf, values):
    cell, point, plan = clkbuf
    return decks.evaluate(cell, point, plan, values, VDD, "test point")


def test_settled_readings_pass(clkbuf, say):
    rows = evaluate(clkbuf, readings())
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    for row in rows:
        assert row["energy_charge_ff"] == pytest.approx(4.0)
        assert row["edge_charge_ff"] == pytest.approx(3.2)
        assert row["receiver1_ff"] == pytest.approx(RECEIVERS[f"q1_{row['edge']}"])
        assert row["receiver2_ff"] == pytest.approx(RECEIVERS[f"q2_{row['edge']}"])
    say("settled readings give 4 fF on both edges, and their own receiver capacitances")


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
    values.update(receiver_readings())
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
    from iris_pincap.checks import unseen
    from iris_pincap.paths import model_path

    model = model_path(build, "tt", "clkbuf_8")
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text('{"cell": "clkbuf_8"}')
    verdict = unseen.verdict_file(build, "tt", "clkbuf_8")
    verdict.parent.mkdir(parents=True)
    verdict.write_text(json.dumps({"cell": "clkbuf_8", "corner": "tt", **unseen.binding(build, "tt", "clkbuf_8"),
                                   "passed": True, "items": 1, "failed": 0}))

    # Merge to the named file and leave the build's merged library alone
    out = tmp_path / "samples" / "iris_pincap__tt.lib"
    code, output = pincap("--build", str(build), "merge", "tt", "clkbuf_8", "--out", str(out), cwd=at_root)
    assert code == 0, output
    assert 'cell ("sky130_fd_sc_hd__clkbuf_8")' in out.read_text()
    assert not (build / "lib" / "tt" / "iris_pincap__tt.lib").exists()
    say(f"merge --out wrote {out.name} and nothing under the build's lib/tt")


# Bad input, one line each


def one_line(*words, cwd, **env):
    """Run pincap and return its exit code and its one line of stderr; fail on a traceback or more lines."""
    done = subprocess.run([str(PINCAP), *words], cwd=cwd, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, **env))
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and "Traceback" not in done.stderr, done.stderr
    return done.returncode, lines[0]


def build_copy(kit_build, tmp_path):
    """Copy the session's build folder, which holds the kit summary at tt."""
    build = tmp_path / "build"
    subprocess.run(["cp", "-r", str(kit_build), str(build)], check=True)
    return build


def test_merge_unknown_cell(at_root, summary, kit_build, tmp_path, capsys, say):
    from iris_pincap import cli

    assert cli.main(["--build", str(tmp_path), "merge", "tt", "nocell"]) == 2
    merged = capsys.readouterr().err
    assert merged.startswith("pincap: cell 'nocell' is not a cell of cells.toml; known: clkbuf_8, ")
    assert len(merged.splitlines()) == 1
    say(f"merge tt nocell: exit 2, {merged.strip()}")

    # Give measure's message word for word
    assert cli.main(["--build", str(kit_build), "measure", "nocell", "tt"]) == 2
    assert capsys.readouterr().err == merged
    say("measure nocell tt gives the same line")


def kit_with_liberty(tmp_path, text):
    """Make a kit of its own under tmp_path/pdk whose tt Liberty is the text; return the file."""
    from iris_pincap import kit as kits

    name = f"{kits.PREFIX}{kits.corner('tt').tag}.lib"
    target = tmp_path / "pdk" / "sky130A" / "libs.ref" / kits.LIBRARY / "lib" / name
    target.parent.mkdir(parents=True)
    target.write_text(text)
    return target


def test_truncated_kit_liberty(at_root, kit_build, tmp_path, say):
    # Copy the first 300 kB of the kit's tt Liberty into a kit of its own.
    from iris_pincap import kit as kits

    source = kits.open_kit().liberty(kits.corner("tt"))
    text = source.read_bytes()[:300_000].decode()
    target = kit_with_liberty(tmp_path, text)
    assert target.name == source.name
    code, line = one_line("--build", str(tmp_path / "build"), "measure", "clkbuf_8", "tt", cwd=at_root,
                          PDK_ROOT=str(tmp_path / "pdk"))
    assert code == 2
    assert line == f"pincap: kit Liberty {target} can't be parsed at line {text.count(chr(10)) + 1}: the file ends early"
    say(f"truncated kit Liberty: exit {code}, {line}")


HEADER = Path(__file__).parent / "cases" / "kit" / "header_complete.lib"


@pytest.mark.parametrize("name", ["nom_voltage", "capacitive_load_unit", "voltage_map"])
@pytest.mark.parametrize("words", [["measure", "clkbuf_8", "tt"], ["check", "unseen", "clkbuf_8", "tt"]],
                         ids=["measure", "check unseen"])
def test_kit_header_without_attribute(at_root, tmp_path, say, name, words):
    # Drop every line of the attribute from the complete header and make it the kit's tt Liberty
    text = HEADER.read_text()
    short = "".join(line for line in text.splitlines(keepends=True) if not line.strip().startswith(f"{name} "))
    assert short != text, f"{HEADER.name} has no {name} line"
    target = kit_with_liberty(tmp_path, short)
    code, line = one_line("--build", str(tmp_path / "build"), *words, cwd=at_root, PDK_ROOT=str(tmp_path / "pdk"))
    assert code == 2
    assert line == f"pincap: {target}: header lacks {name}"
    say(f"{' '.join(words)} on a kit header without {name}: exit {code}, {line}")


def test_unbalanced_kit_function(at_root, kit_build, tmp_path, say):
    # Open a parenthesis in clkbuf_8's X function inside a copy of the stored kit summary.
    build = build_copy(kit_build, tmp_path)
    stored = next((build / "kit").glob("tt.*.json"))
    data = json.loads(stored.read_text())
    data["cells"]["clkbuf_8"]["pins"]["X"]["function"] = "(A"
    stored.write_text(json.dumps(data))
    code, line = one_line("--build", str(build), "measure", "clkbuf_8", "tt", cwd=at_root)
    assert code == 2
    assert line == f"pincap: {data['file']}: cell clkbuf_8 pin X function: can't read function '(A': unbalanced parenthesis"
    say(f"kit function (A: exit {code}, {line}")


def test_truncated_model(at_root, kit_build, tmp_path, say):
    build = build_copy(kit_build, tmp_path)
    model = build / "model" / "tt" / "clkbuf_8.json"
    model.parent.mkdir(parents=True)
    model.write_text('{"cell": "clkbuf_8", "figures": {"full": {"A": {"rise": 4.2')
    code, line = one_line("--build", str(build), "lib", "clkbuf_8", "tt", cwd=at_root)
    assert code == 1
    assert line.startswith(f"pincap: model {model} is not valid JSON at line 1, column ")
    say(f"truncated model: exit {code}, {line}")


def json_readers():
    from iris_pincap import fit, report
    from iris_pincap.checks import kit_median, split
    from iris_pincap.checks.common import CheckError

    return {
        "fit.read_model": (fit.read_model, DeckError, "model"),
        "report model or verdict": (report._read, DeckError, ""),
        "kit median model": (kit_median.plain_figures, CheckError, "model"),
        "kit median verdict": (kit_median.read_verdict, CheckError, "kit median verdict"),
        "split model": (split.read_split, CheckError, "model"),
    }


@pytest.mark.parametrize("reader", ["fit.read_model", "report model or verdict", "kit median model",
                                    "kit median verdict", "split model"])
def test_truncated_json_readers(reader, tmp_path, say):
    read, error_type, what = json_readers()[reader]
    path = tmp_path / "clkbuf_8.json"
    path.write_text('{\n "cell": "clkbuf_8",\n "figures": {"plain": {"A": {"rise": 4.2')
    with pytest.raises(error_type) as error:
        read(path)
    message = str(error.value)
    assert f"{what} {path}".strip() in message and "line 3" in message, message
    assert len(message.splitlines()) == 1
    say(f"{reader}: {message}")


def line_of(text, piece):
    """Return the line number of the first place of piece in text."""
    return text[: text.index(piece)].count("\n") + 1


def truncated_cells(text):
    # Cut mux2i_1's inputs in the middle of their array.
    cut = text[: text.index('"A1"', text.index("mux2i_1"))]
    return cut, f"is not valid TOML: Invalid value (at the end of the file, line {cut.count(chr(10)) + 1})"


def comma_cells(text):
    # Drop the comma between two of mux2i_1's inputs.
    changed = text.replace('"A1", "S"]', '"A1" "S"]', 1)
    line = line_of(changed, '"A1" "S"]')
    return changed, f"is not valid TOML: Unclosed array (at line {line}, column "


def comment_cells(text):
    return "# no cell yet\n", "lists no cell"


CELLS_CASES = {"truncated": truncated_cells, "missing comma": comma_cells, "comments only": comment_cells}


@pytest.mark.parametrize("case", list(CELLS_CASES))
def test_broken_cells_toml(case, at_root, kit_build, tmp_path, say):
    # Run from a folder with its own cells.toml and the work tree's specification.
    text, expected = CELLS_CASES[case]((at_root / "cells.toml").read_text())
    (tmp_path / "signoff").symlink_to(at_root / "signoff")
    (tmp_path / "cells.toml").write_text(text)
    code, line = one_line("--build", str(kit_build), "measure", "clkbuf_8", "tt", cwd=tmp_path)
    assert code == 2
    assert line.startswith(f"pincap: cells.toml {expected}"), line
    say(f"cells.toml {case}: exit {code}, {line}")


def test_pin_not_in_kit_cell(at_root, kit_build, tmp_path, say):
    # Rename clkbuf_8's input in a copy of cells.toml, beside the work tree's specification.
    text = (at_root / "cells.toml").read_text()
    start = text.index('name = "clkbuf_8"')
    changed = text[:start] + text[start:].replace('inputs = ["A"]', 'inputs = ["AA"]', 1)
    assert changed != text
    (tmp_path / "signoff").symlink_to(at_root / "signoff")
    (tmp_path / "cells.toml").write_text(changed)
    code, line = one_line("--build", str(kit_build), "measure", "clkbuf_8", "tt", cwd=tmp_path)
    assert code == 2
    assert line == "pincap: cells.toml: cell clkbuf_8 pin 'AA' is not a pin of the kit cell clkbuf_8; its pins are A, X"
    say(f"pin AA: exit {code}, {line}")
