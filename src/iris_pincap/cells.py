"""Cells, side states and arcs."""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .files import read_toml
from .kit import PREFIX, KitError

CELLS = Path("cells.toml")
EDGES = ("rise", "fall")
# Liberty's receiver tables, each with the window and edge it is made from, in the order they are written
RECEIVER_TABLES = {f"receiver_capacitance{number}_{edge}": (f"receiver{number}", edge)
                   for number in (1, 2) for edge in EDGES}
# Roles of a cell. The specification's population holds the interface cells only.
INTERFACE = "interface"
MAPPING = "mapping"
ROLES = (INTERFACE, MAPPING)


# Liberty boolean functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for name, constant, symbol in _TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol.strip():
            tokens.append(("op", symbol))
    return tokens


class Function:
    """A Liberty function, such as "(!A0&!S) | (!A1&S)".

    where names the function in errors, such as "clkbuf_8 X function".
    """

    def __init__(self, text, where=None):
        self.text = text
        self.where = where
        self._tokens = _tokens(text)
        self._position = 0
        self._tree = self._or()
        if self._position == len(self._tokens):
            return
        if self._peek() == ("op", ")"):
            raise self._error("unbalanced parenthesis")
        raise self._error()

    def _error(self, cause=None):
        text = f"can't read function '{self.text}'" + (f": {cause}" if cause else "")
        return KitError(f"{self.where}: {text}" if self.where else text)

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    # Bind as Liberty does: ! and ' first, then ^, then & (or juxtaposition), then |.
    def _or(self):
        terms = [self._and()]
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            terms.append(self._and())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        terms = [self._xor()]
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
                terms.append(self._xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                terms.append(self._xor())
            else:
                break
        return ("and", terms) if len(terms) > 1 else terms[0]

    def _xor(self):
        terms = [self._not()]
        while self._peek() == ("op", "^"):
            self._take()
            terms.append(self._not())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise self._error("unbalanced parenthesis")
            return node
        raise self._error()

    def names(self):
        """Return the pin names the function reads."""
        return sorted({value for kind, value in self._tokens if kind == "name"})

    def __call__(self, levels):
        return _evaluate(self._tree, levels, self.text)


def _evaluate(node, levels, text):
    kind, value = node
    if kind == "const":
        return value
    if kind == "name":
        if value not in levels:
            raise KitError(f"function '{text}' reads {value}, which has no level")
        return levels[value]
    if kind == "not":
        return 1 - _evaluate(value, levels, text)
    results = [_evaluate(term, levels, text) for term in value]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


# Side states


@dataclass(frozen=True)
class State:
    """Levels of the other inputs, and a flop's stored state."""

    levels: tuple
    stored: int | None = None

    @property
    def label(self):
        words = [f"{name}={level}" for name, level in self.levels]
        if self.stored is not None:
            words.append(f"Q={self.stored}")
        return " ".join(words) if words else "-"

    def as_dict(self):
        return dict(self.levels)


def parse_state(label):
    """Read a state label such as "A1=0 S=1" or "D=0 CLK=1 Q=1"."""
    levels = []
    stored = None
    if label.strip() == "-":
        return State(())
    for word in label.split():
        name, _, level = word.partition("=")
        if level not in ("0", "1"):
            raise KitError(f"can't read state '{label}'")
        if name == "Q":
            stored = int(level)
        else:
            levels.append((name, int(level)))
    return State(tuple(levels), stored)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    settle_ns: float
    settle_kohm: float
    unseen: dict
    functions: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    clock: str | None = None
    next_state: Function | None = None
    # Phases of a flop's preamble, None on a combinational cell
    preamble_ns: float | None = None
    side_ns: float | None = None
    load_through: list = field(default_factory=list)
    pull: dict | None = None
    role: str = INTERFACE
    # Keep only the side states in which this function is true
    only: Function | None = None
    # Keep the points of a three-state output whose charge creeps with its driver off, with
    # their share of charge in the last tenth, rather than fail them (cells.toml driven_creep).
    driven_creep: bool = False
    creeps: bool = False
    # Output whose kit index gives the grid; a driven view keeps its cell's
    grid_output: str | None = None

    @property
    def full_name(self):
        return PREFIX + self.name

    @property
    def sequential(self):
        return self.next_state is not None

    def check_pin(self, pin):
        """Fail on a pin that is not an input of the cell."""
        if pin not in self.inputs:
            raise KitError(f"pin '{pin}' is not an input of {self.name}; inputs: {', '.join(self.inputs)}")

    def states(self, pin):
        """List every side state of a pin."""
        self.check_pin(pin)
        others = [name for name in self.inputs if name != pin and name != self.clock]
        if self.sequential and pin != self.clock:
            others.append(self.clock)
        stored_levels = (0, 1) if self.sequential else (None,)
        found = []
        for stored in stored_levels:
            for vector in itertools.product((0, 1), repeat=len(others)):
                state = State(tuple(zip(others, vector, strict=True)), stored)
                if self.only is None or self.only(state.as_dict()):
                    found.append(state)
        return found

    def driven_outputs(self):
        """List the three-state outputs, whose own capacitance is measured with the driver off."""
        return [output for output in self.outputs if output in self.three_state]

    def output_view(self, output):
        """Return the cell as the decks see it while a three-state output is driven from the ramp source.

        The output becomes the driven pin, in the states where its driver is off,
        with no load and no pull on it.
        """
        if output not in self.three_state:
            raise KitError(f"{self.name} {output} is not a three-state output; only those are measured as pins")
        if self.sequential:
            raise KitError(f"{self.name}: a flop's three-state output is not measured as a pin")
        others = [name for name in self.outputs if name != output]
        return Cell(
            name=self.name, inputs=self.inputs + [output], outputs=others, settle_ns=self.settle_ns,
            settle_kohm=self.settle_kohm, unseen=self.unseen,
            functions={name: self.functions[name] for name in others},
            three_state={name: self.three_state[name] for name in others if name in self.three_state},
            role=self.role, only=self.three_state[output], creeps=self.driven_creep,
            grid_output=self.grid_output or self.outputs[0],
        )

    def outputs_at(self, levels, stored):
        """Return each output's level (0, 1 or 'z') for input levels and a stored state."""
        values = dict(levels)
        if self.sequential:
            values["IQ"] = stored
            values["IQ_N"] = 1 - stored
        result = {}
        for output in self.outputs:
            enable = self.three_state.get(output)
            if enable is not None and enable(values):
                result[output] = "z"
            else:
                result[output] = self.functions[output](values)
        return result

    def window(self, state, pin, edge):
        """Return the stored state and output levels before and after one edge.

        The pin starts low: the rise window comes first, then the fall window.
        """
        low = dict(state.levels) | {pin: 0}
        high = dict(state.levels) | {pin: 1}
        stored = state.stored
        if self.sequential and pin == self.clock:
            low[self.clock] = 0
            high[self.clock] = 1
        before_levels, after_levels = (low, high) if edge == "rise" else (high, low)
        stored_before = stored
        if self.sequential and pin == self.clock:
            captured = self.next_state(low)
            stored_before = stored if edge == "rise" else captured
        stored_after = stored_before
        if self.sequential and pin == self.clock and edge == "rise":
            stored_after = self.next_state(before_levels)
        before = self.outputs_at(before_levels, stored_before)
        after = self.outputs_at(after_levels, stored_after)
        return before, after

    def events(self, state, pin, edge):
        """Return the output events of one edge: output -> rise, fall, enable or disable."""
        before, after = self.window(state, pin, edge)
        found = {}
        for output in self.outputs:
            old, new = before[output], after[output]
            if old == new:
                continue
            if old == "z":
                found[output] = "enable"
            elif new == "z":
                found[output] = "disable"
            else:
                found[output] = "rise" if new == 1 else "fall"
        return found

    def is_arc(self, state, pin, edge):
        return bool(self.events(state, pin, edge))

    def loading_levels(self, before, stored):
        """Return the input levels that load a flop's stored state, moving no select input.

        before holds the levels of the inputs other than the clock just before the
        first edge. Keep them where they already capture the stored state, else set
        the first input of load_through that carries it to the stored level.
        """
        if self.next_state(before) == stored:
            return dict(before)
        for name in self.load_through:
            trial = dict(before) | {name: stored}
            if self.next_state(trial) == stored:
                return trial
        raise KitError(f"{self.name}: no input of load_through ({', '.join(self.load_through)}) loads "
                       f"{stored} with {' '.join(f'{name}={level}' for name, level in before.items())}")


CELL_KEYS = ("name", "inputs", "outputs", "settle_ns", "settle_kohm")
# Times of a flop's preamble, in ns before the corner factor, which cells.toml must give.
FLOP_TIMES = {
    "preamble_ns": "the length in ns of its load and clock phases",
    "side_ns": "the wait in ns from its side state to the pre-edge check",
}


def _entries(path):
    """Read the cell entries of cells.toml; fail on a file that lists none or on an entry without a needed key."""
    entries = read_toml(path, None, KitError).get("cell", [])
    if not entries:
        raise KitError(f"{path} lists no cell")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise KitError(f"{path}: cell must be an array of tables, [[cell]]")
    for number, entry in enumerate(entries, start=1):
        missing = [key for key in CELL_KEYS if key not in entry]
        if missing:
            raise KitError(f"{path}: cell {entry.get('name', f'number {number}')} lacks {', '.join(missing)}")
        if entry.get("role", INTERFACE) not in ROLES:
            raise KitError(f"{path}: cell {entry['name']} has role {entry['role']!r}; known: {', '.join(ROLES)}")
    return entries


def load_cells(summary, path=CELLS):
    """Read cells.toml and join it with the kit Liberty's functions."""
    source = summary.get("file", "kit summary")
    cells = {}
    for entry in _entries(path):
        name = entry["name"]
        if name not in summary["cells"]:
            raise KitError(f"{path}: cell '{name}' is not in the kit summary")
        pins = summary["cells"][name]["pins"]
        for pin in entry["inputs"] + entry["outputs"]:
            if pin not in pins:
                raise KitError(f"{path}: cell {name} pin '{pin}' is not a pin of the kit cell {name}; "
                               f"its pins are {', '.join(pins)}")
        cell = Cell(
            name=name,
            inputs=list(entry["inputs"]),
            outputs=list(entry["outputs"]),
            settle_ns=float(entry["settle_ns"]),
            settle_kohm=float(entry["settle_kohm"]),
            unseen=_unseen(name, entry.get("unseen", {})),
            clock=entry.get("clock"),
            load_through=list(entry.get("load_through", [])),
            pull=entry.get("pull"),
            role=entry.get("role", INTERFACE),
            driven_creep=entry.get("driven_creep", False),
        )
        if not isinstance(cell.driven_creep, bool):
            raise KitError(f"{path}: cell {name} driven_creep is {cell.driven_creep!r}, not true or false")
        if cell.pull is not None:
            missing = {"pin", "kohm", "to", "pins"} - set(cell.pull)
            if missing:
                raise KitError(f"{name} pull lacks {', '.join(sorted(missing))}")
        for output in cell.outputs:
            function = pins[output].get("function")
            if function is None:
                raise KitError(f"kit gives no function for {name} {output}")
            cell.functions[output] = Function(function, f"{source}: cell {name} pin {output} function")
            if "three_state" in pins[output]:
                cell.three_state[output] = Function(pins[output]["three_state"],
                                                    f"{source}: cell {name} pin {output} three_state")
        ff = summary["cells"][name].get("ff")
        if ff:
            if not cell.clock:
                raise KitError(f"{name} is a flop but cells.toml names no clock")
            if ff["clocked_on"].strip("() ") != cell.clock:
                raise KitError(f"{name} clocked on {ff['clocked_on']}, not {cell.clock}")
            cell.next_state = Function(ff["next_state"], f"{source}: cell {name} ff next_state")
            if not cell.load_through or any(name not in cell.inputs or name == cell.clock for name in cell.load_through):
                raise KitError(f"{name} load_through must list data inputs of the cell")
            cell.preamble_ns = _flop_time(path, entry, "preamble_ns")
            cell.side_ns = _flop_time(path, entry, "side_ns")
        else:
            # Refuse a flop's times on a combinational cell, as its decks have no preamble to read them.
            given = [key for key in FLOP_TIMES if key in entry]
            if given:
                raise KitError(f"{path}: cell {name} is not a flop in the kit and has no use for {' or '.join(given)}")
        cells[name] = cell
    return cells


def _flop_time(path, entry, key):
    """Read one time of a flop's preamble; fail where cells.toml gives none or no number above 0."""
    name = entry["name"]
    if key not in entry:
        raise KitError(f"{path}: cell {name} is a flop and lacks {key}, {FLOP_TIMES[key]}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}: cell {name} {key} is {value!r}, not a number of ns above 0")
    return float(value)


def _unseen(name, table):
    """Read a cell's unseen points, a list of (slew, load) pairs for each corner."""
    if not isinstance(table, dict):
        raise KitError(f"{name} unseen must be a table of corners, each a list of [slew, load] pairs")
    found = {}
    for corner_name, points in table.items():
        if not isinstance(points, list) or any(not isinstance(point, list) or len(point) != 2 for point in points):
            raise KitError(f"{name} unseen {corner_name} is not a list of [slew, load] pairs")
        found[corner_name] = [(float(slew), float(load)) for slew, load in points]
    return found


def settle_factors(path=CELLS):
    """Read the corner factors of the window formula."""
    data = read_toml(path, None, KitError)
    if not isinstance(data.get("settle"), dict):
        raise KitError(f"{path} has no [settle] table")
    return {name: float(value) for name, value in data["settle"].items()}


def cell_names(path=CELLS, role=None):
    """List the cells of cells.toml, or those of one role, in order, without reading the kit."""
    if role is not None and role not in ROLES:
        raise KitError(f"unknown cell role {role!r}; known: {', '.join(ROLES)}")
    return [entry["name"] for entry in _entries(path) if role is None or entry.get("role", INTERFACE) == role]
