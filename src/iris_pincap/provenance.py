"""Command and commit that made a report."""

import shlex
import subprocess
import sys
from pathlib import Path

# Generated outputs that a run rewrites; changes to them alone leave the sources clean.
OUTPUTS = ("reports", "lib")


def command_line():
    """Name the command line that runs this process."""
    return shlex.join([Path(sys.argv[0]).name, *sys.argv[1:]])


def commit():
    """Name the work tree's commit, marking uncommitted changes to anything but the outputs."""
    excluded = [f":(exclude){name}" for name in OUTPUTS]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", *excluded],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit (not a git work tree)"
    name = head.stdout.strip()
    return f"{name} with uncommitted changes" if status.stdout.strip() else name


def made_by(command=None):
    """Return the sentence that names a report's command and commit."""
    return f"Made by `{command or command_line()}` at commit {commit()}."
