"""Report tests."""

from pathlib import Path

import pytest

from iris_pincap.decks import DeckError
from iris_pincap.report import rise_fall_differences, rise_fall_lines, signoff_report

pytestmark = pytest.mark.usefixtures("at_root")


def model(pins):
    """Make a model holding full figures in fF, made up for the test."""
    return {"figures": {"full": pins}}


def figures(rise, fall, rise_range, fall_range):
    return {"rise": rise, "fall": fall, "rise_range": rise_range, "fall_range": fall_range}


# A0's range minimum differs by 0.12 fF (1.2 of a 0.1 fF bound), S's scalar by 0.02 fF.
MODELS = {
    "mux2i_1": model({
        "A0": figures(2.44, 2.44, [1.76, 2.44], [1.64, 2.44]),
        "S": figures(4.86, 4.84, [4.76, 4.96], [4.75, 4.95]),
    }),
}


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_largest_rise_fall_difference(order, say):
    pins = MODELS["mux2i_1"]["figures"]["full"]
    if order == "reversed":
        pins = dict(reversed(list(pins.items())))
    found = rise_fall_differences({"mux2i_1": model(pins)}, 0.05, 0.1)
    largest = found[0]
    assert (largest["pin"], largest["figure"]) == ("A0", "range min")
    assert largest["difference_ff"] == pytest.approx(0.12)
    assert largest["share"] == pytest.approx(1.2)
    say(f"{order} order: largest rise - fall is A0 range min, {largest['difference_ff']:+.2f} fF, "
        f"{largest['share']:.2f} of the bound")


def test_share_just_past_and_inside_the_bound(say):
    # Compare a 5 fF figure, whose bound is 5 % (0.25 fF), just past and just inside.
    past = rise_fall_differences({"c": model({"A": figures(5.0, 5.0, [5.0, 5.2502], [5.0, 5.0])})}, 0.05, 0.1)
    inside = rise_fall_differences({"c": model({"A": figures(5.0, 5.0, [5.0, 5.2498], [5.0, 5.0])})}, 0.05, 0.1)
    assert past[0]["share"] > 1.0 > inside[0]["share"]
    say(f"0.2502 fF on 5.25 fF is {past[0]['share']:.4f} of the bound, 0.2498 fF {inside[0]['share']:.4f}")


def test_report_lines_name_the_largest(say):
    lines = rise_fall_lines(MODELS)
    assert "The largest is mux2i_1 A0 range min, +0.1200 fF, 1.20 of the bound, which exceeds the bound." in lines
    say(lines[-1])


def test_no_figure_fails(say):
    with pytest.raises(DeckError):
        rise_fall_differences({"c": model({})}, 0.05, 0.1)
    say("a model with no written figure fails")


# Sign-off record

SIGNOFF_CASES = Path(__file__).parent / "cases" / "signoff"


def test_signoff_report_of_an_open_verdict(tmp_path, say):
    signoff_report(SIGNOFF_CASES / "open.txt", 0, out=tmp_path)
    text = (tmp_path / "signoff-full.md").read_text()
    assert "Verdict: **SIGNOFF OPEN pincap: all that failed is pending** (exit status 0)" in text
    assert "| liberty | PASS | 41 of 41 items passed, 2 s |" in text
    assert "| arcs | OPEN | 3 of 4 items passed, 3 s |" in text
    assert "- arcs: fail sky130_fd_sc_hd__fa_1/tt/present: the library has no cell fa_1" in text
    assert "Made by `signoff run signoff/pincap.toml` through `make signoff` at commit" in text
    say("an OPEN log gives a report with three checks, their details and the verdict")


def test_signoff_report_of_a_failed_verdict_fails(tmp_path, say):
    with pytest.raises(DeckError, match="SIGNOFF FAIL") as error:
        signoff_report(SIGNOFF_CASES / "fail.txt", 1, out=tmp_path)
    assert "SIGNOFF FAIL" in (tmp_path / "signoff-full.md").read_text()
    say(f"a FAIL log is recorded and fails: {error.value}")


@pytest.mark.parametrize("name", ["cut.txt", "missing.txt"])
def test_signoff_report_without_a_verdict_fails(tmp_path, name, say):
    with pytest.raises(DeckError) as error:
        signoff_report(SIGNOFF_CASES / name, 0, out=tmp_path)
    assert not (tmp_path / "signoff-full.md").exists()
    say(f"{name} fails and writes nothing: {error.value}")
