"""Side time of sdfxtp_1."""

import dataclasses

import common
from iris_pincap import kit as kits
from iris_pincap.cells import settle_factors
from iris_pincap.decks import SETTLED, Point, grid, make_deck
from iris_pincap.measure import by_states

SCRIPT = "side_time.py"
CELL = "sdfxtp_1"
VARIANT = "full"
# Run side_ns of 4, 6, 12 and 16 at ss, where the drain is slowest, and the product's 16 at tt and ff.
RUNS = (("ss", 4.0), ("ss", 6.0), ("ss", 12.0), ("ss", 16.0), ("tt", 16.0), ("ff", 16.0))
# Put 8 side states in a deck, 16 points, so that each deck loads the models once for more points.
STATES_PER_DECK = 8


def main():
    """Run every side state of every pin of sdfxtp_1 at the largest load and both end slews of the
    fitting grid, with side_ns of 4, 6, 12 and 16 at ss and 16 at tt and ff, and table the largest share
    of the first edge's charge that the pin draws in the span of the pre-edge check (the tenth of a
    window before the first edge).

    Only the cell's side_ns changes. The decks scale it by the corner factor of cells.toml, as pincap
    measure does, so side_ns of 16 waits 25.6 ns at ss; the table gives both. Design review finding P6
    and the side_ns comment of cells.toml quote the figures.
    """
    parser = common.parser(SCRIPT, main.__doc__)
    args = parser.parse_args()

    # Check the inputs
    common.check_tree()
    common.check_build(args.build, [common.netlist(args.build, VARIANT, CELL)])
    kit = kits.open_kit()
    factors = settle_factors()

    # Render the decks of each run
    runs = []
    for corner_name, side in RUNS:
        corner, summary, cells = common.corner_context(kit, corner_name, args.build)
        cell = dataclasses.replace(cells[CELL], side_ns=side)
        slews, loads = grid(summary, cell)
        ends = (slews[0], slews[-1])
        points = [Point(pin, state, slew, loads[-1]) for pin in cell.inputs for state in cell.states(pin)
                  for slew in ends]
        groups = by_states(points, STATES_PER_DECK)
        decks = [make_deck(kit, cell, corner, summary, VARIANT, group,
                           f"probe/side_time/{corner_name}/{side:g}ns/part{number}", build=args.build)
                 for number, group in enumerate(groups, start=1)]
        runs.append((corner_name, side, factors[corner_name], ends, loads[-1], groups, decks))
        common.say(f"{corner_name} side_ns {side:g}: {len(points)} points in {len(decks)} decks, slews {ends[0]:g} "
                   f"and {ends[1]:g} ns, load {loads[-1]:g} pF")
    total = sum(len(decks) for *_, decks in runs)
    common.say(f"{total} decks, -j {args.jobs}")
    results, seconds = common.run([deck for *_, decks in runs for deck in decks], kit, args)

    # Read the share of the charge before the first edge
    rows = []
    at = 0
    for corner_name, side, factor, ends, load, groups, decks in runs:
        shares = []
        for group, deck in zip(groups, decks, strict=True):
            readings = results[at]
            at += 1
            for point, values in zip(group, readings, strict=True):
                where = f"{deck.label} {point.pin} ({point.state.label}, {point.slew} ns)"
                share = common.share_pct(common.reading(values, "q_pre", where),
                                         common.reading(values, "q_rise", where), where)
                shares.append((share, point))
        share, worst = max(shares, key=lambda item: item[0])
        past = sum(value > SETTLED * 100 for value, _ in shares)
        rows.append([corner_name, f"{side:g}", f"{factor * side:g}", f"{load:g}", str(len(shares)), f"{share:.3f}",
                     f"{worst.pin} ({worst.state.label}, {worst.slew:g} ns)", f"{past}"])

    # Table the largest share of each run against the check
    common.say()
    common.table(["corner", "side_ns", "wait ns", "load pF", "points", "largest share %", "where",
                  f"points past {SETTLED * 100:g} %"], rows)
    common.say(f"decks ran in {seconds:.1f} s on -j {args.jobs}")
    common.made_by()


if __name__ == "__main__":
    common.main(SCRIPT, main)
