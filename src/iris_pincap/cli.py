"""The pincap command."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import kit as kits
from .cells import cell_names, load_cells
from .decks import DeckError
from .lef import LefError
from .liberty import LibertyError
from .netlist import ExtractionError, NetlistError
from .table import TableError

# Errors of the user's input exit 2; a run or check that fails exits 1.
BAD_INPUT = 2
FAILED = 1


def _log(message):
    print(message, flush=True)


def _context(args):
    kit = kits.open_kit(args.kit)
    corner = kits.corner(args.corner) if getattr(args, "corner", None) else None
    return kit, corner


def _cell(args, summary):
    cells = load_cells(summary)
    if args.cell not in cells:
        known = ", ".join(cells)
        raise kits.KitError(f"cell '{args.cell}' is not an interface cell of cells.toml; known: {known}")
    return cells[args.cell]


def _summary(kit, corner, build):
    return kits.kit_library(kit, corner, cell_names(), build=build)


def command_extract(args):
    from . import netlist

    kit = kits.open_kit(args.kit)
    names = args.cells or cell_names()
    for name in names:
        paths = netlist.extract(kit, name, build=args.build)
        _log(f"extracted {name}: " + ", ".join(f"{variant} {path}" for variant, path in paths.items()))


def command_kpex(args):
    from . import kpex

    kit = kits.open_kit(args.kit)
    for name in args.cells or cell_names():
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
    rows = Path(args.build) / "measure" / corner.name / f"{cell.name}.csv"
    if not rows.is_file():
        raise DeckError(f"measurement {rows} is missing; run pincap measure first")
    out = fit.fit_cell(cell, corner, summary, rows, build=args.build)
    _log(f"wrote {out}")


def command_lib(args):
    from . import fit, lef, liberty

    kit, corner = _context(args)
    summary = _summary(kit, corner, args.build)
    cell = _cell(args, summary)
    model = fit.read_model(Path(args.build) / "model" / corner.name / f"{cell.name}.json")
    figures = model["figures"]["full"]
    cell_lef = lef.read_lef(kit.lef, [cell.name])
    text = liberty.write_cell(summary, corner, cell.name, figures, cell_lef)
    out = Path(args.build) / "lib" / "cells" / corner.name / f"{cell.name}.lib"
    liberty.write_cell_file(out, text)
    _log(f"wrote {out}")


def command_merge(args):
    from . import liberty

    kit, corner = _context(args)
    verdicts = Path(args.build) / "checks" / "unseen" / corner.name
    files = []
    left_out = []
    for name in args.cells or cell_names():
        cell_file = Path(args.build) / "lib" / "cells" / corner.name / f"{name}.lib"
        if not cell_file.is_file():
            continue
        verdict_file = verdicts / f"{name}.json"
        if not verdict_file.is_file():
            raise DeckError(f"{name} at {corner.name} has no unseen-point verdict ({verdict_file}); run the check first")
        verdict = json.loads(verdict_file.read_text())
        if verdict.get("passed") is True:
            files.append(cell_file)
        else:
            left_out.append((name, verdict.get("worst", "")))
    if not files:
        raise DeckError(f"no cell at {corner.name} has passed its unseen-point check")
    out = Path(args.out) if args.out else Path(args.build) / "lib" / corner.name / f"iris_pincap__{corner.name}.lib"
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
    report.kpex_report(args.corners, args.cells or cell_names(), build=args.build, out=args.reports)


def command_signoff_report(args):
    from . import report

    report.signoff_report(args.log, args.status, out=args.reports)


def build_parser():
    parser = argparse.ArgumentParser(prog="pincap", description="Pin capacitance of interface cells, by the energy method.")
    parser.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default sky130A)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: cores)")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract full, device and plain netlists")
    extract.add_argument("cells", nargs="*")
    extract.set_defaults(run=command_extract)

    peer = commands.add_parser("kpex", help="extract with klayout-pex's 2.5D engine and write the kpex netlists")
    peer.add_argument("cells", nargs="*")
    peer.set_defaults(run=command_kpex)

    measure = commands.add_parser("measure", help="measure every pin of a cell at a corner")
    measure.add_argument("cell")
    measure.add_argument("corner")
    measure.add_argument("--variants", default="full,plain,device")
    measure.set_defaults(run=command_measure)

    fit = commands.add_parser("fit", help="build a cell's pin model from its measurement")
    fit.add_argument("cell")
    fit.add_argument("corner")
    fit.set_defaults(run=command_fit)

    lib = commands.add_parser("lib", help="write a cell's Liberty at a corner")
    lib.add_argument("cell")
    lib.add_argument("corner")
    lib.set_defaults(run=command_lib)

    merge = commands.add_parser("merge", help="merge the cells that passed their checks into a corner library")
    merge.add_argument("corner")
    merge.add_argument("cells", nargs="*")
    merge.add_argument("--out", help="merged library (default BUILD/lib/CORNER/iris_pincap__CORNER.lib)")
    merge.set_defaults(run=command_merge)

    report = commands.add_parser("report", help="write the unseen-point, pin and split reports of a corner")
    report.add_argument("corner")
    report.add_argument("cells", nargs="*")
    report.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    report.add_argument("--held", default="", help="cells measured but held out of the written library, marked so")
    report.set_defaults(run=command_report)

    peer_report = commands.add_parser("kpex-report", help="write reports/kpex.md, kpex against the full pass")
    peer_report.add_argument("cells", nargs="*")
    peer_report.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], help="corners (default tt ss ff)")
    peer_report.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    peer_report.set_defaults(run=command_kpex_report)

    signoff = commands.add_parser("signoff-report", help="record the whole library's sign-off in reports/signoff-full.md")
    signoff.add_argument("log", help="what signoff run signoff/pincap.toml printed")
    signoff.add_argument("--status", type=int, required=True, help="exit status of the sign-off run")
    signoff.add_argument("--reports", default="reports", help="folder of the reports (default reports)")
    signoff.set_defaults(run=command_signoff_report)

    from .checks import commands as check_commands

    check_commands.add(commands)
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        args.run(args)
    except kits.KitError as error:
        print(f"pincap: {error}", file=sys.stderr)
        return BAD_INPUT
    except (DeckError, LibertyError, LefError, TableError, NetlistError, ExtractionError) as error:
        print(f"pincap: {error}", file=sys.stderr)
        return FAILED
    _log(f"pincap {args.command} done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
