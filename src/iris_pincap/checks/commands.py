"""Check subcommands of pincap."""

from .. import kit as kits


def _unseen(args):
    from . import unseen

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    unseen.run(kit, corner, args.cell, build=args.build, jobs=args.jobs)


def add(commands):
    """Add the check subcommands."""
    check = commands.add_parser("check", help="run one of the project's own checks")
    kinds = check.add_subparsers(dest="check", required=True)

    unseen = kinds.add_parser("unseen", help="model and written figures against direct runs at unseen points")
    unseen.add_argument("cell")
    unseen.add_argument("corner")
    unseen.set_defaults(run=_unseen)
    return kinds
