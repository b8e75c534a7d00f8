"""Trapezoidal ringing of clkbuf_8."""

import dataclasses

import common
from iris_pincap.decks import SETTLED, Point, make_deck

SCRIPT = "gear_ringing.py"
CELL = "clkbuf_8"
PIN = "A"
OUTPUT = "X"
CORNER = "tt"
VARIANT = "plain"
GEAR = ".options method=gear"
METHODS = {"gear": GEAR, "trap": ".options method=trap"}
LOADS = 2


def main():
    """Run the plain clkbuf_8 netlist at tt at the kit's 7 slews and its two least loads, once with the
    decks' gear integration and once with the trapezoidal rule, and table how far X moves in the last
    tenth of each window against the settle limit of 0.1 % of vdd.

    Only the integration method changes: the rendered deck's ".options method=gear" line becomes
    ".options method=trap". Design review finding P3 quotes the figure.
    """
    parser = common.parser(SCRIPT, main.__doc__)
    args = parser.parse_args()

    # Check the inputs
    kit, corner, summary, cell = common.open_cell(args.build, [common.netlist(args.build, VARIANT, CELL)], CORNER, CELL)
    state = common.only_state(cell, PIN)
    slews, loads = common.kit_index(summary, cell)
    loads = sorted(loads)[:LOADS]
    limit_mv = SETTLED * corner.vdd * 1e3
    common.say(f"{CELL} {PIN} at {CORNER}, {VARIANT} netlist, {len(slews)} slews, loads {loads} pF")

    # Render one deck a slew for each method
    decks = []
    for method, line in METHODS.items():
        for slew in slews:
            points = [Point(PIN, state, slew, load) for load in loads]
            deck = make_deck(kit, cell, corner, summary, VARIANT, points, f"probe/gear_ringing/{method}/{slew}ns",
                             build=args.build)
            # Swap the method line, and fail where the template no longer holds it once.
            if deck.text.count(GEAR + "\n") != 1:
                raise common.ProbeError(f"{deck.label}: the deck does not hold '{GEAR}' once")
            decks.append((method, points, dataclasses.replace(deck, text=deck.text.replace(GEAR + "\n", line + "\n"))))
    common.say(f"{len(decks)} decks of {LOADS} points, -j {args.jobs}")
    results, seconds = common.run([deck for _, _, deck in decks], kit, args)

    # Read the movement of X and the charge in the last tenth of each edge
    found = {}
    for (method, points, deck), readings in zip(decks, results, strict=True):
        for point, values in zip(points, readings, strict=True):
            where = f"{deck.label} {point.load} pF"
            for edge in ("rise", "fall"):
                moved = common.reading(values, f"vt_{edge}_{OUTPUT}", where) * 1e3
                tail = common.share_pct(common.reading(values, f"qt_{edge}", where),
                                        common.reading(values, f"q_{edge}", where), where)
                found[(method, point.slew, point.load, edge)] = (moved, tail)

    # Table each point
    common.say()
    rows = []
    for slew in slews:
        for load in loads:
            row = [f"{slew:g}", f"{load:g}"]
            for edge in ("rise", "fall"):
                row += [f"{found[(method, slew, load, edge)][0]:+.4f}" for method in METHODS]
            rows.append(row)
    common.table(["slew ns", "load pF", "X rise gear mV", "X rise trap mV", "X fall gear mV", "X fall trap mV"], rows)

    # Table the largest of each method against the limits
    summary_rows = []
    for method in METHODS:
        mine = {key[1:]: value for key, value in found.items() if key[0] == method}
        worst_key = max(mine, key=lambda key: abs(mine[key][0]))
        tail_key = max(mine, key=lambda key: mine[key][1])
        past = sum(abs(moved) > limit_mv or tail > SETTLED * 100 for moved, tail in mine.values())
        summary_rows.append([
            method, f"{abs(mine[worst_key][0]):.4f}", f"{worst_key[0]:g} ns, {worst_key[1]:g} pF, {worst_key[2]}",
            f"{limit_mv:.1f}", f"{mine[tail_key][1]:.4f}", f"{SETTLED * 100:g}", f"{past} of {len(mine)}",
        ])
    common.table(["method", "largest X movement mV", "where", "limit mV", "largest last-tenth charge %", "limit %",
                  "edges past a limit"], summary_rows)
    common.say(f"decks ran in {seconds:.1f} s on -j {args.jobs}")
    common.made_by()


if __name__ == "__main__":
    common.main(SCRIPT, main)
