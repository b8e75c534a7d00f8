"""Deck templates, points and their readings."""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from .cells import EDGES, Function, settle_factors
from .kit import KitError
from .netlist import netlist_file
from .table import refined

DECKS = Path("decks")
LEAD_NS = 0.1
STEP_NS = 0.01
SETTLED = 0.001
ROLLOFF = 1e12
# Move a held output's clamp between the edges with the ramp of a 0.1 ns slew.
CLAMP_SLEW_NS = 0.1


class DeckError(Exception):
    """A deck whose run or readings can't be used."""


@dataclass
class Deck:
    """A rendered deck and what it must print."""

    label: str
    text: str
    expected: list
    netlist: Path
    section: str
    plans: list = field(default_factory=list)


@dataclass(frozen=True)
class Point:
    """One transient: a pin driven up and down in one side state."""

    pin: str
    state: object
    slew: float
    load: float

    @property
    def key(self):
        return (self.pin, self.state.label, self.slew, self.load)


@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds of the header, as shares of vdd."""

    delay_in: float
    delay_out: float
    slew_low: float
    slew_high: float

    @classmethod
    def from_header(cls, header):
        def share(name):
            return float(header[name]) / 100.0

        rise = (share("input_threshold_pct_rise"), share("output_threshold_pct_rise"),
                share("slew_lower_threshold_pct_rise"), share("slew_upper_threshold_pct_rise"))
        fall = (share("input_threshold_pct_fall"), share("output_threshold_pct_fall"),
                share("slew_lower_threshold_pct_fall"), share("slew_upper_threshold_pct_fall"))
        # Refuse unequal rise and fall thresholds: the ramp and the measures use one set.
        if rise != fall:
            raise KitError("the header's rise and fall thresholds differ; the decks use one set")
        return cls(*rise)

    def ramp(self, slew):
        """Return the full 0-100 % ramp time of a slew."""
        return slew / (self.slew_high - self.slew_low)

    def crossings(self, edge):
        """Return the shares of the ramp time at which an edge crosses its first slew, delay and second slew thresholds.

        A rise meets the lower slew threshold first, a fall the upper one.
        """
        levels = (self.slew_low, self.delay_in, self.slew_high)
        if edge == "rise":
            return levels
        return tuple(1.0 - level for level in reversed(levels))

    def steps(self, edge):
        """Return the voltage steps, as shares of vdd, of the two receiver windows of an edge."""
        first, middle, last = self.crossings(edge)
        return middle - first, last - middle


@dataclass
class Plan:
    """Times, waveforms and expected outputs of one point."""

    ramp: float
    window: float
    pre: float
    start: dict
    end: float
    waves: dict
    pull: tuple | None
    expected: dict
    events: dict
    # Output events whose delay and slew the point measures, none while the outputs are held
    timed: dict | None = None
    # Clamp waveform of each output in a held-output run
    clamps: dict | None = None
    # Voltage steps of the two receiver windows of each edge, as shares of vdd
    steps: dict | None = None


def render(template, **fields):
    """Fill a deck template from decks/."""
    path = DECKS / template
    if not path.is_file():
        raise DeckError(f"deck template {path} is missing")
    try:
        return path.read_text().format(**fields)
    except KeyError as missing:
        raise DeckError(f"deck template {path} needs {missing}") from None


def window_ns(cell, factor, slew_ramp, load):
    """Return the length of one edge's window, by the formula of cells.toml."""
    if cell.pull and factor < 1.0:
        # Keep the RC part whole where a pull resistor sets it, as no corner speeds up an ideal resistor.
        return slew_ramp + factor * cell.settle_ns + 7.0 * cell.settle_kohm * load
    return slew_ramp + factor * (cell.settle_ns + 7.0 * cell.settle_kohm * load)


def _wave(start_level, changes, vdd):
    """Build PWL breakpoints from a start level and (time, level, ramp) changes."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for time, new, ramp in changes:
        if new == level:
            continue
        points.append((time, level * vdd))
        points.append((time + ramp, new * vdd))
        level = new
    return points


def plan(cell, point, factor, vdd, thresholds, held=False):
    """Lay out the waveforms and windows of one point.

    With held, each output is clamped at its level before each edge, and a gap of
    one window between the edges lets the clamp move to the level before the fall.
    """
    ramp = thresholds.ramp(point.slew)
    window = window_ns(cell, factor, ramp, point.load)
    side = point.state.as_dict()
    waves = {}
    if cell.sequential:
        # Load the stored state with the levels the inputs hold before the first edge,
        # one data input moved if need be, then move that input to its side level.
        # A select input never moves, as a branch it cuts off leaves a node that
        # drains for tens of ns, and the pin draws charge while it does.
        phase = factor * cell.preamble_ns
        preamble_ramp = thresholds.ramp(0.1)
        load_at, clock_low_at, side_at = LEAD_NS, LEAD_NS + phase, LEAD_NS + 2 * phase
        # Start the span of the pre-edge check side_ns after the side state is set,
        # as that span grows with the load to a tenth of the window.
        first = side_at + factor * cell.side_ns + window / 10
        before = {name: 0 if name == point.pin else side[name] for name in cell.inputs if name != cell.clock}
        loading = cell.loading_levels(before, point.state.stored)
        for name in cell.inputs:
            if name == cell.clock:
                changes = [(load_at, 1, preamble_ramp)]
                if point.pin == cell.clock or side.get(cell.clock) == 0:
                    changes.append((clock_low_at, 0, preamble_ramp))
                waves[name] = (0, changes)
            else:
                waves[name] = (loading[name], [(side_at, before[name], preamble_ramp)])
    else:
        first = LEAD_NS
        for name in cell.inputs:
            if name != point.pin:
                waves[name] = (side[name], [])
        pre = first
    second = first + window * (2 if held else 1)
    end = second + window
    if cell.sequential:
        # Read the charge before the edge over the span of the tail check: floating
        # nodes of the scan mux still drain slowly at the end of the preamble.
        pre = window / 10
    base = waves.get(point.pin, (0, []))
    waves[point.pin] = (base[0], base[1] + [(first, 1, ramp), (second, 0, ramp)])
    pull = None
    if cell.pull and point.pin in cell.pull["pins"]:
        # Move the pull source with the pin, to the level its function gives.
        to = Function(cell.pull["to"], f"{cell.name} pull to")
        levels = {
            "start": to(side | {point.pin: 0}),
            "rise": to(side | {point.pin: 1}),
            "fall": to(side | {point.pin: 0}),
        }
        changes = [(first, levels["rise"], ramp), (second, levels["fall"], ramp)]
        pull = {"pin": cell.pull["pin"], "kohm": cell.pull["kohm"], "levels": levels,
                "wave": _wave(levels["start"], changes, vdd)}
    expected = {}
    events = {}
    for edge in EDGES:
        before, after = cell.window(point.state, point.pin, edge)
        expected[edge] = (before, after)
        events[edge] = cell.events(point.state, point.pin, edge)
    timed = events
    clamps = None
    if held:
        levels = {edge: _clamp_levels(cell, point, expected[edge][0], pull, "start" if edge == "rise" else "rise")
                  for edge in EDGES}
        clamp_ramp = thresholds.ramp(CLAMP_SLEW_NS)
        clamps = {output: _wave(levels["rise"][output], [(first + window, levels["fall"][output], clamp_ramp)], vdd)
                  for output in cell.outputs}
        expected = {edge: (levels[edge], levels[edge]) for edge in EDGES}
        timed = {edge: {} for edge in EDGES}
    built = {name: _wave(level, changes, vdd) for name, (level, changes) in waves.items()}
    # Put breakpoints on the pin's threshold crossings, so that the simulator steps on the times
    # the receiver windows are read. At a 0.01 ns slew the 10 ps step read C1 rise of clkbuf_8 A
    # 2.9 % under a run of 1 ps steps without them, and 0.1 % over it with them.
    starts = {"rise": first, "fall": second}
    crossings = [starts[edge] + ramp * share for edge in EDGES for share in thresholds.crossings(edge)]
    # Leave them out of held-output runs, whose receiver readings nothing uses: there they made
    # ngspice stop with "Timestep too small" at the end of sdfxtp_1 CLK points at tt.
    if not held:
        built[point.pin] = _mark(built[point.pin], crossings)
    return Plan(
        ramp=ramp,
        window=window,
        pre=pre,
        start=starts,
        end=end,
        waves=built,
        pull=pull,
        expected=expected,
        events=events,
        timed=timed,
        clamps=clamps,
        steps={edge: thresholds.steps(edge) for edge in EDGES},
    )


def _mark(wave, times):
    """Add a breakpoint to a PWL wave at each time, on the line between its neighbours."""
    points = list(wave)
    for time in times:
        after = next((index for index, (t, _) in enumerate(points) if t > time), None)
        if after is None or after == 0:
            raise DeckError(f"breakpoint at {time} ns lies outside the wave")
        (t0, v0), (t1, v1) = points[after - 1], points[after]
        points.insert(after, (time, v0 + (v1 - v0) * (time - t0) / (t1 - t0)))
    return points


def _clamp_levels(cell, point, before, pull, phase):
    """Return the level of each output before an edge, a floating output at its pull level."""
    levels = {}
    for output in cell.outputs:
        level = before[output]
        if level == "z":
            if pull is None or pull["pin"] != output:
                raise DeckError(f"{cell.name} {output} floats before the edge of {point.pin} "
                                f"({point.state.label}) and has no pull level to hold")
            level = pull["levels"][phase]
        levels[output] = level
    return levels


def _number(value):
    return f"{value:.9g}"


def _seconds(ns):
    return _number(ns * 1e-9)


def source_name(pin):
    return f"Vin_{pin}"


def clamp_name(output):
    return f"Vhold_{output}"


def charge_node(pin):
    return f"ncharge_{pin}"


def _pwl(wave, end):
    """Write PWL breakpoints; hold a lone level past the end, as PWL needs two points."""
    values = " ".join(f"{_seconds(t)} {_number(v)}" for t, v in wave)
    if len(wave) == 1:
        values += f" {_seconds(end * 10)} {_number(wave[0][1])}"
    return values


def render_point(index, cell, point, plan_, vdd, thresholds):
    """Write the alter, tran, meas and echo lines of one point."""
    lines = [f"* point {index}: {point.pin} state {point.state.label} slew {point.slew} ns load {point.load} pF"]
    for name in cell.inputs:
        lines.append(f"alter @{source_name(name).lower()}[pwl] = [ {_pwl(plan_.waves[name], plan_.end)} ]")
    for output in cell.outputs:
        lines.append(f"alter cload_{output.lower()} = {_number(point.load * 1e-12)}")
    if cell.pull:
        if plan_.pull:
            lines.append(f"alter rpull = {_number(plan_.pull['kohm'] * 1e3)}")
            lines.append(f"alter @vpull[pwl] = [ {_pwl(plan_.pull['wave'], plan_.end)} ]")
        else:
            lines.append(f"alter rpull = {_number(ROLLOFF)}")
    for output, wave in (plan_.clamps or {}).items():
        lines.append(f"alter @{clamp_name(output).lower()}[pwl] = [ {_pwl(wave, plan_.end)} ]")
    # Run a step past the last reading: a find at the very stop time fails.
    lines.append(f"tran {_seconds(STEP_NS)} {_seconds(plan_.end + 2 * STEP_NS)} 0 {_seconds(STEP_NS)}")
    prefix = f"p{index}_"
    names = []

    def find(name, node, time):
        lines.append(f"meas tran {prefix}{name} find v({node}) at={_seconds(time)}")

    def difference(name, node, start, stop):
        find(name + "_a", node, start)
        find(name + "_b", node, stop)
        lines.append(f"let {prefix}{name} = {prefix}{name}_b - {prefix}{name}_a")
        names.append(name)

    charge = charge_node(point.pin)
    first = plan_.start["rise"]
    difference("q_pre", charge, first - plan_.pre, first)
    for output in cell.outputs:
        find(f"v_start_{output}", output, first)
        names.append(f"v_start_{output}")
    for edge in EDGES:
        start = plan_.start[edge]
        stop = start + plan_.window
        tail = stop - plan_.window / 10
        difference(f"q_{edge}", charge, start, stop)
        difference(f"qe_{edge}", charge, start, start + plan_.ramp)
        difference(f"qt_{edge}", charge, tail, stop)
        # Read the charge at the ramp's three threshold crossings, in time order along the edge.
        crossings = [start + plan_.ramp * share for share in thresholds.crossings(edge)]
        for number, time in enumerate(crossings, start=1):
            find(f"qx{number}_{edge}", charge, time)
        for window in (1, 2):
            lines.append(f"let {prefix}q{window}_{edge} = {prefix}qx{window + 1}_{edge} - {prefix}qx{window}_{edge}")
            names.append(f"q{window}_{edge}")
        difference(f"qs_{edge}", "nsupply", start, stop)
        for output in cell.outputs:
            find(f"v_{edge}_{output}", output, stop)
            names.append(f"v_{edge}_{output}")
            difference(f"vt_{edge}_{output}", output, tail, stop)
        in_level = thresholds.delay_in * vdd
        out_level = thresholds.delay_out * vdd
        low, high = thresholds.slew_low * vdd, thresholds.slew_high * vdd
        for output, event in plan_.timed[edge].items():
            if event not in ("rise", "fall"):
                continue
            delay = f"d_{edge}_{output}"
            lines.append(
                f"meas tran {prefix}{delay} trig v({point.pin}) val={_number(in_level)} {edge}=1 td={_seconds(start)}"
                f" targ v({output}) val={_number(out_level)} {event}=1 td={_seconds(start)}"
            )
            names.append(delay)
            slew = f"s_{edge}_{output}"
            first_level, second_level = (low, high) if event == "rise" else (high, low)
            lines.append(
                f"meas tran {prefix}{slew} trig v({output}) val={_number(first_level)} {event}=1 td={_seconds(start)}"
                f" targ v({output}) val={_number(second_level)} {event}=1 td={_seconds(start)}"
            )
            names.append(slew)
    fields = " ".join(f"{name}=$&{prefix}{name}" for name in names)
    lines.append(f'echo "point={index} {fields}"')
    return "\n".join(lines), names


def render_deck(cell, corner, models, included, netlist, variant, points, vdd, thresholds, factor, fixtures="",
                held=False):
    """Render one deck holding every point of a list; return its text, plans and expected names.

    included is the netlist's path as the deck names it; netlist is where it is read now.
    With held, the deck is held.sp and each output is clamped at its level before each edge.
    """
    ports = _ports(netlist, cell.full_name)
    sources = "\n".join(f"{source_name(name)} {name} 0 pwl(0 0 1 0)" for name in cell.inputs)
    loads = "\n".join(f"Cload_{output} {output} 0 1f" for output in cell.outputs)
    fixture_lines = [fixtures] if fixtures else []
    if cell.pull:
        fixture_lines.append(f"Rpull {cell.pull['pin']} npull {_number(ROLLOFF)}")
        fixture_lines.append("Vpull npull 0 pwl(0 0 1 0)")
    integrators = []
    for name in sorted({point.pin for point in points}):
        node = charge_node(name)
        integrators += [f"F{node} 0 {node} {source_name(name)} 1", f"C{node} {node} 0 1"]
    blocks = []
    plans = []
    expected = []
    for index, point in enumerate(points):
        plan_ = plan(cell, point, factor, vdd, thresholds, held)
        block, names = render_point(index, cell, point, plan_, vdd, thresholds)
        blocks.append(block)
        plans.append(plan_)
        expected.append(names)
    extra = {}
    if held:
        extra["clamps"] = "\n".join(f"{clamp_name(output)} {output} 0 pwl(0 0 1 0)" for output in cell.outputs)
    text = render(
        "held.sp" if held else "arc.sp",
        cell=cell.full_name,
        pins=" ".join(sorted({point.pin for point in points})),
        corner=corner.name,
        variant=variant,
        models=models,
        section=corner.process,
        netlist=included,
        temp=_number(corner.temp),
        vdd=_number(vdd),
        sources=sources,
        loads=loads,
        fixtures="\n".join(fixture_lines),
        ports=" ".join(ports),
        subckt=cell.full_name,
        integrators="\n".join(integrators),
        initial=" ".join(f"v({charge_node(name)})=0" for name in sorted({point.pin for point in points})) + " v(nsupply)=0",
        points="\n\n".join(blocks),
        **extra,
    )
    return text, plans, expected


def _ports(netlist, name):
    """Read the port order of a subcircuit."""
    path = Path(netlist)
    if not path.is_file():
        raise DeckError(f"netlist {path} is missing")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            # Follow continuation lines.
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += [word for word in more[1:].split() if "=" not in word]
            return ports
    raise DeckError(f"{path} holds no subckt {name}")


def _finite(values, name, where):
    if name not in values:
        raise DeckError(f"{where}: measure {name} is missing")
    value = values[name]
    if not math.isfinite(value):
        raise DeckError(f"{where}: measure {name} is not finite")
    return value


def evaluate(cell, point, plan_, values, vdd, where):
    """Turn one point's readings into a row per edge; fail where a node has not settled."""
    rows = []
    q_rise = _finite(values, "q_rise", where)
    pre = _finite(values, "q_pre", where)
    if abs(pre) > SETTLED * abs(q_rise):
        raise DeckError(f"{where}: input still draws charge before the first edge ({pre:.3e} C)")
    before_rise = plan_.expected["rise"][0]
    for output in cell.outputs:
        _check_level(plan_, output, before_rise[output], _finite(values, f"v_start_{output}", where), None, vdd,
                     "start", f"{where} before the first edge")
    for edge in EDGES:
        charge = _finite(values, f"q_{edge}", where)
        edge_charge = _finite(values, f"qe_{edge}", where)
        tail = _finite(values, f"qt_{edge}", where)
        supply = _finite(values, f"qs_{edge}", where)
        # Keep the creep of a driven three-state output, whose off driver charges an inner node below threshold.
        if abs(tail) > SETTLED * abs(charge) and not cell.creeps:
            raise DeckError(f"{where} {edge}: input current has not settled "
                            f"({abs(tail / charge) * 100:.3f} % of the charge in the last tenth)")
        after = plan_.expected[edge][1]
        for output in cell.outputs:
            level = _finite(values, f"v_{edge}_{output}", where)
            moved = _finite(values, f"vt_{edge}_{output}", where)
            _check_level(plan_, output, after[output], level, moved, vdd, edge, f"{where} {edge}")
        # Rising input: the source pushes charge in, so its current is negative.
        sign = -1.0 if edge == "rise" else 1.0
        first_step, second_step = plan_.steps[edge]
        row = {
            "edge": edge,
            "output": "free" if plan_.clamps is None else "held",
            "arc": bool(plan_.events[edge]),
            "events": " ".join(f"{name}:{event}" for name, event in sorted(plan_.events[edge].items())),
            "energy_charge_ff": sign * charge / vdd * 1e15,
            "edge_charge_ff": sign * edge_charge / vdd * 1e15,
            "receiver1_ff": sign * _finite(values, f"q1_{edge}", where) / (first_step * vdd) * 1e15,
            "receiver2_ff": sign * _finite(values, f"q2_{edge}", where) / (second_step * vdd) * 1e15,
            "supply_energy_fj": -supply * vdd * 1e15,
            "window_ns": plan_.window,
            "tail_pct": abs(tail / charge) * 100 if charge else math.inf,
        }
        # Leave the output slew out of the rows until the arcs set their own step: at the
        # 10 ps step the decks read it 7 to 23 % above a 1 ps second simulation (finding P10).
        for output, event in plan_.timed[edge].items():
            if event in ("rise", "fall"):
                row[f"delay_ns_{output}"] = _finite(values, f"d_{edge}_{output}", where) * 1e9
                _finite(values, f"s_{edge}_{output}", where)
        if row["energy_charge_ff"] <= 0:
            raise DeckError(f"{where} {edge}: energy charge {row['energy_charge_ff']:.4g} fF has the wrong sign")
        rows.append(row)
    return rows


def _check_level(plan_, output, expected, level, moved, vdd, phase, where):
    """Check an output's level against the function, and that it has stopped moving.

    An output that is off and not pulled floats: leakage moves it for as long as
    you wait, so only a pulled one is checked.
    """
    pulled = plan_.pull is not None and plan_.pull["pin"] == output
    if expected == "z" and not pulled:
        return
    if moved is not None and abs(moved) > SETTLED * vdd:
        raise DeckError(f"{where}: output {output} still moves ({moved * 1e3:.3f} mV in the last tenth)")
    target = (plan_.pull["levels"][phase] if expected == "z" else expected) * vdd
    if abs(level - target) > SETTLED * vdd:
        state = "off, at its pull level" if expected == "z" else "driven"
        raise DeckError(f"{where}: output {output} at {level:.4f} V, expected {target:.4f} V ({state}) "
                        f"within {SETTLED * 100:g} % of vdd")


def grid(summary, cell):
    """Return the fitting grid of a cell: the kit's slews refined, and the kit's loads, of its first output.

    Insert the geometric mean between each pair of the kit's slews: the receiver
    window C2 peaks between the kit's points, where the ramp lasts about as long as
    the cell's delay, and on the kit's 7 slews alone the tables missed direct runs
    by up to 7 % (a2bb2o_4 A2_N fall at ff and 1 ns).
    """
    output = cell.grid_output or (cell.outputs[0] if cell.outputs else None)
    if output is None:
        raise DeckError(f"{cell.name} has no output whose kit index could give the grid")
    pin = summary["cells"][cell.name]["pins"].get(output, {})
    if "slew_index" not in pin or "load_index" not in pin:
        raise DeckError(f"kit gives no index for {cell.name} {output}")
    return refined(pin["slew_index"]), list(pin["load_index"])


def reference(slews, loads):
    """Return the reference point: the middle slew and the geometric mean of the first two loads."""
    return slews[len(slews) // 2], math.sqrt(loads[0] * loads[1])


def netlist_path(variant, cell, build="build"):
    return netlist_file(variant, cell.name, build)


def make_deck(kit, cell, corner, summary, variant, points, label, build="build", netlist=None, held=False):
    """Render one deck for a list of points, a held-output deck where held is set."""
    header = summary["header"]
    thresholds = Thresholds.from_header(header)
    factor = settle_factors()[corner.name]
    path = Path(netlist) if netlist else netlist_path(variant, cell, build)
    # Name the netlist from the worker folders, so that the cache holds in any clone.
    included = os.path.relpath(path, Path(build) / "run" / "w0")
    text, plans, expected = render_deck(
        cell, corner, str(kit.models), included, path, variant, points, corner.vdd, thresholds, factor, held=held,
    )
    return Deck(label=label, text=text, expected=expected, netlist=path, section=corner.process, plans=plans)


def rows_of(deck, cell, corner, variant, points, results):
    """Evaluate a deck's readings into CSV rows."""
    rows = []
    for index, (point, plan_, values) in enumerate(zip(points, deck.plans, results, strict=True)):
        where = f"{deck.label} point {index} ({point.pin} {point.state.label}, {point.slew} ns, {point.load} pF)"
        for row in evaluate(cell, point, plan_, values, corner.vdd, where):
            row.update(
                corner=corner.name, cell=cell.name, variant=variant, pin=point.pin,
                state=point.state.label, slew_ns=point.slew, load_pf=point.load,
            )
            row["late_charge_ff"] = row["energy_charge_ff"] - row["edge_charge_ff"]
            rows.append(row)
    return rows
