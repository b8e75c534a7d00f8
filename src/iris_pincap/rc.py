"""RC trees, moments and pi models."""

import math
from dataclasses import dataclass

import numpy
import scipy.linalg
import scipy.optimize

# Count a net as lumped when its mean Elmore delay -y2/y1 is at most this many seconds. Lumping
# moves its effective capacitance by about this delay over the driver's time to half swing, a
# millionth even at a femtosecond, and keeps the pi figures clear of underflow and stiff poles.
LUMPED_DELAY = 1e-21
# Allow the near capacitance of a pi to fall this far below zero, as a fraction of y1, by rounding.
ROUNDING = 1e-12
# Find the crossing time to this relative tolerance.
TIME_TOLERANCE = 1e-12


class RcError(ValueError):
    """An RC tree, moment set, pi model or driver that no RC net gives."""


@dataclass(frozen=True)
class Resistor:
    """A resistor between two nodes, labelled with the item it came from."""

    a: str
    b: str
    ohms: float
    label: str = ""


@dataclass(frozen=True)
class Capacitor:
    """A capacitor from a node to ground, labelled with the item it came from."""

    node: str
    farads: float
    label: str = ""


def _prefix(name):
    return f"net {name}: " if name else ""


def _resistor_item(resistor):
    """Name a resistor by its label and nodes."""
    nodes = f"{resistor.a} to {resistor.b}"
    return f"resistor {resistor.label} ({nodes})" if resistor.label else f"resistor {nodes}"


def _capacitor_item(capacitor):
    """Name a capacitor by its label and node."""
    if capacitor.label:
        return f"capacitor {capacitor.label} (at {capacitor.node})"
    return f"capacitor at {capacitor.node}"


@dataclass(frozen=True)
class Tree:
    """An RC tree: nodes, a resistor from each node but the root to its parent, capacitors to ground."""

    name: str
    root: str
    parent: dict
    capacitance: dict
    sinks: dict
    order: list

    def _downward(self, weights):
        """Return each node's sum over the tree of shared path resistance times weight, negated."""
        # Sum the weight below each node, leaves first.
        below = dict(weights)
        for node in reversed(self.order[1:]):
            below[self.parent[node][0]] += below[node]
        # Walk down from the root.
        found = {self.root: 0.0}
        for node in self.order[1:]:
            up, ohms = self.parent[node]
            found[node] = found[up] - ohms * below[node]
        return found

    def voltage_moments(self):
        """Return the first and second moments of each node's voltage for a unit source at the root."""
        first = self._downward(self.capacitance)
        second = self._downward({node: self.capacitance[node] * first[node] for node in self.order})
        return first, second

    def moments(self):
        """Return y1, y2 and y3 of the driving-point admittance at the root."""
        first, second = self.voltage_moments()
        y1 = math.fsum(self.capacitance.values())
        y2 = math.fsum(self.capacitance[node] * first[node] for node in self.order)
        y3 = math.fsum(self.capacitance[node] * second[node] for node in self.order)
        return y1, y2, y3

    def elmore(self):
        """Return the Elmore delay of each sink in seconds."""
        first, _ = self.voltage_moments()
        return {sink: -first[node] for sink, node in self.sinks.items()}

    def total_resistance(self):
        return math.fsum(ohms for _, ohms in self.parent.values())

    def total_capacitance(self):
        return math.fsum(self.capacitance.values())

    def time_constant(self):
        """Return an upper bound of the tree's slowest time constant, with the root held by an ideal source.

        The sum over the nodes of capacitance times path resistance from the root is the sum of
        all the tree's time constants, so it bounds the largest one.
        """
        path = {self.root: 0.0}
        for node in self.order[1:]:
            up, ohms = self.parent[node]
            path[node] = path[up] + ohms
        return math.fsum(self.capacitance[node] * path[node] for node in self.order)


def build_tree(name, root, resistors, capacitors, sinks):
    """Orient the resistors of a net from its root outward and check that they form a tree."""
    prefix = _prefix(name)
    resistors = list(resistors)
    capacitors = list(capacitors)
    sink_pairs = list(sinks.items()) if hasattr(sinks, "items") else [tuple(pair) for pair in sinks]
    # Check the values.
    for resistor in resistors:
        if not math.isfinite(resistor.ohms) or resistor.ohms < 0:
            raise RcError(f"{prefix}{_resistor_item(resistor)} has {resistor.ohms} ohm, "
                          f"not a finite value of zero or more")
    for capacitor in capacitors:
        if not math.isfinite(capacitor.farads) or capacitor.farads < 0:
            raise RcError(f"{prefix}{_capacitor_item(capacitor)} has {capacitor.farads} F, "
                          f"not a finite value of zero or more")
    # Find loops and parallel resistors in input order.
    group = {}

    def find(node):
        group.setdefault(node, node)
        while group[node] != node:
            group[node] = group[group[node]]
            node = group[node]
        return node

    joined = {}
    for resistor in resistors:
        if resistor.a == resistor.b:
            raise RcError(f"{prefix}{_resistor_item(resistor)} joins node {resistor.a} to itself")
        pair = frozenset((resistor.a, resistor.b))
        if pair in joined:
            raise RcError(f"{prefix}{_resistor_item(resistor)} is in parallel with "
                          f"{_resistor_item(joined[pair])}, which closes a loop")
        joined[pair] = resistor
        first, second = find(resistor.a), find(resistor.b)
        if first == second:
            raise RcError(f"{prefix}{_resistor_item(resistor)} joins nodes that are already "
                          f"connected, which closes a loop")
        group[first] = second
    # Walk from the root in input order.
    neighbours = {}
    for resistor in resistors:
        neighbours.setdefault(resistor.a, []).append((resistor.b, resistor.ohms))
        neighbours.setdefault(resistor.b, []).append((resistor.a, resistor.ohms))
    parent = {}
    order = [root]
    for node in order:
        for other, ohms in neighbours.get(node, []):
            if other != root and other not in parent:
                parent[other] = (node, float(ohms))
                order.append(other)
    reached = set(order)
    for resistor in resistors:
        if resistor.a not in reached:
            raise RcError(f"{prefix}{_resistor_item(resistor)} floats, as node {resistor.a} "
                          f"is not connected to the root {root}")
    # Check that each capacitor and sink sits on the tree.
    capacitance = {node: 0.0 for node in order}
    for capacitor in capacitors:
        if capacitor.node not in reached:
            raise RcError(f"{prefix}{_capacitor_item(capacitor)} floats, as no resistor "
                          f"reaches node {capacitor.node} and it is not the root {root}")
        capacitance[capacitor.node] += float(capacitor.farads)
    named = {}
    for sink, node in sink_pairs:
        if sink in named:
            raise RcError(f"{prefix}sink {sink} is given twice")
        if node not in reached:
            raise RcError(f"{prefix}sink {sink} names node {node}, which is not in the net")
        named[sink] = node
    if math.fsum(capacitance.values()) <= 0:
        held = f"its {len(capacitors)} capacitors hold 0 F" if capacitors else "it has no capacitor"
        raise RcError(f"{prefix}the net has no capacitance, as {held}")
    return Tree(name=name, root=root, parent=parent, capacitance=capacitance, sinks=named,
                order=order)


@dataclass(frozen=True)
class Pi:
    """A pi model: near capacitance at the driver, a resistance, and far capacitance beyond it."""

    near: float
    resistance: float
    far: float
    lumped: bool


def pi_model(moments, name=""):
    """Return the O'Brien-Savarino pi model of the admittance moments y1, y2 and y3.

    A net whose mean Elmore delay -y2/y1 is at most LUMPED_DELAY is lumped, whatever its y3.
    """
    prefix = _prefix(name)
    y1, y2, y3 = (float(value) for value in moments)
    shown = f"moments y1 {y1:.6g} F, y2 {y2:.6g} F s, y3 {y3:.6g} F s2"
    # Refuse moments that no RC tree gives.
    if not all(math.isfinite(value) for value in (y1, y2, y3)):
        raise RcError(f"{prefix}{shown} are not all finite")
    if y1 <= 0:
        raise RcError(f"{prefix}{shown} have y1 not above zero")
    if y2 > 0:
        raise RcError(f"{prefix}{shown} have y2 above zero")
    if y3 < 0:
        raise RcError(f"{prefix}{shown} have y3 below zero")
    if y2 == 0 and y3 != 0:
        raise RcError(f"{prefix}{shown} have y2 zero and y3 not")
    delay = -y2 / y1
    if delay <= LUMPED_DELAY:
        return Pi(near=y1, resistance=0.0, far=0.0, lumped=True)
    if y3 == 0:
        raise RcError(f"{prefix}{shown} have y3 zero and y2 not")
    # Work in y1 times delays, so that no power of y2 or y3 underflows.
    spread = (y3 / y1) / delay
    far = y1 * (delay / spread)
    resistance = spread / far
    near = y1 - far
    # Refuse y2 squared above y1 y3. A tree has y2 = sum C m1 and y3 = sum C m1**2, so the
    # Cauchy-Schwarz inequality rules it out, and the near capacitance would be negative.
    if near < -ROUNDING * y1:
        raise RcError(f"{prefix}{shown} have y2 squared above y1 y3")
    near = max(near, 0.0)
    if not all(math.isfinite(value) and value >= 0 for value in (near, resistance, far)):
        raise RcError(f"{prefix}{shown} give a pi model that is not finite")
    return Pi(near=near, resistance=resistance, far=far, lumped=False)


def _check_driver(prefix, driver_ohms, ramp_seconds, vdd):
    if not math.isfinite(driver_ohms) or driver_ohms <= 0:
        raise RcError(f"{prefix}driver resistance {driver_ohms} ohm is not finite and above zero")
    if not math.isfinite(ramp_seconds) or ramp_seconds < 0:
        raise RcError(f"{prefix}ramp {ramp_seconds} s is not finite and zero or more")
    if not math.isfinite(vdd) or vdd <= 0:
        raise RcError(f"{prefix}vdd {vdd} V is not finite and above zero")


def _exponential_one(x):
    """Return (1 - exp(-x)) / x, 1 at x = 0."""
    x = numpy.asarray(x, dtype=float)
    safe = numpy.where(x > 0, x, 1.0)
    return numpy.where(x > 0, -numpy.expm1(-safe) / safe, 1.0)


def _exponential_two(x):
    """Return (x - 1 + exp(-x)) / x**2, 1/2 at x = 0."""
    x = numpy.asarray(x, dtype=float)
    # Sum the series below 0.1, where the closed form cancels.
    series = numpy.zeros_like(x)
    term = numpy.full_like(x, 0.5)
    for k in range(2, 16):
        series += term
        term = term * (-x) / (k + 1)
    safe = numpy.where(x >= 0.1, x, 1.0)
    closed = (safe + numpy.expm1(-safe)) / safe ** 2
    return numpy.where(x >= 0.1, closed, series)


class _Network:
    """A linear RC network driven at one node through a resistor, in modal form.

    Each mode i follows dq_i/dt = -rate_i q_i + gain_i u(t). The near node's voltage is
    output . q + direct u, and the charge on the capacitors is charge . q.
    """

    def __init__(self, capacitance, edges, root, driver_ohms):
        size = len(capacitance)
        conductance = numpy.zeros((size, size))
        for first, second, ohms in edges:
            siemens = 1.0 / ohms
            conductance[first, first] += siemens
            conductance[second, second] += siemens
            conductance[first, second] -= siemens
            conductance[second, first] -= siemens
        conductance[root, root] += 1.0 / driver_ohms
        source = numpy.zeros(size)
        source[root] = 1.0 / driver_ohms
        capacitance = numpy.asarray(capacitance, dtype=float)
        kept = numpy.flatnonzero(capacitance > 0)
        dropped = numpy.flatnonzero(capacitance <= 0)
        # Eliminate the nodes without capacitance, whose voltages follow the others at once.
        reduced = conductance[numpy.ix_(kept, kept)]
        reduced_source = source[kept]
        through = numpy.zeros((0, len(kept)))
        through_source = numpy.zeros(0)
        if len(dropped):
            inner = conductance[numpy.ix_(dropped, dropped)]
            coupling = conductance[numpy.ix_(dropped, kept)]
            through = scipy.linalg.solve(inner, coupling, assume_a="pos")
            through_source = scipy.linalg.solve(inner, source[dropped], assume_a="pos")
            reduced = reduced - conductance[numpy.ix_(kept, dropped)] @ through
            reduced_source = reduced_source - conductance[numpy.ix_(kept, dropped)] @ through_source
        # Scale by the square root of capacitance to keep the matrix symmetric.
        root_c = numpy.sqrt(capacitance[kept])
        symmetric = reduced / numpy.outer(root_c, root_c)
        symmetric = (symmetric + symmetric.T) / 2
        rates, vectors = scipy.linalg.eigh(symmetric)
        self.rates = rates
        self.gain = vectors.T @ (reduced_source / root_c)
        self.charge = vectors.T @ root_c
        voltages = vectors / root_c[:, None]
        if capacitance[root] > 0:
            self.output = voltages[numpy.searchsorted(kept, root)]
            self.direct = 0.0
        else:
            place = numpy.searchsorted(dropped, root)
            self.output = -(through[place] @ voltages)
            self.direct = float(through_source[place])

    def modes(self, time, ramp, vdd):
        """Return each mode's amplitude at a time after the source starts."""
        if ramp == 0:
            return self.gain * vdd * time * _exponential_one(self.rates * time)
        if time <= ramp:
            return self.gain * (vdd / ramp) * time ** 2 * _exponential_two(self.rates * time)
        at_end = self.gain * vdd * ramp * _exponential_two(self.rates * ramp)
        after = time - ramp
        # Let the fast modes decay to zero without an underflow error.
        with numpy.errstate(under="ignore"):
            decayed = at_end * numpy.exp(-self.rates * after)
        return decayed + self.gain * vdd * after * _exponential_one(self.rates * after)

    def ceff(self, ramp, vdd):
        """Return the charge delivered up to the near node's half-swing crossing over vdd/2."""
        half = vdd / 2

        def near(time):
            source = vdd if ramp == 0 else vdd * min(time / ramp, 1.0)
            return float(self.output @ self.modes(time, ramp, vdd)) + self.direct * source - half

        # Take a step past the divider point as a crossing at once, with no charge delivered yet.
        if near(0.0) >= 0:
            return 0.0
        # Double the end of the bracket until the near node has crossed.
        high = max(ramp, 1.0 / self.rates[0])
        for _ in range(200):
            if near(high) >= 0:
                break
            high *= 2
        else:
            raise RcError(f"the near node does not reach half swing by {high:.3g} s")
        crossing = scipy.optimize.brentq(near, 0.0, high, xtol=high * 1e-24, rtol=TIME_TOLERANCE)
        return float(self.charge @ self.modes(crossing, ramp, vdd)) / half


def _network_ceff(name, nodes, root, capacitance, resistors, driver_ohms, ramp_seconds, vdd):
    """Return the effective capacitance of a network of nodes, capacitors and (a, b, ohms) resistors."""
    # Merge the nodes joined by zero ohms.
    group = {node: node for node in nodes}

    def find(node):
        while group[node] != node:
            group[node] = group[group[node]]
            node = group[node]
        return node

    for first, second, ohms in resistors:
        if ohms == 0:
            group[find(first)] = find(second)
    merged = list(dict.fromkeys(find(node) for node in nodes))
    index = {node: place for place, node in enumerate(merged)}
    merged_capacitance = [0.0] * len(merged)
    for node in nodes:
        merged_capacitance[index[find(node)]] += capacitance[node]
    edges = [(index[find(first)], index[find(second)], ohms)
             for first, second, ohms in resistors if ohms > 0]
    start = index[find(root)]
    # Take one capacitor at the near node as exact, since its charge is C times the near voltage.
    holding = [place for place, farads in enumerate(merged_capacitance) if farads > 0]
    if holding == [start]:
        return math.fsum(capacitance[node] for node in nodes)
    network = _Network(merged_capacitance, edges, start, driver_ohms)
    try:
        return network.ceff(ramp_seconds, vdd)
    except RcError as error:
        raise RcError(f"{_prefix(name)}{error}") from None


def ramp_ceff(pi, driver_ohms, ramp_seconds, vdd=1.0, name=""):
    """Return the effective capacitance of a pi model behind a driver resistance and a linear ramp."""
    prefix = _prefix(name)
    _check_driver(prefix, driver_ohms, ramp_seconds, vdd)
    values = (pi.near, pi.resistance, pi.far)
    if not all(math.isfinite(value) and value >= 0 for value in values) or pi.near + pi.far <= 0:
        raise RcError(f"{prefix}pi model near {pi.near} F, {pi.resistance} ohm, far {pi.far} F "
                      f"is not finite, not negative and with capacitance")
    if pi.lumped or pi.resistance == 0 or pi.far == 0:
        return pi.near + pi.far
    return _network_ceff(name, ["near", "far"], "near", {"near": pi.near, "far": pi.far},
                         [("near", "far", pi.resistance)], driver_ohms, ramp_seconds, vdd)


def ceff_of_tree(tree, driver_ohms, ramp_seconds, vdd=1.0):
    """Return the effective capacitance of a whole tree behind a driver resistance and a linear ramp.

    The figure solves every node, and eliminates those without capacitance.
    """
    _check_driver(_prefix(tree.name), driver_ohms, ramp_seconds, vdd)
    resistors = [(node, up, ohms) for node, (up, ohms) in tree.parent.items()]
    return _network_ceff(tree.name, tree.order, tree.root, tree.capacitance, resistors,
                         driver_ohms, ramp_seconds, vdd)
