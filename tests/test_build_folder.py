"""Build folder and work tree tests."""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from iris_pincap import worktree

pytestmark = pytest.mark.usefixtures("at_root")

PINCAP = Path(sys.executable).parent / "pincap"
# Bound each wait by polls, not by the machine's speed alone.
POLLS = 600
POLL_SECONDS = 0.1


def pincap(*words, cwd):
    assert PINCAP.is_file(), f"{PINCAP} is missing; install the package into the venv"
    done = subprocess.run([str(PINCAP), *words], cwd=cwd, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    assert "Traceback" not in text, text
    return lines[0]


def runs_under(folder):
    """List the processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            where = os.readlink(entry / "cwd")
        except OSError:
            continue
        if where.startswith(str(folder)):
            found.append(int(entry.name))
    return found


def cached_entries(build):
    return sorted((build / "cache").rglob("*.json")) if (build / "cache").exists() else []


def wait_for(test, what):
    for _ in range(POLLS):
        if test():
            return
        time.sleep(POLL_SECONDS)
    raise AssertionError(f"{what} did not happen within {POLLS} polls")


@pytest.fixture
def measured_build(at_root, summary, kit_build, tmp_path, say):
    """Hold a build folder with the kit summary and mux2i_1's netlists, and no run cache."""
    build = tmp_path / "build"
    shutil.copytree(kit_build, build)
    code, out, err = pincap("--build", str(build), "extract", "mux2i_1", cwd=at_root)
    assert code == 0, out + err
    say("extracted mux2i_1 into a fresh build folder")
    return build


# Two processes and Ctrl-C


def test_second_process_and_sigint(at_root, measured_build, say):
    build = measured_build
    # Start a cold measure on two workers, with Ctrl-C at its default as a shell gives it. The plain
    # netlist's small decks go first, so that some finish before the stop.
    words = ["--build", str(build), "-j", "2", "measure", "mux2i_1", "tt", "--variants", "plain,full"]
    first = subprocess.Popen([str(PINCAP), *words], cwd=at_root, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        wait_for(lambda: len(cached_entries(build)) >= 1 and runs_under(build / "run"), "a finished deck and a run")
        say(f"first measure, process {first.pid}, has finished a deck and runs another")

        # Refuse a second process at once, naming the folder and the holder
        started = time.monotonic()
        code, out, err = pincap("--build", str(build), "measure", "clkbuf_8", "tt", cwd=at_root)
        line = one_line(err)
        assert code == 1, line
        assert line.startswith(f"pincap: build folder {build} is in use by pincap process {first.pid} ("), line
        assert time.monotonic() - started < 30
        say(f"second measure: exit {code}, {line}")

        # Stop the first with Ctrl-C twice
        first.send_signal(signal.SIGINT)
        time.sleep(0.2)
        first.send_signal(signal.SIGINT)
        out, err = first.communicate(timeout=60)
    finally:
        if first.poll() is None:
            first.kill()
    line = one_line(err)
    assert first.returncode == 130, err
    stopped = re.fullmatch(r"pincap: interrupted; stopped [12] running decks?, cancelled \d+ queued decks?, "
                           r"and kept the (\d+) of (\d+) decks that had finished", line)
    assert stopped, line
    assert runs_under(build) == [], "ngspice runs outlived the interrupted measure"
    say(f"Ctrl-C twice: exit 130, {line}, no run left")

    # Keep every finished deck's whole entry
    entries = cached_entries(build)
    assert len(entries) == int(stopped.group(1)) >= 1
    for entry in entries:
        assert isinstance(json.loads(entry.read_text()), list), entry
    say(f"{len(entries)} cache entries, each whole")

    # Free the folder for the next command
    code, out, err = pincap("--build", str(build), "measure", "nocell", "tt", cwd=at_root)
    assert code == 2 and "cell 'nocell'" in err, err
    say("the next command gets the folder")


# Unusable build folders


def test_build_naming_a_file(at_root, tmp_path, say):
    path = tmp_path / "a-file"
    path.write_text("not a folder\n")
    code, out, err = pincap("--build", str(path), "measure", "clkbuf_8", "tt", cwd=at_root)
    line = one_line(err)
    assert code == 2
    assert line == f"pincap: build folder {path} is a file, not a folder; give another --build", line
    assert path.read_text() == "not a folder\n"
    say(f"--build naming a file: exit {code}, {line}")


def test_build_under_a_file(at_root, tmp_path, say):
    path = tmp_path / "a-file"
    path.write_text("not a folder\n")
    code, out, err = pincap("--build", str(path / "build"), "measure", "clkbuf_8", "tt", cwd=at_root)
    line = one_line(err)
    assert code == 2
    assert line.startswith(f"pincap: can't make build folder {path / 'build'}: "), line
    say(f"--build under a file: exit {code}, {line}")


def read_only_run(folder, words, cwd):
    """Run pincap with folder read-only: a read-only bind mount for root, whom file modes don't stop."""
    command = [str(PINCAP), *words]
    if os.geteuid() == 0:
        script = 'mount --bind -o ro "$0" "$0" && exec "$@"'
        command = ["unshare", "--mount", "sh", "-c", script, str(folder), *command]
    else:
        folder.chmod(0o555)
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    finally:
        folder.chmod(0o755)
    return done.returncode, done.stdout, done.stderr


def test_read_only_build(at_root, tmp_path, say):
    build = tmp_path / "build"
    build.mkdir()
    (build / "kept").write_text("kept\n")
    code, out, err = read_only_run(build, ["--build", str(build), "measure", "clkbuf_8", "tt"], at_root)
    line = one_line(err)
    assert code == 2, err
    assert line.startswith(f"pincap: build folder {build} is not writable: "), line
    assert (build / "kept").read_text() == "kept\n"
    say(f"read-only build folder: exit {code}, {line}")


# Work tree


def test_run_from_a_subfolder(at_root, tmp_path, say):
    code, out, err = pincap("--build", str(tmp_path), "measure", "clkbuf_8", "tt", cwd=at_root / "src")
    line = one_line(err)
    assert code == 2
    assert line == f"pincap: run pincap from the top of the work tree, {at_root}, not from {at_root / 'src'}", line
    assert not any(tmp_path.iterdir()), "a refused command wrote into its build folder"
    say(f"from src: exit {code}, {line}")


def test_run_outside_the_work_tree(at_root, tmp_path, say):
    code, out, err = pincap("--build", str(tmp_path / "build"), "check", "method", "tt", cwd=tmp_path)
    line = one_line(err)
    assert code == 2
    assert line == (f"pincap: run pincap from the top of the iris-pincap work tree; {tmp_path} lacks cells.toml "
                    "and signoff/pincap.limits.toml"), line
    say(f"outside the tree: exit {code}, {line}")


def test_top_found_with_one_marker_missing(tmp_path, say):
    (tmp_path / "cells.toml").write_text("")
    with pytest.raises(worktree.WorkTreeError, match="lacks signoff/pincap.limits.toml$"):
        worktree.check_top(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pincap.limits.toml").write_text("")
    worktree.check_top(tmp_path)
    with pytest.raises(worktree.WorkTreeError, match=f"top of the work tree, {tmp_path}, not from"):
        worktree.check_top(tmp_path / "signoff")
    say("the top needs both cells.toml and the specification, and a subfolder names the top")
