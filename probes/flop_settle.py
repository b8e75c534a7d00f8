"""Settle time of sdfxtp_1."""

import dataclasses

import common
from iris_pincap import kit as kits
from iris_pincap.decks import SETTLED, DeckError, Point, evaluate, grid, make_deck
from iris_pincap.measure import by_states

SCRIPT = "flop_settle.py"
CELL = "sdfxtp_1"
VARIANT = "full"
CORNERS = ("tt", "ss", "ff")
SETTLE_NS = 4.0
# Take the three slowest slews of the fitting grid: the kit's two slowest and the grid's slew between them.
SLEWS = 3
LOADS = 2
# Put 8 side states in a deck, 48 points, so that each deck loads the models once for more points.
STATES_PER_DECK = 8


def main():
    """Run every side state of every pin of sdfxtp_1 with settle_ns of 4 at tt, ss and ff, at the three
    slowest slews of the fitting grid and its two least loads, and table the largest share of an edge's
    charge drawn in the last tenth of its window against the settle check of 0.1 %.

    settle_ns is set to 4, the value of cells.toml, so the decks are those of pincap measure at these
    points. When finding P7 was written the grid was the kit's 7 slews, and the probe ran the two slowest;
    the three slowest of today's 13-slew grid hold those two and the slew the grid put between them. Each
    point also goes through the product's own checks (iris_pincap.decks.evaluate), and the table counts
    the points that fail any of them. Design review finding P7 quotes the figure.
    """
    parser = common.parser(SCRIPT, main.__doc__)
    args = parser.parse_args()

    # Check the inputs
    common.check_tree()
    common.check_build(args.build, [common.netlist(args.build, VARIANT, CELL)])
    kit = kits.open_kit()

    # Render the decks of each corner
    runs = []
    for corner_name in CORNERS:
        corner, summary, cells = common.corner_context(kit, corner_name, args.build)
        cell = dataclasses.replace(cells[CELL], settle_ns=SETTLE_NS)
        slews, loads = grid(summary, cell)
        slowest, least = sorted(slews)[-SLEWS:], sorted(loads)[:LOADS]
        points = [Point(pin, state, slew, load) for pin in cell.inputs for state in cell.states(pin)
                  for slew in slowest for load in least]
        groups = by_states(points, STATES_PER_DECK)
        decks = [make_deck(kit, cell, corner, summary, VARIANT, group, f"probe/flop_settle/{corner_name}/part{number}",
                           build=args.build)
                 for number, group in enumerate(groups, start=1)]
        runs.append((corner, cell, groups, decks))
        common.say(f"{corner_name}: {len(points)} points in {len(decks)} decks, slews "
                   f"{', '.join(f'{slew:g}' for slew in slowest)} ns, loads {', '.join(f'{load:g}' for load in least)} pF")
    total = sum(len(decks) for *_, decks in runs)
    common.say(f"{total} decks, -j {args.jobs}")
    results, seconds = common.run([deck for *_, decks in runs for deck in decks], kit, args)

    # Read the share of the charge in the last tenth, and run the product's checks
    rows = []
    by_slew = []
    at = 0
    for corner, cell, groups, decks in runs:
        shares = []
        failed = []
        for group, deck in zip(groups, decks, strict=True):
            readings = results[at]
            at += 1
            for point, plan, values in zip(group, deck.plans, readings, strict=True):
                where = f"{deck.label} {point.pin} ({point.state.label}, {point.slew} ns, {point.load} pF)"
                for edge in ("rise", "fall"):
                    share = common.share_pct(common.reading(values, f"qt_{edge}", where),
                                             common.reading(values, f"q_{edge}", where), where)
                    shares.append((share, point, edge))
                try:
                    evaluate(cell, point, plan, values, corner.vdd, where)
                except DeckError as error:
                    failed.append(str(error))
        share, worst, edge = max(shares, key=lambda item: item[0])
        past = sum(value > SETTLED * 100 for value, _, _ in shares)
        rows.append([corner.name, str(len(shares) // 2), f"{share:.4f}",
                     f"{worst.pin} {edge} ({worst.state.label}, {worst.slew:g} ns, {worst.load:g} pF)",
                     str(past), str(len(failed))])
        for slew in sorted({point.slew for _, point, _ in shares}):
            mine = [value for value, point, _ in shares if point.slew == slew]
            by_slew.append([corner.name, f"{slew:g}", f"{max(mine):.4f}"])
        for line in failed:
            common.say(f"  failed a check: {line}")

    # Table the largest share of each corner against the check
    common.say()
    common.table(["corner", "slew ns", "largest share %"], by_slew)
    common.table(["corner", "points", "largest share %", "where", f"edges past {SETTLED * 100:g} %",
                  "points failing a check of pincap measure"], rows)
    common.say(f"decks ran in {seconds:.1f} s on -j {args.jobs}")
    common.made_by()


if __name__ == "__main__":
    common.main(SCRIPT, main)
