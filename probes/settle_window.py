"""Settle window of a2bb2o_4 B2."""

import dataclasses

import common
from iris_pincap.decks import Point, grid, make_deck, reference, rows_of

SCRIPT = "settle_window.py"
CELL = "a2bb2o_4"
PIN = "B2"
# B1's nfet is off in this state, so a node floats and the cycle is not closed (finding P9).
STATE = "A1_N=0 A2_N=1 B1=0"
CORNER = "ff"
VARIANT = "full"
SETTLE_NS = (5.0, 10.0, 20.0, 40.0)


def main():
    """Run a2bb2o_4 B2 (A1_N=0 A2_N=1 B1=0) at ff at the reference point on the full netlist, once for each
    settle_ns of 5, 10, 20 and 40 ns, and table the energy charge C of the rise and of the fall.

    Only the cell's settle_ns changes. The decks are rendered and read by iris_pincap.decks as pincap
    measure renders and reads them, so settle_ns of 5 is the product's own point. Design review finding
    P9 and the README's known limits quote the figures.
    """
    parser = common.parser(SCRIPT, main.__doc__)
    args = parser.parse_args()

    # Check the inputs
    kit, corner, summary, cell = common.open_cell(args.build, [common.netlist(args.build, VARIANT, CELL)], CORNER, CELL)
    state = common.state_of(cell, PIN, STATE)
    slews, loads = grid(summary, cell)
    slew, load = reference(slews, loads)
    point = Point(PIN, state, slew, load)
    common.say(f"{CELL} {PIN} ({STATE}) at {CORNER}, {VARIANT} netlist, reference point {slew} ns, {load:.6g} pF")

    # Render one deck for each settle time
    variants = [dataclasses.replace(cell, settle_ns=settle) for settle in SETTLE_NS]
    decks = [make_deck(kit, variant, corner, summary, VARIANT, [point], f"probe/settle_window/{variant.settle_ns:g}ns",
                       build=args.build)
             for variant in variants]
    common.say(f"{len(decks)} decks of 1 point, -j {args.jobs}")
    results, seconds = common.run(decks, kit, args)

    # Read the rows as pincap measure does
    lines = []
    for variant, deck, readings in zip(variants, decks, results, strict=True):
        rows = {row["edge"]: row for row in rows_of(deck, variant, corner, VARIANT, [point], readings)}
        rise, fall = rows["rise"], rows["fall"]
        lines.append((variant.settle_ns, rise["window_ns"], rise["energy_charge_ff"], fall["energy_charge_ff"],
                      rise["tail_pct"], fall["tail_pct"]))

    # Table the energy charge against the settle time
    common.say()
    common.table(
        ["settle_ns", "window ns", "C rise fF", "C fall fF", "fall less rise fF", "last tenth rise %",
         "last tenth fall %"],
        [[f"{settle:g}", f"{window:.3f}", f"{rise:.3f}", f"{fall:.3f}", f"{fall - rise:+.3f}", f"{tail_rise:.4f}",
          f"{tail_fall:.4f}"]
         for settle, window, rise, fall, tail_rise, tail_fall in lines],
    )
    first, last = lines[0], lines[-1]
    common.say(f"from settle_ns {first[0]:g} to {last[0]:g}: rise moved {last[2] - first[2]:+.4f} fF, "
               f"fall {last[3] - first[3]:+.4f} fF")
    common.say(f"decks ran in {seconds:.1f} s on -j {args.jobs}")
    common.made_by()


if __name__ == "__main__":
    common.main(SCRIPT, main)
