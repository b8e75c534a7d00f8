"""Command and commit that made a report."""

import shlex
import subprocess
import sys
from pathlib import Path

# Generated outputs that a run rewrites. Changes to them alone leave the sources clean.
OUTPUTS = ("reports", "lib")
# Top of the tree that holds the package's sources.
SOURCE = Path(__file__).resolve().parents[2]


def command_line():
    """Name the command line that runs this process."""
    return shlex.join([Path(sys.argv[0]).name, *sys.argv[1:]])


def commit(folder=None):
    """Name the commit of the work tree in folder (default here), marking uncommitted changes to anything but the outputs."""
    excluded = [f":(exclude){name}" for name in OUTPUTS]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True,
                              check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", *excluded], cwd=folder,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit (not a git work tree)"
    name = head.stdout.strip()
    return f"{name} with uncommitted changes" if status.stdout.strip() else name


def made_by(command=None):
    """Return the sentence that names a report's command and commit."""
    return f"Made by `{command or command_line()}` at commit {commit()}."
