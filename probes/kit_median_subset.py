"""Kit median over a subset of cells."""

import math
from pathlib import Path

import common
from iris_pincap.checks.common import CheckError
from iris_pincap.checks.kit_median import ATTRIBUTES, median_pct, relative_error
from iris_pincap.files import read_toml

SCRIPT = "kit_median_subset.py"
REPORT = Path("reports/kit-median-ff.md")
SECTION = "Written library, full netlists"
CELLS = ("clkbuf_8", "mux2i_1")
HEADER = "| Cell | Pin | Attribute | Source | Ours fF | Kit fF | Error % |"
# Allow the rounding of the report: errors to 0.01 %, figures to 0.0001 fF.
ERROR_ROUNDING_PCT = 0.01
MEDIAN_ROUNDING_PCT = 0.01


def cell_pins(names):
    """Return the input pins of each named cell from cells.toml."""
    entries = {entry["name"]: entry for entry in read_toml("cells.toml", None, common.ProbeError).get("cell", [])}
    pins = {}
    for name in names:
        if name not in entries:
            raise common.ProbeError(f"cell '{name}' is not a cell of cells.toml; known: {', '.join(entries)}")
        pins[name] = list(entries[name]["inputs"])
    return pins


def number(text, where):
    """Read a number of the report; fail naming the place."""
    try:
        value = float(text)
    except ValueError:
        raise common.ProbeError(f"{where} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise common.ProbeError(f"{where} reads '{text}', not a finite number")
    return value


def read_section(path, section):
    """Read the stated median and the per-pin table of one section of a kit-median report."""
    if not path.is_file():
        raise common.ProbeError(f"report {path} is missing")
    lines = path.read_text().splitlines()
    heading = f"### {section}"
    if heading not in lines:
        raise common.ProbeError(f"report {path} has no section '{section}'")
    start = lines.index(heading) + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("#")), len(lines))
    body = lines[start:end]

    # Read the median the report states
    stated = [line for line in body if line.startswith("Median of abs(error) ")]
    if len(stated) != 1:
        raise common.ProbeError(f"report {path} section '{section}' states no median")
    median = number(stated[0].split()[3], f"report {path} section '{section}' median")

    # Read the per-pin table
    if HEADER not in body:
        raise common.ProbeError(f"report {path} section '{section}' has no per-pin table")
    items = []
    for line in body[body.index(HEADER) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        where = f"report {path} section '{section}' line '{line}'"
        if len(cells) != 7:
            raise common.ProbeError(f"{where} does not hold 7 columns")
        cell, pin, attribute, source, ours, kit, error = cells
        items.append({"cell": cell, "pin": pin, "attribute": attribute, "source": source,
                      "ours_ff": number(ours, where), "kit_ff": number(kit, where),
                      "tabled_pct": number(error, where), "where": where})
    if not items:
        raise common.ProbeError(f"report {path} section '{section}' has an empty per-pin table")
    return median, items


def with_errors(items):
    """Form each item's error as the kit-median check does, and hold it to the tabled error."""
    for item in items:
        try:
            item["error"] = relative_error(item["ours_ff"], item["kit_ff"])
        except CheckError as error:
            raise common.ProbeError(f"{item['where']}: {error}") from None
        if abs(100.0 * item["error"] - item["tabled_pct"]) > ERROR_ROUNDING_PCT:
            raise common.ProbeError(f"{item['where']}: ours and kit give {100.0 * item['error']:+.3f} %, "
                                    f"not the tabled {item['tabled_pct']:+.2f} %")
    return items


def subset(items, pins):
    """Pick the items of the named cells; fail on a pin or attribute the table lacks."""
    picked = []
    for cell, names in pins.items():
        for pin in names:
            for attribute in ATTRIBUTES:
                found = [item for item in items
                         if (item["cell"], item["pin"], item["attribute"]) == (cell, pin, attribute)]
                if len(found) != 1:
                    raise common.ProbeError(f"the per-pin table holds {len(found)} rows of {cell} {pin} {attribute}, "
                                            "not 1")
                picked.append(found[0])
    return picked


def main():
    """Take the median of abs(error) against the kit over the pins of some cells alone, from the per-pin
    table of a committed kit-median report, as the kit-median check forms it over the whole population.

    Each pin gives three items, capacitance, rise_capacitance and fall_capacitance, and each error is
    (ours - kit) / kit from the table's Ours and Kit columns, held to the tabled Error % within its
    rounding. The median over every row of the section must give the median the report states, so that
    the probe reads the table as the check formed it. By default the probe reads clkbuf_8 and mux2i_1
    from the written-library gate on the full netlists of reports/kit-median-ff.md. No deck runs.
    Design review finding R19 quotes the figure.
    """
    parser = common.parser(SCRIPT, main.__doc__, build=False, jobs=False)
    parser.add_argument("--report", type=Path, default=REPORT, help=f"kit-median report ({REPORT})")
    parser.add_argument("--section", default=SECTION, help=f"section of the report ({SECTION})")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells of the subset ({' '.join(CELLS)})")
    args = parser.parse_args()

    # Read the report
    common.check_tree()
    pins = cell_pins(args.cells)
    stated, items = read_section(args.report, args.section)
    items = with_errors(items)
    common.say(f"read {len(items)} rows of section '{args.section}' of {args.report}")

    # Pick the subset's rows
    picked = subset(items, pins)

    # Hold the median of every row to the stated one
    whole = median_pct(items)
    if abs(whole - stated) > MEDIAN_ROUNDING_PCT:
        raise common.ProbeError(f"the median over every row of section '{args.section}' is {whole:.3f} %, "
                                f"not the stated {stated:.2f} %")

    # Table the subset and its median
    common.say()
    common.table(["cell", "pin", "attribute", "ours fF", "kit fF", "tabled error %", "error from ours and kit %"],
                 [[item["cell"], item["pin"], item["attribute"], f"{item['ours_ff']:.4f}", f"{item['kit_ff']:.4f}",
                   f"{item['tabled_pct']:+.2f}", f"{100.0 * item['error']:+.3f}"] for item in picked])
    common.table(["set", "pins", "items", "median of abs(error) %"], [
        [" and ".join(args.cells), str(sum(len(names) for names in pins.values())), str(len(picked)),
         f"{median_pct(picked):.2f}"],
        ["every row of the section", str(len({(item['cell'], item['pin']) for item in items})), str(len(items)),
         f"{whole:.2f} (stated {stated:.2f})"],
    ])
    common.made_by()


if __name__ == "__main__":
    common.main(SCRIPT, main)
