"""Mapping check of a written library."""

import json
import math
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

from ..files import liberty_text, read_liberty
from ..paths import library_path
from ..provenance import command_line, commit
from .common import CheckError, write_json

YOSYS = "yosys"
STA = "sta"
SCRIPTS = Path(__file__).resolve().parents[3] / "sta"
DESIGN = Path("tests/cases/map/small.v")
TOP = "small"
REPORTS = Path("reports")
# Fail a hung tool after this long; no run of a small design comes near it.
TIMEOUT_SECONDS = 600
# ABC's own notes on a combinational design, printed and passed.
EXPECTED_WARNINGS = (
    re.compile(r'^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$'),
)
# Yosys prints the chip area with six decimals, and report_net -digits 6 rounds each load the same way.
AREA_ROUNDING = 0.5e-6
LOAD_ROUNDING = 0.5e-6
# Allow the floating-point error of a sum on top of the printed rounding.
SLACK = 1e-12
EDGES = ("rise", "fall")


# Library


def _number(path, where, value):
    """Return a Liberty value as a finite number; fail naming the file and attribute.

    Read the value's own text, because liberty-parser takes 0.0042x as 0.0042 with a unit x.
    """
    text = str(value)
    try:
        parsed = float(text)
    except ValueError:
        parsed = None
    if parsed is None or not math.isfinite(parsed):
        raise CheckError(f"{path}: {where} reads {text!r}, not a finite number")
    return parsed


def read_library(path):
    """Read the cells of a Liberty library: area, input loads and output functions.

    Each input pin's load is the least and greatest of its rise and fall
    capacitance ranges, as OpenSTA takes it, in the library's unit.
    """
    path = Path(path)
    library = read_liberty(path, "library", CheckError)
    cells = {}
    for group in library.get_groups("cell"):
        name = liberty_text(group.args[0])
        if name in cells:
            raise CheckError(f"{path} holds cell {name} twice")
        if group["area"] is None:
            raise CheckError(f"{path}: cell {name} has no area")
        area = _number(path, f"cell {name} area", group["area"])
        if area <= 0:
            raise CheckError(f"{path}: cell {name} area {area} is not positive")
        entry = {"area": area, "inputs": {}, "outputs": {}, "sequential": bool(group.get_groups("ff")),
                 "three_state": False}
        for pin in group.get_groups("pin"):
            pin_name = liberty_text(pin.args[0])
            direction = liberty_text(pin["direction"]) if pin["direction"] is not None else None
            if direction == "input":
                entry["inputs"][pin_name] = _input_load(path, name, pin_name, pin)
            elif direction == "output":
                if pin["function"] is None:
                    raise CheckError(f"{path}: cell {name} output {pin_name} has no function")
                entry["outputs"][pin_name] = liberty_text(pin["function"])
                entry["three_state"] |= pin["three_state"] is not None
            else:
                raise CheckError(f"{path}: cell {name} pin {pin_name} has direction {direction}")
        if not entry["outputs"]:
            raise CheckError(f"{path}: cell {name} has no output pin")
        cells[name] = entry
    if not cells:
        raise CheckError(f"{path} holds no cell")
    return cells


def _input_load(path, cell, pin_name, pin):
    """Return an input pin's least and greatest load over both edges' ranges."""
    least, greatest = [], []
    for edge in EDGES:
        attribute = f"{edge}_capacitance_range"
        value = pin[attribute]
        if value is None or len(value) != 2:
            raise CheckError(f"{path}: cell {cell} pin {pin_name} has no {attribute} pair")
        low = _number(path, f"cell {cell} pin {pin_name} {attribute} min", value[0])
        high = _number(path, f"cell {cell} pin {pin_name} {attribute} max", value[1])
        least.append(low)
        greatest.append(high)
    return {"min": min(least), "max": max(greatest)}


def multi_output(cells):
    """List the cells with more than one output, which ABC can't map with."""
    return sorted(name for name, entry in cells.items() if len(entry["outputs"]) > 1)


def cell_classes(cells):
    """Group the combinational cells by their output functions, as ABC's classes do."""
    classes = {}
    for name, entry in cells.items():
        if entry["sequential"] or entry["three_state"]:
            continue
        key = tuple(sorted(entry["outputs"].items()))
        classes.setdefault(key, []).append(name)
    return list(classes.values())


# Tool runs


def _tool(name):
    if shutil.which(name) is None:
        raise CheckError(f"{name} is not on PATH; the mapping check needs it")


def _run(command, folder, environment, log, what):
    """Run one tool in a folder; return its exit code and the lines of its log.

    A tool that writes no log of its own gets its output as the log.
    """
    # Remove the log of an earlier run
    log = Path(log)
    if log.exists():
        log.unlink()

    # Set TMPDIR short, because Yosys's abc hangs where TMPDIR is long and TERM is unset.
    env = dict(os.environ, TMPDIR="/tmp", **environment)
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{what} ran over {TIMEOUT_SECONDS} s; see {log}") from None
    output = done.stdout + done.stderr
    if not log.is_file():
        log.write_text(output)
    lines = log.read_text(errors="replace").splitlines()
    return done.returncode, lines, output


def error_lines(lines):
    """Return the error lines of a Yosys or ABC log."""
    return [line.strip() for line in lines if re.search(r"\berror:", line, re.IGNORECASE)]


def warnings_of(lines):
    """Split the warning lines of a log into expected and unexpected ones."""
    expected, unexpected = [], []
    for line in lines:
        if not re.search(r"\bwarning:", line, re.IGNORECASE):
            continue
        text = line.strip()
        (expected if any(pattern.match(text) for pattern in EXPECTED_WARNINGS) else unexpected).append(text)
    return expected, unexpected


def yosys(script, folder, environment, what, name):
    """Run a Yosys Tcl script into NAME.log; fail on a non-zero exit, an error line or an unexpected warning."""
    _tool(YOSYS)
    folder = Path(folder)
    log = folder / f"{name}.log"
    code, lines, output = _run([YOSYS, "-q", "-l", str(log), "-c", str(script)], folder, environment, log, what)
    errors = error_lines(lines) or error_lines(output.splitlines())
    if code != 0 or errors:
        shown = "; ".join(errors[:4]) if errors else "no error line"
        raise CheckError(f"{what} failed with exit {code}: {shown} (log {log})")
    expected, unexpected = warnings_of(lines)
    if unexpected:
        raise CheckError(f"{what} warned: {'; '.join(unexpected[:4])} (log {log})")
    return lines, expected


# Mapped netlist


def netlist_cells(path, top):
    """Count the cell types of the top module of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"mapped netlist {path} is missing")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise CheckError(f"mapped netlist {path} is not valid JSON at line {problem.lineno}") from None
    module = design.get("modules", {}).get(top)
    if module is None:
        raise CheckError(f"mapped netlist {path} has no module {top}")
    outputs = sum(len(port["bits"]) for port in module.get("ports", {}).values() if port["direction"] == "output")
    return Counter(cell["type"] for cell in module.get("cells", {}).values()), outputs


_INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\($")
_CONNECTION = re.compile(r"^\s*\.(\w+)\((.*)\),?$")


def instances(path):
    """Read the cell instances of a structural Verilog netlist: name -> (cell, {pin: net})."""
    found = {}
    current = None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if current is None:
            match = _INSTANCE.match(line)
            if match and match[1] not in ("module", "input", "output", "wire"):
                current = match[2]
                found[current] = (match[1], {})
            continue
        if line.strip() == ");":
            current = None
            continue
        match = _CONNECTION.match(line)
        if not match:
            raise CheckError(f"{path} line {number}: can't read connection {line.strip()!r}")
        found[current][1][match[1]] = match[2].strip()
    if current is not None:
        raise CheckError(f"{path}: instance {current} is not closed")
    return found


def busiest_net(placed, cells):
    """Return the net with the most cell input loads and its loads; ties go to the first name."""
    loads = {}
    for instance, (cell, pins) in placed.items():
        for pin, net in pins.items():
            if pin in cells[cell]["inputs"] and re.fullmatch(r"[A-Za-z_]\w*", net):
                loads.setdefault(net, []).append((instance, pin, cell))
    if not loads:
        raise CheckError("the mapped netlist has no net that drives a cell input")
    net = min(loads, key=lambda name: (-len(loads[name]), name))
    return net, sorted(loads[net])


def hand_area(counts, cells):
    """Add up the library area of each mapped cell."""
    return sum(count * cells[name]["area"] for name, count in counts.items())


def within(value, reference, rounding):
    """Tell whether a printed figure agrees with its reference within the printed rounding."""
    return abs(value - reference) <= rounding + SLACK


# Yosys stat


def stat_figures(lines, top):
    """Read the cell counts and chip area of the last stat -liberty report."""
    start = max((number for number, line in enumerate(lines) if line.strip() == f"=== {top} ==="), default=None)
    if start is None:
        raise CheckError(f"the Yosys log has no stat report of {top}")
    counts = {}
    area = None
    for line in lines[start:]:
        match = re.match(r"^\s+(\d+)\s+[0-9][0-9.eE+-]*\s+(\S+)$", line)
        if match and not match[2].startswith("cells"):
            counts[match[2]] = int(match[1])
        match = re.match(rf"^\s*Chip area for module '\\?{re.escape(top)}': ([0-9.eE+-]+)$", line)
        if match:
            area = float(match[1])
            break
    if area is None:
        raise CheckError(f"the Yosys stat report of {top} has no chip area")
    return counts, area


# OpenSTA


def report_net_loads(lines, net):
    """Read the pin capacitance and load pins of one report_net: (total, {instance/pin: (min, max)})."""
    def span(text):
        low, _, high = text.partition("-")
        return float(low), float(high or low)

    total = None
    loads = {}
    inside = False
    for line in lines:
        if line.strip() == f"Net {net}":
            inside = True
            continue
        if not inside:
            continue
        match = re.fullmatch(r"\s*Pin capacitance: ([0-9.eE+-]+(?:-[0-9.eE+-]+)?)", line)
        if match:
            total = span(match[1])
        match = re.fullmatch(r" (\S+) input \((\S+)\) ([0-9.eE+-]+(?:-[0-9.eE+-]+)?)", line)
        if match:
            loads[match[1]] = span(match[3])
    if total is None:
        raise CheckError(f"OpenSTA's report_net of {net} has no pin capacitance line")
    return total, loads


def compare_loads(net, expected, total, reported):
    """Compare OpenSTA's loads on a net with the written figures; return the rows and the misses."""
    rows, misses = [], []
    wanted = {f"{instance}/{pin}": (cell, pin) for instance, pin, cell in expected["pins"]}
    if sorted(wanted) != sorted(reported):
        misses.append(f"OpenSTA lists the loads {', '.join(sorted(reported))} on {net}, "
                      f"the netlist {', '.join(sorted(wanted))}")
        return rows, misses
    for name, (cell, pin) in sorted(wanted.items()):
        load = expected["loads"][name]
        ok = within(reported[name][0], load["min"], LOAD_ROUNDING) and within(reported[name][1], load["max"],
                                                                              LOAD_ROUNDING)
        rows.append({"pin": name, "cell": cell, "written": [load["min"], load["max"]],
                     "opensta": list(reported[name]), "agrees": ok})
        if not ok:
            misses.append(f"{net} {name} ({cell}): OpenSTA {reported[name][0]}-{reported[name][1]}, "
                          f"written {load['min']}-{load['max']}")
    sums = (sum(load["min"] for load in expected["loads"].values()),
            sum(load["max"] for load in expected["loads"].values()))
    ok = within(total[0], sums[0], LOAD_ROUNDING) and within(total[1], sums[1], LOAD_ROUNDING)
    rows.append({"pin": "total", "cell": "-", "written": list(sums), "opensta": list(total), "agrees": ok})
    if not ok:
        misses.append(f"{net} total: OpenSTA {total[0]}-{total[1]}, written sum {sums[0]}-{sums[1]}")
    return rows, misses


def opensta_net(library, mapped, top, net, folder):
    """Run report_net on one net in OpenSTA; fail on an error or a warning."""
    _tool(STA)
    log = Path(folder) / "report_net.log"
    environment = {"IRIS_LIBERTY": str(library), "IRIS_MAPPED": str(mapped), "IRIS_TOP": top, "IRIS_NET": net}
    code, lines, _ = _run([STA, "-no_init", "-no_splash", "-exit", str(SCRIPTS / "report_net.tcl")], folder,
                          environment, log, "OpenSTA report_net")
    problems = [line for line in lines if re.match(r"^(Error|Warning)", line)]
    if code != 0 or problems:
        raise CheckError(f"OpenSTA report_net of {net} failed with exit {code}: "
                         f"{'; '.join(problems[:4]) or 'no message'} (log {log})")
    return lines


# Equivalence


def equivalence(lines, outputs, what):
    """Read equiv_status: every output proven and none left unproven."""
    found = [re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", line) for line in lines]
    found = [match for match in found if match]
    if not found or not any("Equivalence successfully proven!" in line for line in lines):
        raise CheckError(f"{what}: no proof in the log")
    proven, unproven = int(found[-1][1]), int(found[-1][2])
    if unproven or proven != outputs:
        raise CheckError(f"{what}: {proven} outputs proven and {unproven} unproven, of {outputs}")
    return proven


def prove(design, top, mapped, models, folder, outputs, what, options=""):
    """Prove a mapped netlist against its RTL with the cell functions of one Liberty file."""
    environment = {"IRIS_DESIGN": str(design), "IRIS_TOP": top, "IRIS_MAPPED": str(mapped),
                   "IRIS_MODELS": str(models), "IRIS_MODEL_OPTIONS": options}
    lines, _ = yosys(SCRIPTS / "prove.tcl", folder, environment, f"equivalence with the {what}",
                     f"prove_{what.split()[0]}")
    return equivalence(lines, outputs, f"equivalence with the {what}")


# The check


def map_design(library, design, top, folder, cells, dont_use):
    """Map the design with the library, keeping ABC off dont_use; return the counts, area, expected notes and outputs."""
    environment = {"IRIS_LIBERTY": str(library), "IRIS_DESIGN": str(design), "IRIS_TOP": top,
                   "IRIS_MAPPED": str(folder / "mapped.v"), "IRIS_JSON": str(folder / "mapped.json"),
                   "IRIS_DONT_USE": " ".join(dont_use)}
    try:
        lines, expected = yosys(SCRIPTS / "map.tcl", folder, environment, f"Yosys mapping with {library}", "map")
    except CheckError as error:
        classes = cell_classes(cells)
        raise CheckError(f"{error}. The library holds {len(classes)} combinational cell "
                         f"class{'es' if len(classes) != 1 else ''}: "
                         f"{', '.join('/'.join(names) for names in classes) or 'none'}") from None
    counts, outputs = netlist_cells(folder / "mapped.json", top)

    # Refuse a cell the library does not hold
    foreign = sorted(name for name in counts if name not in cells)
    if foreign:
        raise CheckError(f"the design mapped with {library} holds cells the library lacks: "
                         f"{', '.join(f'{counts[name]} {name}' for name in foreign)}")
    stat_counts, stat_area = stat_figures(lines, top)
    if stat_counts != dict(counts):
        raise CheckError(f"Yosys stat counts {stat_counts}, the mapped netlist {dict(counts)}")
    return counts, stat_area, expected, outputs


def run(kit, corner, library=None, design=DESIGN, top=TOP, build="build", reports=REPORTS, log=print,
        command=None):
    """Map the design with a written library, prove it, read one net in OpenSTA and write the report."""
    started = time.monotonic()
    library = Path(library) if library else library_path(build, corner.name)
    design = Path(design)
    if not library.is_file():
        raise CheckError(f"library {library} is missing; run pincap merge {corner.name} first")
    if not design.is_file():
        raise CheckError(f"design {design} is missing")
    folder = (Path(build) / "checks" / "map" / corner.name).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    result = {"corner": corner.name, "library": str(library), "design": str(design), "top": top,
              "command": command or command_line(), "commit": commit(), "passed": False}
    # Hand the tools absolute paths, as they run in the check's own folder.
    library, design = library.resolve(), design.resolve()
    try:
        cells = read_library(library)
        result["dont_use"] = multi_output(cells)
        log(f"map {corner.name}: {library} holds {len(cells)} cells")
        if result["dont_use"]:
            log(f"map {corner.name}: ABC leaves out the multi-output cells {', '.join(result['dont_use'])}")

        # Map and count
        counts, stat_area, expected, outputs = map_design(library, design, top, folder, cells, result["dont_use"])
        area = hand_area(counts, cells)
        result.update(cells={name: {"count": count, "area_each": cells[name]["area"]}
                             for name, count in sorted(counts.items())},
                      area_yosys=stat_area, area_sum=area, expected_warnings=expected)
        for line in expected:
            log(f"map {corner.name}: expected note from ABC: {line}")
        log(f"map {corner.name}: " + ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
            + f", area {stat_area:.6f} um2")
        if not within(stat_area, area, AREA_ROUNDING):
            raise CheckError(f"Yosys gives chip area {stat_area}, the library's areas add up to {area}")

        # Prove with the written functions and the kit's
        mapped = folder / "mapped.v"
        result["proven_written"] = prove(design, top, mapped, library, folder, outputs, "written library")
        log(f"map {corner.name}: {outputs} outputs proven equal to the RTL with the written functions")
        kit_library = kit.liberty(corner)
        result["proven_kit"] = prove(design, top, mapped, kit_library, folder, outputs, "kit library",
                                     options="-ignore_miss_func")
        result["kit_library"] = str(kit_library)
        log(f"map {corner.name}: {outputs} outputs proven equal to the RTL with the kit's functions")

        # Read one net in OpenSTA
        net, pins = busiest_net(instances(mapped), cells)
        expected_loads = {"pins": pins, "loads": {f"{instance}/{pin}": cells[cell]["inputs"][pin]
                                                  for instance, pin, cell in pins}}
        total, reported = report_net_loads(opensta_net(library, mapped, top, net, folder), net)
        rows, misses = compare_loads(net, expected_loads, total, reported)
        result.update(net=net, loads=rows)
        if misses:
            raise CheckError("OpenSTA's pin capacitance differs from the written figures: " + "; ".join(misses))
        log(f"map {corner.name}: OpenSTA's {len(pins)} loads on {net} agree with the written figures")
        result["passed"] = True
    except CheckError as error:
        result["failure"] = str(error)
        raise
    finally:
        result["seconds"] = time.monotonic() - started
        write_json(verdict_path(build, corner.name), result)
        write_report(result, Path(reports) / f"map-{corner.name}.md", log)
    return result


def verdict_path(build, corner_name):
    return Path(build) / "checks" / "map" / f"{corner_name}.json"


def _pf(value):
    return f"{value:.6f}"


def report_text(result):
    """Return the Markdown report of one corner's mapping check."""
    lines = [
        f"# Mapping check, corner {result['corner']}",
        "",
        f"Yosys maps `{result['top']}` with the written library, proves the mapped netlist against",
        "its RTL with the written cell functions and with the kit's, and OpenSTA reads the pin",
        "capacitance of one net, which is compared with the written figures.",
        "",
        f"Made by `{result['command']}` at commit {result['commit']} in {result['seconds']:.1f} s.",
        f"Library `{result['library']}`, design `{result['design']}`.",
        "",
        f"Verdict: {'pass' if result['passed'] else 'FAIL'}.",
        "",
    ]
    if not result["passed"]:
        lines += [f"The check failed: {result.get('failure', 'no reason recorded')}", ""]
    if "cells" in result:
        lines += ["## Cells", "", "| Cell | Count | Area each um2 | Area um2 |", "|---|---|---|---|"]
        for name, entry in result["cells"].items():
            lines.append(f"| {name} | {entry['count']} | {entry['area_each']:.4f} | "
                         f"{entry['count'] * entry['area_each']:.4f} |")
        lines += ["", f"Chip area from Yosys `stat -liberty` {result['area_yosys']:.6f} um2, the library's areas "
                      f"added up {result['area_sum']:.6f} um2.", ""]
        if result["dont_use"]:
            lines += [f"ABC is told not to use {', '.join(result['dont_use'])}, as it maps with single-output "
                      "cells only.", ""]
        if result["expected_warnings"]:
            lines += ["ABC's notes, expected for a combinational design:", ""]
            lines += [f"- `{line}`" for line in result["expected_warnings"]]
            lines.append("")
    if "proven_written" in result:
        lines += ["## Equivalence", "", "| Cell functions from | Outputs proven |", "|---|---|",
                  f"| the written library | {result['proven_written']} |"]
        if "proven_kit" in result:
            lines.append(f"| the kit's library `{Path(result['kit_library']).name}` | {result['proven_kit']} |")
        lines.append("")
    if "loads" in result:
        lines += [f"## OpenSTA on net {result['net']}", "",
                  "| Pin | Cell | Written pF | OpenSTA pF | Agrees |", "|---|---|---|---|---|"]
        for row in result["loads"]:
            lines.append(f"| {row['pin']} | {row['cell']} | {_pf(row['written'][0])}-{_pf(row['written'][1])} | "
                         f"{_pf(row['opensta'][0])}-{_pf(row['opensta'][1])} | {'yes' if row['agrees'] else 'NO'} |")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def write_report(result, path, log=print):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(result))
    log(f"wrote {path}")
    return path
