"""STA design of a library's cells."""

import re
from pathlib import Path

from .files import liberty_text, read_liberty

TOP = "cells"
# Pin directions the design wires to a port of the same direction.
DIRECTIONS = ("input", "output", "inout")
# Write only plain Verilog names, so that no name needs escaping.
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class DesignError(Exception):
    """A library whose cells can't be written as a design."""


def library_cells(path):
    """Read the cells of a Liberty library and the direction of each pin, in the file's order.

    The power and ground pins are pg_pin groups, not pins, and stay out.
    """
    path = Path(path)
    library = read_liberty(path, "library", DesignError)
    cells = {}
    for group in library.get_groups("cell"):
        name = liberty_text(group.args[0])
        if name in cells:
            raise DesignError(f"{path} holds cell {name} twice")
        pins = {}
        for pin in group.get_groups("pin"):
            pin_name = liberty_text(pin.args[0])
            direction = liberty_text(pin["direction"]) if pin["direction"] is not None else None
            if direction not in DIRECTIONS:
                raise DesignError(f"{path}: cell {name} pin {pin_name} has direction {direction}")
            pins[pin_name] = direction
        if not pins:
            raise DesignError(f"{path}: cell {name} has no pin")
        cells[name] = pins
    if not cells:
        raise DesignError(f"{path} holds no cell")
    return cells


def instance_name(cell):
    """Name a cell's instance by the cell's name less its library prefix, as clkbuf_8."""
    return cell.rpartition("__")[2]


def design_text(cells, top=TOP, title="the library"):
    """Write a Verilog module with one instance of each cell and each pin on a port of its own.

    A port is named after its instance and pin, as clkbuf_8_A, and has the pin's direction.
    """
    if not NAME.fullmatch(top):
        raise DesignError(f"design name '{top}' is not a plain Verilog name")
    ports, instances, seen = [], [], {}
    for cell, pins in cells.items():
        instance = instance_name(cell)
        if not NAME.fullmatch(cell) or not NAME.fullmatch(instance):
            raise DesignError(f"cell {cell} has no plain Verilog name")
        if instance in seen:
            raise DesignError(f"cells {seen[instance]} and {cell} share the instance name {instance}")
        seen[instance] = cell
        connections = []
        for pin, direction in pins.items():
            if not NAME.fullmatch(pin):
                raise DesignError(f"cell {cell} pin {pin} has no plain Verilog name")
            port = f"{instance}_{pin}"
            ports.append((direction, port))
            connections.append(f".{pin}({port})")
        instances.append(f"  {cell} {instance} ({', '.join(connections)});")

    # Check the ports are distinct, as a pin name with an underscore could repeat another port
    names = [port for _, port in ports]
    repeated = sorted({port for port in names if names.count(port) > 1})
    if repeated:
        raise DesignError(f"ports {', '.join(repeated)} are named twice")

    lines = [f"// One instance of each cell of {title}", f"module {top} ({', '.join(names)});"]
    lines += [f"  {direction} {port};" for direction, port in ports]
    lines += ["", *instances, "endmodule", ""]
    return "\n".join(lines)


def write_design(library, out, top=TOP):
    """Write the STA design of the cells a Liberty library holds; return the cell names."""
    cells = library_cells(library)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_text(cells, top, title=Path(library).name))
    return list(cells)
