"""Shared test fixtures."""

import math
import os
import re
import subprocess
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


# Second simulation

SECOND = Path(__file__).parent / "cases" / "second" / "clkbuf_8_point.sp"
# Take the full ramp of a slew between the header's 20 % and 80 % thresholds.
SLEW_SHARE = 0.6


@pytest.fixture(scope="session")
def second_simulation(sky130):
    """Return a runner of the second simulation of one clkbuf_8 point at tt, written apart from the project's decks.

    The runner takes a netlist, the point's slew (ns) and load (pF), the project's
    window (ns) for the supply charge, and a folder; it returns the deck's readings
    in coulombs and seconds by name.
    """

    def run(netlist, slew_ns, load_pf, window_ns, folder):
        ramp = slew_ns / SLEW_SHARE
        # Keep each window inside the 5 ns between the deck's edges.
        assert window_ns < 5.0 and ramp < window_ns, (ramp, window_ns)

        def number(value):
            return f"{value:.9g}"

        # Place the rise at 1 ns and the fall at 6 ns
        text = SECOND.read_text().format(
            models=sky130.models, netlist=Path(netlist).resolve(), ramp_ns=number(ramp),
            load_ff=number(load_pf * 1e3), window_ns=number(window_ns), rise_top=number(1.0 + ramp),
            fall_bottom=number(6.0 + ramp), rise_stop=number(1.0 + window_ns), fall_stop=number(6.0 + window_ns),
        )
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        print(f"\nrunning the second simulation in {folder} (1 ps steps, integ of the source currents)", flush=True)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        found = re.search(r"^second (.*)$", done.stdout, re.MULTILINE)
        assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
        readings = {name: float(value) for name, value in (pair.split("=") for pair in found.group(1).split())}
        assert all(math.isfinite(value) for value in readings.values()), readings
        return readings

    return run
