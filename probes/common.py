"""Shared parts of the probes."""

import shlex
import sys
import time
from pathlib import Path

from iris_pincap import kit as kits
from iris_pincap import provenance, runner
from iris_pincap.cells import cell_names, load_cells
from iris_pincap.checks.common import CheckError
from iris_pincap.cli import Parser, workers
from iris_pincap.decks import DeckError
from iris_pincap.netlist import NetlistError, netlist_file

# Exit codes as pincap's: bad input 2, a failed run or reading 1
BAD_INPUT = 2
FAILED = 1


class ProbeError(Exception):
    """A probe input, run or reading that can't be used."""


def parser(script, description, build=True, jobs=True):
    """Return a one-line-error argument parser with the probes' --build and -j options."""
    found = Parser(prog=f"probes/{script}", description=description)
    if build:
        found.add_argument("--build", default="build", help="build folder holding netlists/, kit/ and cache/ (build)")
    if jobs:
        found.add_argument("-j", "--jobs", type=workers, default=4, help="ngspice workers, one thread each (4)")
    return found


def say(text=""):
    """Print a progress or table line at once."""
    print(text, flush=True)


def check_tree():
    """Fail unless run from the top of the work tree, where the package finds cells.toml and decks/."""
    if not (Path("cells.toml").is_file() and Path("decks").is_dir()):
        raise ProbeError(f"run the probe from the top of the work tree, not {Path.cwd()}")


def check_build(build, needs=()):
    """Fail on a missing build folder, or a missing file under it that the probe reads."""
    folder = Path(build)
    if not folder.is_dir():
        raise ProbeError(f"build folder {folder} is missing; copy netlists/, kit/ and cache/ into it (probes/README.md)")
    for path in needs:
        if not Path(path).is_file():
            raise ProbeError(f"{path} is missing; the probe reads it")


def netlist(build, variant, cell):
    """Name a cell's netlist of one variant under the build folder."""
    return netlist_file(variant, cell, build)


def corner_context(kit, corner_name, build):
    """Return a corner, its kit summary and the cells of cells.toml at that corner."""
    corner = kits.corner(corner_name)
    summary = kits.kit_library(kit, corner, cell_names(), build=build)
    return corner, summary, load_cells(summary)


def open_cell(build, needs, corner_name, cell_name):
    """Check the work tree and the files a probe reads, then return the kit, corner, summary and cell."""
    check_tree()
    check_build(build, needs)
    kit = kits.open_kit()
    corner, summary, cells = corner_context(kit, corner_name, build)
    return kit, corner, summary, cells[cell_name]


def only_state(cell, pin):
    """Return the one side state of a pin; fail where it has more."""
    states = cell.states(pin)
    if len(states) != 1:
        raise ProbeError(f"{cell.name} {pin} has {len(states)} side states, not 1")
    return states[0]


def kit_index(summary, cell):
    """Return the kit's slew and load index of a cell's first output."""
    pin = summary["cells"][cell.name]["pins"][cell.outputs[0]]
    if "slew_index" not in pin or "load_index" not in pin:
        raise ProbeError(f"kit gives no index for {cell.name} {cell.outputs[0]}")
    return list(pin["slew_index"]), list(pin["load_index"])


def state_of(cell, pin, label):
    """Return the side state of a pin with a given label."""
    for state in cell.states(pin):
        if state.label == label:
            return state
    raise ProbeError(f"{cell.name} {pin} has no side state '{label}'")


def run(decks, kit, args, use_cache=True, jobs=None):
    """Run decks through the project's runner; return their readings and the run's wall time in s.

    jobs, where given, stands in for the workers of -j.
    """
    stats = {}
    results = runner.run_decks(decks, kit, jobs=jobs or args.jobs, build=args.build, use_cache=use_cache, log=say,
                               stats=stats)
    return results, stats["seconds"]


def reading(values, name, where):
    """Return one reading of a point; fail where it is missing."""
    if name not in values:
        raise ProbeError(f"{where}: reading {name} is missing")
    return values[name]


def share_pct(part, whole, where):
    """Return abs(part / whole) in percent; fail on a whole of zero."""
    if whole == 0:
        raise ProbeError(f"{where}: the charge of the window reads zero")
    return abs(part / whole) * 100.0


def table(headers, rows):
    """Print a table, a header row and one row a list."""
    say("| " + " | ".join(headers) + " |")
    say("|" + "---|" * len(headers))
    for row in rows:
        if len(row) != len(headers):
            raise ProbeError(f"table row {row} has {len(row)} cells, not {len(headers)}")
        say("| " + " | ".join(str(cell) for cell in row) + " |")
    say()


def made_by():
    """Print the command and the work tree's commit."""
    say(f"Made by `{shlex.join([sys.executable.removeprefix(str(Path.cwd()) + '/'), *sys.argv])}` "
        f"at commit {provenance.commit()}.")


def main(script, body):
    """Run a probe; print one line and exit non-zero on any failure."""
    started = time.monotonic()
    try:
        body()
    except (ProbeError, DeckError, CheckError, NetlistError) as error:
        print(f"probes/{script}: {error}", file=sys.stderr, flush=True)
        sys.exit(FAILED)
    except kits.KitError as error:
        print(f"probes/{script}: {error}", file=sys.stderr, flush=True)
        sys.exit(BAD_INPUT)
    say(f"probes/{script} took {time.monotonic() - started:.1f} s")
