"""RC tree, moment, pi model and effective capacitance tests."""

import math
import warnings

import numpy
import pytest
from scipy.integrate import solve_ivp

from iris_pincap.rc import (LUMPED_DELAY, Capacitor, Pi, RcError, Resistor, build_tree,
                            ceff_of_tree, pi_model, ramp_ceff)

LINE_OHMS = 1e3
LINE_FARADS = 100e-15
# Cut the line into this many pi sections. The sections move y2 by 1/(4 N**2), about 6e-8
# at 2000, and y3 less, so the line's moments hold to 1e-5.
SECTIONS = 2000
LINE_TOLERANCE = 1e-5
FEMTO = 1e-15
PICO = 1e-12


def within(expected, rel):
    """Compare within a relative tolerance alone, as pytest.approx also passes anything within 1e-12."""
    return pytest.approx(expected, rel=rel, abs=0)


def line(sections=SECTIONS):
    """Build a uniform line as equal pi sections, with half a section's capacitance at each end."""
    resistors = [Resistor(f"n{k}", f"n{k + 1}", LINE_OHMS / sections, f"section {k + 1}")
                 for k in range(sections)]
    share = LINE_FARADS / sections
    capacitors = [Capacitor(f"n{k}", share / 2 if k in (0, sections) else share)
                  for k in range(sections + 1)]
    return build_tree("line", "n0", resistors, capacitors, {"end": f"n{sections}"})


def branches(sinks):
    """Build root -100- n1, n1 -200- a, n1 -50- b with 2 fF at n1, 10 fF at a and 3 fF at b."""
    resistors = [Resistor("root", "n1", 100.0, "trunk"), Resistor("a", "n1", 200.0, "branch a"),
                 Resistor("n1", "b", 50.0, "branch b")]
    capacitors = [Capacitor("n1", 2 * FEMTO), Capacitor("a", 10 * FEMTO), Capacitor("b", 3 * FEMTO)]
    return build_tree("branches", "root", resistors, capacitors, sinks)


def test_uniform_line(say):
    tree = line()
    y1, y2, y3 = tree.moments()
    r, c = LINE_OHMS, LINE_FARADS
    say(f"line of {SECTIONS} sections: y1 {y1:.9g}, y2 {y2:.9g}, y3 {y3:.9g}")
    assert y1 == within(c, rel=LINE_TOLERANCE)
    assert y2 == within(-r * c ** 2 / 3, rel=LINE_TOLERANCE)
    assert y3 == within(2 * r ** 2 * c ** 3 / 15, rel=LINE_TOLERANCE)
    pi = pi_model((y1, y2, y3))
    say(f"pi: near {pi.near:.6g} F, {pi.resistance:.6g} ohm, far {pi.far:.6g} F")
    assert not pi.lumped
    assert pi.far == within(5 * c / 6, rel=LINE_TOLERANCE)
    assert pi.near == within(c / 6, rel=LINE_TOLERANCE)
    assert pi.resistance == within(12 * r / 25, rel=LINE_TOLERANCE)
    # The half capacitors at the ends make the sectioned line's Elmore delay RC/2 exactly.
    assert tree.elmore()["end"] == within(r * c / 2, rel=1e-12)
    assert tree.total_resistance() == within(r, rel=1e-12)
    assert tree.total_capacitance() == y1
    # Bound the line's slowest time constant, 4RC/pi**2, by the sum of C times path resistance, RC/2.
    assert tree.time_constant() == within(r * c / 2, rel=LINE_TOLERANCE)
    assert tree.time_constant() > 4 * r * c / math.pi ** 2


def test_lumped(say):
    resistors = [Resistor("root", "x", 0.0), Resistor("x", "y", 0.0), Resistor("root", "z", 0.0)]
    capacitors = [Capacitor("root", 1 * FEMTO), Capacitor("y", 4 * FEMTO), Capacitor("z", 2.5 * FEMTO)]
    tree = build_tree("lumped", "root", resistors, capacitors, {"y": "y", "z": "z"})
    with warnings.catch_warnings(), numpy.errstate(all="raise"):
        warnings.simplefilter("error")
        y1, y2, y3 = tree.moments()
        pi = pi_model((y1, y2, y3))
        assert (y2, y3) == (0.0, 0.0)
        assert pi == Pi(near=y1, resistance=0.0, far=0.0, lumped=True)
        assert tree.time_constant() == 0.0
        assert tree.elmore() == {"y": 0.0, "z": 0.0}
        for driver in (1.0, 1e3, 1e6):
            for ramp in (0.0, 1 * PICO, 1e-9):
                assert ramp_ceff(pi, driver, ramp) == within(y1, rel=1e-12)
                assert ceff_of_tree(tree, driver, ramp) == within(y1, rel=1e-12)
    say(f"lumped tree of {y1:.6g} F: pi and tree figures equal it")


def test_tiny_resistance(say):
    # Count 1e-9 ohm resistors as lumped, as the mean delay is 1e-22 s, under LUMPED_DELAY.
    capacitors = [Capacitor("root", 50 * FEMTO), Capacitor("x", 50 * FEMTO)]
    tiny = build_tree("tiny", "root", [Resistor("root", "x", 1e-9)], capacitors, {})
    with warnings.catch_warnings(), numpy.errstate(all="raise"):
        warnings.simplefilter("error")
        moments = tiny.moments()
        assert moments[1] < 0 and moments[2] > 0
        assert -moments[1] / moments[0] <= LUMPED_DELAY
        pi = pi_model(moments)
        assert pi.lumped and pi.near == moments[0]
        # Keep a pi above the floor, whose figure stays the lumped one to about delay over crossing time.
        small = build_tree("small", "root", [Resistor("root", "x", 1e-5)], capacitors, {})
        pi = pi_model(small.moments())
        assert not pi.lumped
        assert pi.far == within(50 * FEMTO, rel=1e-9)
        assert pi.resistance == within(1e-5, rel=1e-9)
        figure = ramp_ceff(pi, 1e3, 20 * PICO)
    say(f"1e-5 ohm tree: pi figure {figure:.12g} F against 1e-13 F")
    assert figure == within(100 * FEMTO, rel=1e-6)


@pytest.mark.parametrize("order", ["a first", "b first"])
def test_two_branches(order, say):
    sinks = {"a": "a", "b": "b"} if order == "a first" else {"b": "b", "a": "a"}
    tree = branches(sinks)
    assert tree.order == ["root", "n1", "a", "b"]
    assert tree.parent["a"] == ("n1", 200.0)
    # Work in ps and fF: first moments are minus the path resistance times the capacitance below.
    #   m1(n1) = -100 x (2 + 10 + 3) fF = -1.5 ps
    #   m1(a)  = -1.5 - 200 x 10 fF   = -3.5 ps
    #   m1(b)  = -1.5 - 50 x 3 fF     = -1.65 ps
    m1 = {"root": 0.0, "n1": -1.5 * PICO, "a": -3.5 * PICO, "b": -1.65 * PICO}
    # Second moments use C m1 below each resistor, in fF ps.
    #   below a: 10 x -3.5 = -35, below b: 3 x -1.65 = -4.95, below n1: 2 x -1.5 - 35 - 4.95 = -42.95
    #   m2(n1) = -100 x -42.95 = 4295 fF ps ohm = 4.295 ps2
    #   m2(a)  = 4.295 - 200 x -35 fF ps = 4.295 + 7 = 11.295 ps2
    #   m2(b)  = 4.295 - 50 x -4.95 fF ps = 4.295 + 0.2475 = 4.5425 ps2
    m2 = {"root": 0.0, "n1": 4.295 * PICO ** 2, "a": 11.295 * PICO ** 2, "b": 4.5425 * PICO ** 2}
    #   y1 = 2 + 10 + 3 = 15 fF
    #   y2 = 2 x -1.5 + 10 x -3.5 + 3 x -1.65 = -42.95 fF ps
    #   y3 = 2 x 4.295 + 10 x 11.295 + 3 x 4.5425 = 135.1675 fF ps2
    y1 = 15 * FEMTO
    y2 = -42.95 * FEMTO * PICO
    y3 = 135.1675 * FEMTO * PICO ** 2
    # The pi: far = y2**2 / y3, resistance = -y3**2 / y2**3, near = y1 - far.
    far = (42.95 * FEMTO * PICO) ** 2 / (135.1675 * FEMTO * PICO ** 2)
    resistance = (135.1675 * FEMTO * PICO ** 2) ** 2 / (42.95 * FEMTO * PICO) ** 3
    near = 15 * FEMTO - far
    first, second = tree.voltage_moments()
    for node in tree.order:
        assert first[node] == within(m1[node], rel=1e-12)
        assert second[node] == within(m2[node], rel=1e-12)
    assert tree.moments() == within((y1, y2, y3), rel=1e-12)
    pi = pi_model(tree.moments())
    say(f"{order}: near {pi.near:.6g} F, {pi.resistance:.6g} ohm, far {pi.far:.6g} F")
    assert (pi.near, pi.resistance, pi.far) == within((near, resistance, far), rel=1e-12)
    # Elmore delays by name, whatever the sink order: a 3.5 ps, b 1.65 ps.
    delays = tree.elmore()
    assert list(delays) == list(sinks)
    assert delays["a"] == within(3.5 * PICO, rel=1e-12)
    assert delays["b"] == within(1.65 * PICO, rel=1e-12)
    assert max(delays, key=delays.get) == "a"
    assert tree.total_resistance() == 350.0
    # Sum C times path resistance: 2 x 100 + 10 x 300 + 3 x 150 = 3650 fF ohm.
    assert tree.time_constant() == within(3.65 * PICO, rel=1e-12)


def test_near_capacitor_only(say):
    # Take a pi with no far capacitor as one capacitor behind the driver, whose figure is C.
    for driver, ramp in ((10.0, 0.0), (1e3, 20 * PICO), (1e5, 1e-9)):
        assert ramp_ceff(Pi(30 * FEMTO, 500.0, 0.0, False), driver, ramp) == 30 * FEMTO
    say("far 0: figure 30 fF at every driver and ramp")


def test_far_capacitor_only(say):
    # With no near capacitor and a step, v(near) = (R + Rd (1 - exp(-t/tau))) / (R + Rd) crosses
    # half swing when 1 - exp(-t/tau) = (Rd - R) / (2 Rd), and the far capacitor then holds
    # C (Rd - R) / (2 Rd), so the figure is C (1 - R / Rd) = 40 fF x (1 - 250 / 1000) = 30 fF.
    # A 20 ps ramp ends before that crossing, which lies past 0.47 tau = 23.5 ps, so it gives 30 fF too.
    pi = Pi(near=0.0, resistance=250.0, far=40 * FEMTO, lumped=False)
    for ramp in (0.0, 20 * PICO):
        figure = ramp_ceff(pi, 1e3, ramp)
        say(f"near 0, ramp {ramp:.3g} s: {figure:.12g} F against 3e-14 F")
        assert figure == within(30 * FEMTO, rel=1e-10)
    # On a slow ramp of slope s, v(far) = s (t - tau) and v(near) = s (t - Rd C), so the near node
    # crosses at T/2 + Rd C with v(far) = 1/2 - s R C, and the figure is C (1 - 2 R C / T).
    # At T = 2 ns that is 40 fF x (1 - 2 x 250 x 40 fF / 2 ns) = 39.6 fF, less exp(-20) of transient.
    figure = ramp_ceff(pi, 1e3, 2e-9)
    say(f"near 0, ramp 2 ns: {figure:.12g} F against 3.96e-14 F")
    assert figure == within(39.6 * FEMTO, rel=1e-8)
    # Take the divider past half swing at once with R at least Rd, before any charge moves.
    assert ramp_ceff(pi, 200.0, 0.0) == 0.0
    # Match the whole tree of one resistor and a far capacitor on a ramp that the crossing falls in.
    tree = build_tree("far", "root", [Resistor("root", "x", 250.0)], [Capacitor("x", 40 * FEMTO)], {})
    from_tree = ceff_of_tree(tree, 1e3, 200 * PICO)
    from_pi = ramp_ceff(pi_model(tree.moments()), 1e3, 200 * PICO)
    say(f"near 0, ramp 200 ps: tree {from_tree:.12g} F, pi {from_pi:.12g} F")
    assert from_pi == within(from_tree, rel=1e-9)


def test_zero_capacitance_nodes(say):
    # Give the same net with a bare node m in the resistor and a bare stub off it, and as one resistor.
    resistors = [Resistor("root", "m", 100.0), Resistor("m", "x", 150.0), Resistor("m", "stub", 300.0)]
    capacitors = [Capacitor("root", 5 * FEMTO), Capacitor("x", 20 * FEMTO)]
    bare = build_tree("bare", "root", resistors, capacitors, {"x": "x"})
    plain = build_tree("plain", "root", [Resistor("root", "x", 250.0)], capacitors, {"x": "x"})
    assert bare.moments() == within(plain.moments(), rel=1e-12)
    for ramp in (0.0, 20 * PICO):
        from_bare = ceff_of_tree(bare, 1e3, ramp)
        from_plain = ceff_of_tree(plain, 1e3, ramp)
        from_pi = ramp_ceff(pi_model(bare.moments()), 1e3, ramp)
        say(f"ramp {ramp:.3g} s: bare nodes {from_bare:.12g} F, one resistor {from_plain:.12g} F, "
            f"pi {from_pi:.12g} F")
        assert from_bare == within(from_plain, rel=1e-10)
        # Match the pi, as this net is a pi network and its own pi model.
        assert from_pi == within(from_plain, rel=1e-10)


def integrated(pi, driver, ramp):
    """Return the effective capacitance of a pi by solve_ivp, in ps and fF."""
    near, far = pi.near / FEMTO, pi.far / FEMTO
    driver_per_ps = driver * FEMTO / PICO
    resistance_per_ps = pi.resistance * FEMTO / PICO
    ramp_ps = ramp / PICO

    def slope(time, voltages):
        source = 1.0 if ramp_ps == 0 or time >= ramp_ps else time / ramp_ps
        through = (voltages[0] - voltages[1]) / resistance_per_ps
        return [((source - voltages[0]) / driver_per_ps - through) / near, through / far]

    def crossing(time, voltages):
        return voltages[0] - 0.5

    crossing.terminal = True
    state = [0.0, 0.0]
    spans = [(0.0, ramp_ps), (ramp_ps, 1e6)] if ramp_ps else [(0.0, 1e6)]
    for span in spans:
        run = solve_ivp(slope, span, state, method="DOP853", rtol=1e-10, atol=1e-13, events=crossing)
        if run.t_events[0].size:
            voltages = run.y_events[0][0]
            return (near * voltages[0] + far * voltages[1]) / 0.5 * FEMTO
        state = run.y[:, -1]
    raise AssertionError("no crossing")


@pytest.mark.parametrize("ramp", [0.0, 20 * PICO, 2e-9], ids=["step", "20ps", "2ns"])
def test_two_poles(ramp, say):
    # Rd (near + far) is 80 ps: the 20 ps ramp crosses after its end, the 2 ns one before.
    pi = Pi(near=20 * FEMTO, resistance=500.0, far=60 * FEMTO, lumped=False)
    figure = ramp_ceff(pi, 1e3, ramp)
    check = integrated(pi, 1e3, ramp)
    swapped = ramp_ceff(Pi(near=60 * FEMTO, resistance=500.0, far=20 * FEMTO, lumped=False), 1e3, ramp)
    say(f"ramp {ramp:.3g} s: {figure:.10g} F, solve_ivp {check:.10g} F, near and far swapped {swapped:.10g} F")
    assert figure == within(check, rel=1e-6)
    assert abs(swapped - figure) > 1e-3 * figure
    assert 20 * FEMTO < figure < 80 * FEMTO
    # Scale vdd: the circuit is linear, so the figure stays.
    assert ramp_ceff(pi, 1e3, ramp, vdd=1.8) == within(figure, rel=1e-12)


def test_driver_limits(say):
    pi = Pi(near=20 * FEMTO, resistance=500.0, far=60 * FEMTO, lumped=False)
    weak = ramp_ceff(pi, 1e9, 20 * PICO)
    strong = ramp_ceff(Pi(near=20 * FEMTO, resistance=1e6, far=60 * FEMTO, lumped=False), 1.0, 20 * PICO)
    say(f"1 Gohm driver: {weak:.6g} F, 1 ohm driver behind 1 Mohm: {strong:.6g} F")
    assert weak == within(80 * FEMTO, rel=1e-3)
    assert strong == within(20 * FEMTO, rel=1e-2)


@pytest.mark.parametrize("driver", [
    pytest.param(100.0, marks=pytest.mark.xfail(
        strict=True, reason="the pi gives 2.7934e-14 F against the tree's 2.6316e-14 F, 6.2 % apart")),
    1e3, 1e4], ids=["100ohm", "1kohm", "10kohm"])
def test_pi_against_tree(driver, say):
    tree = line()
    from_tree = ceff_of_tree(tree, driver, 20 * PICO)
    from_pi = ramp_ceff(pi_model(tree.moments()), driver, 20 * PICO)
    say(f"line, {driver:g} ohm driver, 20 ps ramp: tree {from_tree:.6g} F, pi {from_pi:.6g} F, "
        f"{100 * (from_pi - from_tree) / from_tree:+.3f} %")
    assert ceff_of_tree(tree, driver, 20 * PICO, vdd=1.8) == within(from_tree, rel=1e-12)
    assert from_pi == within(from_tree, rel=0.05)


def refused(call, *names):
    """Check that a call raises RcError with every one of the names in its message."""
    with pytest.raises(RcError) as caught:
        call()
    message = str(caught.value)
    for name in names:
        assert name in message, message
    return message


@pytest.mark.parametrize("case", ["loop", "parallel", "self", "floating", "lone capacitor",
                                  "negative ohms", "nan ohms", "negative farads", "unknown sink",
                                  "empty"])
def test_tree_refusals(case, say):
    ohm = Resistor
    farad = [Capacitor("a", 1 * FEMTO)]
    cases = {
        "loop": ([ohm("r", "a", 1.0), ohm("a", "b", 1.0), ohm("b", "r", 1.0, "via stack v1")], farad,
                 "via stack v1"),
        "parallel": ([ohm("r", "a", 1.0, "segment 1"), ohm("a", "r", 2.0, "segment 2")], farad,
                     "segment 2"),
        "self": ([ohm("r", "a", 1.0), ohm("a", "a", 1.0, "stub")], farad, "stub"),
        "floating": ([ohm("r", "a", 1.0), ohm("c", "d", 1.0, "island")], farad, "island"),
        "lone capacitor": ([ohm("r", "a", 1.0)], farad + [Capacitor("e", 1 * FEMTO, "pin cap")],
                           "pin cap"),
        "negative ohms": ([ohm("r", "a", -1.0, "segment 2 section 3")], farad, "segment 2 section 3"),
        "nan ohms": ([ohm("r", "a", math.nan)], farad, "r to a"),
        "negative farads": ([ohm("r", "a", 1.0)], [Capacitor("a", -1 * FEMTO, "wire")], "wire"),
        "unknown sink": ([ohm("r", "a", 1.0)], farad, "sink X"),
        "empty": ([ohm("r", "a", 1.0)], [Capacitor("a", 0.0)], "no capacitance"),
    }
    resistors, capacitors, item = cases[case]
    sinks = {"X": "nowhere"} if case == "unknown sink" else {"X": "a"}
    message = refused(lambda: build_tree("clk", "r", resistors, capacitors, sinks), "net clk", item)
    say(f"{case}: {message}")


@pytest.mark.parametrize("moments, item", [
    ((0.0, 0.0, 0.0), "y1 not above zero"),
    ((1e-13, 1e-25, 1e-37), "y2 above zero"),
    ((1e-13, -1e-25, -1e-37), "y3 below zero"),
    ((1e-13, 0.0, 1e-37), "y2 zero and y3 not"),
    ((1e-13, -1e-25, 0.0), "y3 zero and y2 not"),
    ((1e-13, -1e-24, 1e-36), "y2 squared above y1 y3"),
    ((math.nan, -1e-25, 1e-37), "not all finite"),
], ids=["y1", "y2", "y3", "y2 zero", "y3 zero", "inequality", "nan"])
def test_moment_refusals(moments, item, say):
    say(refused(lambda: pi_model(moments, name="clk"), "net clk", item))


@pytest.mark.parametrize("driver, ramp, vdd, item", [
    (0.0, 0.0, 1.0, "driver resistance"), (math.inf, 0.0, 1.0, "driver resistance"),
    (1e3, -1e-12, 1.0, "ramp"), (1e3, math.nan, 1.0, "ramp"), (1e3, 0.0, 0.0, "vdd"),
], ids=["zero driver", "infinite driver", "negative ramp", "nan ramp", "zero vdd"])
def test_driver_refusals(driver, ramp, vdd, item, say):
    pi = Pi(near=20 * FEMTO, resistance=500.0, far=60 * FEMTO, lumped=False)
    say(refused(lambda: ramp_ceff(pi, driver, ramp, vdd, name="clk"), "net clk", item))
    refused(lambda: ceff_of_tree(branches({}), driver, ramp, vdd), "net branches", item)
