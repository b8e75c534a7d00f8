"""Check subcommands of pincap."""

from .. import kit as kits


def _unseen(args):
    from . import unseen

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    unseen.run(kit, corner, args.cell, build=args.build, jobs=args.jobs, pin=args.pin)


def _split(args):
    from . import split

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    split.run(kit, corner, args.cell, build=args.build, jobs=args.jobs, pin=args.pin)


def _kpex(args):
    from . import kpex

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    kpex.run(kit, corner, args.cell, build=args.build, jobs=args.jobs)


def _method(args):
    from . import hand

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    hand.run(kit, corner, build=args.build, jobs=args.jobs)


def _kit_median(args):
    from . import kit_median

    kit = kits.open_kit(args.kit)
    kit_median.run(kit, args.corners, tuple(args.gates.split(",")), build=args.build, jobs=args.jobs,
                   reports=args.reports)


def add(commands):
    """Add the check subcommands."""
    check = commands.add_parser("check", help="run one of the project's own checks")
    kinds = check.add_subparsers(dest="check", required=True)

    unseen = kinds.add_parser("unseen", help="model and written figures against direct runs at unseen points")
    unseen.add_argument("cell")
    unseen.add_argument("corner")
    unseen.add_argument("--pin", help="judge one pin alone; its verdict goes to CELL-PIN.json, which merge does not read, and a miss exits 1")
    unseen.set_defaults(run=_unseen)

    split = kinds.add_parser("split", help="written device and interconnect parts against direct runs")
    split.add_argument("cell")
    split.add_argument("corner")
    split.add_argument("--pin", help="judge one pin alone; its verdict goes to CELL-PIN.json, which the report does not read")
    split.set_defaults(run=_split)

    peer = kinds.add_parser("kpex", help="kpex netlist against Magic's full pass: net totals and pin capacitance, reported")
    peer.add_argument("cell")
    peer.add_argument("corner")
    peer.set_defaults(run=_kpex)

    median = kinds.add_parser("kit-median", help="pin capacitance against the kit Liberty, as a median")
    median.add_argument("corners", nargs="*")
    median.add_argument("--gates", default="written,own", help="written, own or both (default both)")
    median.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    median.set_defaults(run=_kit_median)

    method = kinds.add_parser("method", help="the method's own decks against hand values: capacitor, RC, gate")
    method.add_argument("corner")
    method.set_defaults(run=_method)
    return kinds
