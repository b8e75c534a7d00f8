"""Work tree and build folder."""

import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

# Files that mark the top of the work tree, where every command reads them.
MARKERS = (Path("cells.toml"), Path("signoff/pincap.limits.toml"))
LOCK = "pincap.lock"


class WorkTreeError(Exception):
    """A folder that a command can't run in or write to."""


class BuildBusy(Exception):
    """A build folder that another pincap process holds."""


def _missing(folder):
    return [str(marker) for marker in MARKERS if not (folder / marker).is_file()]


def check_top(here=None):
    """Fail unless the command runs from the top of the work tree."""
    here = Path.cwd() if here is None else Path(here)
    missing = _missing(here)
    if not missing:
        return
    for parent in here.resolve().parents:
        if not _missing(parent):
            raise WorkTreeError(f"run pincap from the top of the work tree, {parent}, not from {here}")
    raise WorkTreeError(f"run pincap from the top of the iris-pincap work tree; {here} lacks "
                        + " and ".join(missing))


def _describe(error):
    return error.strerror or str(error)


def open_build(build):
    """Make the build folder where needed and open its lock file; fail on a folder that can't be used."""
    folder = Path(build)
    if folder.exists() and not folder.is_dir():
        raise WorkTreeError(f"build folder {folder} is a file, not a folder; give another --build")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WorkTreeError(f"can't make build folder {folder}: {_describe(error)}") from None
    try:
        return open(folder / LOCK, "a+")
    except OSError as error:
        raise WorkTreeError(f"build folder {folder} is not writable: {_describe(error)}") from None


@contextmanager
def build_lock(build, command):
    """Hold the build folder for one command; fail at once where another process holds it.

    The worker folders, the measurement rows and the models of a build folder
    have one writer at a time, so a second process stops before it writes.
    The lock goes with the process, however it ends.
    """
    handle = open_build(build)
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another pincap process"
            raise BuildBusy(f"build folder {build} is in use by {holder}; wait for it to end or give another --build") from None
        # Name the holder for a second process
        handle.seek(0)
        handle.truncate()
        handle.write(f"pincap process {os.getpid()} ({command}, since {time.strftime('%H:%M:%S')})\n")
        handle.flush()
        yield
    finally:
        handle.close()
