"""ngspice runner and cache tests."""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from iris_pincap import netlist, runner
from iris_pincap.decks import SETTLED, Deck, DeckError, Point, grid, make_deck, rows_of

pytestmark = pytest.mark.usefixtures("at_root")

RC = """* test resistor and capacitor
.subckt rc in out
R1 in out {ohms}
C1 out 0 1p
.ends
"""

# Each body runs after a 5 ns transient of a 1 kOhm, 1 pF stage driven by a 1 ns ramp.
GOOD = """meas tran vout find v(out) at=4n
echo "point=0 vout=$&vout"
"""
BODIES = {
    # Print vout only, while the deck also expects vother.
    "missing measure": (GOOD, ["vout", "vother"], "lacks vother"),
    # Read past the stop time, so that ngspice reports the measure failed.
    "failed measure": ("meas tran vout find v(out) at=40n\necho \"point=0 vout=$&vout\"\n", ["vout"], "failed"),
    # Print ln 0, which ngspice gives as -INF without an error.
    "non-finite value": (
        "meas tran vout find v(out) at=4n\nlet vzero = vout - vout\nlet vlog = ln(vzero)\necho \"point=0 vout=$&vlog\"\n",
        ["vout"],
        "not finite",
    ),
    # Copy a node that does not exist, which draws an error line but no failed measure. Keep the
    # word error out of the label, because ngspice echoes the title line and the runner would match it.
    "unknown node": (GOOD + "let vbad = v(nonode)\n", ["vout"], "RHS"),
}


def rc_deck(label, body, expected, rc_file, include=None):
    """Write a deck of the test stage around a control body."""
    text = "\n".join([
        f"* {label}",
        f'.include "{include or rc_file}"',
        "V1 in 0 pwl(0 0 1n 1)",
        "X1 in out rc",
        ".control",
        "tran 10p 5n",
        body.rstrip(),
        ".endc",
        ".end",
        "",
    ])
    return Deck(label=label, text=text, expected=[expected], netlist=rc_file, section="tt", plans=[])


@pytest.fixture
def rc_file(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(RC.format(ohms="1k"))
    return path


class Log:
    """Collect the runner's log lines."""

    def __init__(self):
        self.lines = []

    def __call__(self, message):
        self.lines.append(message.strip())

    def took(self, word):
        return [line for line in self.lines if line.startswith(word)]


def cached_files(build):
    return sorted((build / "cache").rglob("*.json")) if (build / "cache").exists() else []


# Failing decks


@pytest.mark.parametrize("case", list(BODIES))
def test_bad_deck_fails_and_is_not_cached(case, sky130, rc_file, tmp_path, say):
    body, expected, message = BODIES[case]
    deck = rc_deck(case, body, expected, rc_file)
    with pytest.raises(DeckError, match=message) as error:
        runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    assert cached_files(tmp_path) == []
    say(f"deck fails, nothing cached: {error.value}")


def test_nonzero_exit_fails_and_is_not_cached(sky130, rc_file, tmp_path, say):
    deck = rc_deck("non-zero exit", GOOD, ["vout"], rc_file, include=tmp_path / "absent.spice")
    with pytest.raises(DeckError, match="exit") as error:
        runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    assert cached_files(tmp_path) == []
    say(f"deck fails, nothing cached: {error.value}")


# Cache


def test_identical_deck_is_a_hit(sky130, rc_file, tmp_path, monkeypatch, say):
    log = Log()
    deck = rc_deck("good", GOOD, ["vout"], rc_file)
    first = runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=log)
    assert first[0][0]["vout"] == pytest.approx(0.9685, abs=1e-3)
    assert len(log.took("ran")) == 1 and len(cached_files(tmp_path)) == 1
    say(f"first run: vout {first[0][0]['vout']} V, one cache entry")

    # Hide ngspice, so that any run would fail.
    monkeypatch.setattr(runner, "NGSPICE", "ngspice-hidden-by-test")
    started = time.monotonic()
    again = runner.run_decks([rc_deck("good", GOOD, ["vout"], rc_file)], sky130, jobs=1, build=tmp_path, log=log)
    took = time.monotonic() - started
    assert again == first
    assert log.took("cached") == ["cached  good (1 of 1)"]
    say(f"identical deck: cache hit in {took * 1e3:.0f} ms with ngspice hidden")


def test_changed_netlist_is_a_miss(sky130, rc_file, tmp_path, say):
    log = Log()
    deck = rc_deck("good", GOOD, ["vout"], rc_file)
    first = runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=log)

    # Change the resistor only, keeping the deck text the same.
    rc_file.write_text(RC.format(ohms="2k"))
    second = runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=log)
    assert len(log.took("ran")) == 2 and not log.took("cached")
    assert second[0][0]["vout"] < first[0][0]["vout"]
    assert len(cached_files(tmp_path)) == 2
    say(f"changed netlist: ran again, vout {first[0][0]['vout']} V then {second[0][0]['vout']} V")


# Rewrite the one cache entry of a good deck in each of these ways.
REWRITES = {
    "empty list": ("[]", "point 0 printed nothing"),
    "empty point": ("[{}]", "point 0 lacks vout"),
    "text value": ('[{"vout": "0.97"}]', "measure vout reads '0.97', not a finite number"),
    "null value": ('[{"vout": null}]', "measure vout reads None, not a finite number"),
    "not a list": ('{"vout": 0.97}', "is not a list of points"),
    "extra point": ('[{"vout": 0.97}, {"vout": 0.5}]', "points 1 were not asked for"),
    "truncated": ('[{"vout": 0.9', "can't be read"),
}


@pytest.mark.parametrize("case", list(REWRITES))
def test_rewritten_cache_entry_fails(case, sky130, rc_file, tmp_path, say):
    text, message = REWRITES[case]
    deck = rc_deck("good", GOOD, ["vout"], rc_file)
    runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    (entry,) = cached_files(tmp_path)
    entry.write_text(text)

    # Check the hit as a fresh run is checked, and keep the entry for a look
    with pytest.raises(DeckError, match=message) as error:
        runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    assert str(entry) in str(error.value)
    assert entry.read_text() == text
    say(f"cache entry rewritten as {case}: {error.value}")


def test_short_readings_fail_rows_of(sky130, tt, summary, kit_cells, tmp_path, say):
    cell = kit_cells["clkbuf_8"]
    slews, loads = grid(summary, cell)
    points = [Point("A", cell.states("A")[0], slew, loads[0]) for slew in slews[:2]]
    path = tmp_path / "plain" / "clkbuf_8.spice"
    path.parent.mkdir(parents=True)
    path.write_text(netlist.kit_subckt_text(sky130, "clkbuf_8"))
    deck = make_deck(sky130, cell, tt, summary, "plain", points, "short", build=tmp_path, netlist=path)
    with pytest.raises(ValueError, match="shorter") as error:
        rows_of(deck, cell, tt, "plain", points, [])
    say(f"two points with no readings fail rather than give no rows: {error.value}")


# Progress and counts


def test_progress_counts_run_and_cached(sky130, rc_file, tmp_path, say):
    log = Log()
    runner.run_decks([rc_deck("first", GOOD, ["vout"], rc_file)], sky130, jobs=1, build=tmp_path, log=log)

    # Run the cached deck again beside a new one
    log.lines.clear()
    stats = {}
    decks = [rc_deck("first", GOOD, ["vout"], rc_file), rc_deck("second", GOOD + "* new\n", ["vout"], rc_file)]
    runner.run_decks(decks, sky130, jobs=1, build=tmp_path, log=log, stats=stats)
    say("progress: " + " | ".join(log.lines))
    assert log.took("cached") == ["cached  first (1 of 2)"]
    ran = log.took("ran")
    assert len(ran) == 1 and ran[0].startswith("ran     second (2 of 2, 1 point, ") and ", elapsed " in ran[0]
    assert log.lines[-1].startswith("2 decks, 1 run, 1 from the cache, ")
    assert stats["decks"] == 2 and stats["ran"] == 1 and stats["cached"] == 1 and stats["seconds"] > 0
    assert stats["from_cache"] == [True, False]
    say(f"stats: {stats}")

    # Mark each deck by its place, with the new deck first
    runner.run_decks([rc_deck("third", GOOD + "* newer\n", ["vout"], rc_file), decks[0]], sky130, jobs=1,
                     build=tmp_path, log=log, stats=stats)
    assert stats["from_cache"] == [False, True]


# Deck failures


def test_truncated_netlist_names_first_error(sky130, tt, summary, kit_cells, tmp_path, say):
    # Cut the kit's clkbuf_8 subcircuit in the middle of a device line.
    text = netlist.kit_subckt_text(sky130, "clkbuf_8")
    path = tmp_path / "truncated.spice"
    path.write_text(text[: len(text) // 2])
    cell = kit_cells["clkbuf_8"]
    slews, loads = grid(summary, cell)
    deck = make_deck(sky130, cell, tt, summary, "plain", [Point("A", cell.states("A")[0], slews[1], loads[0])],
                     "truncated/clkbuf_8/A", build=tmp_path, netlist=path)
    with pytest.raises(DeckError) as error:
        runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    message = str(error.value)
    say(f"truncated netlist: {message}")
    assert message.startswith("truncated/clkbuf_8/A: ngspice exit 1, first error: Error")
    log = Path(message.rsplit("(log ", 1)[1].rstrip(")"))
    assert log.is_file() and message.split("first error: ")[1].split(" (log ")[0] in log.read_text()
    assert cached_files(tmp_path) == []
    say(f"the kept log {log.relative_to(tmp_path)} holds that line")


def test_failure_cancels_the_rest(sky130, rc_file, tmp_path, say):
    # Queue three good decks behind one that fails on a missing include, on one worker.
    bad = rc_deck("absent include", GOOD, ["vout"], rc_file, include=tmp_path / "absent.spice")
    good = [rc_deck(f"good {number}", GOOD + f"* deck {number}\n", ["vout"], rc_file) for number in range(3)]
    log = Log()
    stats = {}
    with pytest.raises(DeckError) as error:
        runner.run_decks([bad] + good, sky130, jobs=1, build=tmp_path, log=log, stats=stats)
    assert str(error.value).startswith("absent include: ngspice exit 1, first error: ")
    assert "more deck" not in str(error.value)
    assert log.took("failed") and log.took("failed")[0].startswith("failed  absent include (1 of 4): ngspice exit 1")
    assert stats["decks"] == 4 and stats["ran"] + stats["cached"] < 3
    say(f"one failure, {3 - stats['ran']} of the three good decks cancelled: {error.value}")


def test_failed_folder_goes_when_the_deck_passes(sky130, rc_file, tmp_path, say):
    # Fail a deck on a missing include, then give it the file
    included = tmp_path / "later.spice"
    deck = rc_deck("later include", GOOD, ["vout"], rc_file, include=included)
    kept = runner.failed_folder(deck.label, tmp_path)
    with pytest.raises(DeckError):
        runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    assert (kept / "deck.log").is_file()
    say(f"failed deck kept in {kept.relative_to(tmp_path)}")
    included.write_text(RC.format(ohms="1k"))
    runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    assert not kept.exists()
    say("the kept folder goes when the deck passes")

    # Drop a kept folder on a cache hit too
    kept.mkdir(parents=True)
    (kept / "deck.log").write_text("old failure\n")
    stats = {}
    runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log(), stats=stats)
    assert stats["cached"] == 1 and not kept.exists()
    say("and when the deck comes from the cache")


def test_two_failures_name_both(sky130, rc_file, tmp_path, say):
    # Run two failing decks at once on two workers.
    decks = [rc_deck(f"absent {number}", GOOD, ["vout"], rc_file, include=tmp_path / f"absent{number}.spice")
             for number in range(2)]
    with pytest.raises(DeckError) as error:
        runner.run_decks(decks, sky130, jobs=2, build=tmp_path, log=Log())
    message = str(error.value)
    assert "; 1 more deck failed: absent " in message
    assert sorted([message[:8], message.rsplit(": ", 1)[1]]) == ["absent 0", "absent 1"], message
    say(f"two failures: {message}")


def test_os_error_reaches_the_caller(sky130, rc_file, tmp_path, monkeypatch, say):
    # Fail the cache write as a full disk would, after ngspice has run the deck
    def full_disk(path, text):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(runner, "_store", full_disk)
    deck = rc_deck("full disk", GOOD, ["vout"], rc_file)
    with pytest.raises(OSError) as error:
        runner.run_decks([deck], sky130, jobs=1, build=tmp_path, log=Log())
    assert type(error.value) is OSError and error.value.errno == 28
    say(f"full disk reaches the caller as OSError: {error.value}")


@pytest.fixture
def fresh_version(monkeypatch):
    """Clear the cached ngspice version, so that the next call runs ngspice -v again."""
    monkeypatch.setattr(runner, "_VERSION", {})


def test_ngspice_that_cannot_start(fresh_version, monkeypatch, say):
    # Find ngspice on PATH but fail to start it
    def refuse(*args, **kwargs):
        raise OSError(8, "Exec format error")

    monkeypatch.setattr(runner.shutil, "which", lambda name: name)
    monkeypatch.setattr(runner.subprocess, "run", refuse)
    with pytest.raises(DeckError, match=r"^can't run ngspice -v: \[Errno 8\] Exec format error$") as error:
        runner.ngspice_version()
    say(f"ngspice that can't start: {error.value}")


def test_ngspice_version_unread(fresh_version, monkeypatch, say):
    # Print a line with no version token
    monkeypatch.setattr(runner.shutil, "which", lambda name: name)
    monkeypatch.setattr(runner.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout="hello\n", stderr=""))
    with pytest.raises(DeckError, match=r"^can't read ngspice's version$") as error:
        runner.ngspice_version()
    say(f"ngspice -v printing 'hello': {error.value}")


def test_missing_ngspice_one_line(sky130, summary, kit_build, tmp_path, say):
    # Write the plain netlist of a2bb2o_4, four pins and so four decks, beside a copy of the kit summary.
    build = tmp_path / "build"
    subprocess.run(["cp", "-r", str(kit_build), str(build)], check=True)
    plain = netlist.netlist_file("plain", "a2bb2o_4", build)
    plain.parent.mkdir(parents=True, exist_ok=True)
    plain.write_text(netlist.kit_subckt_text(sky130, "a2bb2o_4"))
    empty = tmp_path / "bin"
    empty.mkdir()
    pincap = Path(sys.executable).parent / "pincap"
    for run in range(1, 6):
        done = subprocess.run([str(pincap), "--build", str(build), "-j", "4", "measure", "a2bb2o_4", "tt",
                               "--variants", "plain"], env=dict(os.environ, PATH=str(empty)), capture_output=True, text=True,
                              timeout=120)
        assert done.returncode == 1, done.stdout + done.stderr
        assert done.stderr.splitlines() == ["pincap: ngspice is not on PATH; the decks need ngspice 45"], done.stderr
        say(f"run {run}: exit 1, {done.stderr.strip()}")


# Point lines


@pytest.mark.parametrize(
    "text, what",
    [
        ("point=0 vout=abc", "a word for a value"),
        ("point=0 vout=", "an empty value"),
        ("point=0 vout=1.2e", "a cut-off exponent"),
        ("point=0 vout=1=2", "two equals signs"),
        ("point=0 vout=nan", "nan"),
        ("point=0 vout=1 junk", "a stray word"),
        ("point=x vout=1", "a word for the index"),
        ("point=0 vother=1", "another measure"),
        ("", "no line"),
    ],
)
def test_garbled_point_line_fails(text, what, say):
    with pytest.raises(DeckError) as error:
        runner.parse_output(text + "\n", [["vout"]], what)
    say(f"fails: {error.value}")


def test_good_point_lines_parse(say):
    text = "noise\npoint=1 a=2.5e-15 b=-3\n  point=0 a=1 b=0.5  \n"
    assert runner.parse_output(text, [["a", "b"], ["a"]], "good") == [{"a": 1.0, "b": 0.5}, {"a": 2.5e-15, "b": -3.0}]
    say("point lines in any order, with spaces around, parse")


@pytest.mark.parametrize(
    "text, point, what",
    [
        ("point=0 vout=1\npoint=0 vout=1", 0, "equal values"),
        ("point=0 vout=1\npoint=0 vout=2", 0, "a larger value second"),
        ("point=0 vout=2\npoint=0 vout=1", 0, "a smaller value second"),
        ("point=1 vout=1\npoint=0 vout=1\n  point=1 vout=1  ", 1, "another point between"),
    ],
)
def test_point_printed_twice_fails(text, point, what, say):
    label = "cell/A/tt/full"
    with pytest.raises(DeckError) as error:
        runner.parse_output(text + "\n", [["vout"], ["vout"]], label)
    assert str(error.value) == f"{label}: point {point} printed twice"
    say(f"{what} fails: {error.value}")


def test_points_printed_once_parse(say):
    text = "point=0 vout=1\npoint=1 vout=2\n"
    assert runner.parse_output(text, [["vout"], ["vout"]], "once") == [{"vout": 1.0}, {"vout": 2.0}]
    say("two points printed once each parse")


# Timing with the kit models


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    return tmp_path_factory.mktemp("kit-runs")


@pytest.fixture(scope="module")
def timed(sky130, tt, summary, kit_cells, kit_runs, say):
    """Run one-point decks of two points, then one deck of both, one at a time."""
    cell = kit_cells["clkbuf_8"]
    started = time.monotonic()
    path = netlist.extract(sky130, "clkbuf_8", ("full",), build=kit_runs)["full"]
    say(f"extracted clkbuf_8 with Magic in {time.monotonic() - started:.1f} s")
    slews, loads = grid(summary, cell)
    state = cell.states("A")[0]
    points = [Point("A", state, slews[0], loads[0]), Point("A", state, slews[1], loads[0])]
    jobs = {"first point": points[:1], "second point": points[1:], "both points": points}
    times, decks, results = {}, {}, {}
    for label, chosen in jobs.items():
        deck = make_deck(sky130, cell, tt, summary, "full", chosen, label, build=kit_runs, netlist=path)
        started = time.monotonic()
        results[label] = runner.run_decks([deck], sky130, jobs=1, build=kit_runs, use_cache=False, log=Log())[0]
        times[label] = time.monotonic() - started
        decks[label] = deck
        say(f"{label}: {len(chosen)} point deck ran in {times[label]:.1f} s")
    return {"cell": cell, "points": jobs, "times": times, "decks": decks, "results": results, "netlist": path}


def test_two_points_cost_less_than_two_decks(timed, say):
    times = timed["times"]
    # Compare with the mean of the two one-point decks, because other work on the machine moves single times.
    one = (times["first point"] + times["second point"]) / 2
    say(f"one point {times['first point']:.1f} s and {times['second point']:.1f} s, both points {times['both points']:.1f} s")
    assert times["both points"] < 1.5 * one
    say(f"the two-point deck takes {times['both points'] / one:.2f} times a one-point deck")


# Hold the energy charge to the second simulation as its own test does.
ENERGY_TOLERANCE = 0.005


def test_full_decks_evaluate(timed, tt, kit_runs, second_simulation, say):
    cell = timed["cell"]

    # Run the second simulation at each point of the decks
    second = {}
    for number, point in enumerate(timed["points"]["both points"]):
        window = timed["decks"]["both points"].plans[number].window
        readings = second_simulation(timed["netlist"], point.slew, point.load, window, kit_runs / f"second-{number}")
        second[point.slew] = {edge: (-1.0 if edge == "rise" else 1.0) * readings[f"q_{edge}"] / tt.vdd * 1e15
                              for edge in ("rise", "fall")}

    # Compare every row of every deck with it
    for label, deck in timed["decks"].items():
        points = timed["points"][label]
        rows = rows_of(deck, cell, tt, "full", points, timed["results"][label])
        assert len(rows) == 2 * len(points)
        for row in rows:
            expected = second[row["slew_ns"]][row["edge"]]
            assert expected > 0
            assert abs(row["energy_charge_ff"] - expected) <= ENERGY_TOLERANCE * expected, row
        say(f"{label}: " + ", ".join(f"{row['edge']} {row['energy_charge_ff']:.3f} fF against "
                                     f"{second[row['slew_ns']][row['edge']]:.3f} fF" for row in rows))


def test_plain_deck_evaluates(sky130, tt, summary, kit_cells, kit_runs, second_simulation, say):
    cell = kit_cells["clkbuf_8"]
    path = kit_runs / "plain" / "clkbuf_8.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.kit_subckt_text(sky130, "clkbuf_8"))
    slews, loads = grid(summary, cell)
    points = [Point("A", cell.states("A")[0], slews[1], loads[0])]
    deck = make_deck(sky130, cell, tt, summary, "plain", points, "plain point", build=kit_runs, netlist=path)
    assert ".options method=gear" in deck.text
    results = runner.run_decks([deck], sky130, jobs=1, build=kit_runs, use_cache=False, log=Log())[0]
    say(f"plain clkbuf_8 at {slews[1]} ns, {loads[0]} pF: X moves {results[0]['vt_rise_X'] * 1e3:.3f} mV "
        f"in the last tenth after the rise, {results[0]['vt_fall_X'] * 1e3:.3f} mV after the fall")

    # Check that X has settled at its rail and the input current has died out, edge by edge
    for edge, rail in (("rise", tt.vdd), ("fall", 0.0)):
        assert abs(results[0][f"vt_{edge}_X"]) <= SETTLED * tt.vdd, edge
        assert abs(results[0][f"v_{edge}_X"] - rail) <= SETTLED * tt.vdd, edge
        assert abs(results[0][f"qt_{edge}"]) <= SETTLED * abs(results[0][f"q_{edge}"]), edge
    rows = rows_of(deck, cell, tt, "plain", points, results)
    say("plain point: " + ", ".join(f"{row['edge']} {row['energy_charge_ff']:.3f} fF" for row in rows))

    # Run the second simulation on the same plain netlist and point
    second = second_simulation(path, slews[1], loads[0], deck.plans[0].window, kit_runs / "second-plain")
    assert len(rows) == 2
    for row in rows:
        edge = row["edge"]
        expected = (-1.0 if edge == "rise" else 1.0) * second[f"q_{edge}"] / tt.vdd * 1e15
        error = (row["energy_charge_ff"] - expected) / expected
        say(f"plain point {edge}: project {row['energy_charge_ff']:.4f} fF, second {expected:.4f} fF, "
            f"{100 * error:+.3f} % against {100 * ENERGY_TOLERANCE:g} %")
        assert expected > 0
        assert abs(error) <= ENERGY_TOLERANCE, edge
