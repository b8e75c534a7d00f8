"""Shared test fixtures."""

import os
import time
from pathlib import Path

import pytest

from iris_pincap import kit as kits
from iris_pincap.cells import cell_names, load_cells

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def at_root():
    """Run from the work tree, where the package finds cells.toml, decks/ and signoff/."""
    before = Path.cwd()
    os.chdir(ROOT)
    yield ROOT
    os.chdir(before)


@pytest.fixture(scope="module")
def say(pytestconfig):
    """Print a progress line past pytest's output capture."""
    # Suspend capture the way pytest's own live logging does, so that lines show during the run.
    capture = pytestconfig.pluginmanager.getplugin("capturemanager")

    def report(text):
        with capture.global_and_fixture_disabled():
            print(f"  {text}", flush=True)

    return report


@pytest.fixture(scope="session")
def sky130():
    return kits.open_kit()


@pytest.fixture(scope="session")
def tt(at_root):
    return kits.corner("tt")


@pytest.fixture(scope="session")
def kit_build(tmp_path_factory):
    """Hold the kit summary of the session, so that the command line tests can reuse it."""
    return tmp_path_factory.mktemp("kit-build")


@pytest.fixture(scope="session")
def summary(sky130, tt, kit_build, at_root, pytestconfig):
    """Parse the kit Liberty once for every test module."""
    capture = pytestconfig.pluginmanager.getplugin("capturemanager")
    started = time.monotonic()
    found = kits.kit_library(sky130, tt, cell_names(), build=kit_build)
    with capture.global_and_fixture_disabled():
        print(f"  parsed the kit Liberty at tt in {time.monotonic() - started:.1f} s", flush=True)
    return found


@pytest.fixture(scope="session")
def kit_cells(summary):
    return load_cells(summary)
