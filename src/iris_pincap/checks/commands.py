"""Check subcommands of pincap."""

from pathlib import Path

from .. import kit as kits

# Help texts of the positional arguments.
CELL_HELP = "cell of cells.toml, such as clkbuf_8"
CORNER_HELP = "corner of the specification: tt, ss or ff"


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
    report = Path(args.reports) / f"method-{corner.name}.md"
    hand.run(kit, corner, build=args.build, jobs=args.jobs, report=report)


def _miller(args):
    from ..cells import cell_names
    from . import miller

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    cells = args.cells or cell_names()
    known = cell_names()
    unknown = [name for name in cells if name not in known]
    if unknown:
        raise kits.KitError(f"cell '{unknown[0]}' is not a cell of cells.toml; known: {', '.join(known)}")
    miller.run(kit, corner, cells, build=args.build, jobs=args.jobs, reports=args.reports)


def _kit_median(args):
    from . import kit_median

    kit = kits.open_kit(args.kit)
    kit_median.run(kit, args.corners, tuple(args.gates.split(",")), build=args.build, jobs=args.jobs,
                   reports=args.reports)


def _extraction(args):
    from . import extraction

    kit = kits.open_kit(args.kit)
    extraction.run(kit, args.cells, build=args.build, reports=args.reports)


def _map(args):
    from . import mapping

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    mapping.run(kit, corner, library=args.library, design=args.design, top=args.top, build=args.build,
                reports=args.reports)


def _nets(args):
    from . import nets

    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner)
    nets.run(kit, corner, args.nets, build=args.build, jobs=args.jobs, reports=args.reports)


def add(commands, common):
    """Add the check subcommands, each taking the global options of common."""
    check = commands.add_parser("check", help="run one of the project's own checks", parents=[common])
    kinds = check.add_subparsers(dest="check", required=True, metavar="KIND")

    def kind(name, help):
        return kinds.add_parser(name, help=help, description=help, parents=[common])

    unseen = kind("unseen", "model and written figures against direct runs at unseen points")
    unseen.add_argument("cell", help=CELL_HELP)
    unseen.add_argument("corner", help=CORNER_HELP)
    unseen.add_argument("--pin", help="judge one pin alone; its verdict goes to CELL-PIN.json, which merge does not read, and a miss exits 1")
    unseen.set_defaults(run=_unseen)

    split = kind("split", "written device and interconnect parts against direct runs")
    split.add_argument("cell", help=CELL_HELP)
    split.add_argument("corner", help=CORNER_HELP)
    split.add_argument("--pin", help="judge one pin alone; its verdict goes to CELL-PIN.json, which the report does not read")
    split.set_defaults(run=_split)

    held = kind("miller", "written Miller parts of mux2i_1 A0 (S = 0) and the largest one against direct "
                          "free and held-output runs; writes the Miller table and plot of every arc")
    held.add_argument("corner", help=CORNER_HELP)
    held.add_argument("cells", nargs="*", help="cells of cells.toml whose models to read (default every cell)")
    held.add_argument("--reports", default="reports", help="folder of the report and plot (default reports)")
    held.set_defaults(run=_miller)

    peer = kind("kpex", "kpex netlist against Magic's full pass: net totals and pin capacitance, reported")
    peer.add_argument("cell", help=CELL_HELP)
    peer.add_argument("corner", help=CORNER_HELP)
    peer.set_defaults(run=_kpex)

    median = kind("kit-median", "pin capacitance against the kit Liberty, as a median")
    median.add_argument("corners", nargs="*", help="corners of the specification: tt, ss or ff (default: every corner, or for the written gate every corner with a merged library)")
    median.add_argument("--gates", default="written,own", help="written, own or both (default both)")
    median.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    median.set_defaults(run=_kit_median)

    method = kind("method", "the method's own decks against hand values: capacitor, RC, gate")
    method.add_argument("corner", help=CORNER_HELP)
    method.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    method.set_defaults(run=_method)

    extracted = kind("extraction", "gate area each input pin drives, Magic's full and device passes against the "
                                   "kit's SPICE netlist")
    extracted.add_argument("cells", nargs="*", help="cells of cells.toml (default every cell)")
    extracted.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    extracted.set_defaults(run=_extraction)

    mapped = kind("map", "map a small design with a written library in Yosys, prove it against its RTL "
                         "and read one net's pin capacitance in OpenSTA")
    mapped.add_argument("corner", help=CORNER_HELP)
    mapped.add_argument("--library", help="library to map with (default BUILD/lib/CORNER/iris_pincap__CORNER.lib)")
    mapped.add_argument("--design", default="tests/cases/map/small.v", help="Verilog design (default tests/cases/map/small.v)")
    mapped.add_argument("--top", default="small", help="top module of the design (default small)")
    mapped.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    mapped.set_defaults(run=_map)
    boundary = kind("nets", "boundary nets: Elmore delays and the pi model's effective capacitance against ngspice "
                            "on the full RC tree")
    boundary.add_argument("corner", help=CORNER_HELP)
    boundary.add_argument("nets", nargs="*", help="nets of nets/ by name (default every net)")
    boundary.add_argument("--reports", default="reports", help="folder of the report and plot (default reports)")
    boundary.set_defaults(run=_nets)
    return kinds
