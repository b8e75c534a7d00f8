"""Kit LEF reader."""

from pathlib import Path

from .kit import PREFIX

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
USES = {"SIGNAL": "signal", "POWER": "power", "GROUND": "ground", "CLOCK": "clock", "ANALOG": "analog"}


class LefError(Exception):
    """A LEF file, cell or pin that can't be used."""


def read_lef(path, cells):
    """Read the area and the pins of the named cells from a kit LEF file.

    Cells are named without the library prefix, as in kit.kit_library.
    Return {cell: {"area": w*h in um^2, "pins": {name: {"direction", "use"}}}}.
    """
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF file {path} is missing")
    wanted = {PREFIX + short: short for short in cells}
    found = {}
    macro = None
    pin = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]

        # Open a wanted macro
        if macro is None:
            if keyword == "MACRO" and len(words) > 1 and words[1] in wanted:
                macro = wanted[words[1]]
                found[macro] = {"area": None, "pins": {}}
            continue

        # Close the pin or the macro
        if keyword == "END" and len(words) > 1:
            if pin is not None and words[1] == pin:
                _check_pin(path, macro, pin, found[macro]["pins"][pin])
                pin = None
            elif pin is None and words[1] == PREFIX + macro:
                if found[macro]["area"] is None:
                    raise LefError(f"{path}: cell {macro} has no SIZE")
                macro = None
            continue

        # Read the size
        if pin is None and keyword == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise LefError(f"{path}:{number}: cell {macro} has a malformed SIZE")
            found[macro]["area"] = float(words[1]) * float(words[3])
            continue

        # Open a pin
        if pin is None and keyword == "PIN" and len(words) > 1:
            pin = words[1]
            found[macro]["pins"][pin] = {"direction": None, "use": None}
            continue

        # Read the pin's direction and use
        if pin is not None and keyword == "DIRECTION" and len(words) > 1:
            if words[1] not in DIRECTIONS:
                raise LefError(f"{path}:{number}: pin {pin} of {macro} has unknown direction {words[1]}")
            found[macro]["pins"][pin]["direction"] = DIRECTIONS[words[1]]
        elif pin is not None and keyword == "USE" and len(words) > 1:
            if words[1] not in USES:
                raise LefError(f"{path}:{number}: pin {pin} of {macro} has unknown use {words[1]}")
            found[macro]["pins"][pin]["use"] = USES[words[1]]

    # Check every cell was found whole
    if macro is not None:
        raise LefError(f"{path}: cell {macro} is not closed")
    for short in cells:
        if short not in found:
            raise LefError(f"cell '{short}' is not in {path}")
    return {short: found[short] for short in cells}


def _check_pin(path, macro, pin, entry):
    """Fail on a pin without direction or use."""
    for name in ("direction", "use"):
        if entry[name] is None:
            raise LefError(f"{path}: pin {pin} of {macro} has no {name.upper()}")
