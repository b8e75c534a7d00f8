"""Time step of the decks against 1 ps."""

import math
import re
import subprocess
from pathlib import Path

import common
from iris_pincap import decks as deck_code
from iris_pincap.decks import Point, make_deck

SCRIPT = "small_step.py"
CELL = "clkbuf_8"
PIN = "A"
OUTPUT = "X"
CORNER = "tt"
# Compare the plain netlist at the kit's second slew and first load (finding P10), and the full netlist
# at the point of tests/test_second_run.py, a full ramp of 0.2041 ns and 1 fF.
POINTS = (("plain", 0.0230506, 0.0005), ("full", 0.12246, 0.001))
STEPS_NS = {"10 ps": 0.01, "1 ps": 0.001}
# Time the full netlist too: its 7 x 7 deck was pincap measure's deck of clkbuf_8 A until the grid took 13 slews.
TIMED = ("full", "plain")
SECOND = Path("tests/cases/second/clkbuf_8_point.sp")
# Take the full ramp of a slew between the header's 20 % and 80 % thresholds, as the second simulation does.
SLEW_SHARE = 0.6
SECOND_SECONDS = 600


def render_with_step(step_ns, *arguments, **options):
    """Render a deck with the decks' time step set to step_ns, then put the step back."""
    kept = deck_code.STEP_NS
    deck_code.STEP_NS = step_ns
    try:
        return make_deck(*arguments, **options)
    finally:
        deck_code.STEP_NS = kept


def second_simulation(kit, netlist, slew_ns, load_pf, window_ns, folder):
    """Run the second simulation of tests/cases/second at one point; return its readings by name.

    Fill and run the template as the second_simulation fixture of tests/conftest.py does.
    """
    ramp = slew_ns / SLEW_SHARE
    if not (ramp < window_ns < 5.0):
        raise common.ProbeError(f"window {window_ns} ns does not fit between the ramp and the 5 ns between the edges")

    def number(value):
        return f"{value:.9g}"

    # Place the rise at 1 ns and the fall at 6 ns
    text = SECOND.read_text().format(
        models=kit.models, netlist=Path(netlist).resolve(), ramp_ns=number(ramp), load_ff=number(load_pf * 1e3),
        window_ns=number(window_ns), rise_top=number(1.0 + ramp), fall_bottom=number(6.0 + ramp),
        rise_stop=number(1.0 + window_ns), fall_stop=number(6.0 + window_ns),
    )
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    common.say(f"running the second simulation in {folder} (1 ps steps)")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=SECOND_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise common.ProbeError(f"second simulation in {folder}: {error}") from None
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^second (.*)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not found:
        raise common.ProbeError(f"second simulation failed with exit {done.returncode} (log {folder / 'deck.log'})")
    readings = {}
    for pair in found.group(1).split():
        name, _, value = pair.partition("=")
        try:
            readings[name] = float(value)
        except ValueError:
            raise common.ProbeError(f"second simulation reading {name} reads '{value}'") from None
        if not math.isfinite(readings[name]):
            raise common.ProbeError(f"second simulation reading {name} is not finite")
    return readings


def main():
    """Compare the output slew and delay of clkbuf_8 at tt, read by the project's deck at its 10 ps step
    and at a 1 ps step, with the 1 ps second simulation of tests/cases/second, by edge. The points are
    the plain netlist at 0.023 ns and 0.5 fF, and the full netlist at the point of
    tests/test_second_run.py (0.12246 ns, 1 fF). Then time a 49-point deck, the kit's 7 slews by its 7
    loads, on the full and on the plain netlist at each step, from the simulator and not from the run
    cache.

    Only the decks' time step changes (iris_pincap.decks.STEP_NS, which sets both the step and the
    largest step of the tran line). The timed decks run one at a time on one worker each, so that each
    time is one ngspice run. Times vary with the load on the machine. Design review finding P10 quotes
    the figures.
    """
    parser = common.parser(SCRIPT, main.__doc__)
    args = parser.parse_args()

    # Check the inputs
    needs = [common.netlist(args.build, variant, CELL) for variant in TIMED] + [SECOND]
    kit, corner, summary, cell = common.open_cell(args.build, needs, CORNER, CELL)
    state = common.only_state(cell, PIN)

    # Run the project's deck of each point at each step
    cases = []
    for variant, slew, load in POINTS:
        point = Point(PIN, state, slew, load)
        for name, step in STEPS_NS.items():
            label = f"probe/small_step/point/{variant}/{name.replace(' ', '')}"
            cases.append((variant, point, name, render_with_step(step, kit, cell, corner, summary, variant, [point],
                                                                 label, build=args.build)))
    common.say(f"{CELL} {PIN} at {CORNER}: {len(cases)} decks of 1 point, -j {args.jobs}")
    results, _ = common.run([deck for *_, deck in cases], kit, args)
    project = {(variant, name): (deck, readings[0])
               for (variant, _, name, deck), readings in zip(cases, results, strict=True)}

    # Run the second simulation of each point over the project's window
    second = {}
    for variant, slew, load in POINTS:
        window = project[(variant, "10 ps")][0].plans[0].window
        folder = Path(args.build) / "probes" / "small_step" / f"second-{variant}"
        second[variant] = second_simulation(kit, common.netlist(args.build, variant, CELL), slew, load, window,
                                            folder)

    # Table slew and delay by edge
    rows = []
    for variant, slew, load in POINTS:
        for quantity, project_name, second_name in (("slew 20-80 %", "s_{edge}_" + OUTPUT, "s_{edge}"),
                                                    ("delay 50-50 %", "d_{edge}_" + OUTPUT, "d_{edge}")):
            for edge in ("rise", "fall"):
                expected = common.reading(second[variant], second_name.format(edge=edge), "second simulation") * 1e12
                if expected <= 0:
                    raise common.ProbeError(f"second simulation {quantity} {edge} reads {expected} ps")
                row = [f"{variant}, {slew:g} ns, {load * 1e3:g} fF", quantity, edge, f"{expected:.3f}"]
                for name in STEPS_NS:
                    deck, values = project[(variant, name)]
                    value = common.reading(values, project_name.format(edge=edge), deck.label) * 1e12
                    row += [f"{value:.3f}", f"{100 * (value / expected - 1):+.2f}"]
                rows.append(row)
    common.say()
    common.table(["point", "figure", "edge", "second ps", "deck 10 ps ps", "10 ps against second %", "deck 1 ps ps",
                  "1 ps against second %"], rows)

    # Time a 49-point deck on each netlist at each step
    slews, loads = common.kit_index(summary, cell)
    points = [Point(PIN, state, slew, load) for slew in slews for load in loads]
    timed = []
    for variant in TIMED:
        for name, step in STEPS_NS.items():
            deck = render_with_step(step, kit, cell, corner, summary, variant, points,
                                    f"probe/small_step/grid/{variant}/{name.replace(' ', '')}", build=args.build)
            common.say(f"timing a {len(points)}-point deck on the {variant} netlist at {name}, one worker, "
                       "not from the cache")
            _, seconds = common.run([deck], kit, args, use_cache=False, jobs=1)
            timed.append([variant, name, str(len(points)), f"{seconds:.1f}"])
    common.table(["netlist", "step", "points", "wall s"], timed)
    common.say(f"the point decks ran on -j {args.jobs}, each timed deck alone on one worker")
    common.made_by()


if __name__ == "__main__":
    common.main(SCRIPT, main)
