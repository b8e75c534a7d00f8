"""The pincap command."""

import argparse
import signal
import sys
import time
from pathlib import Path

from . import kit as kits
from . import paths, provenance, worktree
from .cells import INTERFACE, cell_names, load_cells
from .decks import DeckError
from .lef import LefError
from .liberty import LibertyError
from .netlist import ExtractionError, NetlistError
from .table import TableError

# Exit 2 on bad input and 1 on a failed run or check.
BAD_INPUT = 2
FAILED = 1
# Exit of a run stopped by Ctrl-C, as a shell gives it.
INTERRUPTED = 130


def _log(message):
    print(message, flush=True)


def _context(args):
    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner) if getattr(args, "corner", None) else None
    return kit, corner


def _unknown_cell(name, known):
    return kits.KitError(f"cell '{name}' is not a cell of cells.toml; known: {', '.join(known)}")


def known_cells(names):
    """Fail on a cell name that cells.toml does not list."""
    known = cell_names()
    for name in names:
        if name not in known:
            raise _unknown_cell(name, known)


def _cell(args, summary):
    cells = load_cells(summary)
    if args.cell not in cells:
        raise _unknown_cell(args.cell, cells)
    return cells[args.cell]


def _summary(kit, corner, build):
    return kits.kit_library(kit, corner, cell_names(), build=build)


def command_extract(args):
    from . import netlist

    kit = kits.open_kit(args.kit)
    names = args.cells or cell_names()
    for name in names:
        netlist.extract(kit, name, build=args.build, log=_log)


def command_kpex(args):
    from . import kpex

    kit = kits.open_kit(args.kit)
    for name in args.cells or cell_names(role=INTERFACE):
        kpex.extract(kit, name, build=args.build, log=_log)


def command_measure(args):
    from . import measure

    kit, corner = _context(args)
    summary = _summary(kit, corner, args.build)
    cell = _cell(args, summary)
    variants = tuple(args.variants.split(","))
    for variant in variants:
        if variant not in measure.VARIANTS:
            raise kits.KitError(f"unknown netlist variant '{variant}'; known: {', '.join(measure.VARIANTS)}")
    out = measure.measure_cell(kit, cell, corner, summary, variants, jobs=args.jobs, build=args.build, log=_log)
    _log(f"wrote {out}")


def command_fit(args):
    from . import fit

    kit, corner = _context(args)
    summary = _summary(kit, corner, args.build)
    cell = _cell(args, summary)
    rows = paths.rows_path(args.build, corner.name, cell.name)
    if not rows.is_file():
        raise DeckError(f"measurement {rows} is missing; run pincap measure first")
    out = fit.fit_cell(cell, corner, summary, rows, build=args.build)
    _log(f"wrote {out}")


def command_lib(args):
    from . import fit, lef, liberty

    kit, corner = _context(args)
    summary = _summary(kit, corner, args.build)
    cell = _cell(args, summary)
    model_file = paths.model_path(args.build, corner.name, cell.name)
    model = fit.read_model(model_file)
    figures = model["figures"]["full"]
    outputs = {name: entry["capacitance"] for name, entry in model.get("outputs", {}).items()}
    # Refuse a model fitted before the receiver tables
    if "receiver" not in model:
        raise DeckError(f"model {model_file} has no receiver tables; run pincap fit again")
    cell_lef = lef.read_lef(kit.lef, [cell.name])
    text = liberty.write_cell(summary, corner, cell.name, figures, cell_lef, outputs, receivers=model["receiver"])
    out = paths.cell_library_path(args.build, corner.name, cell.name)
    liberty.write_cell_file(out, text)
    _log(f"wrote {out}")


def command_merge(args):
    from . import liberty
    from .checks.unseen import merge_verdict

    known_cells(args.cells)
    kit, corner = _context(args)
    names = args.cells or cell_names()
    files = []
    left_out = []
    for name in names:
        # Fail on a named cell without its cell library
        cell_file = paths.cell_library_path(args.build, corner.name, name)
        if not cell_file.is_file():
            raise DeckError(f"{name} at {corner.name} has no cell library ({cell_file}); run pincap lib {name} {corner.name}")
        passed, worst = merge_verdict(args.build, corner.name, name)
        if passed:
            files.append(cell_file)
        else:
            left_out.append((name, worst))
    if not files:
        raise DeckError(f"none of {', '.join(names)} at {corner.name} has passed its unseen-point check")
    out = Path(args.out) if args.out else paths.library_path(args.build, corner.name)
    liberty.merge(files, out)
    _log(f"wrote {out} with {len(files)} cells")
    for name, worst in left_out:
        _log(f"left out {name} at {corner.name}: {worst}")


def command_report(args):
    from . import report

    kits.corner(args.corner)
    report.run(args.corner, args.cells or cell_names(), build=args.build, out=args.reports, held=args.held.split())


def command_kpex_report(args):
    from . import report

    for name in args.corners:
        kits.corner(name)
    report.kpex_report(args.corners, args.cells or cell_names(role=INTERFACE), build=args.build, out=args.reports)


def command_layers(args):
    from . import layers

    kit = kits.open_kit(args.kit)
    found = layers.corner_layers(kit, args.corner)
    for value in found.values():
        _log(f"{value.layer} {value.quantity} {value.value:.6g} {value.unit} (line {value.source.line})")
    out = layers.write_report(found, Path(args.reports) / f"layers-{args.corner}.md")
    _log(f"wrote {out}")


def command_signoff_report(args):
    from . import report

    report.signoff_report(args.log, args.status, out=args.reports)


# Help texts of the positional arguments shared by several commands.
CELL_HELP = "cell of cells.toml, such as clkbuf_8"
CELLS_HELP = "cells of cells.toml (default: every one)"
CORNER_HELP = "corner of the specification: tt, ss or ff"
VARIANTS_HELP = ("netlists to run, comma separated (default full,plain,device). full is Magic's extraction "
                 "with the wiring capacitance, device is Magic's extraction without it, and plain is the kit's "
                 "own SPICE subcircuit. full runs the whole slew and load grid, the others the reference point. "
                 "pincap fit needs full and device")


class Parser(argparse.ArgumentParser):
    """Argument parser that reports bad input on one line."""

    def error(self, message):
        self.exit(BAD_INPUT, f"{self.prog}: {message} (see {self.prog} --help)\n")


def workers(text):
    """Read the number of ngspice workers, a positive whole number."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number of workers, not '{text}'") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more workers, not {value}")
    return value


class Version(argparse.Action):
    """Print the package version and the work tree's commit, then exit."""

    def __init__(self, option_strings, dest=argparse.SUPPRESS, default=argparse.SUPPRESS, help=None):
        super().__init__(option_strings, dest=dest, default=default, nargs=0, help=help)

    def __call__(self, parser, namespace, values, option_string=None):
        from importlib.metadata import version

        # Name the commit of the tree the package runs from, wherever the command is called.
        found = provenance.commit(provenance.SOURCE)
        where = found if found.startswith("unknown") else f"commit {found}"
        print(f"pincap {version('iris-pincap')}, {where}", flush=True)
        parser.exit(0)


def global_options(parser, defaults):
    """Add --kit, --build and -j, with their defaults or with none."""
    def default(value):
        return value if defaults else argparse.SUPPRESS

    parser.add_argument("--kit", default=default("sky130A"), help="process kit under $PDK_ROOT (default sky130A)")
    parser.add_argument("--build", default=default("build"), help="build folder (default build)")
    parser.add_argument("-j", "--jobs", type=workers, default=default(None),
                        help="ngspice workers, 1 or more (default: the cores)")


def build_parser():
    parser = Parser(prog="pincap", description="Pin capacitance of interface and mapping cells, by the energy method.")
    parser.add_argument("--version", action=Version, help="print the version and commit, then exit")
    global_options(parser, defaults=True)
    # Accept the global options after a command too. Their defaults there are suppressed, so that a value
    # given before the command is not overwritten.
    common = Parser(add_help=False)
    global_options(common, defaults=False)
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def command(name, help):
        return commands.add_parser(name, help=help, description=help, parents=[common])

    extract = command("extract", "extract full, device and plain netlists")
    extract.add_argument("cells", nargs="*", help=CELLS_HELP)
    extract.set_defaults(run=command_extract)

    peer = command("kpex", "extract with klayout-pex's 2.5D engine and write the kpex netlists")
    peer.add_argument("cells", nargs="*", help="cells of cells.toml (default: the interface cells)")
    peer.set_defaults(run=command_kpex)

    measure = command("measure", "measure every pin of a cell at a corner")
    measure.add_argument("cell", help=CELL_HELP)
    measure.add_argument("corner", help=CORNER_HELP)
    measure.add_argument("--variants", default="full,plain,device", help=VARIANTS_HELP)
    measure.set_defaults(run=command_measure)

    fit = command("fit", "build a cell's pin model from its measurement")
    fit.add_argument("cell", help=CELL_HELP)
    fit.add_argument("corner", help=CORNER_HELP)
    fit.set_defaults(run=command_fit)

    lib = command("lib", "write a cell's Liberty at a corner")
    lib.add_argument("cell", help=CELL_HELP)
    lib.add_argument("corner", help=CORNER_HELP)
    lib.set_defaults(run=command_lib)

    merge = command("merge", "merge the cells that passed their checks into a corner library")
    merge.add_argument("corner", help=CORNER_HELP)
    merge.add_argument("cells", nargs="*", help=CELLS_HELP)
    merge.add_argument("--out", help="merged library (default BUILD/lib/CORNER/iris_pincap__CORNER.lib)")
    merge.set_defaults(run=command_merge)

    report = command("report", "write the unseen-point, pin and split reports of a corner")
    report.add_argument("corner", help=CORNER_HELP)
    report.add_argument("cells", nargs="*", help=CELLS_HELP)
    report.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    report.add_argument("--held", default="", help="cells measured but held out of the written library, marked so")
    report.set_defaults(run=command_report)

    peer_report = command("kpex-report", "write kpex.md, kpex against the full pass")
    peer_report.add_argument("cells", nargs="*", help="cells of cells.toml (default: the interface cells)")
    peer_report.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], help="corners (default tt ss ff)")
    peer_report.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    peer_report.set_defaults(run=command_kpex_report)

    layer_data = command("layers", "read the wire and via values of the kit's tech at a corner into layers-CORNER.md")
    layer_data.add_argument("corner", help=CORNER_HELP)
    layer_data.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    layer_data.set_defaults(run=command_layers)

    signoff = command("signoff-report", "record the whole library's sign-off in signoff-full.md")
    signoff.add_argument("log", help="what signoff run signoff/pincap.toml printed")
    signoff.add_argument("--status", type=int, required=True, help="exit status of the sign-off run")
    signoff.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    signoff.set_defaults(run=command_signoff_report)

    from .checks import commands as check_commands

    check_commands.add(commands, common)
    return parser


def _say(error):
    print(f"pincap: {error}", file=sys.stderr, flush=True)


def _terminate(number, frame):
    """Stop on SIGTERM as on Ctrl-C, so that the runs end with pincap."""
    raise KeyboardInterrupt()


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    started = time.monotonic()
    signal.signal(signal.SIGTERM, _terminate)
    try:
        worktree.check_top()
        with worktree.build_lock(args.build, provenance.command_line()):
            args.run(args)
    except (kits.KitError, worktree.WorkTreeError) as error:
        _say(error)
        return BAD_INPUT
    except (DeckError, LibertyError, LefError, TableError, NetlistError, ExtractionError, worktree.BuildBusy) as error:
        _say(error)
        return FAILED
    except KeyboardInterrupt as error:
        # Ignore a second Ctrl-C, so that the one line stays the only output.
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        _say(f"interrupted; {error}" if str(error) else "interrupted")
        return INTERRUPTED
    except OSError as error:
        _say(f"{error.strerror or error}: {error.filename}" if error.filename else error)
        return FAILED
    _log(f"pincap {args.command} done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
